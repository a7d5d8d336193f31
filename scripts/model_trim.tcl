# model_trim.tcl -- the model bench's deck core and its trim figures

namespace eval model {}

# top_core TOPFILE BLOCKS -> {LINES AMMETERS}: the body of the subcircuit rrbuf in TOPFILE as top-level lines
# (VSS becomes ground), without its test mux, with an ammeter between each folding node (NDA NDB PDA PDB) and every
# instance of a subcircuit in BLOCKS. AMMETERS maps "INSTANCE NET" to the ammeter's name; its current is what the
# instance delivers into the node. Errors: no subcircuit rrbuf, a block in BLOCKS with no instance.
proc model::top_core {topfile blocks} {
    set fh [open $topfile r]
    set text [read $fh]
    close $fh

    # Join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # Take the body of rrbuf
    set body {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq "rrbuf"} {
            set inside 1
            continue
        }
        if {$inside && [string equal -nocase [lindex $words 0] .ends]} {
            set inside 2
            break
        }
        if {$inside} {
            lappend body $words
        }
    }
    if {$inside != 2} {
        error "model::top_core: no subcircuit rrbuf in $topfile"
    }

    # Rewrite each element
    set out {}
    set ammeters [dict create]
    set found [dict create]
    foreach words $body {
        if {[llength $words] == 0 || [string match "\\**" [lindex $words 0]]} continue
        set name [lindex $words 0]
        if {![string match -nocase x* $name]} {
            lappend out [join [lmap w $words {expr {$w eq "VSS" ? 0 : $w}}] " "]
            continue
        }
        set params [lsearch -all -inline $words *=*]
        set plain [lsearch -all -inline -not $words *=*]
        set cell [lindex $plain end]
        if {$cell eq "rrbuf_testmux"} continue
        set nodes [lrange $plain 1 end-1]
        if {$cell in $blocks} {
            dict set found $cell 1
            set renamed {}
            foreach node $nodes {
                if {$node in {NDA NDB PDA PDB}} {
                    set local ${node}_$name
                    set meter V_${name}_$node
                    if {![dict exists $ammeters "$name $node"]} {
                        lappend out "$meter $local $node 0"
                        dict set ammeters "$name $node" $meter
                    }
                    lappend renamed $local
                } else {
                    lappend renamed $node
                }
            }
            set nodes $renamed
        }
        lappend out [join [concat $name [lmap n $nodes {expr {$n eq "VSS" ? 0 : $n}}] $cell $params] " "]
    }
    foreach cell $blocks {
        if {![dict exists $found $cell]} {
            error "model::top_core: $topfile has no instance of $cell"
        }
    }
    return [list $out $ammeters]
}

# shares LEVELS STEPS -> dict with i_lsb (the step of largest magnitude in STEPS, the DAC's current per code at
# full share) and shares (each step over it). STEPS are one DAC's current per code at the common modes LEVELS.
# Errors: lists of unequal length or empty, every step zero.
proc model::shares {levels steps} {
    set who "model::shares"
    set levels [meas::_nums $levels "$who: LEVELS"]
    set steps [meas::_nums $steps "$who: STEPS"]
    if {[llength $levels] != [llength $steps]} {
        error "$who: [llength $levels] levels, [llength $steps] steps"
    }
    set full 0.0
    foreach s $steps {
        if {abs($s) > abs($full)} {
            set full $s
        }
    }
    if {$full == 0.0} {
        error "$who: every step is zero"
    }
    return [dict create i_lsb $full shares [lmap s $steps {expr {$s / $full}}]]
}

# trim_error TRANSISTORS MODEL -> the largest difference between the model's and the transistors' trim
# correction, in percent of the transistors' largest correction by the same DAC and code over the common modes.
# Both are dicts keyed "DAC CODE CM" (a correction in V: the offset with that DAC at CODE, the other at 32, less
# the offset with both at 32); MODEL must hold exactly the keys of TRANSISTORS. Errors: no entry, unequal keys, a
# DAC and code whose transistor corrections are all zero.
proc model::trim_error {transistors model} {
    set who "model::trim_error"
    if {[dict size $transistors] == 0} {
        error "$who: no transistor correction"
    }
    if {[lsort [dict keys $transistors]] ne [lsort [dict keys $model]]} {
        error "$who: the model's corrections ([lsort [dict keys $model]]) are not the transistors'\
               ([lsort [dict keys $transistors]])"
    }
    set full [dict create]
    dict for {key t} $transistors {
        set t [meas::_num $t "$who: transistors $key"]
        set group [lrange $key 0 1]
        if {![dict exists $full $group] || abs($t) > [dict get $full $group]} {
            dict set full $group [expr {abs($t)}]
        }
    }
    set worst 0.0
    dict for {key t} $transistors {
        set m [meas::_num [dict get $model $key] "$who: model $key"]
        set scale [dict get $full [lrange $key 0 1]]
        if {$scale == 0.0} {
            error "$who: every transistor correction of DAC [lindex $key 0] at code [lindex $key 1] is zero"
        }
        set pct [expr {100.0 * abs($m - $t) / $scale}]
        if {$pct > $worst} {
            set worst $pct
        }
    }
    return $worst
}
