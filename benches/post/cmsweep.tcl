# cmsweep.tcl -- post script of the cmsweep bench

source [file join [file dirname [file normalize [info script]]] .. .. scripts meas.tcl]

meas::run_post {
    set vdd [meas::signoff_vdd]
    set res [meas::loop_table [meas::signoff_file cm_ac.dat]]
    if {[llength $res] < 6} {
        error "cm_ac.dat: [expr {[llength $res] / 2}] common-mode point(s), at least 3 needed"
    }
    set mid [dict get [dict get $res [meas::nearest $res [expr {$vdd / 2.0}]]] ugb_hz]
    set cms {}
    set ugbs {}
    foreach {c r} $res {
        lappend cms $c
        lappend ugbs [dict get $r ugb_hz]
    }
    lassign [meas::worst_dev $ugbs $mid] dev k
    meas::emit_all [list \
        ugb_dev_pct $dev \
        ugb_dev_cm_v [lindex $cms $k] \
        ugb_mid_mhz [expr {$mid / 1e6}] \
        ugb_lo_mhz [expr {[lindex $ugbs [meas::argmin $cms]] / 1e6}] \
        ugb_hi_mhz [expr {[lindex $ugbs [meas::argmax $cms]] / 1e6}]]
}
