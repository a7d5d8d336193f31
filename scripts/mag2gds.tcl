# mag2gds.tcl -- GDS of a built layout, for its picture
# Run by Magic from build/layout/CELL with CELL set in the environment.
if {![info exists env(CELL)]} {
    puts stderr "mag2gds.tcl: CELL is not set"
    exit 1
}
if {[catch {
    load $env(CELL)
    gds write $env(CELL).gds
} msg]} {
    puts stderr "mag2gds.tcl: $msg"
    exit 1
}
puts "mag2gds.tcl: wrote $env(CELL).gds"
quit -noprompt
