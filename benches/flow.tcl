# flow.tcl -- rrbuf_trim through the stock OpenROAD flow

set ROOT [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $ROOT scripts flow_meas.tcl]

# file_text PATH -> the file's text; a missing file is an error
proc file_text {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

meas::run_post {
    set dir [meas::signoff_file flow]
    set t_start [clock milliseconds]

    # Run the flow
    puts stderr "flow bench: running flow/flow.tcl in $dir"
    if {[catch {exec tclsh [file join $ROOT flow flow.tcl] $dir >@ stderr 2>@ stderr} message]} {
        error "the flow failed ($message)"
    }
    set results [file join $dir results sky130hd rrbuf_trim base]
    set logs [file join $dir logs sky130hd rrbuf_trim base]
    set reports [file join $dir reports sky130hd rrbuf_trim base]

    # Count the routing violations
    set route [flow::route_violations [file_text [file join $logs 5_2_route.log]] \
                   [file_text [file join $reports 5_route_drc.rpt]]]
    puts stderr "flow bench: [dict get $route drc] routing DRC violations, [dict get $route antenna] antenna nets"

    # Count the KLayout DRC markers of the final GDS
    set gds_drc [flow::gds_drc_count [file_text [file join $reports 6_drc.lyrdb]]]

    # Time each corner on its own
    set corners {}
    foreach line [split [string trim [file_text [file join $dir corners.txt]]] \n] {
        dict set corners [lindex $line 0] [lrange $line 1 end]
    }
    set figures [list route_violations [dict get $route total]]
    foreach corner {slow fast} {
        if {![dict exists $corners $corner] || [llength [dict get $corners $corner]] == 0} {
            error "the flow recorded no Liberty file for the $corner corner"
        }
        set log [file join $dir sta_$corner.log]
        puts stderr "flow bench: timing the $corner corner (log in $log)"
        set env(STA_CORNER) $corner
        set env(STA_LIBS) [dict get $corners $corner]
        set env(STA_RESULTS) $results
        set env(STA_SDC) [file join $ROOT flow constraint.sdc]
        if {[catch {exec sta -no_init -exit [file join $ROOT flow sta.tcl] > $log 2>@1} message]} {
            error "OpenSTA failed at the $corner corner ($message); see $log"
        }
        set slacks [flow::slacks [file_text $log] $corner]
        lappend figures setup_slack_${corner}_ns [dict get $slacks setup] hold_slack_${corner}_ns [dict get $slacks hold]
    }
    lappend figures gds_drc_errors $gds_drc flow_s [expr {([clock milliseconds] - $t_start) / 1000.0}]
    meas::emit_all $figures
}
