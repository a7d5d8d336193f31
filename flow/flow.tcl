# rrbuf_trim through the stock OpenROAD flow

set here [file dirname [file normalize [info script]]]

# Check the kit and the flow
foreach var {FLOW_HOME PDK_ROOT} {
    if {![info exists env($var)] || ![file isdirectory $env($var)]} {
        puts stderr "flow: error: $var does not name a folder"
        exit 1
    }
}
set makefile [file join $env(FLOW_HOME) Makefile]
if {![file isfile $makefile]} {
    puts stderr "flow: error: no ORFS Makefile at $makefile"
    exit 1
}

# Pick the work folder
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh flow/flow.tcl ?WORK_FOLDER?"
    exit 1
}
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $here .. build flow]}]]
if {[string first [file normalize $env(FLOW_HOME)] $work] == 0} {
    puts stderr "flow: error: the work folder $work lies inside FLOW_HOME"
    exit 1
}

# Read the engine's parameters
# The stamp is the one that make writes for the co-simulated engine, so the routed netlist has the same counters.
source [file join $here .. scripts flow_meas.tcl]
if {[catch {flow::params_stamp [file normalize [file join $here .. build params.stamp]]} params]} {
    puts stderr "flow: error: $params"
    exit 1
}

# Empty the work folder
# Only a folder of an earlier run (it holds flow.log) or an empty one is emptied, never another folder by mistake.
if {[file isdirectory $work] && [llength [glob -nocomplain -directory $work *]] > 0
    && ![file isfile [file join $work flow.log]]} {
    puts stderr "flow: error: $work holds files but no flow.log of an earlier run; give a new or empty folder"
    exit 1
}
file delete -force $work
file mkdir $work

# Clear the calling make's flags
# ORFS runs as a make of its own: a -j inherited from a calling make would run its steps side by side.
foreach var {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($var)
}

# Run each stage
# The stages run one make call each from the work folder, so every output (and the stray files that some steps
# leave in their working directory) lands in the work folder, never under FLOW_HOME.
set cores [expr {[info exists env(FLOW_CORES)] ? $env(FLOW_CORES) : 2}]
if {![regexp {^[1-9][0-9]*$} $cores]} {
    puts stderr "flow: error: FLOW_CORES is \"$cores\", not a number of threads"
    exit 1
}
set log [file join $work flow.log]
set args [list -f $makefile DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work NUM_CORES=$cores \
              "VERILOG_TOP_PARAMS=PRE_CLK [dict get $params PRE_CLK] WAIT [dict get $params WAIT]"]
puts "flow: rrbuf_trim on sky130hd in $work, $cores cores, PRE_CLK [dict get $params PRE_CLK],\
      WAIT [dict get $params WAIT], log in $log"
foreach stage {synth floorplan place cts route finish drc} {
    set start [clock seconds]
    if {[catch {exec -ignorestderr sh -c {cd "$0" && exec make "$@"} $work {*}$args $stage \
                    >>& $log} message]} {
        puts stderr "flow: error: stage $stage failed ($message); see $log"
        exit 1
    }
    puts [format "flow: %-9s done in %4d s" $stage [expr {[clock seconds] - $start}]]
}

# Check the results
set results [file join $work results sky130hd rrbuf_trim base]
foreach name {6_final.odb 6_final.v 6_final.spef 6_final.sdc 6_final.gds} {
    if {![file isfile [file join $results $name]]} {
        puts stderr "flow: error: the flow wrote no $name"
        exit 1
    }
}
if {![file isfile [file join $work reports sky130hd rrbuf_trim base 6_drc.lyrdb]]} {
    puts stderr "flow: error: the flow's KLayout DRC wrote no 6_drc.lyrdb"
    exit 1
}

# Record the corners' Liberty files
# The timing bench reads each corner with exactly the files that the flow repaired against.
if {[catch {exec sh -c {cd "$0" && exec make -s "$@"} $work {*}$args \
                print-SLOW_LIB_FILES print-FAST_LIB_FILES} printed]} {
    puts stderr "flow: error: could not read the corners' Liberty files ($printed)"
    exit 1
}
set corners {}
foreach line [split $printed \n] {
    if {[regexp {^(SLOW|FAST)_LIB_FILES: (.+)$} $line -> corner files]} {
        dict set corners [string tolower $corner] [string trim $files]
    }
}
if {[dict size $corners] != 2} {
    puts stderr "flow: error: the flow names no Liberty files for both corners ($printed)"
    exit 1
}
set fh [open [file join $work corners.txt] w]
dict for {corner files} $corners {
    puts $fh "$corner $files"
}
close $fh
puts "flow: results in $results"
