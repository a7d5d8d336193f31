# loop.tcl - post script of the loop bench.
# Reads $SIGNOFF_DIR/cm_ac.dat (written by benches/cmsweep.sp): one block per input common-mode point, columns frequency cm mag_db
# phase_deg (the loop gain T, DC phase near 0). Prints, with VDD from $SIGNOFF_VDD:
#   dc_gain_db, ugb_mhz       at the block whose cm is nearest VDD/2 (the lower cm on a tie)
#   pm_deg, pm_cm_v           the lowest phase margin over all blocks, and the cm where it is
#   pm_mid_deg                the phase margin at that mid-supply block
#   ugb_min_mhz, ugb_max_mhz  over all blocks
# Exits non-zero on any error.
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
