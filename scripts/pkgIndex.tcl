# Lets `lappend auto_path scripts; package require meas` find meas.tcl.
package ifneeded meas 1.0 [list source [file join $dir meas.tcl]]
