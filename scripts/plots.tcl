# rrbuf datasheet curves

source [file join [file dirname [file normalize [info script]]] meas.tcl]

set CORNERS {typical slow_cold fast_hot}
set COLOURS {typical "#1f5fa8" slow_cold "#2a8a3a" fast_hot "#c0392b"}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/plots.tcl CURVES VALUES OUT"
    puts stderr "  CURVES: the --out folder of signoff sim benches/plots.toml (loop step follow trimcode noise)"
    puts stderr "  VALUES: spec/values.csv of a whole signoff run of signoff/rrbuf.toml"
    puts stderr "  OUT: folder for the PNGs"
    exit 2
}
lassign $argv curves values out
set data [file join $curves plotdata]
file mkdir $data $out

# the run folder of BENCH at CORNER
proc run_dir {bench corner} {
    global curves
    set d [file join $curves spec $bench $corner]
    if {![file isdirectory $d]} {
        error "no run of $bench at $corner in $curves (expected $d)"
    }
    return $d
}

# write rows of numbers to a data file for gnuplot
proc write_data {name columns} {
    global data
    set path [file join $data $name]
    set fh [open $path w]
    set n [llength [lindex $columns 0]]
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        foreach c $columns {
            lappend row [lindex $c $i]
        }
        puts $fh [join $row " "]
    }
    close $fh
    return $path
}

# run gnuplot on SCRIPT and check that it wrote PNG
proc gnuplot {script png} {
    global data
    set gp [file join $data [file rootname [file tail $png]].gp]
    set fh [open $gp w]
    puts $fh "set terminal pngcairo size 720,440 font 'Sans,10'"
    puts $fh "set output '$png'"
    puts $fh "set grid"
    puts $fh $script
    close $fh
    file delete -force $png
    if {[catch {exec gnuplot $gp 2>@1} msg]} {
        error "gnuplot $gp: $msg"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot $gp wrote no $png"
    }
    puts "wrote $png ([file size $png] bytes)"
}

# the plot clause of each corner's data file
proc by_corner {files using extra} {
    global COLOURS
    set parts {}
    foreach {corner f} $files {
        lappend parts "'$f' using $using with lines lw 2 lc rgb '[dict get $COLOURS $corner]' title '$corner' noenhanced $extra"
    }
    return [join $parts ", "]
}

# Loop gain and phase at mid-supply
puts "loop gain at mid-supply"
set gain_files {}
set cm_files {}
foreach c $CORNERS {
    set blocks [meas::read_table [file join [run_dir loop $c] cm_ac.dat]]
    set cms {}
    foreach b $blocks {
        lappend cms [lindex [meas::column $b cm] 0] $b
    }
    set top [lindex [lsort -real [dict keys $cms]] end]
    set vdd [expr {$top + 0.1}]
    set b [dict get $cms [meas::nearest $cms [expr {$vdd / 2.0}]]]
    set ph [meas::column $b phase_deg]
    set pu [list [lindex $ph 0]]
    for {set i 1} {$i < [llength $ph]} {incr i} {
        set d [expr {[lindex $ph $i] - [lindex $ph $i-1]}]
        lappend pu [expr {[lindex $pu end] + $d - 360.0 * round($d / 360.0)}]
    }
    lappend gain_files $c [write_data loop_$c.dat [list [meas::column $b frequency] [meas::column $b mag_db] $pu]]

    # UGB and phase margin against input common mode
    set table [meas::loop_table [file join [run_dir loop $c] cm_ac.dat]]
    set x {}
    set ugb {}
    set pm {}
    foreach {cm r} $table {
        lappend x $cm
        lappend ugb [expr {[dict get $r ugb_hz] / 1e6}]
        lappend pm [dict get $r pm_deg]
    }
    lappend cm_files $c [write_data ugbcm_$c.dat [list $x $ugb $pm]]
}
gnuplot "set multiplot layout 2,1
set logscale x
set format x '10^{%L}'
set xrange \[10:1e9\]
set ylabel 'loop gain (dB)'
set key outside right top vertical
plot [by_corner $gain_files 1:2 {}]
set ylabel 'loop phase (deg)'
set xlabel 'frequency (Hz)'
set key outside right top vertical
plot [by_corner $gain_files 1:3 {}]
unset multiplot" [file join $out curve_loop.png]

