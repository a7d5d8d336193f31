# decide_loop.tcl -- post script of the decide_loop bench

source [file join [file dirname [file normalize [info script]]] .. .. scripts meas.tcl]

meas::run_post {
    set vdd [meas::signoff_vdd]
    set half [expr {$vdd / 2.0}]
    set blocks [meas::read_table [meas::signoff_file decide_loop.dat]]
    if {[llength $blocks] != 6} {
        error "decide_loop.dat holds [llength $blocks] runs, not 6 (two codes at each of three levels)"
    }
    set figures {}
    set worst {}
    foreach {below above} $blocks name {low mid high} {
        set cm [lindex [meas::column $below cm] 0]
        set times {}
        set ods {}
        foreach blk [list $below $above] want {0 1} {
            set t [meas::column $blk time]
            set code [expr {int([lindex [meas::column $blk code] 0])}]
            set vod [lindex [meas::column $blk vod] 0]

            # The code below the balance leaves OUT under INP and must read 0; the code above must read 1.
            if {($want && $vod <= 0) || (!$want && $vod > 0)} {
                error "at $cm V code $code has an overdrive of $vod V on the wrong side of the balance"
            }
            set pre [meas::column $blk v(pre)]
            set cmp [meas::column $blk v(cmp)]
            set time [lindex [meas::decisions $t $pre $cmp $half [lindex $t 0] [lindex $t end] $vdd] 0]
            set state [lindex [meas::decision_states $t $pre $cmp $half [lindex $t 0] [lindex $t end] $vdd] 0]
            if {$state != $want} {
                error "at $cm V code $code (overdrive $vod V) read $state, not $want"
            }
            lappend times $time
            lappend ods $vod
        }
        # One code step apart, so the two overdrives span one LSB.
        set lsb [expr {[lindex $ods 1] - [lindex $ods 0]}]
        puts "decide_loop: $cm V: overdrive [format %.4f [expr {[lindex $ods 0] / $lsb}]] LSB in\
              [format %.3f [expr {[lindex $times 0] * 1e6}]] us,\
              [format %.4f [expr {[lindex $ods 1] / $lsb}]] LSB in [format %.3f [expr {[lindex $times 1] * 1e6}]] us"
        set k [expr {abs([lindex $ods 0]) < abs([lindex $ods 1]) ? 0 : 1}]
        lappend figures \
            od_${name}_lsb [expr {abs([lindex $ods $k]) / $lsb}] \
            decide_${name}_us [expr {[lindex $times $k] * 1e6}] \
            lsb_${name}_mv [expr {$lsb * 1e3}]
    }
    meas::emit_all $figures
}
