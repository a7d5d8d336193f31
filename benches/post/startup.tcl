# startup.tcl - post script of the startup bench.
# Reads $SIGNOFF_DIR/startup.dat: one block, columns time vdd vin vout. t90 is the first time vdd
# reaches 0.9 x its final value (its last sample; interpolated, or the first sample if already there).
# Prints:
#   t_on_us  the time from t90 after which |vout - vin| <= 1% of |vin| holds to the end of the record
#            (0 if it holds from t90); an error if the last sample is outside
# Exits non-zero on any error.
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
