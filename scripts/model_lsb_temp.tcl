# model_lsb_temp.tcl -- trim step of the model against temperature

source [file join [file dirname [file normalize [info script]]] meas.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/model_lsb_temp.tcl SIM_LOG OUT"
    exit 2
}
lassign $argv log out

meas::run_post {

    # Read each temperature's figures from the lines that signoff sim prints for the model bench
    set fh [open $log r]
    set text [read $fh]
    close $fh
    set rows {}
    foreach {line corner temp figures} [regexp -all -inline -line {^model (\S+) temp=(\S+): (.*)$} $text] {
        set values [dict create]
        foreach pair [split $figures ,] {
            if {![regexp {^\s*([A-Za-z_0-9]+)=(\S+)\s*$} $pair -> name value]} {
                error "$log: unparsed figure \"$pair\""
            }
            dict set values $name [meas::_num $value "$log: $name"]
        }
        foreach name {model_lsb_mv lsb_mv gm_mid_us ugb_err_pct} {
            if {![dict exists $values $name]} {
                error "$log: no $name at temp=$temp"
            }
        }
        lappend rows [list [meas::_num $temp "$log: temp"] $values]
    }
    if {[llength $rows] < 2} {
        error "$log: [llength $rows] temperatures, at least 2 needed"
    }
    set rows [lsort -real -index 0 $rows]

    # Fit a line to the model's LSB against temperature
    set n [llength $rows]
    set st 0.0
    set sl 0.0
    foreach row $rows {
        set st [expr {$st + [lindex $row 0]}]
        set sl [expr {$sl + [dict get [lindex $row 1] model_lsb_mv]}]
    }
    set tm [expr {$st / $n}]
    set lm [expr {$sl / $n}]
    set num 0.0
    set den 0.0
    foreach row $rows {
        set dt [expr {[lindex $row 0] - $tm}]
        set num [expr {$num + $dt * ([dict get [lindex $row 1] model_lsb_mv] - $lm)}]
        set den [expr {$den + $dt * $dt}]
    }
    set slope [expr {$num / $den}]

    # Report
    set lines [list \
        "Trim step against temperature, typical process, from block runs of the DAC and input stage feeding the model" \
        [format "%8s %14s %16s %12s %14s" temp_c model_lsb_mv blocks_lsb_mv gm_mid_us ugb_err_pct]]
    foreach row $rows {
        set v [lindex $row 1]
        lappend lines [format "%8.1f %14.5f %16.5f %12.2f %14.3f" [lindex $row 0] [dict get $v model_lsb_mv] \
                           [dict get $v lsb_mv] [dict get $v gm_mid_us] [dict get $v ugb_err_pct]]
    }
    lappend lines [format "slope of the model's LSB: %.3f uV/C (%.0f ppm/C of its mean, %.5f mV)" \
                       [expr {$slope * 1e3}] [expr {$slope / $lm * 1e6}] $lm]
    set fh [open $out w]
    puts $fh [join $lines \n]
    close $fh
    puts [join $lines \n]
}
