# Measurement library tests

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root scripts meas.tcl]
set gen [file join $root tests cases meas gen]
set ngs [file join $root tests cases meas ngspice]
file delete -force $gen
file mkdir $gen

source [file join $here harness.tcl]
set suite "meas tests"
set PI [expr {acos(-1.0)}]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# A table as wrdata writes it: a header line, then rows in %.10e, blank-padded.
proc wr_block {names cols} {
    set s " [join [lmap n $names {format %-17s $n}] { }] \n"
    set n [llength [lindex $cols 0]]
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        foreach c $cols {
            lappend row [format "% .10e" [lindex $c $i]]
        }
        append s " [join $row {  }] \n"
    }
    return $s
}

# Two-pole loop gain T = A0 / ((1 + jf/fp1)(1 + jf/fp2)): mag_db and phase_deg at F.
proc twopole {f a0 fp1 fp2} {
    set m [expr {20 * log10($a0) - 10 * log10(1 + ($f / $fp1) ** 2) - 10 * log10(1 + ($f / $fp2) ** 2)}]
    set p [expr {-(atan($f / $fp1) + atan($f / $fp2)) * 180 / $::PI}]
    return [list $m $p]
}
# Its closed-form UGB (Hz) and phase margin (deg): |T| = 1 is a quadratic in u = f^2.
proc twopole_ugb_pm {a0 fp1 fp2} {
    set a [expr {1.0 / ($fp1 * $fp1 * $fp2 * $fp2)}]
    set b [expr {1.0 / ($fp1 * $fp1) + 1.0 / ($fp2 * $fp2)}]
    set c [expr {1.0 - $a0 * $a0}]
    set u [expr {(-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a)}]
    set fu [expr {sqrt($u)}]
    return [list $fu [expr {180 - (atan($fu / $fp1) + atan($fu / $fp2)) * 180 / $::PI}]]
}
# Log-spaced frequencies, N per decade, from F1 to F2.
proc logf {f1 f2 n} {
    set out {}
    set k 0
    while 1 {
        set f [expr {$f1 * 10 ** (double($k) / $n)}]
        if {$f > $f2 * 1.000001} break
        lappend out $f
        incr k
    }
    return $out
}
# A loop block {frequency cm mag_db phase_deg} for a two-pole loop at CM.
proc loop_block {cm a0 fp1 fp2} {
    set fs [logf 1 1e10 20]
    set ms {}
    set ps {}
    set cs {}
    foreach f $fs {
        lassign [twopole $f $a0 $fp1 $fp2] m p
        lappend ms $m
        lappend ps $p
        lappend cs $cm
    }
    return [wr_block {frequency cm mag_db phase_deg} [list $fs $cs $ms $ps]]
}

# Runs benches/post/NAME.tcl with SIGNOFF_DIR = DIR and SIGNOFF_VDD = VDD ("" leaves it unset), and the
# arguments in ::post_args. Returns {exit_code output}.
set post_args {}
proc post {name dir {vdd 1.8}} {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $dir
    unset -nocomplain ::env(SIGNOFF_VDD)
    if {$vdd ne ""} {
        set ::env(SIGNOFF_VDD) $vdd
    }
    set script [file join $::root benches post $name.tcl]
    set rc [catch {exec [info nameofexecutable] $script {*}$::post_args 2>@1} out opts]
    unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    array set ::env $saved
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set code [lindex $ec 2]
        } else {
            set code -1
        }
    }
    return [list $code $out]
}
# Parses "name = number" lines into a dict; a line of any other form is an error.
proc figures {out} {
    set d [dict create]
    foreach line [split [string trim $out] \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> n v]} {
            error "unparsed output line \"$line\""
        }
        dict set d $n $v
    }
    return $d
}
# post_ok NAME DIR EXPECT ?VDD?: the script exits 0 and prints exactly the names of EXPECT
# {name {value tol} ...}, each within its tolerance.
proc post_ok {label name dir expect {vdd 1.8}} {
    lassign [post $name $dir $vdd] code out
    if {$code != 0} {
        fail $label "exit $code: $out"
        return
    }
    if {[catch {figures $out} got]} {
        fail $label $got
        return
    }
    if {[lsort [dict keys $got]] ne [lsort [dict keys $expect]]} {
        fail $label "printed {[dict keys $got]}, expected {[dict keys $expect]}"
        return
    }
    dict for {n vt} $expect {
        near "$label $n" [dict get $got $n] [lindex $vt 0] [lindex $vt 1]
    }
}
# post_fails NAME DIR ?VDD?: the script must exit non-zero and print no figure.
proc post_fails {label name dir {vdd 1.8}} {
    lassign [post $name $dir $vdd] code out
    if {$code == 0} {
        fail $label "exit 0 (output: $out)"
    } elseif {[regexp -line {^[A-Za-z_0-9]+ = } $out]} {
        fail $label "exit $code but printed figures: $out"
    } else {
        pass
    }
}

# ================================================================ read_table

group read_table {
    # ngspice-written: two ac runs appended (R = 1k then 2k, C = 1n)
    set b [meas::read_table [file join $ngs append_ac.dat]]
    ok "two blocks from appendwrite" {[llength $b] == 2}
    ok "columns" {[dict keys [lindex $b 0]] eq {frequency mag_db phase_deg}}
    foreach blk $b r {1e3 2e3} {
        set fp [expr {1.0 / (2 * $PI * $r * 1e-9)}]
        set f [meas::column $blk frequency]
        ok "10 rows (R=$r)" {[llength $f] == 10}
        set i [lsearch -exact -real $f 1e5]
        near "mag at 100 kHz (R=$r)" [lindex [meas::column $blk mag_db] $i] \
            [expr {-10 * log10(1 + (1e5 / $fp) ** 2)}] 1e-6
        near "phase at 100 kHz (R=$r)" [lindex [meas::column $blk phase_deg] $i] \
            [expr {-atan(1e5 / $fp) * 180 / $PI}] 1e-6
    }
    # ngspice-written: op in a loop with appendwrite = one block of one row per run
    set b [meas::read_table [file join $ngs op.dat]]
    ok "op loop: 3 blocks" {[llength $b] == 3}
    set j [meas::join_blocks $b]
    ok "joined code" {[meas::column $j code] == {0.0 1.0 2.0}}
    ok "joined vos_mv" {[meas::column $j vos_mv] == {0.0 1000.0 2000.0}}
    # ngspice-written refusals
    set blk [meas::read_one [file join $ngs cm.dat]]
    ok "length-1 vector repeated on every row" {[meas::column $blk cm] eq [lrepeat 10 0.9]}
    raises "no wr_singlescale: duplicate time" {meas::read_table [file join $ngs noss.dat]} "*duplicate*"
    raises "complex vector: duplicate name" {meas::read_table [file join $ngs cplx.dat]} "*duplicate*"

    # written here
    set f [write_file $gen/rt/ok.dat " a  b \n 1 2 \n 3 4 \n\n a  b \n 5 6 \n"]
    set b [meas::read_table $f]
    ok "repeated header -> 2 blocks" {[llength $b] == 2}
    ok "block 1 a" {[meas::column [lindex $b 0] a] == {1.0 3.0}}
    ok "block 1 b" {[meas::column [lindex $b 0] b] == {2.0 4.0}}
    ok "block 2 b" {[meas::column [lindex $b 1] b] == {6.0}}
    set f [write_file $gen/rt/crlf.dat "x y\r\n1 2\r\n"]
    ok "CRLF lines" {[meas::column [meas::read_one $f] y] == {2.0}}
    set f [write_file $gen/rt/dec.dat "x\n010\n"]
    ok "leading zero is decimal" {[meas::column [meas::read_one $f] x] == {10.0}}
    raises "read_one on two blocks" {meas::read_one $gen/rt/ok.dat} "*one block*"
    raises "missing column" {meas::column [lindex $b 0] c} "*missing*"
    raises "missing file" {meas::read_table $gen/rt/nothere.dat} "*no such file*"
    raises "directory" {meas::read_table $gen/rt} "*no such file*"
    raises "empty file" {meas::read_table [write_file $gen/rt/empty.dat ""]} "*empty*"
    raises "blank lines only" {meas::read_table [write_file $gen/rt/blank.dat "\n  \n"]} "*empty*"
    raises "header only" {meas::read_table [write_file $gen/rt/h.dat "a b\n"]} "*no rows*"
    raises "empty first block" {meas::read_table [write_file $gen/rt/h2.dat "a b\na b\n1 2\n"]} "*no rows*"
    raises "rows before header" {meas::read_table [write_file $gen/rt/nh.dat "1 2\n3 4\n"]} "*before any header*"
    raises "ragged short" {meas::read_table [write_file $gen/rt/r1.dat "a b\n1 2\n3\n"]} "*ragged*"
    raises "ragged long" {meas::read_table [write_file $gen/rt/r2.dat "a b\n1 2 3\n"]} "*ragged*"
    raises "truncated number" {meas::read_table [write_file $gen/rt/tr.dat "a b\n1 2\n3 4.0e"]} "*not a number*"
    foreach bad {abc 1.0.0 0x10 1,5 1e5x --1 "" } {
        if {$bad eq ""} continue
        raises "field $bad" [list meas::read_table [write_file $gen/rt/bad.dat "a b\n1 $bad\n"]] "*not a number*"
    }
    foreach bad {nan -nan inf -Inf 1e999} {
        raises "field $bad" [list meas::read_table [write_file $gen/rt/nf.dat "a b\n1 $bad\n"]] "*non-finite*"
    }
    raises "row starting with nan" {meas::read_table [write_file $gen/rt/nf2.dat "a b\nnan 1\n"]} "*non-finite*"
    raises "numeric header name" {meas::read_table [write_file $gen/rt/nh2.dat "a 1e3\n1 2\n"]} "*garbled header*"
    raises "duplicate header name" {meas::read_table [write_file $gen/rt/dup.dat "a a\n1 2\n"]} "*duplicate*"
}

# ================================================================ cross

group cross {
    set x {0 1 2 3 4 5 6}
    set y {0 1 2 3 2 1 0}
    near "rise" [meas::cross $x $y 2.5 rise] 2.5 1e-12
    near "fall" [meas::cross $x $y 2.5 fall] 3.5 1e-12
    near "either" [meas::cross $x $y 2.5 either] 2.5 1e-12
    near "either from 3" [meas::cross $x $y 2.5 either 3] 3.5 1e-12
    near "interpolated" [meas::cross $x $y 0.25 rise] 0.25 1e-12
    near "fall from a later FROM" [meas::cross $x $y 1.5 fall 4.2] 4.5 1e-12
    near "FROM at the crossing" [meas::cross $x $y 2.5 fall 3.5] 3.5 1e-12
    raises "rise after the rise" {meas::cross $x $y 2.5 rise 2.6} "*no rise*"
    raises "no crossing" {meas::cross $x $y 5 either} "*no either*"
    raises "crossing before FROM in its segment" {meas::cross {0 1 2 3} {0 1 2 3} 1.5 rise 1.7} "*no rise*"
    # a sample exactly at the level
    near "sample at the level (rise)" [meas::cross {0 1 2} {0 1 2} 1 rise] 1 1e-12
    near "sample at the level (fall)" [meas::cross {0 1 2} {2 1 0} 1 fall] 1 1e-12
    raises "bad edge" {meas::cross $x $y 1 up} "*EDGE*"
    raises "length mismatch" {meas::cross {0 1 2} {0 1} 0.5 rise} "*values*"
    raises "one sample" {meas::cross {0} {0} 0.5 rise} "*at least 2*"
    raises "x decreasing" {meas::cross {0 2 1} {0 1 2} 0.5 rise} "*decreases*"
    raises "garbled y" {meas::cross {0 1} {0 x} 0.5 rise} "*not a number*"
    raises "empty" {meas::cross {} {} 0.5 rise} "*empty*"
}

# ================================================================ loop

