# rrbuf_trim timing at one corner

# Read the corner
foreach var {STA_CORNER STA_LIBS STA_RESULTS STA_SDC} {
    if {![info exists env($var)] || $env($var) eq ""} {
        puts "sta: error: $var is not set"
        exit 1
    }
}
set results $env(STA_RESULTS)
puts "corner = $env(STA_CORNER)"
if {[catch {
    foreach lib $env(STA_LIBS) {
        puts "liberty = $lib"
        read_liberty $lib
    }

    # Load the routed block and its parasitics
    read_verilog [file join $results 6_final.v]
    link_design rrbuf_trim
    read_sdc $env(STA_SDC)
    set_propagated_clock [all_clocks]
    read_spef [file join $results 6_final.spef]
    report_parasitic_annotation -report_unannotated

    # Report every endpoint, then the worst of each kind
    report_checks -path_delay min_max -format end -group_path_count 100000 -endpoint_path_count 1 -digits 4
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_checks -path_delay max -digits 4 -fields {slew cap fanout}
    report_checks -path_delay min -digits 4 -fields {slew cap fanout}
    report_check_types -max_slew -max_capacitance -max_fanout -violators
} message]} {
    puts "sta: error: $message"
    exit 1
}
puts "sta: done"
exit 0
