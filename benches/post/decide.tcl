# decide.tcl -- post script of the decide bench

source [file join [file dirname [file normalize [info script]]] .. .. scripts meas.tcl]

meas::run_post {
    set vdd [meas::signoff_vdd]
    set half [expr {$vdd / 2.0}]
    set blocks [meas::read_table [meas::signoff_file decide.dat]]
    if {[llength $blocks] != 3} {
        error "decide.dat holds [llength $blocks] runs, not 3 (0.2 V, VDD/2, VDD - 0.2 V)"
    }
    set figures {}
    set worst {}
    foreach blk $blocks name {low mid high} {
        set t [meas::column $blk time]
        set pre [meas::column $blk v(cpre)]
        set cmp [meas::column $blk v(ccmp)]
        set cm [lindex [meas::column $blk cm] 0]
        set ugb [lindex [meas::column $blk ugb_hz] 0]
        set slope [lindex [meas::column $blk slope_vps] 0]

        # Read both windows: the first ramps up and must read 1, the second ramps down and must read 0.
        set times [meas::decisions $t $pre $cmp $half [lindex $t 0] [lindex $t end] $vdd]
        set states [meas::decision_states $t $pre $cmp $half [lindex $t 0] [lindex $t end] $vdd]
        if {$states ne {1 0}} {
            error "at $cm V the comparator read $states, not 1 then 0"
        }
        puts "decide: $cm V, UGB [format %.3f [expr {$ugb / 1e6}]] MHz, ramp [format %.3f [expr {$slope / 1e3}]]\
              mV/us: up [format %.3f [expr {[lindex $times 0] * 1e6}]] us, down\
              [format %.3f [expr {[lindex $times 1] * 1e6}]] us"
        set slow [tcl::mathfunc::max {*}$times]
        lappend worst $slow
        lappend figures decide_${name}_us [expr {$slow * 1e6}] ugb_${name}_mhz [expr {$ugb / 1e6}]
    }
    set decide [tcl::mathfunc::max {*}$worst]
    lappend figures decide_us [expr {$decide * 1e6}]
    meas::emit_all $figures
}
