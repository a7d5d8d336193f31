# startup.tcl -- post script of the startup bench

source [file join [file dirname [file normalize [info script]]] .. .. scripts meas.tcl]

meas::run_post {
    set blk [meas::read_one [meas::signoff_file startup.dat]]
    set t [meas::column $blk time]
    set vdd [meas::column $blk vdd]
    set vin [meas::column $blk vin]
    set vout [meas::column $blk vout]
    set l90 [expr {0.9 * [lindex $vdd end]}]
    if {[lindex $vdd end] <= 0} {
        error "startup.dat: final vdd [lindex $vdd end] is not positive"
    }
    if {[lindex $vdd 0] >= $l90} {
        set t90 [lindex $t 0]
    } else {
        set t90 [meas::cross $t $vdd $l90 rise]
    }
    set tol {}
    foreach v $vin {
        lappend tol [expr {0.01 * abs($v)}]
    }
    meas::emit_all [list t_on_us [expr {[meas::t_on $t $vout $vin $tol $t90] * 1e6}]]
}
