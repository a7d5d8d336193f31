# model_linearity.tcl -- follower error of the model over 0 to VDD

source [file join [file dirname [file normalize [info script]]] meas.tcl]

set ROOT [file normalize [file join [file dirname [file normalize [info script]]] ..]]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/model_linearity.tcl OUTDIR CORNER=PARAMS:VDD ..."
    exit 2
}
set out [file normalize [lindex $argv 0]]

meas::run_post {
    file delete -force $out
    file mkdir $out
    set lines [list \
        "Follower error of model/rrbuf_model.sv, OUT - INP, code 32, no offset (figures from the model)" \
        [format "%-10s %5s %14s %10s %12s %12s %12s" corner vdd "worst_uv" "at_v" "out_at_0_v" "out_at_vdd_v" "within_1mv_v"]]
    foreach arg [lrange $argv 1 end] {
        if {![regexp {^([A-Za-z_0-9]+)=(.+):([0-9.]+)$} $arg -> corner params vdd]} {
            error "argument \"$arg\" is not CORNER=PARAMS:VDD"
        }

        # Compile and run at this corner's parameters
        puts "model-linearity: $corner"
        set dir [file join $out $corner]
        file mkdir $dir
        file copy -force $params [file join $dir model.params]
        exec iverilog -g2012 -Plinearity_tb.VDD=$vdd -o [file join $dir linearity.vvp] \
            [file join $ROOT model rrbuf_model.sv] [file join $ROOT model linearity_tb.sv] 2>@1
        exec sh -c "cd '$dir' && vvp -n linearity.vvp > vvp.log 2>&1"
        set fh [open [file join $dir vvp.log] r]
        set log [read $fh]
        close $fh
        if {![string match "*linearity_tb: * points*" $log]} {
            error "the bench did not finish; see [file join $dir vvp.log]"
        }

        # Measure the worst error inside 0.1 V to VDD - 0.1 V and the range within 1 mV
        set blk [meas::read_one [file join $dir linearity.txt]]
        set inp [meas::column $blk inp]
        set vout [meas::column $blk out]
        set x {}
        set a {}
        set low {}
        set high {}
        foreach i $inp o $vout {
            if {$i >= 0.1 - 1e-9 && $i <= $vdd - 0.1 + 1e-9} {
                lappend x $i
                lappend a $o
            }
            if {abs($o - $i) <= 1e-3} {
                if {$low eq ""} {
                    set low $i
                }
                set high $i
            }
        }
        lassign [meas::max_abs_err $x $a $x] worst at
        lappend lines [format "%-10s %5.2f %14.3f %10.3f %12.6f %12.6f %6.3f..%.3f" $corner $vdd [expr {$worst * 1e6}] $at \
                           [lindex $vout 0] [lindex $vout end] $low $high]
    }
    set fh [open [file join $out linearity.txt] w]
    puts $fh [join $lines \n]
    close $fh
    puts [join $lines \n]
}
