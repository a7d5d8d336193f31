# model_yield.tcl -- trim yield of the engine against the model

source [file join [file dirname [file normalize [info script]]] meas.tcl]

set ROOT [file normalize [file join [file dirname [file normalize [info script]]] ..]]

# Read a model parameter file of "name value" lines
proc read_params {file} {
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set params [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        if {[regexp {^\s*(#|$)} $line]} continue
        if {[llength $line] != 2} {
            error "$file: line $lineno: unparsed line \"$line\""
        }
        lassign $line name value
        dict set params $name [meas::_num $value "$file: $name"]
    }
    return $params
}

# The input-referred step of both DACs at one code at mid-supply, from the model's tables at their point VDD/2
proc mid_lsb {params vdd file} {
    foreach name {cm_first cm_step i_lsb_n i_lsb_p} {
        if {![dict exists $params $name]} {
            error "$file has no $name"
        }
    }
    set k [expr {round(($vdd / 2.0 - [dict get $params cm_first]) / [dict get $params cm_step])}]
    foreach name {gm_n gm_p share_n share_p} {
        if {![dict exists $params ${name}_$k]} {
            error "$file has no ${name}_$k, the table's point at mid-supply"
        }
        set $name [dict get $params ${name}_$k]
    }
    return [expr {($share_n * [dict get $params i_lsb_n] + $share_p * [dict get $params i_lsb_p]) / ($gm_n + $gm_p)}]
}

# Write PARAMS to FILE with the integration step set to STEP_NS
proc write_params {file params step_ns} {
    dict set params step_ns $step_ns
    set fh [open $file w]
    puts $fh "# rrbuf model parameters for the yield record, written by scripts/model_yield.tcl"
    dict for {name value} $params {
        puts $fh [format "%s %.9g" $name $value]
    }
    close $fh
}

# Run the compiled bench in each folder of DIRS at once and return the results of all, in order
proc run_jobs {vvp dirs} {
    set script {}
    foreach dir $dirs {
        append script "(cd '$dir' && vvp -n '$vvp' > vvp.log 2>&1) & "
    }
    append script wait
    exec sh -c $script
    set blocks {}
    foreach dir $dirs {
        set fh [open [file join $dir vvp.log] r]
        set log [read $fh]
        close $fh
        if {![regexp {yield_tb: ([0-9]+) searches} $log -> n]} {
            error "the bench in $dir did not finish; see [file join $dir vvp.log]"
        }
        lappend blocks [meas::read_one [file join $dir results.txt]]
    }
    return [meas::join_blocks $blocks]
}

if {[llength $argv] != 8} {
    puts stderr "usage: tclsh scripts/model_yield.tcl PARAMS OUTDIR COUNT SEED JOBS VDD PRE_CLK WAIT"
    exit 2
}
lassign $argv params_file out count seed jobs vdd pre_clk wait_clk
set out [file normalize $out]

meas::run_post {
    set params [read_params $params_file]
    set lsb [mid_lsb $params $vdd $params_file]
    file delete -force $out
    file mkdir $out

    # Draw the offsets: uniform over 40 LSB either way, beyond the span of -31.5 to +32.5 LSB
    expr {srand($seed)}
    set offsets {}
    for {set i 0} {$i < $count} {incr i} {
        lappend offsets [expr {(2.0 * rand() - 1.0) * 40.0 * $lsb}]
    }

    # Compile the engine, the model and the bench
    puts "model-yield: compiling"
    set vvp [file join $out yield.vvp]
    exec iverilog -g2012 -Pyield_tb.VDD=$vdd -Pyield_tb.PRE_CLK=$pre_clk -Pyield_tb.WAIT=$wait_clk -o $vvp \
        [file join $ROOT model rrbuf_model.sv] [file join $ROOT rtl rrbuf_trim.sv] \
        [file join $ROOT model yield_tb.sv] 2>@1

    # Split the offsets over the jobs in order, at a 10 ns step
    set dirs {}
    for {set j 0} {$j < $jobs} {incr j} {
        set dir [file join $out job$j]
        file mkdir $dir
        write_params [file join $dir model.params] $params 10
        set fh [open [file join $dir offsets.txt] w]
        foreach v [lrange $offsets [expr {$j * $count / $jobs}] [expr {($j + 1) * $count / $jobs - 1}]] {
            puts $fh [format %.9e $v]
        }
        close $fh
        lappend dirs $dir
    }
    puts "model-yield: $count searches on $jobs jobs at a 10 ns step"
    set t0 [clock seconds]
    set all [run_jobs $vvp $dirs]
    puts "model-yield: [expr {[clock seconds] - $t0}] s"

    # Rerun the first 200 offsets at the bench's 2 ns step: the codes must agree
    set first [expr {min(200, $count)}]
    set check [file join $out step2]
    file mkdir $check
    write_params [file join $check model.params] $params 2
    set fh [open [file join $check offsets.txt] w]
    foreach v [lrange $offsets 0 $first-1] {
        puts $fh [format %.9e $v]
    }
    close $fh
    puts "model-yield: $first searches at a 2 ns step"
    set fine [run_jobs $vvp [list $check]]
    set differ 0
    foreach a [lrange [meas::column $all code] 0 $first-1] b [meas::column $fine code] {
        if {$a != $b} {
            incr differ
        }
    }

    # Sort the searches by the code that rounding gives, each die's offset at code 32 being its pairs' offset plus
    # the DACs' own half unit at mid-scale
    set fh [open [file join [lindex $dirs 0] vvp.log] r]
    set zero [dict get [meas::read_echo [read $fh] zero_v] zero_v]
    close $fh
    set y [meas::trim_yield [lmap v [meas::column $all offset] {expr {$v + $zero}}] [meas::column $all done] \
               [meas::column $all code] [meas::column $all range_err] [meas::column $all residual] $lsb]
    set inside [dict get $y residuals]
    set stats [meas::stats $inside]
    set hist [meas::histogram $inside -1.0 1.0 20]
    foreach name {unfinished wrong over beyond unflagged at_0 at_63 flagged flag_wrong worst} {
        set $name [dict get $y $name]
    }

    # Report
    set lines [list \
        "Trim yield of rtl/rrbuf_trim.sv against model/rrbuf_model.sv (figures from the model)" \
        "parameters: $params_file (lsb [format %.4f [expr {$lsb * 1e3}]] mV), seed $seed, PRE_CLK $pre_clk, WAIT $wait_clk, 1 MHz clock" \
        "searches: $count, offsets uniform over +-40 LSB" \
        "searches without done: $unfinished" \
        "inside the span (rounded code 1 to 62): [llength $inside]" \
        "  code other than 32 - round(offset / lsb): $wrong" \
        "  residual (LSB): mean [format %.4f [dict get $stats mean]], sigma [format %.4f [dict get $stats sigma]], worst [format %.4f $worst]" \
        "  residual beyond 0.501 LSB: $over" \
        "beyond the span: $beyond, without range_err: $unflagged" \
        "code 0: $at_0, code 63: $at_63, range_err: $flagged, range_err other than (code 0 or 63): $flag_wrong" \
        "codes that differ at a 2 ns step (first $first offsets): $differ" \
        "residual histogram inside the span, 0.1 LSB bins from -1 to +1 LSB:"]
    set k 0
    foreach n [dict get $hist counts] {
        lappend lines [format "  %+.1f to %+.1f  %5d" [expr {-1.0 + 0.1 * $k}] [expr {-0.9 + 0.1 * $k}] $n]
        incr k
    }
    lappend lines "  below -1: [dict get $hist under], above +1: [dict get $hist over]"
    set fh [open [file join $out yield.txt] w]
    puts $fh [join $lines \n]
    close $fh
    puts [join $lines \n]
    if {$unfinished || $wrong || $over || $unflagged || $flag_wrong || $differ} {
        error "the yield record has failures (see above)"
    }
}