gnuplot "set multiplot layout 2,1
set ylabel 'UGB (MHz)'
set key outside right top vertical
plot [by_corner $cm_files 1:2 {}]
set ylabel 'phase margin (deg)'
set xlabel 'input common mode (V)'
set key outside right top vertical
plot [by_corner $cm_files 1:3 {}]
unset multiplot" [file join $out curve_ugb_cm.png]

# Follower step, 0.2 V to 1.6 V
puts "follower step"
set files {}
foreach c $CORNERS {
    set b [meas::read_one [file join [run_dir step $c] step.dat]]
    set t {}
    foreach v [meas::column $b time] {
        lappend t [expr {$v * 1e6}]
    }
    lappend files $c [write_data step_$c.dat [list $t [meas::column $b vin] [meas::column $b vout]]]
}
gnuplot "set xlabel 'time (us)'
set ylabel 'V'
set xrange \[0.5:8.5\]
set yrange \[0:1.8\]
set key outside right top vertical
plot '[lindex $files 1]' using 1:2 with lines lw 1 dt 2 lc rgb 'black' title 'input', [by_corner $files 1:3 {}]" \
    [file join $out curve_step.png]

# Follower error against input
puts "follower error"
set files {}
foreach c $CORNERS {
    set b [meas::read_one [file join [run_dir follow $c] follow.dat]]
    set err {}
    foreach i [meas::column $b vin] o [meas::column $b vout] {
        lappend err [expr {($o - $i) * 1e3}]
    }
    lappend files $c [write_data follow_$c.dat [list [meas::column $b vin] $err]]
}
gnuplot "set xlabel 'input (V)'
set ylabel 'OUT - INP (mV), code 32'
set key outside right top vertical
plot [by_corner $files 1:2 {}]" [file join $out curve_follow.png]

# Offset against trim code
puts "offset against trim code"
set files {}
foreach c $CORNERS {
    set b [meas::join_blocks [meas::read_table [file join [run_dir trimcode $c] trimcode.dat]]]
    lappend files $c [write_data trimcode_$c.dat [list [meas::column $b code] [meas::column $b vos_mv]]]
}
gnuplot "set xlabel 'trim code'
set ylabel 'OUT - INP (mV)'
set xrange \[0:63\]
set key outside right top vertical
plot [by_corner $files 1:2 {}]" [file join $out curve_trimcode.png]

# Noise of the follower
puts "noise spectrum"
set b [meas::read_one [file join [run_dir noise typical] noise.dat]]
set en {}
foreach v [meas::column $b en_v] {
    lappend en [expr {$v * 1e9}]
}
set f [write_data noise_typical.dat [list [meas::column $b frequency] $en]]
gnuplot "set logscale xy
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'input-referred noise (nV/sqrt(Hz))'
set title '.noise of the follower at typical (small-signal estimate)'
plot '$f' using 1:2 with lines lw 2 lc rgb '#1f5fa8' notitle" [file join $out curve_noise.png]

# Offset before and after trim on the mismatch samples
puts "offset before and after trim"
set before {}
set after {}
foreach r [meas::read_values $values] {
    lassign $r row where value
    if {$row ni {offset_untrimmed offset_trimmed}} continue
    if {![regexp {^(\S+) sample ([0-9]+)$} $where -> corner k]} {
        error "$values: row $row at \"$where\" is not a mismatch sample"
    }
    if {$corner ne "typical"} continue
    dict set [expr {$row eq "offset_trimmed" ? "after" : "before"}] $k $value
}
if {[dict size $before] == 0 || [lsort -integer [dict keys $before]] ne [lsort -integer [dict keys $after]]} {
    error "$values: the samples of offset_untrimmed and offset_trimmed differ or are missing"
}
set ks [lsort -integer [dict keys $before]]
set bs {}
set as {}
foreach k $ks {
    lappend bs [dict get $before $k]
    lappend as [dict get $after $k]
}
set f [write_data trim_samples.dat [list $ks $bs $as]]
gnuplot "set logscale y
set xlabel 'mismatch sample (typical, 27 C)'
set ylabel '|OUT - INP| (mV)'
set yrange \[0.001:20\]
set key bottom right
plot '$f' using 1:2 with points pt 7 ps 1 lc rgb '#c0392b' title 'before trim (code 32)', \
     '$f' using 1:3 with points pt 5 ps 1 lc rgb '#1f5fa8' title 'after trim', \
     0.5 with lines dt 2 lc rgb 'black' title 'limit 0.5 mV'" [file join $out curve_trim_samples.png]

puts "plots done"
