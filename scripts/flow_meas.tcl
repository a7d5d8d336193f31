# flow_meas.tcl -- figures from the OpenROAD flow's reports

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] meas.tcl]

namespace eval flow {
    namespace export drc_count antenna_count drc_report_count route_violations gds_drc_count slacks params_stamp
}

# params_stamp PATH -> dict PRE_CLK WAIT: the engine's parameters as make wrote them ("PRE_CLK=n WAIT=n", each at
# least 1). Errors: a missing file, any other text.
proc flow::params_stamp {path} {
    if {![file isfile $path]} {
        error "no $path: run make first, which writes the engine's PRE_CLK and WAIT there"
    }
    set fh [open $path r]
    set text [string trim [read $fh]]
    close $fh
    if {![regexp {^PRE_CLK=([0-9]+) WAIT=([0-9]+)$} $text -> pre_clk wait]
        || [scan $pre_clk %d] < 1 || [scan $wait %d] < 1} {
        error "$path: unparsed \"$text\" (want PRE_CLK=n WAIT=n, each at least 1)"
    }
    return [dict create PRE_CLK [scan $pre_clk %d] WAIT [scan $wait %d]]
}

# drc_count LOG -> the violations that detailed routing left after its last iteration (the last
# "[INFO DRT-0199] Number of violations = N." of the route log).
proc flow::drc_count {text} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} $text]
    if {[llength $counts] == 0} {
        error "flow::drc_count: no detailed-routing iteration in the log"
    }
    return [_count [lindex $counts end] "flow::drc_count"]
}

# antenna_count LOG -> the nets that break the antenna rule after detailed routing (the last
# "[INFO ANT-0002] Found N net violations." after the last routing iteration).
proc flow::antenna_count {text} {
    set last [lindex [regexp -all -inline -indices -line {^\[INFO DRT-0199\].*$} $text] end]
    if {$last eq ""} {
        error "flow::antenna_count: no detailed-routing iteration in the log"
    }
    set tail [string range $text [lindex $last 1] end]
    set counts [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\S+) net violations\.$} $tail]
    if {[llength $counts] == 0} {
        error "flow::antenna_count: no antenna check after the last routing iteration"
    }
    return [_count [lindex $counts end] "flow::antenna_count"]
}

# drc_report_count REPORT -> the violations listed in detailed routing's DRC report (empty when clean).
proc flow::drc_report_count {text} {
    set n 0
    foreach line [split $text \n] {
        if {[regexp {^\s*violation type:\s*\S} $line]} {
            incr n
        } elseif {[string trim $line] ne "" && ![regexp {^\s+(srcs:|bbox =)} $line]} {
            error "flow::drc_report_count: unparsed line \"$line\""
        }
    }
    return $n
}

# route_violations LOG REPORT -> dict drc, antenna and total: the larger of the log's and the report's
# DRC counts, plus the antenna nets.
proc flow::route_violations {log report} {
    set drc [expr {max([drc_count $log], [drc_report_count $report])}]
    set antenna [antenna_count $log]
    return [dict create drc $drc antenna $antenna total [expr {$drc + $antenna}]]
}

# gds_drc_count LYRDB -> the markers in KLayout's DRC report database of the final GDS (its <item> entries).
# Errors: no complete database, or no <items> section.
proc flow::gds_drc_count {text} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "flow::gds_drc_count: not a complete KLayout report database"
    }
    if {[regexp {<items/>} $text]} {
        return 0
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        error "flow::gds_drc_count: the report database has no items section"
    }
    return [regexp -all {<item>} $items]
}

# slacks LOG CORNER -> dict setup and hold (ns): the worst slack of every endpoint at the one corner that
# flow/sta.tcl timed, checked against OpenSTA's own worst slack. Errors: another corner or none, a log
# that did not finish, an unparsed endpoint row, a kind with no endpoint, a disagreement.
proc flow::slacks {text corner} {
    set corners [regexp -all -inline -line {^corner = (\S+)$} $text]
    if {[llength $corners] != 2} {
        error "flow::slacks: the log names [expr {[llength $corners] / 2}] corners, not one"
    }
    if {[lindex $corners 1] ne $corner} {
        error "flow::slacks: the log is of corner [lindex $corners 1], not $corner"
    }
    if {![regexp -line {^sta: done$} $text]} {
        error "flow::slacks: the timing run did not finish"
    }

    # Endpoint tables
    set worst [dict create setup {} hold {}]
    set kind ""
    foreach line [split $text \n] {
        if {[regexp {^(max_delay/setup|min_delay/hold) group \S+$} $line -> head]} {
            set kind [expr {$head eq "max_delay/setup" ? "setup" : "hold"}]
        } elseif {$kind ne "" && [regexp {\((MET|VIOLATED)\)$} $line]} {
            if {![regexp {^\S+ \(\S+\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$} $line -> required actual slack]} {
                error "flow::slacks: unparsed endpoint row \"$line\""
            }
            meas::_num $required "flow::slacks $kind required time"
            meas::_num $actual "flow::slacks $kind arrival time"
            set slack [meas::_num $slack "flow::slacks $kind slack"]
            set least [dict get $worst $kind]
            if {$least eq "" || $slack < $least} {
                dict set worst $kind $slack
            }
        } elseif {[string trim $line] eq "" || [regexp {^(\s+Required|Endpoint|-+$)} $line]} {
            continue
        } else {
            set kind ""
        }
    }

    # OpenSTA's worst slack
    foreach {kind flag} {setup max hold min} {
        if {[dict get $worst $kind] eq ""} {
            error "flow::slacks: no $kind endpoint in the log"
        }
        set lines [regexp -all -inline -line "^worst slack $flag (\\S+)\$" $text]
        if {[llength $lines] != 2} {
            error "flow::slacks: expected one \"worst slack $flag\" line, found [expr {[llength $lines] / 2}]"
        }
        set reported [meas::_num [lindex $lines 1] "flow::slacks worst slack $flag"]
        if {abs($reported - [dict get $worst $kind]) > 1e-3} {
            error "flow::slacks: worst $kind slack $reported disagrees with the endpoints' [dict get $worst $kind]"
        }
    }
    return $worst
}

# A count of violations: a whole number, not negative.
proc flow::_count {v what} {
    if {![regexp {^[0-9]+$} $v]} {
        error "$what: not a count: \"$v\""
    }
    return [scan $v %d]
}