group loop {
    # one-pole loop A0 = 1000 (60 dB), fp1 = 10 kHz, with a second pole at 20 MHz
    set a0 1000.0
    set fp1 1e4
    set fp2 2e7
    set fs [logf 1 1e10 20]
    set ms {}
    set ps {}
    foreach f $fs {
        lassign [twopole $f $a0 $fp1 $fp2] m p
        lappend ms $m
        lappend ps $p
    }
    lassign [twopole_ugb_pm $a0 $fp1 $fp2] fu pm
    set r [meas::loop $fs $ms $ps]
    near "dc gain" [dict get $r dc_gain_db] 60.0 1e-3
    near "ugb (closed form [format %.4g $fu] Hz)" [dict get $r ugb_hz] $fu [expr {2e-3 * $fu}]
    near "pm (closed form [format %.4g $pm] deg)" [dict get $r pm_deg] $pm 0.2
    # phase written wrapped into (-180, 180], with a third pole putting the UGB past -180:
    # T = 1e4 / ((1 + s/1k)(1 + s/1M)(1 + s/2M))
    set ms {}
    set ps {}
    foreach f $fs {
        set m [expr {80 - 10 * log10(1 + ($f / 1e3) ** 2) - 10 * log10(1 + ($f / 1e6) ** 2)
                     - 10 * log10(1 + ($f / 2e6) ** 2)}]
        set p [expr {-(atan($f / 1e3) + atan($f / 1e6) + atan($f / 2e6)) * 180 / $PI}]
        lappend ms $m
        lappend ps [expr {$p - 360.0 * round($p / 360.0)}]
    }
    # closed form by bisection on |T| = 1
    set lo 1e3
    set hi 1e9
    for {set k 0} {$k < 200} {incr k} {
        set mid [expr {sqrt($lo * $hi)}]
        set m [expr {80 - 10 * log10(1 + ($mid / 1e3) ** 2) - 10 * log10(1 + ($mid / 1e6) ** 2)
                     - 10 * log10(1 + ($mid / 2e6) ** 2)}]
        if {$m > 0} { set lo $mid } else { set hi $mid }
    }
    set fu3 $lo
    set pm3 [expr {180 - (atan($fu3 / 1e3) + atan($fu3 / 1e6) + atan($fu3 / 2e6)) * 180 / $PI}]
    set r [meas::loop $fs $ms $ps]
    ok "3-pole case has a negative pm ($pm3)" {$pm3 < -5}
    near "wrapped phase: ugb" [dict get $r ugb_hz] $fu3 [expr {2e-3 * $fu3}]
    near "wrapped phase: pm unwrapped" [dict get $r pm_deg] $pm3 0.3
    # sign convention: -T has DC phase 180 (or -180)
    raises "DC phase 180" {meas::loop $fs $ms [lmap p $ps {expr {$p + 180}}]} "*45*"
    raises "DC phase -179" {meas::loop $fs $ms [lmap p $ps {expr {$p - 179}}]} "*45*"
    raises "no 0 dB crossing" {meas::loop [lrange $fs 0 40] [lrange $ms 0 40] [lrange $ps 0 40]} "*0 dB*"
    raises "dc gain below 0 dB" {meas::loop {1 10 100} {-1 -2 -3} {0 -1 -2}} "*unity*"
    raises "frequency not increasing" {meas::loop {1 10 10 100} {10 5 3 -1} {0 -1 -2 -3}} "*increase*"
    raises "zero frequency" {meas::loop {0 10 100} {10 5 -1} {0 -1 -2}} "*positive*"
    raises "phase length" {meas::loop {1 10 100} {10 5 -1} {0 -1}} "*PHASE_DEG*"
    raises "garbled phase" {meas::loop {1 10 100} {10 5 -1} {0 -1 z}} "*not a number*"
}

# ================================================================ worst_dev

group worst_dev {
    ok "worst first" {[meas::worst_dev {12 10 10.5} 10] eq [list [expr {abs(12.0 / 10 - 1) * 100}] 0]}
    ok "worst last" {[meas::worst_dev {10.5 10 12} 10] eq [list [expr {abs(12.0 / 10 - 1) * 100}] 2]}
    lassign [meas::worst_dev {10 7 12} 10] d i
    near "negative deviation is the worst" $d 30.0 1e-9
    ok "its index" {$i == 1}
    lassign [meas::worst_dev {-12 -10} -10] d i
    near "negative ref" $d 20.0 1e-9
    lassign [meas::worst_dev {10 10} 10] d i
    near "no deviation" $d 0.0 1e-12
    raises "ref 0" {meas::worst_dev {1 2} 0} "*REF is 0*"
    raises "empty" {meas::worst_dev {} 1} "*empty*"
    raises "garbled" {meas::worst_dev {1 a} 1} "*not a number*"
}

# ================================================================ settle

group settle {
    # first order, tau = 100 ns, step at 1 us, record to 3 us, 1 ns samples
    set tau 1e-7
    set t {}
    set rise {}
    set fall {}
    for {set k 0} {$k <= 3000} {incr k} {
        set tk [expr {$k * 1e-9}]
        lappend t $tk
        set e [expr {$tk < 1e-6 ? 1.0 : exp(-($tk - 1e-6) / $tau)}]
        lappend rise [expr {1.0 - $e}]
        lappend fall [expr {0.5 + 0.5 * $e}]
    }
    # |1 - e - yf| <= band with yf = 1 - exp(-20): x = -tau ln(band + exp(-20))
    set want [expr {-$tau * log(1e-3 + exp(-20))}]
    near "rise, band 1e-3 (tau ln 1000)" [meas::settle $t $rise 1e-6 3e-6 1e-3] $want 0.2e-9
    set want [expr {-$tau * log(1e-3 / 0.5 + exp(-20))}]
    near "fall, band 1e-3 of a 0.5 step" [meas::settle $t $fall 1e-6 3e-6 1e-3] $want 0.2e-9
    near "T0 before the edge" [meas::settle $t $rise 0.5e-6 3e-6 1e-3] \
        [expr {0.5e-6 - $tau * log(1e-3 + exp(-20))}] 0.2e-9
    near "settled from T0" [meas::settle $t $rise 2.5e-6 3e-6 1e-3] 0.0 0
    # T1 between samples: Yfinal is the last sample before it
    near "T1 between samples" [meas::settle {0 1 2 3} {0 1 1 1} 0 2.5 0.1] 0.9 1e-12
    # ngspice-written RC step: tau = 1 us, step at 1 us, to 8 us
    set blk [meas::read_one [file join $ngs tran.dat]]
    set tt [meas::column $blk time]
    set vo [meas::column $blk vout]
    set yf [lindex $vo end]
    set want [expr {-1e-6 * log(0.01 + (1 - $yf))}]
    near "ngspice RC, band 1% ([format %.4g $want] s)" [meas::settle $tt $vo 1e-6 8e-6 0.01] $want 10e-9
    raises "T0 = T1" {meas::settle $t $rise 1e-6 1e-6 1e-3} "*not before*"
    raises "T0 > T1" {meas::settle $t $rise 2e-6 1e-6 1e-3} "*not before*"
    raises "record ends before T1" {meas::settle $t $rise 1e-6 4e-6 1e-3} "*ends*"
    raises "T0 before the record" {meas::settle $t $rise -1e-6 2e-6 1e-3} "*outside*"
    raises "band 0" {meas::settle $t $rise 1e-6 3e-6 0} "*BAND*"
    raises "no sample in (T0, T1]" {meas::settle {0 1 2} {0 1 1} 1.2 1.5 0.1} "*no sample*"
    raises "garbled" {meas::settle {0 1 2} {0 1 x} 0 2 0.1} "*not a number*"
}

# ================================================================ slew

group slew {
    # 0.2 V, rising at 5 V/us from 1 us to 1.6 V, flat, falling at 2 V/us from 5 us to 0.2 V
    set t {0 1e-6 1.28e-6 5e-6 5.7e-6 8e-6}
    set y {0.2 0.2 1.6 1.6 0.2 0.2}
    near "rise 5 V/us" [meas::slew $t $y 0 4e-6] 5e6 1
    near "fall 2 V/us, positive" [meas::slew $t $y 4e-6 8e-6] 2e6 1
    # a first-order rise: 10-90% = tau ln 9
    set tt {}
    set yy {}
    for {set k 0} {$k <= 2000} {incr k} {
        lappend tt [expr {$k * 1e-9}]
        lappend yy [expr {1 - exp(-$k * 1e-9 / 1e-7)}]
    }
    set want [expr {0.8 * [lindex $yy end] / (1e-7 * log(9.0))}]
    near "first order: 0.8/(tau ln 9)" [meas::slew $tt $yy 0 2e-6] $want [expr {1e-3 * $want}]
    raises "flat" {meas::slew {0 1 2} {1 1 1} 0 2} "*no step*"
    raises "T0 >= T1" {meas::slew $t $y 4e-6 4e-6} "*not before*"
    raises "T1 after the record" {meas::slew $t $y 0 9e-6} "*outside*"
    raises "instantaneous edge" {meas::slew {0 1 1 2} {0 0 1 1} 0 2} "*undefined*"
    raises "garbled" {meas::slew {0 1 2} {0 q 1} 0 2} "*not a number*"
}

# ================================================================ t_on

group t_on {
    # y = ref + 0.05 exp(-(t - 1 us)/100 ns) after 1 us (0 before), ref = 1; tol 0.01: tau ln 5
    set t {}
    set y {}
    set yn {}
    set ramp {}
    set yr {}
    for {set k 0} {$k <= 3000} {incr k} {
        set tk [expr {$k * 1e-9}]
        lappend t $tk
        set e [expr {$tk < 1e-6 ? 0.3 : 0.05 * exp(-($tk - 1e-6) / 1e-7)}]
        lappend y [expr {1.0 + $e}]
        lappend yn [expr {1.0 - $e}]
        lappend ramp [expr {0.2 + 1e5 * $tk}]
        lappend yr [expr {0.2 + 1e5 * $tk + $e}]
    }
    set want [expr {1e-7 * log(5.0)}]
    near "from above" [meas::t_on $t $y 1.0 0.01 1e-6] $want 0.2e-9
    near "from below" [meas::t_on $t $yn 1.0 0.01 1e-6] $want 0.2e-9
    near "per-sample REF" [meas::t_on $t $yr $ramp 0.01 1e-6] $want 0.2e-9
    # per-sample TOL = 1% of ref (ref = 1 here) gives the same
    near "per-sample TOL" [meas::t_on $t $y 1.0 [lrepeat [llength $t] 0.01] 1e-6] $want 0.2e-9
    near "T0 earlier" [meas::t_on $t $y 1.0 0.01 0.5e-6] [expr {0.5e-6 + $want}] 0.2e-9
    near "holds from T0" [meas::t_on $t $y 1.0 0.01 2e-6] 0.0 0
    # a later excursion counts: in the band, out at 2 us, back in by 2.1 us
    set g [lmap tk $t yk $y {expr {$tk >= 2e-6 && $tk < 2.1e-6 ? 1.5 : $yk}}]
    near "last entry after an excursion" [meas::t_on $t $g 1.0 0.01 1e-6] 1.1e-6 1e-9
    raises "last sample outside" {meas::t_on $t [lreplace $y end end 1.02] 1.0 0.01 1e-6} "*last sample*"
    raises "T0 after the record" {meas::t_on $t $y 1.0 0.01 4e-6} "*outside*"
    raises "REF list too short" {meas::t_on $t $y {1 1} 0.01 1e-6} "*REF*"
    raises "negative TOL" {meas::t_on $t $y 1.0 -0.01 1e-6} "*negative*"
    raises "garbled REF" {meas::t_on {0 1} {1 1} {1 a} 0.1 0} "*not a number*"
}

# ================================================================ max_abs_err

group max_abs_err {
    set x {0.1 0.5 0.9 1.3}
    set b {0.1 0.5 0.9 1.3}
    set a [lmap v $b e {0.001 -0.004 0.002 0.003} {expr {$v + $e}}]
    lassign [meas::max_abs_err $x $a $b] e at
    near "negative error is the worst" $e 0.004 1e-12
    near "at" $at 0.5 0
    lassign [meas::max_abs_err {1 2 3} {1.004 2.001 3.002} {1 2 3}] e at
    near "worst first" $e 0.004 1e-12
    near "worst first at" $at 1 0
    lassign [meas::max_abs_err {1 2 3} {1.001 2.002 2.996} {1 2 3}] e at
    near "worst last" $e 0.004 1e-12
    near "worst last at" $at 3 0
    raises "lengths" {meas::max_abs_err {1 2} {1 2} {1}} "*lengths*"
    raises "empty" {meas::max_abs_err {} {} {}} "*empty*"
    raises "garbled" {meas::max_abs_err {1} {a} {1}} "*not a number*"
}

# ================================================================ trimspan

