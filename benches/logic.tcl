# logic.tcl -- rrbuf trim engine logic bench and reset test

source [file join [file dirname [file normalize [info script]]] .. scripts meas.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts flow_meas.tcl]

set ROOT [file normalize [file join [file dirname [file normalize [info script]]] ..]]

# Compile SOURCES into DIR/NAME.vvp with Icarus, the top's PRE_CLK and WAIT from PARAMS; error on a failed compile
proc compile {dir name top params sources} {
    set vvp [file join $dir $name.vvp]
    set log [file join $dir $name.compile.log]
    file delete -force $vvp
    set defines {}
    dict for {key value} $params {
        lappend defines -P$top.$key=$value
    }
    set rc [catch {exec iverilog -g2012 -Wall {*}$defines -o $vvp {*}$sources >& $log} msg]
    if {$rc || ![file isfile $vvp]} {
        error "iverilog failed on $name ($msg); see $log"
    }
}

# Run DIR/NAME.vvp, echo its progress, and return its log; error on a crash or a non-zero exit
proc run {dir name} {
    set log [file join $dir $name.log]
    if {[catch {exec vvp -n [file join $dir $name.vvp] > $log 2>@1} msg]} {
        error "vvp failed on $name ($msg); see $log"
    }
    set fh [open $log r]
    set text [read $fh]
    close $fh
    foreach line [split [string trimright $text \n] \n] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]* = } $line]} {
            puts "  $line"
        }
    }
    return $text
}

meas::run_post {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set dir $env(SIGNOFF_DIR)
    file mkdir $dir
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    set params [flow::params_stamp [file join $ROOT build params.stamp]]
    puts "logic: PRE_CLK = [dict get $params PRE_CLK], WAIT = [dict get $params WAIT] (build/params.stamp)"
    set rtl [file join $ROOT rtl rrbuf_trim.sv]
    set model [file join $ROOT model rrbuf_model.sv]
    foreach f [list $rtl $model] {
        if {![file isfile $f]} {
            error "missing $f"
        }
    }

    # Logic bench around the model
    puts "logic: compiling tests/logic/tb_rrbuf_logic.sv with the model"
    compile $dir logic tb_rrbuf_logic $params [list [file join $ROOT tests logic tb_rrbuf_logic.sv] $rtl $model]
    puts "logic: running the searches"
    set failures [meas::sim_count [run $dir logic] failures]

    # Reset test
    puts "logic: compiling tests/logic/tb_rrbuf_reset.sv"
    compile $dir reset tb_rrbuf_reset $params [list [file join $ROOT tests logic tb_rrbuf_reset.sv] $rtl]
    puts "logic: running the reset sequences"
    set unknowns [meas::sim_count [run $dir reset] reset_unknowns]

    meas::emit_all [list failures $failures reset_unknowns $unknowns]
}
