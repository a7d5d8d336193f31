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
        gate_um2 [expr {2 * $dac + $ref}]]
}