# vos(code) = -20 + 0.7 code, -0.1 LSB at the 15/16 carry, +0.2 LSB at 31/32, -0.05 LSB at 47/48
proc trim_vos {c} {
    set v [expr {-20.0 + 0.7 * $c}]
    if {$c >= 16} { set v [expr {$v - 0.07}] }
    if {$c >= 32} { set v [expr {$v + 0.14}] }
    if {$c >= 48} { set v [expr {$v - 0.035}] }
    return $v
}
set trim_lsb [expr {([trim_vos 63] - [trim_vos 0]) / 63.0}]

group trimspan {
    set codes {}
    set vos {}
    for {set c 0} {$c < 64} {incr c} {
        lappend codes $c
        lappend vos [trim_vos $c]
    }
    set r [meas::trimspan $codes $vos]
    near "low" [dict get $r low] [expr {-20.0 - (-20.0 + 22.4 + 0.07)}] 1e-9
    near "high" [dict get $r high] [expr {(-20.0 + 44.1 + 0.035) - (-20.0 + 22.4 + 0.07)}] 1e-9
    near "lsb" [dict get $r lsb] [expr {(44.1 + 0.035) / 63}] 1e-9
    near "dnl 15/16" [dict get $r dnl_15_16] [expr {0.63 / $trim_lsb - 1}] 1e-9
    near "dnl 31/32" [dict get $r dnl_31_32] [expr {0.84 / $trim_lsb - 1}] 1e-9
    near "dnl 47/48" [dict get $r dnl_47_48] [expr {0.665 / $trim_lsb - 1}] 1e-9
    set r2 [meas::trimspan [lreverse $codes] [lreverse $vos]]
    ok "codes in reverse order" {$r2 eq $r}
    set r3 [meas::trimspan [lmap c $codes {format %.10e $c}] $vos]
    ok "codes written as floats" {$r3 eq $r}
    set need {0 15 16 31 32 47 48 63}
    set r4 [meas::trimspan $need [lmap c $need {trim_vos $c}]]
    ok "only the needed codes" {$r4 eq $r}
    raises "code 31 missing" {meas::trimspan {0 15 16 32 47 48 63} [lrepeat 7 1.0]} "*31*missing*"
    raises "duplicate code" {meas::trimspan [linsert $need 0 15] [lrepeat 9 1.0]} "*twice*"
    raises "code 64" {meas::trimspan [linsert $need 0 64] [lrepeat 9 1.0]} "*0..63*"
    raises "code 1.5" {meas::trimspan [linsert $need 0 1.5] [lrepeat 9 1.0]} "*0..63*"
    raises "lsb 0" {meas::trimspan $need [lrepeat 8 1.0]} "*lsb*"
    raises "lengths" {meas::trimspan $need {1 2}} "*VOS*"
}

# ================================================================ pair_span, code_step, step_drift

group pair_span {
    set r [meas::pair_span {0 32 63} {-21.0 1.0 23.0}]
    near "low" [dict get $r low] -22.0 1e-12
    near "high" [dict get $r high] 22.0 1e-12
    near "lsb" [dict get $r lsb] [expr {44.0 / 63}] 1e-12
    set r2 [meas::pair_span {63 0 32} {23.0 -21.0 1.0}]
    ok "any order" {$r2 eq $r}
    set r3 [meas::pair_span {0 32 63} {21.0 1.0 -23.0}]
    ok "a falling span keeps its signs" {[dict get $r3 low] > 0 && [dict get $r3 high] < 0}
    raises "code 32 missing" {meas::pair_span {0 63} {1 2}} "*32*missing*"
    raises "duplicate" {meas::pair_span {0 32 32 63} {1 2 3 4}} "*twice*"
    raises "garbled" {meas::pair_span {0 32 63} {1 x 3}} "*not a number*"
    raises "lsb 0" {meas::pair_span {0 32 63} {1 2 1}} "*lsb*"
}

group code_step {
    near "step" [meas::code_step {0 63} {-20.0 43.0}] 1.0 1e-12
    near "reversed" [meas::code_step {63 0} {43.0 -20.0}] 1.0 1e-12
    raises "code 63 missing" {meas::code_step {0 32} {1 2}} "*63*missing*"
    raises "empty" {meas::code_step {} {}} "*empty*"
    raises "step 0" {meas::code_step {0 63} {1 1}} "*step is 0*"
}

group step_drift {
    # +2% at 77 C is +400 ppm/C; -1% at -23 C is +200 ppm/C
    set r [meas::step_drift {-23 27 77} {0.99 1.0 1.02}]
    near "worst" [dict get $r worst] 400.0 1e-6
    near "at" [dict get $r at] 77 0
    set r [meas::step_drift {77 27 -23} {1.02 1.0 0.99}]
    near "worst, other order" [dict get $r worst] 400.0 1e-6
    # a falling step: -3% at 77 C is -600 ppm/C, larger than +1% at -23 C (-200 ppm/C)
    set r [meas::step_drift {-23 27 77} {1.01 1.0 0.97}]
    near "negative worst" [dict get $r worst] -600.0 1e-6
    set r [meas::step_drift {-23 27 77} {1.04 1.0 0.99}]
    near "worst at the cold end" [dict get $r worst] -800.0 1e-6
    near "cold end at" [dict get $r at] -23 0
    raises "no 27 C" {meas::step_drift {-40 105} {1 1}} "*27*"
    raises "only 27 C" {meas::step_drift {27} {1}} "*only*"
    raises "repeat" {meas::step_drift {27 27 105} {1 1 1}} "*twice*"
    raises "garbled" {meas::step_drift {27 105} {1 abc}} "*not a number*"
    raises "lengths" {meas::step_drift {27 105} {1}} "*STEPS*"
}

# ================================================================ gate_area

group gate_area {
    set f [write_file $gen/gate_area/cells.spice [join {
        "* cells"
        ".subckt inv A Y VDD VSS"
        "XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.2 nf=1"
        "XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1"
        ".ends inv"
        ".subckt top VDD VSS A Y"
        "XI1 A B VDD VSS inv"
        "XI2 B Y VDD VSS inv"
        "XW1 N A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=10 m=4 mult=4"
        "XW2 N A VSS VSS sky130_fd_pr__nfet_01v8"
        "+ W=1 L=3"
        "XR1 N VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100"
        "XC1 N VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
        "* XW9 N A VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=100"
        ".ends top"
    } \n]\n]
    near "inverter" [meas::gate_area $f inv] 0.3 1e-12
    near "top, with its inverters, m and a continued line" [meas::gate_area $f top] [expr {2 * 0.3 + 80 + 3}] 1e-9
    near "pattern" [meas::gate_area $f top XW*] 83.0 1e-9
    near "pattern, case" [meas::gate_area $f top xw1] 80.0 1e-9
    raises "no such cell" {meas::gate_area $f nosuch} "*no subcircuit*"
    raises "no file" {meas::gate_area $gen/gate_area/none.spice top} "*no such file*"
    set g [write_file $gen/gate_area/bad.spice ".subckt bad A\nXM A A 0 0 sky130_fd_pr__nfet_01v8 W=1\n.ends bad\n"]
    raises "no L" {meas::gate_area $g bad} "*no L*"
    set g [write_file $gen/gate_area/bad2.spice ".subckt bad A\nXM A A 0 0 sky130_fd_pr__nfet_01v8 W=1 L=zz\n.ends bad\n"]
    raises "garbled L" {meas::gate_area $g bad} "*not a number*"
}

# ================================================================ emit

# Runs tclsh on a small script that sources meas.tcl; returns {exit_code output}.
proc tcl_child {body} {
    set f [write_file $::gen/emit/child.tcl "source [list [file join $::root scripts meas.tcl]]\n$body\n"]
    set rc [catch {exec [info nameofexecutable] $f 2>@1} out opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $code $out]
}

group emit {
    ok "format %.6g" {[tcl_child {meas::emit ugb_mhz 8412345.678}] eq {0 {ugb_mhz = 8.41235e+06}}}
    ok "negative small" {[tcl_child {meas::emit x -0.000123456789}] eq {0 {x = -0.000123457}}}
    ok "integer" {[tcl_child {meas::emit n 42}] eq {0 {n = 42}}}
    foreach bad {NaN Inf -Inf abc {}} {
        lassign [tcl_child "meas::emit x [list $bad]"] code out
        ok "refuses \"$bad\"" {$code != 0 && ![string match "x = *" $out]}
    }
    raises "inf from a division" {meas::emit x [expr {1e308 * 10}]} "*non-finite*"
    raises "bad name" {meas::emit "a b" 1} "*name*"
    lassign [tcl_child {meas::emit_all [list a 1 b NaN]}] code out
    ok "emit_all prints nothing on a bad value" {$code != 0 && ![string match "*a = *" $out]}
    ok "emit_all" {[tcl_child {meas::emit_all {a 1 b 2.5}}] eq "0 {a = 1\nb = 2.5}"}
    raises "emit_all odd" {meas::emit_all {a}} "*pairs*"
}

# ================================================================ post scripts

group post_loop {
    # cm 0.1, 0.8, 0.9, 1.6 with different loops; the lowest pm first (case a) and last (case b)
    set sets {
        a {{0.1 1000 1e4 1e7} {0.8 1000 1e4 3e7} {0.9 800 1e4 3e7} {1.6 1000 1e4 4e7}}
        b {{0.1 1000 1e4 4e7} {0.8 1000 1e4 3e7} {0.9 800 1e4 3e7} {1.6 1000 1e4 1e7}}
    }
    foreach {case blocks} $sets {
        set text ""
        set res {}
        foreach bl $blocks {
            lassign $bl cm a0 fp1 fp2
            append text [loop_block $cm $a0 $fp1 $fp2]
            lassign [twopole_ugb_pm $a0 $fp1 $fp2] fu pm
            lappend res [list $cm [expr {20 * log10($a0)}] [expr {$fu / 1e6}] $pm]
        }
        write_file $gen/loop_$case/cm_ac.dat $text
        set pms [lmap r $res {lindex $r 3}]
        set ugbs [lmap r $res {lindex $r 2}]
        set k [meas::argmin $pms]
        ok "case $case: lowest pm is at index [expr {$case eq "a" ? 0 : 3}]" \
            {$k == ($case eq "a" ? 0 : 3)}
        foreach {vdd imid} {1.8 2 1.6 1} {
            set mid [lindex $res $imid]
            post_ok "loop $case vdd $vdd" loop $gen/loop_$case [dict create \
                dc_gain_db [list [lindex $mid 1] 1e-3] \
                ugb_mhz [list [lindex $mid 2] [expr {2e-3 * [lindex $mid 2]}]] \
                pm_deg [list [lindex $pms $k] 0.2] \
                pm_cm_v [list [lindex $res $k 0] 1e-9] \
                pm_mid_deg [list [lindex $mid 3] 0.2] \
                ugb_min_mhz [list [tcl::mathfunc::min {*}$ugbs] [expr {2e-3 * [tcl::mathfunc::min {*}$ugbs]}]] \
                ugb_max_mhz [list [tcl::mathfunc::max {*}$ugbs] [expr {2e-3 * [tcl::mathfunc::max {*}$ugbs]}]]] \
                $vdd
        }
    }
    post_fails "loop: SIGNOFF_VDD unset" loop $gen/loop_a ""
    post_fails "loop: SIGNOFF_VDD garbled" loop $gen/loop_a "1.8V"
    post_fails "loop: no cm_ac.dat" loop $gen/loop_none
    write_file $gen/loop_garbled/cm_ac.dat [string map {"e+00 " "e+0x "} [loop_block 0.9 1000 1e4 2e7]]
    post_fails "loop: garbled" loop $gen/loop_garbled
    write_file $gen/loop_nocm/cm_ac.dat [wr_block {frequency mag_db phase_deg} {{1 10 100} {10 0 -10} {0 -45 -90}}]
    post_fails "loop: no cm column" loop $gen/loop_nocm
    # a block written as -T (DC phase 180)
    set bad [loop_block 1.6 1000 1e4 2e7]
    set rows [lrange [split [string trim $bad \n] \n] 1 end]
    set text " frequency         cm                mag_db            phase_deg         \n"
    foreach r $rows {
        lassign $r f c m p
        append text [format " % .10e  % .10e  % .10e  % .10e \n" $f $c $m [expr {$p + 180}]]
    }
    write_file $gen/loop_sign/cm_ac.dat "[loop_block 0.9 1000 1e4 2e7]$text"
    post_fails "loop: one block with DC phase 180" loop $gen/loop_sign
    write_file $gen/loop_dupcm/cm_ac.dat "[loop_block 0.9 1000 1e4 2e7][loop_block 0.9 1000 1e4 3e7]"
    post_fails "loop: the same cm twice" loop $gen/loop_dupcm
}

