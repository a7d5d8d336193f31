# trimspan.tcl -- post script of the trimspan bench

set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root scripts meas.tcl]

meas::run_post {
    # mode 00: both DACs at one code, mid-supply
    set blk [meas::join_blocks [meas::read_table [meas::signoff_file trimspan.dat]]]
    set r [meas::trimspan [meas::column $blk code] [meas::column $blk vos_mv]]

    # each DAC's own span at its own end of the input range
    set blk [meas::join_blocks [meas::read_table [meas::signoff_file trimspan_p.dat]]]
    set p [meas::pair_span [meas::column $blk code] [meas::column $blk vos_mv]]
    set blk [meas::join_blocks [meas::read_table [meas::signoff_file trimspan_n.dat]]]
    set n [meas::pair_span [meas::column $blk code] [meas::column $blk vos_mv]]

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

    # gate area of both DACs and the bias cell's trim reference
    set dac [meas::gate_area [file join $root cells rrbuf_trimdac.spice] rrbuf_trimdac]
    set ref [meas::gate_area [file join $root cells rrbuf_bias.spice] rrbuf_bias XMT*]

    meas::emit_all [list \
        low_mv [dict get $r low] \
        high_mv [dict get $r high] \
        lsb_mv [dict get $r lsb] \
        dnl_15_16 [dict get $r dnl_15_16] \
        dnl_31_32 [dict get $r dnl_31_32] \
        dnl_47_48 [dict get $r dnl_47_48] \
        p_low_mv [dict get $p low] \
        p_high_mv [dict get $p high] \
        n_low_mv [dict get $n low] \
        n_high_mv [dict get $n high] \
        step_low_mv [dict get $step27 0] \
        step_mid_mv [dict get $step27 1] \
        step_high_mv [dict get $step27 2] \
        drift_low_ppm [dict get $drift 0] \
        drift_mid_ppm [dict get $drift 1] \
        drift_high_ppm [dict get $drift 2] \
        step_tc_low_ppm [expr {abs([dict get $drift 0])}] \
        step_tc_mid_ppm [expr {abs([dict get $drift 1])}] \
        step_tc_high_ppm [expr {abs([dict get $drift 2])}] \
        gate_um2 [expr {2 * $dac + $ref}]]
}
