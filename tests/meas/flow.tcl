# Flow report tests

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root scripts flow_meas.tcl]
set cases [file join $root tests cases flow]
set gen [file join $cases gen]
file delete -force $gen
file mkdir $gen

source [file join $here harness.tcl]
set suite "flow tests"

proc read_text {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Route log lines: one iteration for each count, then the antenna check's lines.
proc route_log {counts {antenna {}}} {
    set lines {}
    foreach n $counts {
        lappend lines "\[INFO DRT-0195\] Start optimization iteration." "\[INFO DRT-0199\]   Number of violations = $n."
    }
    foreach n $antenna {
        lappend lines "\[INFO ANT-0002\] Found $n net violations." "\[INFO ANT-0001\] Found $n pin violations."
    }
    return "[join $lines \n]\n"
}

# One violation of detailed routing's DRC report.
proc drc_entry {type layer} {
    return "  violation type: $type\n    srcs: net:_012_ net:_034_ \n    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer $layer\n"
}

# An OpenSTA log as flow/sta.tcl writes it: GROUPS is {kind group {slack ...}} ..., WORST {max min}.
proc sta_log {corner groups worst {done 1}} {
    set s "corner = $corner\nliberty = /lib/x.lib\n"
    foreach {kind name slacks} $groups {
        set head [expr {$kind eq "setup" ? "max_delay/setup" : "min_delay/hold"}]
        append s "$head group $name\n\n                                      Required    Actual\n"
        append s "Endpoint                                 Delay     Delay     Slack\n[string repeat - 66]\n"
        set i 0
        foreach slack $slacks {
            set state [expr {$slack < 0 ? "VIOLATED" : "MET"}]
            append s [format "r%d\$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)  %9.4f %9.4f %9.4f (%s)\n" $i 1.0 1.0 $slack $state]
            incr i
        }
        append s "\n"
    }
    lassign $worst wmax wmin
    append s "worst slack max $wmax\nworst slack min $wmin\n"
    if {$done} {
        append s "sta: done\n"
    }
    return $s
}

# ================================================================ route

group route_cases {
    # The committed log is of a clean run: 40, 33, 8 and then 0 violations.
    set log [read_text [file join $cases route.log]]
    near "last iteration of the run" [flow::drc_count $log] 0 0
    near "antenna nets of the run" [flow::antenna_count $log] 0 0
    set r [flow::route_violations $log ""]
    near "total of the clean run" [dict get $r total] 0 0
}

group route_order {
    # The count is the last iteration's, neither the least nor the greatest.
    near "falling counts" [flow::drc_count [route_log {59 13 4}]] 4 0
    near "rising counts" [flow::drc_count [route_log {4 13 59}]] 59 0
    near "lone iteration" [flow::drc_count [route_log {7}]] 7 0
    near "antenna: the last check" [flow::antenna_count [route_log {3} {5 2}]] 2 0
    near "antenna: the last check, other order" [flow::antenna_count [route_log {3} {2 5}]] 5 0
}

group route_report {
    set report "[drc_entry Short met1][drc_entry {Metal Spacing} met2][drc_entry {Cut Short} via1]"
    near "three entries" [flow::drc_report_count $report] 3 0
    near "empty report" [flow::drc_report_count ""] 0 0
    # The larger of log and report, in both orders, plus the antenna nets.
    set r [flow::route_violations [route_log {2} {1}] $report]
    near "report above log" [dict get $r drc] 3 0
    near "antenna nets" [dict get $r antenna] 1 0
    near "total" [dict get $r total] 4 0
    set r [flow::route_violations [route_log {5} {0}] $report]
    near "log above report" [dict get $r drc] 5 0
    near "total, no antenna" [dict get $r total] 5 0
}

group route_bad {
    raises "no iteration" {flow::drc_count "nothing routed\n"} "*no detailed-routing iteration*"
    raises "garbled count" {flow::drc_count [route_log {x}]} "*not a count*"
    raises "negative count" {flow::drc_count [route_log {-1}]} "*not a count*"
    raises "no antenna check" {flow::antenna_count [route_log {0}]} "*no antenna check*"
    # An antenna check before the last iteration does not count for the routed result.
    raises "antenna check before routing" {flow::antenna_count "[route_log {} {0}][route_log {0}]"} "*no antenna check*"
    raises "garbled report" {flow::drc_report_count "[drc_entry Short met1]something else\n"} "*unparsed line*"
    raises "route_violations passes errors on" {flow::route_violations "" ""} "*no detailed-routing iteration*"
}

# ================================================================ GDS DRC

# A KLayout report database with one category and the given item markers.
proc lyrdb {items} {
    set s "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <categories>\n  <category>\n"
    append s "   <name>m1.1</name>\n  </category>\n </categories>\n <items>\n"
    foreach category $items {
        append s "  <item>\n   <category>'$category'</category>\n   <cell>rrbuf_trim</cell>\n"
        append s "   <values>\n    <value>edge-pair: (0,0;1,0)/(0,1;1,1)</value>\n   </values>\n  </item>\n"
    }
    append s " </items>\n</report-database>\n"
    return $s
}

group gds_drc {
    near "clean" [flow::gds_drc_count [lyrdb {}]] 0 0
    near "three markers" [flow::gds_drc_count [lyrdb {m1.1 m1.2 via.1a}]] 3 0
    near "empty items element" [flow::gds_drc_count "<report-database>\n <items/>\n</report-database>\n"] 0 0
    raises "truncated database" {flow::gds_drc_count [string range [lyrdb {m1.1}] 0 end-30]} "*not a complete*"
    raises "no items section" {flow::gds_drc_count "<report-database>\n</report-database>\n"} "*no items section*"
    raises "empty file" {flow::gds_drc_count ""} "*not a complete*"
}

# ================================================================ slacks

group slack_cases {
    # Known answers of the committed runs (tests/cases/flow, from the flow bench): setup and hold differ by a factor
    # of over 80 at each corner, and the two corners' hold slacks by a factor of over 3.
    set slow [flow::slacks [read_text [file join $cases sta_slow.log]] slow]
    near "slow setup" [dict get $slow setup] 57.2979 1e-4
    near "slow hold" [dict get $slow hold] 0.6948 1e-4
    set fast [flow::slacks [read_text [file join $cases sta_fast.log]] fast]
    near "fast setup" [dict get $fast setup] 59.1848 1e-4
    near "fast hold" [dict get $fast hold] 0.2089 1e-4
    raises "slow log read as fast" {flow::slacks [read_text [file join $cases sta_slow.log]] fast} "*of corner slow, not fast*"
    raises "fast log read as slow" {flow::slacks [read_text [file join $cases sta_fast.log]] slow} "*of corner fast, not slow*"
}

group slack_order {
    # The worst endpoint in either group and at either place in a table.
    set groups {setup a {5.0 7.0} setup b {2.0 9.0} hold a {0.3 0.8} hold b {0.6 0.9}}
    set r [flow::slacks [sta_log slow $groups {2.0 0.3}] slow]
    near "setup in the second group" [dict get $r setup] 2.0 0
    near "hold in the first group" [dict get $r hold] 0.3 0
    set groups {setup b {2.0 9.0} setup a {5.0 7.0} hold b {0.6 0.9} hold a {0.3 0.8}}
    set r [flow::slacks [sta_log slow $groups {2.0 0.3}] slow]
    near "setup in the first group" [dict get $r setup] 2.0 0
    near "hold in the second group" [dict get $r hold] 0.3 0
    set groups {setup a {9.0 2.0} hold a {0.8 0.3}}
    set r [flow::slacks [sta_log slow $groups {2.0 0.3}] slow]
    near "setup last in its table" [dict get $r setup] 2.0 0
    near "hold last in its table" [dict get $r hold] 0.3 0
    set groups {setup a {1.5 -0.25} hold a {-0.05 0.2}}
    set r [flow::slacks [sta_log slow $groups {-0.25 -0.05}] slow]
    near "violated setup" [dict get $r setup] -0.25 0
    near "violated hold" [dict get $r hold] -0.05 0
}

group slack_bad {
    set groups {setup a {5.0} hold a {0.3}}
    raises "unfinished run" {flow::slacks [sta_log slow $groups {5.0 0.3} 0] slow} "*did not finish*"
    raises "no corner" {flow::slacks [string map {"corner = slow\n" ""} [sta_log slow $groups {5.0 0.3}]] slow} \
        "*names 0 corners*"
    raises "two corners" {flow::slacks "corner = slow\n[sta_log slow $groups {5.0 0.3}]" slow} "*names 2 corners*"
    raises "no hold endpoint" {flow::slacks [sta_log slow {setup a {5.0}} {5.0 0.3}] slow} "*no hold endpoint*"
    raises "no setup endpoint" {flow::slacks [sta_log slow {hold a {0.3}} {5.0 0.3}] slow} "*no setup endpoint*"
    raises "worst slack disagrees" {flow::slacks [sta_log slow $groups {4.0 0.3}] slow} "*disagrees*"
    raises "worst slack infinite" {flow::slacks [sta_log slow $groups {INF 0.3}] slow} "*non-finite*"
    raises "no worst slack line" {flow::slacks [string map {"worst slack min 0.3\n" ""} [sta_log slow $groups {5.0 0.3}]] slow} \
        "*found 0*"
    raises "garbled slack" {flow::slacks [string map {" 5.0000 (MET)" " 5.0x00 (MET)"} [sta_log slow $groups {5.0 0.3}]] slow} \
        "*not a number*"
    raises "row without its arrival time" \
        {flow::slacks [string map {"    1.0000    5.0000 (MET)" "    5.0000 (MET)"} [sta_log slow $groups {5.0 0.3}]] slow} \
        "*unparsed endpoint row*"
    raises "garbled required time" \
        {flow::slacks [string map {"1.0000    1.0000    5.0000" "1.0y00    1.0000    5.0000"} [sta_log slow $groups {5.0 0.3}]] slow} \
        "*required time*not a number*"
    raises "empty log" {flow::slacks "" slow} "*names 0 corners*"
}

# ================================================================ parameter stamp

group params_stamp {
    set f [file join $gen params.stamp]
    set fh [open $f w]
    puts $fh "PRE_CLK=7 WAIT=12"
    close $fh
    set p [flow::params_stamp $f]
    ok "PRE_CLK read" {[dict get $p PRE_CLK] == 7}
    ok "WAIT read, not swapped" {[dict get $p WAIT] == 12}
    set fh [open $f w]
    puts $fh "PRE_CLK=05 WAIT=030"
    close $fh
    set p [flow::params_stamp $f]
    ok "leading zeros read as decimal" {[dict get $p PRE_CLK] == 5 && [dict get $p WAIT] == 30}
    raises "a missing stamp" {flow::params_stamp [file join $gen none.stamp]} "*no *none.stamp: run make first*"
    foreach {name text} {"order swapped" "WAIT=30 PRE_CLK=5" "WAIT missing" "PRE_CLK=5" "not a number" \
                         "PRE_CLK=5 WAIT=3x" "WAIT of 0" "PRE_CLK=5 WAIT=0" "empty" ""} {
        set fh [open $f w]
        puts $fh $text
        close $fh
        raises "garbled: $name" {flow::params_stamp $f} "*unparsed*"
    }
}

# ================================================================ scripts

group scripts {
    # The bench must fail, printing no figure, when the flow cannot run.
    set out [file join $gen bench]
    file mkdir $out
    set code [catch {exec env FLOW_HOME=[file join $gen noflow] SIGNOFF_DIR=$out \
                         tclsh [file join $root benches flow.tcl] 2>@1} text]
    if {!$code} {
        fail "bench without a flow" "exit 0: $text"
    } elseif {[regexp -line {^\w+ = } $text]} {
        fail "bench without a flow" "printed figures: $text"
    } else {
        pass
    }
    # The flow script refuses a work folder inside FLOW_HOME, and leaves it alone.
    set home [file join $gen home]
    file mkdir $home
    close [open [file join $home Makefile] w]
    set code [catch {exec env FLOW_HOME=$home PDK_ROOT=$gen tclsh [file join $root flow flow.tcl] [file join $home work] 2>@1} text]
    if {!$code || ![string match "*inside FLOW_HOME*" $text]} {
        fail "work folder inside FLOW_HOME" "exit $code: $text"
    } elseif {[file exists [file join $home work]]} {
        fail "work folder inside FLOW_HOME" "the script wrote into FLOW_HOME"
    } else {
        pass
    }
    # It refuses a folder that holds files but no flow.log of its own, and leaves the files alone.
    set other [file join $gen other]
    file mkdir $other
    close [open [file join $other keep.txt] w]
    set code [catch {exec env FLOW_HOME=$home PDK_ROOT=$gen tclsh [file join $root flow flow.tcl] $other 2>@1} text]
    if {!$code || ![string match "*no flow.log*" $text] || ![file isfile [file join $other keep.txt]]} {
        fail "folder of other files" "exit $code: $text"
    } else {
        pass
    }
}

# ================================================================ result

file delete -force $gen
puts "flow tests: $npass passed, $nfail failed"
exit [expr {$nfail == 0 ? 0 : 1}]