# Blocks of one-pole-plus-far-pole loops whose UGBs are UGBS (MHz) at CMS.
proc cm_blocks {cms ugbs} {
    set text ""
    foreach cm $cms u $ugbs {
        # A0 = 1000, fp2 = 1 GHz: fp1 chosen so that the closed-form UGB is u MHz
        set lo 1.0
        set hi 1e7
        for {set k 0} {$k < 200} {incr k} {
            set mid [expr {sqrt($lo * $hi)}]
            if {[lindex [twopole_ugb_pm 1000.0 $mid 1e9] 0] < $u * 1e6} { set lo $mid } else { set hi $mid }
        }
        append text [loop_block $cm 1000.0 $lo 1e9]
    }
    return $text
}

group post_cmsweep {
    # worst deviation first (cm 0.1: -20%), then last (cm 1.7: +30%), then with the blocks out of order
    set cms {0.1 0.5 0.9 1.3 1.7}
    write_file $gen/cm_a/cm_ac.dat [cm_blocks $cms {8.0 9.5 10.0 10.5 11.5}]
    post_ok "cmsweep worst first" cmsweep $gen/cm_a {
        ugb_dev_pct {20.0 0.2} ugb_dev_cm_v {0.1 1e-9} ugb_mid_mhz {10.0 0.02}
        ugb_lo_mhz {8.0 0.016} ugb_hi_mhz {11.5 0.023}}
    write_file $gen/cm_b/cm_ac.dat [cm_blocks $cms {8.5 9.5 10.0 10.5 13.0}]
    post_ok "cmsweep worst last" cmsweep $gen/cm_b {
        ugb_dev_pct {30.0 0.2} ugb_dev_cm_v {1.7 1e-9} ugb_mid_mhz {10.0 0.02}
        ugb_lo_mhz {8.5 0.017} ugb_hi_mhz {13.0 0.026}}
    write_file $gen/cm_c/cm_ac.dat [cm_blocks {0.9 1.7 0.1 1.3 0.5} {10.0 13.0 8.5 10.5 9.5}]
    post_ok "cmsweep blocks out of order" cmsweep $gen/cm_c {
        ugb_dev_pct {30.0 0.2} ugb_dev_cm_v {1.7 1e-9} ugb_mid_mhz {10.0 0.02}
        ugb_lo_mhz {8.5 0.017} ugb_hi_mhz {13.0 0.026}}
    # VDD 1.7: mid-supply 0.85 -> nearest cm 0.9 (0.05) over 0.5 (0.35); with cms 0.1 0.8 0.9 1.6, VDD
    # 1.6 -> 0.8
    write_file $gen/cm_d/cm_ac.dat [cm_blocks {0.1 0.8 0.9 1.6} {8.0 8.8 10.0 11.0}]
    post_ok "cmsweep vdd 1.6: mid at 0.8" cmsweep $gen/cm_d {
        ugb_dev_pct {25.0 0.2} ugb_dev_cm_v {1.6 1e-9} ugb_mid_mhz {8.8 0.018}
        ugb_lo_mhz {8.0 0.016} ugb_hi_mhz {11.0 0.022}} 1.6
    write_file $gen/cm_one/cm_ac.dat [cm_blocks {0.9} {10.0}]
    post_fails "cmsweep: one block" cmsweep $gen/cm_one
    post_fails "cmsweep: no file" cmsweep $gen/cm_none
    post_fails "cmsweep: SIGNOFF_VDD unset" cmsweep $gen/cm_a ""
}

# step.dat: vin 0.2 -> 1.6 V at 1 us (2 ns edge), back at 6 us, record to 11 us; vout slews
# (SR_R from 1.01 us to 1.5 V, then 1.6 - 0.1 exp(-x/TAU_R); SR_F from 6.01 us to 0.3 V, then
# 0.2 + 0.1 exp(-x/TAU_F)). 2 ns samples. KICK moves vout down from 6.0005 to 6.004 us, with one more
# sample at 6.0008 us, while vin is still above its 50% level.
proc step_table {srr taur srf tauf {tend 11e-6} {kick 0}} {
    set t {}
    set vi {}
    set vo {}
    set t1 [expr {1.01e-6 + 1.3 / $srr}]
    set t2 [expr {6.01e-6 + 1.3 / $srf}]
    set times {}
    for {set k 0} {$k * 2e-9 <= $tend * (1 + 1e-12)} {incr k} {
        lappend times [expr {$k * 2e-9}]
        # one sample inside the falling edge, still above its 50% level
        if {$kick != 0 && $k == 3000} {
            lappend times 6.0008e-6
        }
    }
    foreach tk $times {
        lappend t $tk
        if {$tk <= 1e-6} {
            set v 0.2
        } elseif {$tk <= 1.002e-6} {
            set v [expr {0.2 + 1.4 * ($tk - 1e-6) / 2e-9}]
        } elseif {$tk <= 6e-6} {
            set v 1.6
        } elseif {$tk <= 6.002e-6} {
            set v [expr {1.6 - 1.4 * ($tk - 6e-6) / 2e-9}]
        } else {
            set v 0.2
        }
        lappend vi $v
        if {$tk <= 1.01e-6} {
            set o 0.2
        } elseif {$tk <= $t1} {
            set o [expr {0.2 + $srr * ($tk - 1.01e-6)}]
        } elseif {$tk <= 6.01e-6} {
            set o [expr {1.6 - 0.1 * exp(-($tk - $t1) / $taur)}]
            if {$tk > 6.0005e-6} {
                set o [expr {$o - $kick}]
            }
        } elseif {$tk <= $t2} {
            set o [expr {[expr {1.6 - 0.1 * exp(-(6.01e-6 - $t1) / $taur)}] - $srf * ($tk - 6.01e-6)}]
            if {$tk <= 6.004e-6} {
                set o [expr {$o - $kick}]
            }
        } else {
            set o [expr {0.2 + 0.1 * exp(-($tk - $t2) / $tauf)}]
        }
        lappend vo $o
    }
    return [list $t $vi $vo]
}

group post_step {
    # rise: 5 V/us, tau 100 ns; fall: 2 V/us, tau 150 ns. The 50% input crossings are at 1.001 and
    # 6.001 us; band 1.4 mV; settle = 9 ns + 1.3 V / SR + tau ln(0.1 / 1.4 mV)
    set cols [step_table 5e6 1e-7 2e6 1.5e-7]
    write_file $gen/step_a/step.dat [wr_block {time vin vout} $cols]
    set lnr [expr {log(0.1 / 1.4e-3)}]
    post_ok "step" step $gen/step_a [dict create \
        settle_us [list [expr {0.009 + 0.26 + 0.1 * $lnr}] 0.001] \
        settle_fall_us [list [expr {0.009 + 0.65 + 0.15 * $lnr}] 0.001] \
        slew_rise_v_per_us {5.0 0.01} \
        slew_fall_v_per_us {2.0 0.004}]
    # the other way round: slow rise, fast fall
    write_file $gen/step_b/step.dat [wr_block {time vin vout} [step_table 2e6 1.5e-7 5e6 1e-7]]
    post_ok "step, swapped speeds" step $gen/step_b [dict create \
        settle_us [list [expr {0.009 + 0.65 + 0.15 * $lnr}] 0.001] \
        settle_fall_us [list [expr {0.009 + 0.26 + 0.1 * $lnr}] 0.001] \
        slew_rise_v_per_us {2.0 0.004} \
        slew_fall_v_per_us {5.0 0.01}]
    # the falling edge kicks vout 5 mV down while vin is still above its 50% level: the rising settle
    # time is that of the clean record
    write_file $gen/step_kick/step.dat [wr_block {time vin vout} [step_table 5e6 1e-7 2e6 1.5e-7 11e-6 5e-3]]
    post_ok "step, feedthrough at the falling edge" step $gen/step_kick [dict create \
        settle_us [list [expr {0.009 + 0.26 + 0.1 * $lnr}] 0.001] \
        settle_fall_us [list [expr {0.009 + 0.65 + 0.15 * $lnr}] 0.001] \
        slew_rise_v_per_us {5.0 0.01} \
        slew_fall_v_per_us {2.0 0.01}]
    # no falling edge: the record stops at 5 us
    set c [step_table 5e6 1e-7 2e6 1.5e-7 5e-6]
    write_file $gen/step_nofall/step.dat [wr_block {time vin vout} $c]
    post_fails "step: no falling edge" step $gen/step_nofall
    write_file $gen/step_nocol/step.dat [wr_block {time vin out} $cols]
    post_fails "step: no vout column" step $gen/step_nocol
    write_file $gen/step_two/step.dat "[wr_block {time vin vout} $cols][wr_block {time vin vout} $cols]"
    post_fails "step: two blocks" step $gen/step_two
    post_fails "step: no file" step $gen/step_none
}

group post_step_far {
    # two records: fast (5 V/us, tau 100 ns) and slow (2 V/us, tau 150 ns) rise; the plain names carry the
    # slower settling and the lower slew, whichever order the records come in
    set lnr [expr {log(0.1 / 1.4e-3)}]
    set fast [expr {0.009 + 0.26 + 0.1 * $lnr}]
    set slow [expr {0.009 + 0.65 + 0.15 * $lnr}]
    file mkdir $gen/far
    write_file $gen/far/step_np.dat [wr_block {time vin vout} [step_table 5e6 1e-7 2e6 1.5e-7]]
    write_file $gen/far/step_pn.dat [wr_block {time vin vout} [step_table 2e6 1.5e-7 5e6 1e-7]]
    foreach order {{step_np.dat step_pn.dat} {step_pn.dat step_np.dat}} {
        set ::post_args $order
        post_ok "step_far, order $order" step $gen/far [dict create \
            step_np_settle_us [list $fast 0.001] step_np_settle_fall_us [list $slow 0.001] \
            step_pn_settle_us [list $slow 0.001] step_pn_settle_fall_us [list $fast 0.001] \
            settle_us [list $slow 0.001] settle_fall_us [list $slow 0.001] \
            slew_rise_v_per_us {2.0 0.004} slew_fall_v_per_us {2.0 0.004}]
    }
    set ::post_args {step_np.dat step_missing.dat}
    post_fails "step_far: one record missing" step $gen/far
    set ::post_args {}
}

group post_startup {
    # vdd 0 -> 1.8 V in 10 us, vin = vdd / 2, vout = vin (1 - exp(-(t - 9.5 us) / 2 us)) after 9.5 us:
    # t90 = 9 us; |vout - vin| <= 1% vin from 9.5 us + 2 us ln 100
    set t {}
    set vd {}
    set vi {}
    set vo {}
    set vo2 {}
    for {set k 0} {$k <= 4000} {incr k} {
        set tk [expr {$k * 1e-8}]
        lappend t $tk
        set d [expr {$tk < 1e-5 ? 1.8 * $tk / 1e-5 : 1.8}]
        lappend vd $d
        lappend vi [expr {$d / 2}]
        lappend vo [expr {$tk < 9.5e-6 ? 0.0 : $d / 2 * (1 - exp(-($tk - 9.5e-6) / 2e-6))}]
        lappend vo2 [expr {$d / 2 * 1.02}]
    }
    write_file $gen/su_a/startup.dat [wr_block {time vdd vin vout} [list $t $vd $vi $vo]]
    post_ok "startup" startup $gen/su_a [dict create t_on_us [list [expr {0.5 + 2 * log(100.0)}] 0.002]]
    # vdd already up, vout = vin from the start: 0
    set up [lrepeat [llength $t] 1.8]
    set half [lrepeat [llength $t] 0.9]
    write_file $gen/su_b/startup.dat [wr_block {time vdd vin vout} [list $t $up $half $half]]
    post_ok "startup: already on" startup $gen/su_b {t_on_us {0.0 0}}
    write_file $gen/su_c/startup.dat [wr_block {time vdd vin vout} [list $t $vd $vi $vo2]]
    post_fails "startup: the end is outside" startup $gen/su_c
    write_file $gen/su_d/startup.dat [wr_block {time vin vout} [list $t $vi $vo]]
    post_fails "startup: no vdd column" startup $gen/su_d
    post_fails "startup: no file" startup $gen/su_none
}

