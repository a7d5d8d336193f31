# step.tcl -- post script of the step bench

source [file join [file dirname [file normalize [info script]]] .. .. scripts meas.tcl]

meas::run_post {
    set blk [meas::read_one [meas::signoff_file step.dat]]
    set t [meas::column $blk time]
    set vin [meas::column $blk vin]
    set vout [meas::column $blk vout]
    set vlo [lindex $vin 0]
    set vhi [lindex $vin [meas::argmax $vin]]
    if {$vhi - $vlo <= 0} {
        error "step.dat: vin has no rising step"
    }
    set half [expr {($vlo + $vhi) / 2.0}]
    set tr [meas::cross $t $vin $half rise]
    set tf [meas::cross $t $vin $half fall $tr]
    set tend [lindex $t end]
    set band [expr {1e-3 * ($vhi - $vlo)}]

    # End the rising record where vin leaves its top, not at its 50% crossing: the falling edge couples
    # into vout within its first nanosecond, before vin is half-way down.
    set tleave [meas::cross $t $vin [expr {$vhi - $band}] fall $tr]
    meas::emit_all [list \
        settle_us [expr {[meas::settle $t $vout $tr $tleave $band] * 1e6}] \
        settle_fall_us [expr {[meas::settle $t $vout $tf $tend $band] * 1e6}] \
        slew_rise_v_per_us [expr {[meas::slew $t $vout $tr $tf] / 1e6}] \
        slew_fall_v_per_us [expr {[meas::slew $t $vout $tf $tend] / 1e6}]]
}
