# Parallel fingers merged
source [file join [file dirname [file normalize [info script]]] meas.tcl]

namespace eval merge {}

# A SPICE number with an optional scale suffix (t g meg k m u n p f a), as Magic writes them.
proc merge::num {v what} {
    if {![regexp -nocase {^([+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f|a)?$} $v -> mant - - suf]} {
        error "$what: not a number: \"$v\""
    }
    set scale [dict get {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18 "" 1.0} \
                   [string tolower $suf]]
    return [expr {[meas::_num $mant $what] * $scale}]
}

# MOS models of the kit, by the name's start
proc merge::is_mos {model} {
    return [regexp {^sky130_fd_pr__[np]fet_} $model]
}

# merge::netlist TEXT -> {TEXT n_in n_out}: the merged netlist and the transistor counts before and after
proc merge::netlist {text} {
    set out {}
    set groups [dict create]
    set order {}
    set n_in 0
    set lineno 0
    set insub 0
    foreach line [split $text \n] {
        incr lineno
        if {[string index [string trimleft $line] 0] eq "+"} {
            error "line $lineno: continuation lines are not read"
        }
    }
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set f [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt* [lindex $f 0]]} {
            set insub 1
        }
        if {[string match -nocase .ends* [lindex $f 0]]} {
            # Flush the transistors of this subcircuit before its end.
            foreach key $order {
                lappend out [merge::emit $key [dict get $groups $key]]
            }
            set groups [dict create]
            set order {}
            set insub 0
            lappend out $line
            continue
        }
        if {[llength $f] < 6 || ![string match -nocase x* [lindex $f 0]] || ![merge::is_mos [lindex $f 5]]} {
            lappend out $line
            continue
        }
        incr n_in
        lassign $f name d g s b model
        set p [dict create]
        foreach kv [lrange $f 6 end] {
            if {![regexp {^([a-zA-Z]+)=(.+)$} $kv -> k v]} {
                error "line $lineno: parameter \"$kv\" is not NAME=VALUE"
            }
            set k [string tolower $k]
            if {$k in {m mult nf}} {
                error "line $lineno: $name already has $k=$v"
            }
            dict set p $k [merge::num $v "line $lineno: $k"]
        }
        foreach k {w l ad as pd ps} {
            if {![dict exists $p $k]} {
                error "line $lineno: $name has no $k"
            }
        }

        # Canonical node order: the lower-sorting terminal net first, its junction with it.
        if {[string compare $d $s] <= 0} {
            set key [list $model $d $g $s $b [dict get $p w] [dict get $p l]]
            set ja [list [dict get $p ad] [dict get $p pd]]
            set jb [list [dict get $p as] [dict get $p ps]]
        } else {
            set key [list $model $s $g $d $b [dict get $p w] [dict get $p l]]
            set ja [list [dict get $p as] [dict get $p ps]]
            set jb [list [dict get $p ad] [dict get $p pd]]
        }
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key {}
        }
        dict lappend groups $key [list $ja $jb]
    }
    if {$insub} {
        error "a .subckt has no .ends"
    }
    set n_out 0
    foreach line $out {
        if {[regexp {^XM[0-9]+ } $line]} {
            incr n_out
        }
    }
    return [list [join $out \n] $n_in $n_out]
}

# One merged instance: areas and perimeters averaged per node over the N fingers.
# Write mult as well as m: the kit scales the threshold spread by 1/sqrt(mult), so the merged instance keeps the
# mismatch of its N fingers, and w stays the finger's own width for the kit's corner shifts.
proc merge::emit {key fingers} {
    variable count
    incr count
    lassign $key model a g b body w l
    set n [llength $fingers]
    set sum {0.0 0.0 0.0 0.0}
    foreach fg $fingers {
        lassign $fg ja jb
        set sum [lmap x $sum y [concat $ja $jb] {expr {$x + $y}}]
    }
    lassign [lmap x $sum {expr {$x / $n}}] ad pd as ps
    return [format "XM%d %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%.6g m=%d mult=%d" \
                $count $a $g $b $body $model $ad $pd $as $ps $w $l $n $n]
}

if {[info exists argv0] && [file tail $argv0] eq "merge_parallel.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/merge_parallel.tcl IN.spice OUT.spice"
        exit 1
    }
    if {[catch {
        lassign $argv in outfile
        if {![file isfile $in]} {
            error "no such file: $in"
        }
        set fh [open $in r]
        set text [read $fh]
        close $fh
        set merge::count 0
        lassign [merge::netlist $text] merged n_in n_out
        if {$n_in == 0} {
            error "$in holds no transistor of the kit"
        }
        set fh [open $outfile w]
        puts $fh "* parallel transistors merged by scripts/merge_parallel.tcl from [file tail $in]"
        puts -nonewline $fh $merged
        close $fh
        puts "merge_parallel.tcl: $in: $n_in transistors -> $n_out instances in $outfile"
    } msg]} {
        puts stderr "merge_parallel.tcl: error: $msg"
        exit 1
    }
}