group post_follow {
    set vin {}
    for {set k 0} {$k <= 32} {incr k} {
        lappend vin [expr {0.1 + 0.05 * $k}]
    }
    set n [llength $vin]
    # worst first: -3 mV at 0.1 V
    set ea [lmap v $vin {expr {$v < 0.11 ? -3e-3 : 1e-3 * sin(10 * $v)}}]
    set voa [lmap v $vin e $ea {expr {$v + $e}}]
    write_file $gen/fo_a/follow.dat [wr_block {v-sweep vin vout} [list $vin $vin $voa]]
    post_ok "follow worst first" follow $gen/fo_a {err_mv {3.0 1e-4} err_vin_v {0.1 1e-9}}
    # worst last: +4 mV at 1.7 V
    set eb [lmap v $vin {expr {$v > 1.69 ? 4e-3 : 1e-3 * sin(10 * $v)}}]
    set vob [lmap v $vin e $eb {expr {$v + $e}}]
    write_file $gen/fo_b/follow.dat [wr_block {v-sweep vin vout} [list $vin $vin $vob]]
    post_ok "follow worst last" follow $gen/fo_b {err_mv {4.0 1e-4} err_vin_v {1.7 1e-9}}
    write_file $gen/fo_c/follow.dat "[wr_block {v-sweep vin vout} [list $vin $vin $voa]] 1.0 1.0\n"
    post_fails "follow: ragged last row" follow $gen/fo_c
    post_fails "follow: no file" follow $gen/fo_none
}

# The pair and step tables of a trimspan run: DAC_P from -22 to +22 mV, DAC_N from -21 to +21 mV; the step
# at -40, 27 and 105 C is 1% low, nominal and 2% high at the low end, nominal at mid-supply except +1% at
# 105 C, and 3% low at -40 C at the high end.
proc trimspan_side_files {dir {high_at_cold 0.97}} {
    write_file $dir/trimspan_p.dat [wr_block {code vos_mv} {{0 32 63} {-22.0 0.0 22.0}}]
    write_file $dir/trimspan_n.dat [wr_block {code vos_mv} {{0 32 63} {-21.0 0.0 21.0}}]
    set text ""
    foreach t {-40 27 105} {
        foreach w {0 1 2} {
            set s 0.7
            if {$w == 0 && $t == -40} { set s [expr {0.7 * 0.99}] }
            if {$w == 0 && $t == 105} { set s [expr {0.7 * 1.02}] }
            if {$w == 1 && $t == 105} { set s [expr {0.7 * 1.01}] }
            if {$w == 2 && $t == -40} { set s [expr {0.7 * $high_at_cold}] }
            foreach k {0 63} {
                append text [wr_block {temp place code vos_mv} [list [list $t] [list $w] [list $k] \
                    [list [expr {($k - 32) * $s}]]]]
            }
        }
    }
    write_file $dir/trimstep.dat $text
}

group post_trimspan {
    # one block per code, as an op loop with appendwrite writes (with the op plot's first vector)
    set text ""
    for {set c 0} {$c < 64} {incr c} {
        append text [wr_block {in code vos_mv} [list {1.0} [list $c] [list [trim_vos $c]]]]
    }
    write_file $gen/ts_a/trimspan.dat $text
    trimspan_side_files $gen/ts_a
    set area [expr {2 * [meas::gate_area [file join $root cells rrbuf_trimdac.spice] rrbuf_trimdac] \
        + [meas::gate_area [file join $root cells rrbuf_bias.spice] rrbuf_bias XMT*]}]
    set expect [dict create \
        low_mv [list [expr {[trim_vos 0] - [trim_vos 32]}] 1e-4] \
        high_mv [list [expr {[trim_vos 63] - [trim_vos 32]}] 1e-4] \
        lsb_mv [list $trim_lsb 1e-5] \
        dnl_15_16 [list [expr {0.63 / $trim_lsb - 1}] 1e-5] \
        dnl_31_32 [list [expr {0.84 / $trim_lsb - 1}] 1e-5] \
        dnl_47_48 [list [expr {0.665 / $trim_lsb - 1}] 1e-5] \
        p_low_mv {-22.0 1e-6} \
        p_high_mv {22.0 1e-6} \
        n_low_mv {-21.0 1e-6} \
        n_high_mv {21.0 1e-6} \
        gate_um2 [list $area 0.01]]
    ok "gate area in the budget's range" {$area > 1000 && $area < 10000}
    post_ok "trimspan, a block per code" trimspan $gen/ts_a $expect
    set codes {}
    for {set c 63} {$c >= 0} {incr c -1} {
        lappend codes $c
    }
    write_file $gen/ts_b/trimspan.dat [wr_block {code vos_mv} [list $codes [lmap c $codes {trim_vos $c}]]]
    trimspan_side_files $gen/ts_b
    post_ok "trimspan, one block, codes descending" trimspan $gen/ts_b $expect
    set codes [lsearch -all -inline -not -exact $codes 48]
    write_file $gen/ts_c/trimspan.dat [wr_block {code vos_mv} [list $codes [lmap c $codes {trim_vos $c}]]]
    trimspan_side_files $gen/ts_c
    post_fails "trimspan: code 48 missing" trimspan $gen/ts_c
    write_file $gen/ts_d/trimspan.dat "[wr_block {code vos_mv} {{0 15 16 31} {1 2 3 4}}][wr_block {code vos} {{32 47 48 63} {5 6 7 8}}]"
    trimspan_side_files $gen/ts_d
    post_fails "trimspan: blocks with different columns" trimspan $gen/ts_d
    post_fails "trimspan: no file" trimspan $gen/ts_none
    file copy -force $gen/ts_b $gen/ts_e
    file delete $gen/ts_e/trimspan_n.dat
    post_fails "trimspan: no DAC_N table" trimspan $gen/ts_e
}

group post_trimstep {
    # the step tables of trimspan_side_files: low end 1% low at -40 C and 2% high at 105 C, mid-supply +1% at
    # 105 C, high end 3% low at -40 C
    file mkdir $gen/st_a
    trimspan_side_files $gen/st_a
    set expect [dict create \
        step_low_mv {0.7 1e-6} \
        step_mid_mv {0.7 1e-6} \
        step_high_mv {0.7 1e-6} \
        drift_low_ppm [list [expr {0.02 / 78 * 1e6}] 0.01] \
        drift_mid_ppm [list [expr {0.01 / 78 * 1e6}] 0.01] \
        drift_high_ppm [list [expr {0.03 / 67 * 1e6}] 0.01] \
        step_tc_low_ppm [list [expr {0.02 / 78 * 1e6}] 0.01] \
        step_tc_mid_ppm [list [expr {0.01 / 78 * 1e6}] 0.01] \
        step_tc_high_ppm [list [expr {0.03 / 67 * 1e6}] 0.01]]
    post_ok "trimstep" trimstep $gen/st_a $expect
    # the high end's step 3% high at -40 C: a negative drift, printed signed and as its magnitude
    file mkdir $gen/st_neg
    trimspan_side_files $gen/st_neg 1.03
    dict set expect drift_high_ppm [list [expr {-0.03 / 67 * 1e6}] 0.01]
    post_ok "trimstep, a falling step at the high end" trimstep $gen/st_neg $expect
    file mkdir $gen/st_f
    write_file $gen/st_f/trimstep.dat [wr_block {temp place code vos_mv} {{-40 105} {1 1} {0 63} {0 1}}]
    post_fails "trimstep: no 27 C step" trimstep $gen/st_f
    post_fails "trimstep: no file" trimstep $gen/st_none
}

# ================================================================ package index

group package {
    set f [write_file $gen/pkg/req.tcl "lappend auto_path [list [file join $root scripts]]\nputs [package require meas]\n"]
    ok "package require meas" {[exec [info nameofexecutable] $f] eq "1.0"}
}

# ================================================================ trim bench procedures

group read_echo {
    set log "Circuit: x\nfound_code = 3.7000000000e+01\n  vos_27 = -1.25e-04  \nvos_mid=2e-3\nnoise line\n"
    set r [meas::read_echo $log {found_code vos_27 vos_mid}]
    near "code" [dict get $r found_code] 37 1e-9
    near "negative sign kept" [dict get $r vos_27] -1.25e-4 1e-12
    near "no blanks around =" [dict get $r vos_mid] 2e-3 1e-12
    raises "missing name" {meas::read_echo $log {vos_105}} "*no line*vos_105*"
    raises "name twice" {meas::read_echo "a = 1\na = 2\n" {a}} "*2 times*"
    raises "garbled value" {meas::read_echo "a = 1.2.3\n" {a}} "*a*"
    raises "empty value" {meas::read_echo "a = \n" {a}} "*a*"
    raises "prefix is not the name" {meas::read_echo "xa = 1\n" {a}} "*no line*"
}

group bits_code {
    ok "100101 = 37" {[meas::bits_code {1.8 0 0 1.79 0.01 1.8} 1.8] == 37}
    ok "MSB first: 1 0 = 2" {[meas::bits_code {1.8 0} 1.8] == 2}
    ok "0 1 = 1" {[meas::bits_code {0 1.8} 1.8] == 1}
    ok "all ones 63" {[meas::bits_code [lrepeat 6 1.7] 1.7] == 63}
    raises "level between rails" {meas::bits_code {1.8 0.9 0} 1.8} "*bit 1*between*"
    raises "empty" {meas::bits_code {} 1.8} "*empty*"
    raises "vdd 0" {meas::bits_code {0 0} 0} "*positive*"
    raises "garbled" {meas::bits_code {1.8 abc} 1.8} "*"
}

group decisions {
    # PRE falls at 10 and 30, rises at 20 and 40; CMP enters its top band (0.9 of VDD = 1) at 12.8 in window 1,
    # and leaves it at 31 and comes back at 35.8 in window 2
    set t   {0 9.9 10.1 11 13 19.9 20.1 29.9 30.1 30.5 31.5 34 36 39.9 40.1 50}
    set pre {1 1   0    0  0  0    1    1    0    0    0    0  0  0    1    1}
    set cmp {0 0   0    0  1  1    1    1    1    1    0    0  1  1    1    1}
    set d [meas::decisions $t $pre $cmp 0.5 0 50]
    ok "two windows" {[llength $d] == 2}
    # 0 -> 1 between 11 and 13 reaches 0.9 at 12.8; PRE 1 -> 0 between 9.9 and 10.1 at 10
    near "first: 12.8 - 10" [lindex $d 0] 2.8 1e-9
    # the last entry into the band in window 2, between 34 and 36 at 35.8; PRE falls at 30
    near "second: last entry 35.8 - 30" [lindex $d 1] 5.8 1e-9
    ok "both read 1" {[meas::decision_states $t $pre $cmp 0.5 0 50] eq {1 1}}

    # A window whose CMP holds its final band throughout gives 0; TO cuts the search
    set d2 [meas::decisions $t $pre [lrepeat [llength $t] 1] 0.5 0 50]
    ok "no crossing: zeros" {$d2 eq {0.0 0.0}}
    set d3 [meas::decisions $t $pre $cmp 0.5 0 25]
    ok "TO cuts the second window" {[llength $d3] == 1}
    raises "no PRE fall" {meas::decisions $t [lrepeat [llength $t] 1] $cmp 0.5 0 50} "*no falling edge*"
}

