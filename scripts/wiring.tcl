# Extracted wiring against budget
source [file join [file dirname [file normalize [info script]]] meas.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/wiring.tcl NETLIST NET=BUDGET_FF ..."
    exit 1
}
if {[catch {
    set caps [meas::net_caps [lindex $argv 0]]
    set over 0
    foreach arg [lrange $argv 1 end] {
        if {![regexp {^([^=]+)=([0-9.]+)$} $arg -> net budget]} {
            error "argument \"$arg\" is not NET=BUDGET_FF"
        }
        if {![dict exists $caps $net]} {
            error "net $net carries no capacitor in [lindex $argv 0]"
        }
        set c [dict get $caps $net]
        set verdict [expr {$c <= $budget ? "within" : "OVER"}]
        if {$c > $budget} {
            incr over
        }
        puts [format "wiring %-6s %7.2f fF  budget %5.1f fF  %s" $net $c $budget $verdict]
    }
    puts "wiring: [expr {[llength $argv] - 1 - $over}] of [expr {[llength $argv] - 1}] nets within budget"
} msg]} {
    puts stderr "wiring.tcl: error: $msg"
    exit 1
}
