# model_trim_tests.tcl -- tests of scripts/model_trim.tcl

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root scripts meas.tcl]
source [file join $root scripts model_trim.tcl]
source [file join $root tests meas harness.tcl]
set suite "model trim tests"
set gen [file join $root build model_trim_tests]
file delete -force $gen
file mkdir $gen

proc write_file {name text} {
    set path [file join $::gen $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

group "top_core" {
    set top [write_file top.spice [join {
        "* a top"
        ".subckt rrbuf VDD VSS INP FB OUT TEST PRE DN0 DP0 CMP"
        "Xin VDD VSS INP INN NDA NDB PDA PDB rrbuf_input"
        "Xdacn VDD VSS DN0 TEST VDD VDD"
        "+ NDA NDB rrbuf_trimdac"
        "Xdacp VDD VSS DP0 TEST NDA NDB VDD VDD rrbuf_trimdac"
        "Xsum VDD VSS NDA NDB PDA PDB GP GN rrbuf_sum"
        "Xmux VDD VSS TEST PRE INP FB INN OUT CMP rrbuf_testmux"
        "Cw_nda NDA VSS 15f"
        ".ends rrbuf"
    } \n]\n]
    lassign [model::top_core $top {rrbuf_input rrbuf_trimdac}] lines ammeters
    ok "the mux is dropped" {[lsearch -glob $lines Xmux*] < 0}
    ok "VSS is ground" {[lsearch -exact $lines "Cw_nda NDA 0 15f"] >= 0}
    ok "the stage's drains move behind ammeters" \
        {[lsearch -exact $lines "Xin VDD 0 INP INN NDA_Xin NDB_Xin PDA_Xin PDB_Xin rrbuf_input"] >= 0}
    ok "an ammeter from the stage into NDA" {[lsearch -exact $lines "V_Xin_NDA NDA_Xin NDA 0"] >= 0}
    ok "a continued line is joined" \
        {[lsearch -exact $lines "Xdacn VDD 0 DN0 TEST VDD VDD NDA_Xdacn NDB_Xdacn rrbuf_trimdac"] >= 0}
    ok "DAC_P's first pair of lines is on NDA" {[dict get $ammeters "Xdacp NDA"] eq "V_Xdacp_NDA"}
    ok "DAC_N has no ammeter on PDA" {![dict exists $ammeters "Xdacn PDA"]}
    ok "the summing stage is untouched" {[lsearch -exact $lines "Xsum VDD 0 NDA NDB PDA PDB GP GN rrbuf_sum"] >= 0}
    ok "eight ammeters" {[dict size $ammeters] == 8}
    raises "a block with no instance" {model::top_core $top {rrbuf_input rrbuf_bias}} "*no instance of rrbuf_bias*"
    set empty [write_file empty.spice "* nothing\n.subckt other A B\n.ends other\n"]
    raises "no subcircuit rrbuf" {model::top_core $empty {rrbuf_input}} "*no subcircuit rrbuf*"
    raises "a missing file" {model::top_core [file join $gen none.spice] {rrbuf_input}} "*couldn't open*"
}

group "shares" {
    set r [model::shares {0.1 0.2 0.3} {1e-7 -2e-7 0.5e-7}]
    near "the step of largest magnitude, with its sign" [dict get $r i_lsb] -2e-7 1e-15
    near "share at 0.1 V" [lindex [dict get $r shares] 0] -0.5 1e-12
    near "share at 0.2 V" [lindex [dict get $r shares] 1] 1.0 1e-12
    near "share at 0.3 V" [lindex [dict get $r shares] 2] -0.25 1e-12
    set r [model::shares {0.1 0.2} {4e-7 3e-7}]
    near "the largest first" [dict get $r i_lsb] 4e-7 1e-15
    near "its share is 1" [lindex [dict get $r shares] 0] 1.0 1e-12
    raises "every step zero" {model::shares {0.1 0.2} {0 0}} "*every step is zero*"
    raises "unequal lengths" {model::shares {0.1 0.2} {1e-7}} "*2 levels, 1 steps*"
    raises "a garbled step" {model::shares {0.1 0.2} {1e-7 x}} "*not a number*"
    raises "no steps" {model::shares {} {}} "*empty*"
}

group "trim_error" {
    set t [dict create "n 0 0" -0.020 "n 0 1" -0.010 "n 0 2" 0.0]
    set m [dict create "n 0 0" -0.019 "n 0 1" -0.012 "n 0 2" 0.001]
    near "worst of three, in percent of the largest correction" [model::trim_error $t $m] 10.0 1e-9
    set m2 [dict create "n 0 0" -0.040 "n 0 1" -0.020 "n 0 2" 0.0]
    near "a model twice the transistors" [model::trim_error $t $m2] 100.0 1e-9
    set m3 [dict create "n 0 0" 0.020 "n 0 1" 0.010 "n 0 2" 0.0]
    near "a model of the wrong sign" [model::trim_error $t $m3] 200.0 1e-9
    # Each DAC and code is scaled by its own largest correction; the worst is taken in either order
    set t [dict create "n 63 0" 0.004 "p 63 0" 0.020]
    set m [dict create "n 63 0" 0.003 "p 63 0" 0.019]
    near "scaled per DAC: DAC_N's 1 mV of 4 mV" [model::trim_error $t $m] 25.0 1e-9
    set m [dict create "n 63 0" 0.0039 "p 63 0" 0.015]
    near "scaled per DAC: DAC_P's 5 mV of 20 mV" [model::trim_error $t $m] 25.0 1e-9
    raises "no corrections" {model::trim_error {} {}} "*no transistor correction*"
    raises "a key missing from the model" {model::trim_error {"n 0 0" 0.01 "n 0 1" 0.02} {"n 0 0" 0.01}} \
        "*are not the transistors'*"
    raises "a garbled model value" {model::trim_error {"n 0 0" 0.01} {"n 0 0" abc}} "*not a number*"
    raises "all corrections of a DAC zero" {model::trim_error {"n 0 0" 0 "n 0 1" 0} {"n 0 0" 0 "n 0 1" 0}} \
        "*code 0 is zero*"
}

puts "$suite: $npass passed, $nfail failed"
if {$nfail} {
    exit 1
}