group decisions_rails {
    # One window at VDD = 1.8, LEVEL 0.9: PRE falls at 5 (4.9 .. 5.1), rises at 45 (44.9 .. 45.1)
    set t   {0 4.9 5.1 6 8 10 20 30 44.9 45.1 50}
    set pre {1.8 1.8 0 0 0 0 0 0 0 1.8 1.8}

    # Rise to 1.8 V over 6 .. 8: enters 1.62 V at 7.8, so 2.8 after the fall (0.18 V, the wrong band, is 6.2)
    set up {0 0 0 0 1.8 1.8 1.8 1.8 1.8 1.8 1.8}
    near "rise to the top band" [lindex [meas::decisions $t $pre $up 0.9 0 50] 0] 2.8 1e-9
    ok "rise reads 1" {[meas::decision_states $t $pre $up 0.9 0 50] eq {1}}

    # Fall from 1.8 V over 6 .. 10: enters 0.18 V at 9.6, so 4.6 after the fall
    set dn {1.8 1.8 1.8 1.8 0.9 0 0 0 0 0 0}
    near "fall to the bottom band" [lindex [meas::decisions $t $pre $dn 0.9 0 50] 0] 4.6 1e-9
    ok "fall reads 0" {[meas::decision_states $t $pre $dn 0.9 0 50] eq {0}}

    # A glitch to 1 that returns: the final state is the later entry into the bottom band, at 10 + 0.9 * 10 = 19,
    # 14 after the fall
    set gl {0 0 0 0 1.8 1.8 0 0 0 0 0}
    near "glitch, then back to 0" [lindex [meas::decisions $t $pre $gl 0.9 0 50] 0] 14.0 1e-9
    ok "glitch reads 0" {[meas::decision_states $t $pre $gl 0.9 0 50] eq {0}}

    # VDD given apart from LEVEL: at VDD = 2.0 the top band starts at 1.8, reached only at 8
    near "VDD sets the band" [lindex [meas::decisions $t $pre $up 0.9 0 50 2.0] 0] 3.0 1e-9

    # A decision that never settles fails: CMP past LEVEL but short of 90% at the window's end, or resting mid-rail
    set slow {0 0 0 0 0.3 0.6 0.9 1.2 1.2 1.4 1.8}
    raises "ends at 1.3 V of 1.8" {meas::decisions $t $pre $slow 0.9 0 50} "*never settles*"
    raises "mid-rail throughout" {meas::decisions $t $pre [lrepeat 11 0.9] 0.9 0 50} "*never settles*"
    raises "states fail alike" {meas::decision_states $t $pre $slow 0.9 0 50} "*never settles*"

    # Missing or garbled input fails
    raises "ragged" {meas::decisions {0 1 2} {1 0} {0 0 0} 0.5 0 2} "*"
    raises "empty" {meas::decisions {} {} {} 0.5 0 2} "*empty*"
    raises "garbled sample" {meas::decisions $t $pre [lreplace $up 4 4 1.8x] 0.9 0 50} "*not a number*"
    raises "NaN sample" {meas::decisions $t $pre [lreplace $up 4 4 nan] 0.9 0 50} "*non-finite*"
    raises "garbled VDD" {meas::decisions $t $pre $up 0.9 0 50 1.8V} "*not a number*"
    raises "VDD not positive" {meas::decisions $t $pre $up 0.9 0 50 0} "*not positive*"
}

group before_falls {
    # PRE high 0-1, 3-4 and 6-7 us (1 ns edges); Y = 10 t (t in us), so Y at 0.1 us before each fall
    set t {}
    set pre {}
    set y {}
    for {set k 0} {$k <= 800} {incr k} {
        set tk [expr {$k * 1e-8}]
        lappend t $tk
        set ph [expr {fmod($tk * 1e6, 3.0)}]
        lappend pre [expr {$ph < 1.0 ? 1.8 : 0.0}]
        lappend y [expr {10.0 * $tk * 1e6}]
    }
    set v [meas::before_falls $t $pre $y 0.9 0 8e-6 1e-7]
    ok "three falls" {[llength $v] == 3}
    near "first" [lindex $v 0] 9.0 0.06
    near "second" [lindex $v 1] 39.0 0.06
    near "third" [lindex $v 2] 69.0 0.06
    set v [meas::before_falls $t $pre $y 0.9 2e-6 5e-6 0]
    ok "window: one fall" {[llength $v] == 1}
    near "window: at the edge" [lindex $v 0] 40.0 0.06
    raises "no fall in the window" {meas::before_falls $t $pre $y 0.9 7.5e-6 8e-6 1e-7} "*no falling edge*"
    raises "lead before the record" {meas::before_falls $t $pre $y 0.9 0 8e-6 2e-6} "*outside the record*"
    raises "negative lead" {meas::before_falls $t $pre $y 0.9 0 8e-6 -1e-7} "*negative*"
    raises "garbled" {meas::before_falls $t $pre {a b} 0.9 0 8e-6 1e-7}
}

group fit_slope {
    near "exact line" [meas::fit_slope {32 16 24 20 22 21} {4.0 -4.0 0.0 -2.0 -1.0 -1.5}] 0.5 1e-12
    near "falling line" [meas::fit_slope {0 1 2} {3 1 -1}] -2.0 1e-12
    # scatter about a slope of 2 that cancels in the sums
    near "scatter" [meas::fit_slope {0 1 2 3} {0.1 1.9 4.1 5.9}] 1.96 1e-9
    raises "one point" {meas::fit_slope {1} {2}} "*at least two*"
    raises "unequal" {meas::fit_slope {1 2 3} {2 3}} "*need equal*"
    raises "constant x" {meas::fit_slope {1 1 1} {1 2 3}} "*constant*"
    raises "garbled" {meas::fit_slope {1 x} {1 2}}
}

group decision_figures {
    # LSB 0.8 mV: 0.5 us at 0.04 mV (0.05 LSB), 3 us at 8 uV (0.01 LSB), 10 us at 0.4 mV
    set a [dict create lsb 0.8e-3 decisions {0.5e-6 3e-6 0.1e-6} overdrives {0.04e-3 -8e-6 -2e-3}]
    set b [dict create lsb 0.8e-3 decisions {10e-6 0.2e-6} overdrives {0.4e-3 0.01e-3}]
    foreach order [list [list $a $b] [list $b $a]] {
        lassign [meas::decision_figures $order 0.05 8e-6] all above odmin late
        near "slowest ($order)" $all 10e-6 1e-12
        near "slowest above 0.05 LSB" $above 10e-6 1e-12
        near "smallest overdrive" $odmin 0.01 1e-9
        ok "one late" {$late == 1}
    }
    lassign [meas::decision_figures [list $a] 0.05 8e-6] all above odmin late
    near "one search: slowest" $all 3e-6 1e-12
    near "one search: above, the 0.05 LSB edge counts" $above 0.5e-6 1e-12
    ok "none late" {$late == 0}
    lassign [meas::decision_figures [list [dict create lsb 1e-3 decisions {5e-6} overdrives {1e-5}]] 0.05 8e-6] \
        all above odmin late
    near "none above: 0" $above 0.0 1e-15
    raises "unequal" {meas::decision_figures [list [dict create lsb 1e-3 decisions {1 2} overdrives {1}]] 0.05 8} \
        "*against*"
    raises "zero LSB" {meas::decision_figures [list [dict create lsb 0 decisions {1} overdrives {1}]] 0.05 8} \
        "*not positive*"
    raises "no decision" {meas::decision_figures {} 0.05 8} "*no decision*"
    raises "garbled" {meas::decision_figures [list [dict create lsb 1e-3 decisions {x} overdrives {1}]] 0.05 8}
}

group drift {
    # +1 mV at 105 C (78 K), -0.5 mV at -40 C (67 K): slopes 12.8 and 7.46 uV/K; the larger is picked
    near "worst last" [meas::drift {-0.0005 0.001} {-40 105} 0 27] [expr {0.001 / 78.0}] 1e-12
    near "worst first" [meas::drift {0.001 -0.0005} {105 -40} 0 27] [expr {0.001 / 78.0}] 1e-12
    near "relative to vos0" [meas::drift {0.0012} {127} 0.0002 27] 1e-5 1e-15
    near "sign-free" [meas::drift {-0.0008} {127} 0.0002 27] 1e-5 1e-15
    raises "unequal lists" {meas::drift {1 2} {3} 0 27} "*"
    raises "T equals T0" {meas::drift {1} {27} 0 27} "*equals*"
    raises "empty" {meas::drift {} {} 0 27} "*"
}

# ================================================================ extracted wiring

group sim_count {
    set log "sequence 1: power-up\nFAIL seq 1: done is x\nFAIL seq 2: code\[0\] is z\nreset_unknowns = 2\n"
    ok "two FAIL lines, count 2" {[meas::sim_count $log reset_unknowns] == 2}
    ok "clean log, count 0" {[meas::sim_count "searches 20\nfailures = 0\n" failures] == 0}
    ok "count 12 read as decimal, not 1 or 2" {[meas::sim_count "[string repeat "FAIL x\n" 12]failures = 12\n" failures] == 12}
    ok "FAIL inside a line is not counted" {[meas::sim_count "note: no FAIL here\nfailures = 0\n" failures] == 0}
    raises "missing line" {meas::sim_count "FATAL: watchdog\n" failures} "*no line*failures*"
    raises "other name only" {meas::sim_count "reset_unknowns = 0\n" failures} "*no line*"
    raises "prefix is not the name" {meas::sim_count "xfailures = 0\n" failures} "*no line*"
    raises "given twice" {meas::sim_count "failures = 0\nfailures = 0\n" failures} "*2 times*"
    raises "garbled count" {meas::sim_count "failures = 1x\nFAIL a\n" failures} "*not a count*"
    raises "negative count" {meas::sim_count "failures = -1\n" failures} "*not a count*"
    raises "empty count" {meas::sim_count "failures = \n" failures} "*not a count*"
    raises "fewer FAIL lines than counted" {meas::sim_count "FAIL a\nfailures = 2\n" failures} "*1 FAIL lines*"
    raises "more FAIL lines than counted" {meas::sim_count "FAIL a\nFAIL b\nfailures = 0\n" failures} "*2 FAIL lines*"
}

group net_caps {
    # tests/cases/wiring/extracted.spice: GP 3f to VSUBS, 1.5f to GN, 2.5e-15 to VSUBS; GN 0.002p to VSUBS;
    # GPX, a name that begins with GP, 7.25f apart
    set w [file join $root tests cases wiring extracted.spice]
    set c [meas::net_caps $w]
    near "GP, coupling counted once" [dict get $c GP] 7.0 1e-9
    near "GN, pF suffix and coupling" [dict get $c GN] 3.5 1e-9
    near "GPX apart from GP" [dict get $c GPX] 7.25 1e-9
    ok "a device terminal alone is no wiring" {![dict exists $c VDD]}
    # the coupling capacitor listed the other way round gives the same sums
    set text [string map {"C1 GP GN" "C1 GN GP"} [read [set fh [open $w]]]]
    close $fh
    set c2 [meas::net_caps [write_file $gen/wiring/swapped.spice $text]]
    near "GP, coupling reversed" [dict get $c2 GP] 7.0 1e-9
    near "GN, coupling reversed" [dict get $c2 GN] 3.5 1e-9
    raises "no file" {meas::net_caps $gen/wiring/none.spice} "*no such file*"
    raises "no capacitor" {meas::net_caps [write_file $gen/wiring/nocap.spice "X0 a b c d nfet w=1 l=1\n"]} "*no capacitor*"
    raises "garbled value" {meas::net_caps [write_file $gen/wiring/bad.spice "C0 a b 3ff\n"]} "*does not parse*"
    raises "three fields" {meas::net_caps [write_file $gen/wiring/short.spice "C0 a 3f\n"]} "*fields*"
    raises "continued line" {meas::net_caps [write_file $gen/wiring/cont.spice "C0 a b 3f\n+ m=2\n"]} "*continued*"
    raises "negative" {meas::net_caps [write_file $gen/wiring/neg.spice "C0 a b -3f\n"]} "*negative*"
}

group wiring_script {
    set w [file join $root tests cases wiring extracted.spice]
    set script [file join $root scripts wiring.tcl]
    set rc [catch {exec tclsh $script $w GP=12 GN=3 2>@1} out]
    ok "runs" {$rc == 0}
    ok "GP within its budget" {[regexp {wiring GP +7\.00 fF +budget +12\.0 fF +within} $out]}
    ok "GN over its budget" {[regexp {wiring GN +3\.50 fF +budget +3\.0 fF +OVER} $out]}
    ok "summary" {[string match "*1 of 2 nets within budget*" $out]}
    ok "a missing net fails" {[catch {exec tclsh $script $w GP=12 INN=30 2>@1}] == 1}
    ok "a missing netlist fails" {[catch {exec tclsh $script $gen/wiring/none.spice GP=12 2>@1}] == 1}
    ok "a garbled budget fails" {[catch {exec tclsh $script $w GP=twelve 2>@1}] == 1}
}

# ================================================================ mismatch records

