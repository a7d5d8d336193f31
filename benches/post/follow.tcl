# follow.tcl -- post script of the follow bench

source [file join [file dirname [file normalize [info script]]] .. .. scripts meas.tcl]

meas::run_post {
    set blk [meas::read_one [meas::signoff_file follow.dat]]
    set vin [meas::column $blk vin]
    lassign [meas::max_abs_err $vin [meas::column $blk vout] $vin] err at
    meas::emit_all [list err_mv [expr {$err * 1e3}] err_vin_v $at]
}
