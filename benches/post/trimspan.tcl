# trimspan.tcl -- post script of the trimspan bench

source [file join [file dirname [file normalize [info script]]] .. .. scripts meas.tcl]

meas::run_post {
    set blk [meas::join_blocks [meas::read_table [meas::signoff_file trimspan.dat]]]
    set r [meas::trimspan [meas::column $blk code] [meas::column $blk vos_mv]]
    meas::emit_all [list \
        low_mv [dict get $r low] \
        high_mv [dict get $r high] \
        lsb_mv [dict get $r lsb] \
        dnl_15_16 [dict get $r dnl_15_16] \
        dnl_31_32 [dict get $r dnl_31_32] \
        dnl_47_48 [dict get $r dnl_47_48]]
}