group stats {
    # 2 4 4 4 5 5 7 9: mean 5, sample sigma sqrt(32/7)
    set r [meas::stats {2 4 4 4 5 5 7 9}]
    near "mean" [dict get $r mean] 5.0 1e-12
    near "sigma (n - 1)" [dict get $r sigma] [expr {sqrt(32.0 / 7)}] 1e-12
    ok "least and greatest" {[dict get $r min] == 2 && [dict get $r max] == 9}
    ok "their indices" {[dict get $r imin] == 0 && [dict get $r imax] == 7}
    set r [meas::stats {9 7 5 5 4 4 4 2}]
    ok "reversed: indices" {[dict get $r imin] == 7 && [dict get $r imax] == 0}
    set r [meas::stats {-3 1 -3 1}]
    ok "ties: the first" {[dict get $r imin] == 0 && [dict get $r imax] == 1}
    raises "one value" {meas::stats {1.0}} "*at least 2*"
    raises "garbled" {meas::stats {1.0 x}} "*not a number*"
}

group histogram {
    set h [meas::histogram {-0.5 0.0 0.1 0.25 0.5 0.99 1.0 1.5} 0 1 4]
    ok "counts" {[dict get $h counts] eq {2 1 1 2}}
    ok "under and over" {[dict get $h under] == 1 && [dict get $h over] == 1}
    raises "no bins" {meas::histogram {1 2} 0 1 0} "*positive integer*"
    raises "empty range" {meas::histogram {1 2} 1 1 4} "*not above*"
}

group read_values {
    set f [write_file $gen/values/values.csv "row,where,value,unit,netlist\na,typical sample 1,1.5,mV,schematic\na,typical sample 2,-2.5e-1,mV,schematic\nb,typical,3,uA,schematic\n"]
    set v [meas::read_values $f]
    ok "three records" {[llength $v] == 3}
    near "a value with an exponent" [lindex $v 1 2] -0.25 1e-12
    raises "no file" {meas::read_values $gen/values/none.csv} "*no such file*"
    raises "other header" {meas::read_values [write_file $gen/values/h.csv "row,where,value\na,b,1\n"]} "*header*"
    raises "four fields" {meas::read_values [write_file $gen/values/f.csv "row,where,value,unit,netlist\na,b,1,mV\n"]} "*fields*"
    raises "garbled value" {meas::read_values [write_file $gen/values/g.csv "row,where,value,unit,netlist\na,b,1.2.3,mV,x\n"]} "*not a number*"
    raises "no values" {meas::read_values [write_file $gen/values/e.csv "row,where,value,unit,netlist\n"]} "*no values*"
    set script [file join $root scripts mismatch_record.tcl]
    set rc [catch {exec tclsh $script $f a:-3:3:2 2>@1} out]
    ok "record script runs" {$rc == 0}
    ok "record: mean and samples" {[string match "a: 2 samples, mean 0.625 mV*" $out]}
    ok "record: least and greatest with where" {[string match "*least -0.25 (typical sample 2), greatest 1.5 (typical sample 1)*" $out]}
    ok "record: a row without samples fails" {[catch {exec tclsh $script $f b 2>@1}] == 1}
    ok "record: one corner, no lines a corner" {![string match "*  a at *" $out]}
    set f2 [write_file $gen/values/corners.csv "row,where,value,unit,netlist\na,typical sample 1,1,uA,s\na,fast_hot sample 1,10,uA,s\na,typical sample 2,3,uA,s\na,fast_hot sample 2,30,uA,s\n"]
    set rc [catch {exec tclsh $script $f2 a 2>@1} out]
    ok "record: two corners run" {$rc == 0}
    ok "record: all samples together" {[string match "a: 4 samples, mean 11 uA*" $out]}
    ok "record: typical alone" {[string match "*  a at typical: 2 samples, mean 2 uA*least 1 (typical sample 1), greatest 3 (typical sample 2)*" $out]}
    ok "record: fast_hot alone" {[string match "*  a at fast_hot: 2 samples, mean 20 uA*least 10 (fast_hot sample 1), greatest 30 (fast_hot sample 2)*" $out]}
}

# ================================================================ merged extraction

source [file join $root scripts merge_parallel.tcl]

