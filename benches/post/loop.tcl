# loop.tcl -- post script of the loop bench

source [file join [file dirname [file normalize [info script]]] .. .. scripts meas.tcl]

meas::run_post {
    set vdd [meas::signoff_vdd]
    set res [meas::loop_table [meas::signoff_file cm_ac.dat]]
    set mid [dict get $res [meas::nearest $res [expr {$vdd / 2.0}]]]
    set cms {}
    set pms {}
    set ugbs {}
    foreach {c r} $res {
        lappend cms $c
        lappend pms [dict get $r pm_deg]
        lappend ugbs [dict get $r ugb_hz]
    }
    set k [meas::argmin $pms]
    meas::emit_all [list \
        dc_gain_db [dict get $mid dc_gain_db] \
        ugb_mhz [expr {[dict get $mid ugb_hz] / 1e6}] \
        pm_deg [lindex $pms $k] \
        pm_cm_v [lindex $cms $k] \
        pm_mid_deg [dict get $mid pm_deg] \
        ugb_min_mhz [expr {[lindex $ugbs [meas::argmin $ugbs]] / 1e6}] \
        ugb_max_mhz [expr {[lindex $ugbs [meas::argmax $ugbs]] / 1e6}]]
}
