# mismatch_record.tcl -- statistics of per-sample figures from a signoff values.csv
source [file join [file dirname [file normalize [info script]]] meas.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/mismatch_record.tcl VALUES.csv ROW\[:LO:HI:BINS\] ..."
    exit 1
}
proc print_stats {label v at unit} {
    set s [meas::stats $v]
    puts [format "%s: %d samples, mean %.4g %s, sigma %.4g, least %.4g (%s), greatest %.4g (%s)" $label \
              [dict get $s n] [dict get $s mean] $unit [dict get $s sigma] \
              [dict get $s min] [lindex $at [dict get $s imin]] [dict get $s max] [lindex $at [dict get $s imax]]]
}

if {[catch {
    set values [meas::read_values [lindex $argv 0]]
    foreach arg [lrange $argv 1 end] {
        set parts [split $arg :]
        set row [lindex $parts 0]
        if {[llength $parts] ni {1 4}} {
            error "argument \"$arg\" is not ROW or ROW:LO:HI:BINS"
        }

        # Collect the row's mismatch samples.
        set v {}
        set at {}
        set unit ""
        foreach rec $values {
            lassign $rec r where x u
            if {$r eq $row && [string match "* sample *" $where]} {
                lappend v $x
                lappend at $where
                set unit $u
            }
        }
        print_stats $row $v $at $unit

        # One line a corner where the samples come from more than one.
        set corners {}
        foreach w $at {
            set c [lindex $w 0]
            if {$c ni $corners} { lappend corners $c }
        }
        if {[llength $corners] > 1} {
            foreach c $corners {
                set cv {}
                set cat {}
                foreach x $v w $at {
                    if {[lindex $w 0] eq $c} {
                        lappend cv $x
                        lappend cat $w
                    }
                }
                print_stats "  $row at $c" $cv $cat $unit
            }
        }

        # Print the histogram, one bin a line.
        if {[llength $parts] == 4} {
            lassign [lrange $parts 1 3] lo hi n
            set h [meas::histogram $v $lo $hi $n]
            set w [expr {($hi - $lo) / double($n)}]
            puts [format "  below %.4g: %d" $lo [dict get $h under]]
            set k 0
            foreach c [dict get $h counts] {
                puts [format "  %9.4g .. %-9.4g %4d %s" [expr {$lo + $k * $w}] [expr {$lo + ($k + 1) * $w}] $c \
                          [string repeat # $c]]
                incr k
            }
            puts [format "  above %.4g: %d" $hi [dict get $h over]]
        }
    }
} msg]} {
    puts stderr "mismatch_record.tcl: error: $msg"
    exit 1
}