# The merged instance lines of TEXT, as {d g s b model dict-of-parameters}.
proc merged_lines {text} {
    set merge::count 0
    lassign [merge::netlist $text] out n_in n_out
    set r {}
    foreach line [split $out \n] {
        if {[regexp {^XM[0-9]+ (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$} $line -> d g s b model rest]} {
            set p [dict create]
            foreach kv $rest { lassign [split $kv =] k v; dict set p $k $v }
            lappend r [list $d $g $s $b $model $p]
        }
    }
    return [list $r $n_in $n_out $out]
}

group merge_parallel {
    set fh [open [file join $root tests cases merge extracted.spice]]
    set text [read $fh]
    close $fh
    lassign [merged_lines $text] r n_in n_out out
    ok "five transistors in, three instances out" {$n_in == 5 && $n_out == 3}
    # NMOS: X0 (drain VSS) and X1 (drain OUT) are one pair; the OUT node's areas 0.132 and 0.248 average to 0.19
    set nm [lindex $r 0]
    ok "NMOS between OUT and VSS" {[lrange $nm 0 4] eq {OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt}}
    near "NMOS ad on OUT" [dict get [lindex $nm 5] ad] 0.19 1e-9
    near "NMOS pd on OUT" [dict get [lindex $nm 5] pd] 1.675 1e-9
    near "NMOS as on VSS" [dict get [lindex $nm 5] as] 0.132 1e-9
    ok "NMOS m=2 mult=2" {[dict get [lindex $nm 5] m] == 2 && [dict get [lindex $nm 5] mult] == 2}
    # PMOS of 1.2 um: X3's drain is VDD, so its 0.348 belongs to VDD's side
    set pm [lindex $r 1]
    ok "PMOS between OUT and VDD" {[lrange $pm 0 4] eq {OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt}}
    near "PMOS ad on OUT" [dict get [lindex $pm 5] ad] 0.174 1e-9
    near "PMOS as on VDD" [dict get [lindex $pm 5] as] 0.261 1e-9
    ok "a finger of another width stays apart" {[dict get [lindex $r 2 5] w] == 1.0 && [dict get [lindex $r 2 5] m] == 1}
    ok "the MIM and the capacitor are kept" {[string match "*X4 CCP OUT sky130_fd_pr__cap_mim_m3_1*" $out] && [string match "*C0 GP VSS 1.5f*" $out]}
    # the same devices listed the other way round give the same instances
    set lines [split $text \n]
    set body [lrange $lines 2 end-2]
    set rev [join [concat [lrange $lines 0 1] [lreverse $body] [lrange $lines end-1 end]] \n]
    lassign [merged_lines $rev] r2
    set nm2 [lsearch -inline -index 4 $r2 sky130_fd_pr__nfet_01v8_lvt]
    near "reversed: NMOS ad on OUT" [dict get [lindex $nm2 5] ad] 0.19 1e-9
    ok "reversed: three instances" {[llength $r2] == 3}
    raises "garbled parameter" {merge::netlist ".subckt a\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 ad=x pd=1 as=1 ps=1\n.ends\n"} "*not a number*"
    lassign [merged_lines ".subckt a\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1.5k pd=2m as=3u ps=4e-3\n.ends\n"] r3
    near "suffix k" [dict get [lindex $r3 0 5] ad] 1500 1e-9
    near "suffix m" [dict get [lindex $r3 0 5] pd] 0.002 1e-12
    near "suffix u" [dict get [lindex $r3 0 5] as] 3e-6 1e-15
    near "exponent" [dict get [lindex $r3 0 5] ps] 0.004 1e-12
    raises "unknown suffix" {merge::netlist ".subckt a\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1x pd=1 as=1 ps=1\n.ends\n"} "*not a number*"
    raises "missing width" {merge::netlist ".subckt a\nX0 a b c d sky130_fd_pr__nfet_01v8 l=1 ad=1 pd=1 as=1 ps=1\n.ends\n"} "*no w*"
    raises "already multiplied" {merge::netlist ".subckt a\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1 pd=1 as=1 ps=1 m=2\n.ends\n"} "*already has m*"
    raises "continuation" {merge::netlist ".subckt a\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n+ ad=1\n.ends\n"} "*continuation*"
    raises "no .ends" {merge::netlist ".subckt a\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1 pd=1 as=1 ps=1\n"} "*no .ends*"
    set script [file join $root scripts merge_parallel.tcl]
    ok "a netlist without transistors fails" {[catch {exec tclsh $script [write_file $gen/merge/none.spice ".subckt a\nC0 a b 1f\n.ends\n"] $gen/merge/out.spice 2>@1}] == 1}
    ok "a missing netlist fails" {[catch {exec tclsh $script $gen/merge/missing.spice $gen/merge/out.spice 2>@1}] == 1}
    set rc [catch {exec tclsh $script [file join $root tests cases merge extracted.spice] $gen/merge/out.spice 2>@1} msg]
    ok "the script writes the merged netlist" {$rc == 0 && [file isfile $gen/merge/out.spice] && [string match "*5 transistors -> 3 instances*" $msg]}
}

# ================================================================ model bench

# A sine sampled every DT seconds for N samples: OFFSET + AMP sin(2 pi F t + PHASE_DEG)
proc sine {f amp phase_deg offset dt n} {
    set t {}
    set y {}
    set w [expr {2.0 * $::PI * $f}]
    for {set i 0} {$i < $n} {incr i} {
        set tv [expr {$i * $dt}]
        lappend t $tv
        lappend y [expr {$offset + $amp * sin($w * $tv + $phase_deg * $::PI / 180.0)}]
    }
    return [list $t $y]
}

group tone {
    lassign [sine 1e6 2.0 30.0 0.3 1e-9 5000] t y
    set r [meas::tone $t $y 1e6 0]
    near "amplitude" [dict get $r amplitude] 2.0 1e-6
    near "phase" [dict get $r phase_deg] 30.0 1e-4
    set r [meas::tone $t $y 1e6 1.37e-6]
    near "amplitude, window off the samples" [dict get $r amplitude] 2.0 1e-4
    near "phase, window off the samples" [dict get $r phase_deg] 30.0 1e-2
    lassign [sine 2e6 0.5 -120.0 0.0 1e-9 3000] t y
    set r [meas::tone $t $y 2e6 0]
    near "half amplitude" [dict get $r amplitude] 0.5 1e-6
    near "lagging phase" [dict get $r phase_deg] -120.0 1e-4
    set neg [lmap v $y {expr {-$v}}]
    near "inverted: phase 180 away" [dict get [meas::tone $t $neg 2e6 0] phase_deg] 60.0 1e-4
    near "the other frequency is rejected" [dict get [meas::tone $t $y 1e6 0] amplitude] 0.0 1e-6
    raises "F zero" {meas::tone $t $y 0 0} "*not positive*"
    raises "FROM outside" {meas::tone $t $y 2e6 5e-6} "*outside*"
    raises "less than a period" {meas::tone $t $y 2e6 2.9e-6} "*less than one period*"
    raises "coarse samples" {meas::tone {0 1e-7 2e-7 3e-7 4e-7 5e-7} {0 1 0 -1 0 1} 2.5e6 0} "*fewer than 8*"
    raises "garbled sample" {meas::tone {0 1 2} {0 x 1} 0.5 0} "*not a number*"
    raises "unequal lengths" {meas::tone {0 1 2} {0 1} 0.5 0} "*values*"
}

group tone_table {
    set text ""
    foreach {f g theta} {1e6 3.0 -30.0 2e6 0.5 -100.0} {
        lassign [sine $f 1e-3 0.0 0.9 1e-9 [expr {int(6 / $f / 1e-9)}]] t fb
        lassign [sine $f [expr {-$g * 1e-3}] $theta 0.95 1e-9 [llength $t]] t out
        append text [wr_block {frequency time fb out} [list [lrepeat [llength $t] $f] $t $fb $out]]
    }
    set r [meas::tone_table [write_file $gen/tones/ok.dat $text] fb out 2]
    ok "two tones" {[llength $r] == 6}
    near "first frequency" [lindex $r 0] 1e6 1e-3
    near "gain 3" [lindex $r 1] 3.0 1e-5
    near "phase -30" [lindex $r 2] -30.0 1e-3
    near "gain 0.5" [lindex $r 4] 0.5 1e-5
    near "phase -100" [lindex $r 5] -100.0 1e-3
    set swapped [meas::tone_table $gen/tones/ok.dat out fb 2]
    near "columns swapped: inverse gain" [lindex $swapped 1] [expr {1 / 3.0}] 1e-5
    lassign [sine 1e6 1e-3 0.0 0.0 1e-9 3000] t fb
    set bad [wr_block {frequency time fb out} [list [concat [lrepeat 1500 1e6] [lrepeat 1500 2e6]] $t $fb $fb]]
    raises "frequency changes in a block" {meas::tone_table [write_file $gen/tones/mixed.dat $bad] fb out 0} "*not constant*"
    set one [wr_block {frequency time fb out} [list [lrepeat 3000 1e6] $t $fb $fb]]
    raises "frequency falls" {meas::tone_table [write_file $gen/tones/fall.dat [string map {1.0000000000e+06 2.0000000000e+06} $one]$one] fb out 0} "*does not rise*"
    raises "no tone in FB" {meas::tone_table [write_file $gen/tones/flat.dat [wr_block {frequency time fb out} [list [lrepeat 3000 1e6] $t [lrepeat 3000 0.9] $fb]]] fb out 0} "*no tone*"
    raises "missing column" {meas::tone_table $gen/tones/ok.dat fb vout 2} "*missing*"
    raises "missing file" {meas::tone_table $gen/tones/none.dat fb out 2} "*no such file*"
}

group unity_cross {
    near "power law through 1 at 10 MHz" [meas::unity_cross {1e6 3e6 2e7 5e7} {10 3.33333333333 0.5 0.2}] 1e7 1
    near "steeper fall" [meas::unity_cross {1e6 2e6} {2 0.25}] [expr {1e6 * 2 ** (1 / 3.0)}] 1e-3
    near "first fall of two" [meas::unity_cross {1e6 2e6 4e6 8e6} {2 0.5 2 0.5}] [expr {sqrt(2) * 1e6}] 1e-3
    near "first fall of two, other order" [meas::unity_cross {1e6 2e6 4e6 8e6} {4 2 0.5 0.25}] [expr {2e6 * sqrt(2)}] 1e-3
    raises "no gain above 1" {meas::unity_cross {1e6 2e6} {1 0.5}} "*no unity crossing*"
    raises "no fall" {meas::unity_cross {1e6 2e6} {4 2}} "*does not fall*"
    raises "gain not positive" {meas::unity_cross {1e6 2e6} {4 0}} "*not positive*"
    raises "frequency not rising" {meas::unity_cross {2e6 1e6} {4 0.5}} "*decreases*"
    raises "garbled" {meas::unity_cross {1e6 2e6} {4 x}} "*not a number*"
}

group transimpedance {
    set r0 1e8
    set c 4.5e-12
    set p1 [expr {1 / (2 * $PI * $r0 * $c)}]
    set p2 3e8
    set f [logf 10 1e9 20]
    set mag {}
    set ph {}
    foreach v $f {
        lappend mag [expr {$r0 / sqrt((1 + ($v / $p1) ** 2) * (1 + ($v / $p2) ** 2))}]
        lappend ph [expr {-(atan($v / $p1) + atan($v / $p2)) * 180 / $PI}]
    }
    set r [meas::transimpedance $f $mag $ph 1e5 1e7]
    near "r0" [dict get $r r0] $r0 [expr {$r0 * 1e-3}]
    near "ceff" [dict get $r ceff] $c [expr {$c * 1e-3}]
    near "p1" [dict get $r p1] $p1 [expr {$p1 * 2e-3}]
    near "p2" [dict get $r p2] $p2 [expr {$p2 * 1e-2}]
    set r [meas::transimpedance $f $mag $ph 3e4 2e7]
    near "ceff, other frequencies" [dict get $r ceff] $c [expr {$c * 2e-3}]
    near "p2, other frequencies" [dict get $r p2] $p2 [expr {$p2 * 1e-2}]
    set one {}
    set ph1 {}
    foreach v $f {
        lappend one [expr {$r0 / sqrt(1 + ($v / $p1) ** 2)}]
        lappend ph1 [expr {-atan($v / $p1) * 180 / $PI}]
    }
    raises "no second pole" {meas::transimpedance $f $one $ph1 1e5 1e7} "*no second pole*"
    raises "inverted phase" {meas::transimpedance $f $mag [lmap v $ph {expr {$v + 180}}] 1e5 1e7} "*lowest frequency*"
    raises "FMID outside" {meas::transimpedance $f $mag $ph 5 1e7} "*outside*"
    raises "FPOLE outside" {meas::transimpedance $f $mag $ph 1e5 2e9} "*outside*"
    raises "no fall at FMID" {meas::transimpedance $f [lrepeat [llength $f] 1e8] $ph 1e5 1e7} "*not below*"
    raises "unequal lengths" {meas::transimpedance $f [lrange $mag 1 end] $ph 1e5 1e7} "*values*"
    raises "garbled" {meas::transimpedance $f [lreplace $mag 3 3 bad] $ph 1e5 1e7} "*not a number*"
}

group trim_yield {
    # lsb 1 mV: +0.3 LSB -> code 32, -7.7 LSB -> 40, +31.2 LSB -> 1, beyond at both ends
    set offsets {0.3e-3 -7.7e-3 31.2e-3 35e-3 -40e-3}
    set codes {32 40 1 0 63}
    set flags {0 0 0 1 1}
    set res {0.3e-3 0.3e-3 0.2e-3 35e-3 -9e-3}
    set r [meas::trim_yield $offsets {1 1 1 1 1} $codes $flags $res 1e-3]
    ok "searches" {[dict get $r searches] == 5}
    ok "inside" {[dict get $r inside] == 3}
    ok "beyond" {[dict get $r beyond] == 2}
    ok "no wrong code" {[dict get $r wrong] == 0}
    ok "ends" {[dict get $r at_0] == 1 && [dict get $r at_63] == 1 && [dict get $r flagged] == 2}
    ok "flags agree" {[dict get $r flag_wrong] == 0 && [dict get $r unflagged] == 0}
    near "worst residual" [dict get $r worst] 0.3 1e-9
    ok "residuals in LSB" {[dict get $r residuals] == {0.3 0.3 0.2}}
    set r [meas::trim_yield $offsets {1 0 1 1 1} {33 40 1 0 63} $flags {0.3e-3 -0.6e-3 0.2e-3 35e-3 -9e-3} 1e-3]
    ok "a code one off" {[dict get $r wrong] == 1}
    ok "no done" {[dict get $r unfinished] == 1}
    ok "residual beyond half a step" {[dict get $r over] == 1}
    near "worst residual, first" [dict get $r worst] 0.6 1e-9
    set r [meas::trim_yield $offsets {1 1 1 1 1} $codes $flags {-0.2e-3 0.45e-3 0.2e-3 0 0} 1e-3]
    near "worst residual, last" [dict get $r worst] 0.45 1e-9
    set r [meas::trim_yield $offsets {1 1 1 1 1} $codes {1 0 0 0 1} $res 1e-3]
    ok "flag without an end code, end code without a flag" {[dict get $r flag_wrong] == 2 && [dict get $r unflagged] == 1}
    near "half the step: residuals double" [lindex [dict get [meas::trim_yield $offsets {1 1 1 1 1} $codes $flags $res 0.5e-3] residuals] 0] 0.6 1e-9
    raises "unequal lengths" {meas::trim_yield $offsets {1 1 1 1} $codes $flags $res 1e-3} "*values*"
    raises "code 64" {meas::trim_yield $offsets {1 1 1 1 1} {32 40 1 0 64} $flags $res 1e-3} "*0 to 63*"
    raises "code 2.5" {meas::trim_yield $offsets {1 1 1 1 1} {32 40 2.5 0 63} $flags $res 1e-3} "*0 to 63*"
    raises "flag 2" {meas::trim_yield $offsets {1 1 1 1 1} $codes {0 0 0 2 1} $res 1e-3} "*not 0 or 1*"
    raises "garbled done" {meas::trim_yield $offsets {1 x 1 1 1} $codes $flags $res 1e-3} "*not 0 or 1*"
    raises "garbled residual" {meas::trim_yield $offsets {1 1 1 1 1} $codes $flags {0 0 x 0 0} 1e-3} "*not a number*"
    raises "lsb not positive" {meas::trim_yield $offsets {1 1 1 1 1} $codes $flags $res 0} "*not positive*"
    raises "nothing inside" {meas::trim_yield {35e-3} {1} {0} {1} {0} 1e-3} "*inside*"
    raises "no search" {meas::trim_yield {} {} {} {} {} 1e-3} "*empty*"
}

group model_lsb_temp_script {
    set script [file join $root scripts model_lsb_temp.tcl]
    # LSB = 0.7 mV + SLOPE (t - 27), given out of order
    proc lsb_log {slope} {
        set log ""
        foreach t {105 -40 27} {
            set lsb [expr {0.7 + $slope * ($t - 27)}]
            append log "model typical temp=$t.0: ugb_err_pct=2.0, model_lsb_mv=$lsb, lsb_mv=[expr {$lsb + 1e-5}], gm_mid_us=300.0, run_s=20\n"
        }
        return "${log}row model_ugb, met on the schematic\n"
    }
    set log [lsb_log 0.002]
    set f [write_file $gen/lsbtemp/ok.log $log]
    set rc [catch {exec tclsh $script $f $gen/lsbtemp/ok.txt 2>@1} out]
    ok "runs" {$rc == 0}
    ok "slope 2 uV/C" {[regexp {slope of the model's LSB: 2\.000 uV/C} $out]}
    ok "rows sorted by temperature" {[regexp {\-40\.0.*\n.*27\.0.*\n.*105\.0} $out]}
    set f [write_file $gen/lsbtemp/fall.log [lsb_log -0.002]]
    set rc [catch {exec tclsh $script $f $gen/lsbtemp/fall.txt 2>@1} out]
    ok "falling step: slope -2 uV/C" {$rc == 0 && [regexp {slope of the model's LSB: -2\.000 uV/C} $out]}
    set bad [write_file $gen/lsbtemp/bad.log [string map {model_lsb_mv=0.7, model_lsb_mv=x,} $log]]
    ok "a garbled figure fails" {[catch {exec tclsh $script $bad $gen/lsbtemp/bad.txt 2>@1}] == 1}
    set one [write_file $gen/lsbtemp/one.log [lindex [split $log \n] 0]]
    ok "one temperature fails" {[catch {exec tclsh $script $one $gen/lsbtemp/one.txt 2>@1}] == 1}
    set missing [write_file $gen/lsbtemp/missing.log [string map {"lsb_mv=" "lsb="} $log]]
    ok "a missing figure fails" {[catch {exec tclsh $script $missing $gen/lsbtemp/missing.txt 2>@1}] == 1}
    ok "a missing log fails" {[catch {exec tclsh $script $gen/lsbtemp/none.log $gen/lsbtemp/none.txt 2>@1}] == 1}
}

# ================================================================ ngspice (only with -ngspice)

# tclsh tests/meas/run.tcl -ngspice: reruns wrdata_probe.sp with this machine's ngspice in gen/ngspice and
# checks that every table it writes reads (or is refused) exactly as the committed one.
if {"-ngspice" in $argv} {
    group ngspice {
        set d $gen/ngspice
        file mkdir $d
        file copy -force [file join $ngs wrdata_probe.sp] $d
        write_file $d/.spiceinit "set num_threads=1\nset ngbehavior=hsa\n"
        set rc [catch {exec sh -c "cd [list $d] && ngspice -b wrdata_probe.sp" 2>@1} out]
        ok "ngspice ran" {$rc == 0}
        if {$rc} { puts "ngspice output (tail): [string range $out end-1500 end]" }
        foreach t {append_ac cm tran op noss cplx} {
            set a [catch {meas::read_table [file join $ngs $t.dat]} ra]
            set b [catch {meas::read_table [file join $d $t.dat]} rb]
            ok "$t.dat: same outcome" {$a == $b}
            if {!$a && !$b} {
                ok "$t.dat: same blocks and columns" {[lmap x $ra {dict keys $x}] eq [lmap x $rb {dict keys $x}]}
                ok "$t.dat: same row counts" {[lmap x $ra {llength [lindex $x 1]}] eq [lmap x $rb {llength [lindex $x 1]}]}
            }
        }
    }
}

# ================================================================ result

puts "meas tests: $npass passed, $nfail failed"
exit [expr {$nfail == 0 ? 0 : 1}]
