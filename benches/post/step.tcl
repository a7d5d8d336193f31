# step.tcl -- post script of the step benches

source [file join [file dirname [file normalize [info script]]] .. .. scripts meas.tcl]

# Settling and slew of one step record
proc step_figures {file} {
    set blk [meas::read_one [meas::signoff_file $file]]
    set t [meas::column $blk time]
    set vin [meas::column $blk vin]
    set vout [meas::column $blk vout]
    set vlo [lindex $vin 0]
    set vhi [lindex $vin [meas::argmax $vin]]
    if {$vhi - $vlo <= 0} {
        error "$file: vin has no rising step"
    }
    set half [expr {($vlo + $vhi) / 2.0}]
    set tr [meas::cross $t $vin $half rise]
    set tf [meas::cross $t $vin $half fall $tr]
    set tend [lindex $t end]
    set band [expr {1e-3 * ($vhi - $vlo)}]

    # End the rising record where vin leaves its top, not at its 50% crossing: the falling edge couples
    # into vout within its first nanosecond, before vin is half-way down.
    set tleave [meas::cross $t $vin [expr {$vhi - $band}] fall $tr]
    return [list \
        settle_us [expr {[meas::settle $t $vout $tr $tleave $band] * 1e6}] \
        settle_fall_us [expr {[meas::settle $t $vout $tf $tend $band] * 1e6}] \
        slew_rise_v_per_us [expr {[meas::slew $t $vout $tr $tf] / 1e6}] \
        slew_fall_v_per_us [expr {[meas::slew $t $vout $tf $tend] / 1e6}]]
}

# One record (step.dat unless named): its figures. Several: each one's settling, then the slowest settling
# and the slowest slew of them all under the plain names.
meas::run_post {
    set files [expr {[llength $argv] ? $argv : {step.dat}}]
    if {[llength $files] == 1} {
        meas::emit_all [step_figures [lindex $files 0]]
    } else {
        set each {}
        set worst {}
        foreach f $files {
            set r [step_figures $f]
            set tag [file rootname [file tail $f]]
            lappend each ${tag}_settle_us [dict get $r settle_us] ${tag}_settle_fall_us [dict get $r settle_fall_us]
            dict for {k v} $r {
                if {![dict exists $worst $k]} {
                    dict set worst $k $v
                } elseif {[string match settle* $k]} {
                    dict set worst $k [expr {max([dict get $worst $k], $v)}]
                } else {
                    dict set worst $k [expr {min([dict get $worst $k], $v)}]
                }
            }
        }
        meas::emit_all $each
        meas::emit_all $worst
    }
}
