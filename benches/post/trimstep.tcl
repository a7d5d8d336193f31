# trimstep.tcl -- post script of the trimstep bench

source [file join [file dirname [file normalize [info script]]] .. .. scripts meas.tcl]

meas::run_post {
    # step at each temperature and place, then its drift against 27 C
    set blk [meas::join_blocks [meas::read_table [meas::signoff_file trimstep.dat]]]
    set rows [dict create]
    foreach t [meas::column $blk temp] w [meas::column $blk place] c [meas::column $blk code] \
            v [meas::column $blk vos_mv] {
        dict lappend rows [list [expr {round($w)}] $t] $c $v
    }
    set drift [dict create]
    set step27 [dict create]
    foreach w {0 1 2} {
        set temps {}
        set steps {}
        dict for {key cv} $rows {
            lassign $key place t
            if {$place != $w} continue
            set s [meas::code_step [dict keys $cv] [dict values $cv]]
            lappend temps $t
            lappend steps $s
            if {$t == 27} {
                dict set step27 $w $s
            }
        }
        dict set drift $w [dict get [meas::step_drift $temps $steps] worst]
    }

    meas::emit_all [list \
        step_low_mv [dict get $step27 0] \
        step_mid_mv [dict get $step27 1] \
        step_high_mv [dict get $step27 2] \
        drift_low_ppm [dict get $drift 0] \
        drift_mid_ppm [dict get $drift 1] \
        drift_high_ppm [dict get $drift 2] \
        step_tc_low_ppm [expr {abs([dict get $drift 0])}] \
        step_tc_mid_ppm [expr {abs([dict get $drift 1])}] \
        step_tc_high_ppm [expr {abs([dict get $drift 2])}]]
}
