# GDS of a built layout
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
