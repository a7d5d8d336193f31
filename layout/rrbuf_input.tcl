# rrbuf_input layout

proc say {text} { puts "rrbuf_input: $text" }

# Stop Magic with a non-zero exit on any failed step, because a Tcl error alone leaves it running
if {[catch {

drc off
cellname rename (UNNAMED) rrbuf_input
load rrbuf_input

# Microns to internal units (5 nm)
proc dbu {um} { return [expr {round($um * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [dbu [expr {min($x1, $x2)}]] [dbu [expr {min($y1, $y2)}]] \
        [dbu [expr {max($x1, $x2)}]] [dbu [expr {max($y1, $y2)}]]
    paint $layer
}
proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
proc hwire {layer x1 x2 y width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vwire {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }
proc via1 {x y} { square metal1 $x $y 0.16; square metal2 $x $y 0.16; square via1 $x $y 0.13 }
proc via2 {x y} { square metal2 $x $y 0.185; square metal3 $x $y 0.185; square via2 $x $y 0.14 }

# Horizontal tap strip with contacts up to metal1 (type n or p)
proc tap {type x1 x2 y} {
    rect ${type}subdiff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect ${type}subdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.14}] [expr {$y - 0.115}] [expr {$x2 - 0.14}] [expr {$y + 0.115}]
}

# Make a device cell; return it with the extents (um, cell origin) of its gates, diffusion contacts and gate pads
proc device {kind fet args} {
    set cell [magic::gencell_makecell sky130::$kind {*}$args guard 0]
    load $cell
    box values -1000000 -1000000 1000000 1000000
    set extents {}
    foreach layer [list $fet ndiffc,pdiffc polycont] {
        select clear
        select area $layer
        lappend extents {*}[lmap value [select bbox] {expr {$value / 200.0}}]
    }
    select clear
    load rrbuf_input
    say "  $cell: $args"
    return [list $cell {*}$extents]
}
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [dbu $x]i [dbu $y]i
    identify $name
}

# Buses: metal2 lines at fixed heights; each hook is a via1 (with an mcon on a bare contact stripe) onto one
set busy [dict create]
set busx [dict create]
set busreach [dict create]
proc hook {bus x {mcon 0}} { dict lappend ::busx $bus [list $x $mcon] }
proc reach {bus x} { dict lappend ::busreach $bus $x }

# Place a row of two-finger units centred on x0: source stripes at x -/+ p, drain stripe at x, and the two
# gate pads of a unit joined by a bar. nets maps a pattern letter to {instance gate drain}; a unit whose gate
# is its drain is a dummy, tied to that bus. Gate stubs run at x + stub to the gate buses.
proc row {geometry y pattern nets source stub} {
    lassign $geometry cell gx1 gy1 gx2 gy2 cx1 cy1 cx2 cy2 px1 py1 px2 py2
    set p [expr {($cx2 - $cx1 - 0.17) / 2.0}]
    set l [expr {$gx2 - $gx1 - $p}]
    set shift [expr {$y - ($gy1 + $gy2) / 2.0}]
    set pad [expr {($py1 + $py2) / 2.0 + $shift}]
    foreach bus [list $source {*}[lmap unit [dict values $nets] {lindex $unit 2}]] {
        set yb [dict get $::busy $bus]
        if {$yb - 0.085 < $cy1 + $shift || $yb + 0.085 > $cy2 + $shift} { error "bus $bus misses the contacts of $cell" }
    }
    set n [llength $pattern]
    set xs {}
    for {set k 0} {$k < $n} {incr k} {
        lassign [dict get $nets [lindex $pattern $k]] name gate drain
        dict incr ::count $name
        set x [expr {$::x0 + ($k - ($n - 1) / 2.0) * 2 * $p}]
        lappend xs $x
        place $cell X${name}_[dict get $::count $name] $x $shift
        hwire metal1 [expr {$x - ($p + $l) / 2.0}] [expr {$x + ($p + $l) / 2.0}] $pad 0.23
        hook $drain $x 1
        if {$k == 0} { hook $source [expr {$x - $p}] 1 }
        hook $source [expr {$x + $p}] 1
        if {$gate eq $drain} {
            vwire metal1 $x $pad [dict get $::busy $drain] 0.23
        } else {
            vwire metal1 [expr {$x + $stub}] $pad [dict get $::busy $gate] 0.26
            hook $gate [expr {$x + $stub}]
        }
    }
    return $xs
}

set x0 41.0
set ytail 3.6
set yp 13.8
set yn 26.0
set ym 31.1
set count [dict create]
foreach {bus y} {inn 19.9 inp 21.0 vsw 22.3} { dict set busy $bus $y }

say "drawing the devices"

# --- P tail MTP, own n-well at VDD
lassign [device sky130_fd_pr__pfet_01v8 pmos w 4 l 2 nf 32] cell gx1 gy1 gx2 gy2 cx1 cy1 cx2 cy2 px1 py1 px2 py2
place $cell XMTP $x0 $ytail
set p [expr {($cx2 - $cx1 - 0.17) / 32}]
dict set busy vdd [expr {$ytail - 1.0}]
dict set busy tail [expr {$ytail + 1.0}]
for {set k 0} {$k <= 32} {incr k} {
    hook [expr {$k % 2 ? "tail" : "vdd"}] [expr {$x0 + ($k - 16) * $p}]
}
set vbp [expr {$ytail + $py2 - 0.085}]
foreach y [list [expr {$ytail + $py1 + 0.085}] $vbp] {
    hwire metal1 [expr {$x0 + $gx1}] [expr {$x0 + $gx2}] $y 0.23
}
tap n [expr {$x0 - 37.8}] [expr {$x0 + 37.8}] [expr {$ytail - 2.85}]
rect nwell [expr {$x0 - 38.2}] [expr {$ytail - 3.23}] [expr {$x0 + 38.2}] [expr {$ytail + 2.6}]
foreach side {-1 1} {
    set x [expr {$x0 + $side * 37.4}]
    reach vdd $x
    vwire metal2 $x [expr {$ytail - 2.85}] [expr {$ytail - 1.0}] 0.32
    via1 $x [expr {$ytail - 2.85}]
}

# --- P well at VDD: dummies, switch halves, then the pair common-centroid by drain (ABBA)
# Contacts cover 30% of the 10 um fingers and carry no metal1 stripe, to keep PDA, PDB, INN and INP light.
# MSW's drains join in two short buses beside the pair, so that no NSW line runs over it.
foreach {bus dy} {pda -1.2 ps 0 pdb 1.2 nswl 1.2 nswr 1.2} { dict set busy $bus [expr {$yp + $dy}] }
set geometry [device sky130_fd_pr__pfet_01v8_lvt pmoslvt w 10 l 0.5 nf 2 botc 0 diffcov 30 viasrc 0 viadrn 0]
set prow [list D {*}[lrepeat 8 L] {*}[lrepeat 8 A B B A] {*}[lrepeat 8 R] D]
set pnet {A {MP1 inn pda} B {MP2 inp pdb} L {MSW vsw nswl} R {MSW vsw nswr} D {DP ps ps}}
set pxs [row $geometry $yp $prow $pnet ps -0.4]
set ytap [expr {$yp - 5.6}]
tap n [expr {$x0 - 40.0}] [expr {$x0 + 40.0}] $ytap
rect nwell [expr {$x0 - 40.3}] [expr {$ytap - 0.38}] [expr {$x0 + 40.3}] [expr {$yp + 5.5}]

# Tie the P well's tap to VDD on the tail's end straps, clear of the tail bus
foreach side {-1 1} {
    set x [expr {$x0 + $side * 37.4}]
    vwire metal2 $x [dict get $busy vdd] $ytap 0.32
    via1 $x $ytap
}

# --- N pair with dummies, common-centroid by drain
foreach {bus dy} {nda -1.2 ns 0 ndb 1.2} { dict set busy $bus [expr {$yn + $dy}] }
set geometry [device sky130_fd_pr__nfet_01v8_lvt nmoslvt w 5 l 0.5 nf 2 topc 0 diffcov 60 viasrc 0 viadrn 0]
row $geometry $yn {D A B B A A B B A D} {A {MN1 inn nda} B {MN2 inp ndb} D {DN ns ns}} ns 0.4

# --- switch mirror MNM1 (R) and MNM2 (O) interdigitated, dummies at the ends
foreach {bus dy} {vss -0.5 nsm 0.5} { dict set busy $bus [expr {$ym + $dy}] }
lassign [device sky130_fd_pr__nfet_01v8 nmos w 2 l 1 nf 2] cell gx1 gy1 gx2 gy2 cx1 cy1 cx2 cy2 px1 py1 px2 py2
set pm [expr {($cx2 - $cx1 - 0.17) / 2.0}]
set half [expr {($gx2 - $gx1) / 2.0}]
set low [expr {$ym + $py1 + 0.085}]
set high [expr {$ym + $py2 - 0.085}]
set mrow [list D {*}[lrepeat 9 R O] R D]
set mnet {R MNM1 O MNM2 D DM}
set n [llength $mrow]
set mxs {}
for {set k 0} {$k < $n} {incr k} {
    set letter [lindex $mrow $k]
    set name [dict get $mnet $letter]
    dict incr count $name
    set x [expr {$x0 + ($k - ($n - 1) / 2.0) * 2 * $pm}]
    lappend mxs $x
    place $cell X${name}_[dict get $count $name] $x $ym
    if {$k == 0} { hook vss [expr {$x - $pm}] }
    hook vss [expr {$x + $pm}]
    switch $letter {
        D {
            foreach y [list $low $high] { hwire metal1 [expr {$x - $half}] [expr {$x + $half}] $y 0.23 }
            vwire metal1 $x $low $high 0.23
            hook vss $x
        }
        R { vwire metal1 $x $low [expr {$ym + $cy1 + 0.1}] 0.23 }
        O { hook nsm $x }
    }
}

# Join every mirror gate on one bar per side; MNM1's drains drop onto the lower one
foreach y [list $low $high] {
    hwire metal1 [expr {[lindex $mxs 1] - $half}] [expr {[lindex $mxs end-1] + $half}] $y 0.23
}

# Tie the substrate below and above the mirror; its VSS bus reaches both taps at the ends
set taps [list [expr {$ym - 2.0}] [expr {$ym + 1.95}]]
set edge [expr {[lindex $mxs end] - $x0 + $pm}]
foreach y $taps { tap p [expr {$x0 - $edge - 1.0}] [expr {$x0 + $edge + 1.0}] $y }
foreach side {-1 1} {
    set x [expr {$x0 + $side * ($edge + 0.6)}]
    reach vss $x
    vwire metal2 $x {*}$taps 0.32
    foreach y $taps { via1 $x $y }
}

say "drawing the buses and straps"

# Draw each bus over its hooks
dict for {bus hooks} $busx {
    set y [dict get $busy $bus]
    set span {}
    foreach spot $hooks {
        lassign $spot x mcon
        if {$mcon} { square viali $x $y 0.085 }
        via1 $x $y
        lappend span $x
    }
    if {[dict exists $busreach $bus]} { lappend span {*}[dict get $busreach $bus] }
    hwire metal2 [expr {[tcl::mathfunc::min {*}$span] - 0.16}] [expr {[tcl::mathfunc::max {*}$span] + 0.16}] $y 0.3
}

# Join the tail's drains to the P well's sources, on a source stripe inside each switch half
foreach {left right} {3 4 end-4 end-3} {
    set x [expr {([lindex $pxs $left] + [lindex $pxs $right]) / 2.0}]
    via2 $x [dict get $busy tail]
    via2 $x [dict get $busy ps]
    vwire metal3 $x [dict get $busy tail] [dict get $busy ps] 0.3
}

# Take each NSW half up beside the N pair and over to the mirror's lower gate bar, landing between two stripes
set yj 25.0
foreach side {-1 1} bus {nswl nswr} unit {7 end-7} finger {2 end-2} {
    set xw [lindex $pxs $unit]
    set xb [expr {[lindex $mxs $finger] + $side * $pm / 2.0}]
    reach $bus $xw
    via2 $xw [dict get $busy $bus]
    vwire metal3 $xw [dict get $busy $bus] [expr {$yj + 0.15}] 0.3
    hwire metal3 [expr {$xw - $side * 0.15}] [expr {$xb + $side * 0.15}] $yj 0.3
    vwire metal3 $xb [expr {$yj - 0.15}] $low 0.3
    via1 $xb $low
    via2 $xb $low
}

# Take the N pair's tail NS to MNM2's drains
via2 $x0 [dict get $busy ns]
via2 $x0 [dict get $busy nsm]
vwire metal3 $x0 [dict get $busy ns] [dict get $busy nsm] 0.3

say "labelling the ports"

# Label each port on its metal, in the schematic's order
proc pin {name layer x y} {
    box values [dbu [expr {$x - 0.1}]] [dbu [expr {$y - 0.1}]] [dbu [expr {$x + 0.1}]] [dbu [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
proc busend {bus} { return [expr {[tcl::mathfunc::min {*}[lmap spot [dict get $::busx $bus] {lindex $spot 0}]] - 0.05}] }
# VBN passes this cell unused, so its label sits on a bare pad
rect metal2 [expr {$x0 - 41.0}] 23.5 [expr {$x0 - 40.4}] 24.1
pin VDD metal2 [busend vdd] [dict get $busy vdd]
pin VSS metal1 $x0 [lindex $taps 1]
pin INP metal2 [busend inp] [dict get $busy inp]
pin INN metal2 [busend inn] [dict get $busy inn]
pin VBN metal2 [expr {$x0 - 40.7}] 23.8
pin VBP metal1 $x0 $vbp
pin VSW metal2 [busend vsw] [dict get $busy vsw]
pin NDA metal2 [busend nda] [dict get $busy nda]
pin NDB metal2 [busend ndb] [dict get $busy ndb]
pin PDA metal2 [busend pda] [dict get $busy pda]
pin PDB metal2 [busend pdb] [dict get $busy pdb]

say "writing the cells"
writeall force
if {![file exists rrbuf_input.mag]} { error "rrbuf_input.mag was not written" }
say "done: [llength [cellname list children rrbuf_input]] device cells under rrbuf_input"

} message]} {
    puts stderr "rrbuf_input: FAILED: $message"
    exit 1
}
quit -noprompt
