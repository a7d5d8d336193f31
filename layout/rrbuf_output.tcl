# rrbuf_output layout

# Coordinates are in um, converted to Magic's internal 5 nm units.
proc i {um} { return [expr {round($um * 200)}]i }

proc step {text} { puts "rrbuf_output: $text" }

proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

# Place a kit device with its origin at (x, y), or fail. The generator puts the lower-left corner of the cell's
# FIXED_BBOX (corner, relative to the origin) at the box.
proc place {name device x y corner params} {
    set x0 [i [expr {$x + [lindex $corner 0]}]]
    set y0 [i [expr {$y + [lindex $corner 1]}]]
    box values $x0 $y0 $x0 $y0
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    if {[instance list self] ne $name} { error "device $name ($device) was not placed" }
    select clear
}

# Via1 on a 0.23 um source or drain stripe, with the metal1 widened around it
proc via1 {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
    port make
}

proc build {} {
    foreach stale [glob -nocomplain sky130_fd_pr__*.mag rrbuf_output.mag] { file delete $stale }
    cellname rename (UNNAMED) rrbuf_output

    # Source and drain stripe k of a row lies at (k - nf/2) finger pitches from the device origin, gate i between
    # stripes i and i+1.
    set nf 25

    # MON: 25 fingers of 0.8/0.15 in one row
    # Below L=0.26 the generator alternates the gate contacts top and bottom, so MON has two gate straps that
    # join at the left edge.
    set npitch 0.48
    set xn 7.6
    set yn 1.6
    step "placing MON (nfet_01v8_lvt, w 0.8 l 0.15 nf $nf)"
    place XMON sky130_fd_pr__nfet_01v8_lvt $xn $yn {-6.57 -1.185} {w 0.8 l 0.15 nf 25 guard 1 viagb 100}

    # MOP: 25 fingers of 1.2/0.5, gate contacts at the bottom only
    set ppitch 0.79
    set xp 11.5
    set yp 5.37
    step "placing MOP (pfet_01v8_lvt, w 1.2 l 0.5 nf $nf)"
    place XMOP sky130_fd_pr__pfet_01v8_lvt $xp $yp {-10.445 -1.255} \
        {w 1.2 l 0.5 nf 25 guard 1 topc 0 botc 1 viagt 100}

    # Miller capacitors: CCP in the left column, CCN in the right, bottom plates on OUT
    # The top plate is contacted by one minimum metal4 strip down its middle (ccov 1). Magic counts every metal4
    # area over the bottom plate as top-to-bottom wiring capacitance, as if the capm did not shield it, so the
    # generator's full metal4 sheet would add about 50 fF to each capacitor.
    set capx {12.68 38.28}
    set capy {19.95 44.75}
    set capnames {{XCCP2 XCCP1} {XCCN2 XCCN1}}
    foreach column {0 1} {
        foreach row {0 1} {
            set name [lindex $capnames $column $row]
            step "placing $name (cap_mim_m3_1, 23.5 x 23.5)"
            place $name sky130_fd_pr__cap_mim_m3_1 [lindex $capx $column] [lindex $capy $row] {-12.68 -11.95} \
                {w 23.5 l 23.5 ccov 1}
        }
    }

    # Strap the MON gates: top pads on odd fingers, bottom pads on even ones
    step "strapping GN"
    set xlast [expr {$xn + $npitch * ($nf - 0.5 - $nf / 2.0) + 0.145}]
    rect metal1 0 [expr {$yn + 0.56}] $xlast [expr {$yn + 0.79}]
    rect metal1 0 [expr {$yn - 0.79}] $xlast [expr {$yn - 0.56}]
    rect metal1 0 [expr {$yn - 0.79}] 0.4 [expr {$yn + 0.79}]

    # Strap the MOP gates along the bottom pads
    step "strapping GP"
    set xlast [expr {$xp + $ppitch * ($nf - 0.5 - $nf / 2.0) + 0.23}]
    rect metal1 0 [expr {$yp - 0.855}] $xlast [expr {$yp - 0.625}]

    # Run the MON source (VSS) and drain (OUT) buses on metal2 over the diffusion
    step "wiring MON sources and drains"
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xn + $npitch * ($k - $nf / 2.0)}]
        if {$k % 2 == 0} {
            via1 $x [expr {$yn - 0.37}] [expr {$yn - 0.11}]
        } else {
            via1 $x [expr {$yn + 0.11}] [expr {$yn + 0.37}]
        }
    }
    rect metal2 [expr {$xn - $npitch * $nf / 2.0 - 0.18}] [expr {$yn - 0.37}] [expr {$xn + 7.0}] [expr {$yn - 0.11}]
    rect metal2 [expr {$xn - $npitch * ($nf / 2.0 - 1) - 0.18}] [expr {$yn + 0.11}] 22.9 [expr {$yn + 0.37}]

    # Tie the MON sources down to the VSS rail over the substrate ring
    rect metal1 0 [expr {$yn - 1.5}] [expr {$xn + 7.2}] [expr {$yn - 1.07}]
    rect metal2 [expr {$xn + 6.6}] [expr {$yn - 1.45}] [expr {$xn + 7.0}] [expr {$yn - 0.11}]
    rect via1 [expr {$xn + 6.67}] [expr {$yn - 1.42}] [expr {$xn + 6.93}] [expr {$yn - 1.16}]

    # Run the MOP sources up to the VDD rail on the n-well ring, and the drains on metal2
    step "wiring MOP sources and drains"
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xp + $ppitch * ($k - $nf / 2.0)}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$x - 0.115}] [expr {$yp + 0.78}] [expr {$x + 0.115}] [expr {$yp + 1.14}]
        } else {
            via1 $x [expr {$yp + 0.12}] [expr {$yp + 0.38}]
        }
    }
    rect metal1 0 [expr {$yp + 1.14}] [expr {$xp + 10.42}] [expr {$yp + 1.6}]
    rect metal2 [expr {$xp - $ppitch * ($nf / 2.0 - 1) - 0.18}] [expr {$yp + 0.05}] 22.9 [expr {$yp + 0.45}]

    # Join both drains and climb to the bottom-plate metal3
    step "wiring OUT to the bottom plates"
    rect metal2 22.5 [expr {$yn + 0.11}] 22.9 7.7
    rect via2 22.56 7.3 22.84 7.58

    # Join the bottom plates in the gaps between the capacitors
    # Never paint metal3 over a capacitor: flattened, it would erase the capm that the device is extracted from.
    rect metal3 0 7.0 50.96 8.1
    rect metal3 0 31.8 50.96 32.9
    rect metal3 25.3 7.0 25.7 56.7

    # Bridge each pair of top plates on metal4
    step "bridging the top plates"
    foreach column {0 1} {
        set x [expr {[lindex $capx $column] - 0.73}]
        rect metal4 [expr {$x - 0.165}] [expr {[lindex $capy 0] + 11.5}] [expr {$x + 0.165}] [expr {[lindex $capy 1] - 11.5}]
    }

    # Label the ports in the schematic's order
    step "labelling ports"
    set xccp [expr {[lindex $capx 0] - 0.73}]
    set xccn [expr {[lindex $capx 1] - 0.73}]
    set ybridge [expr {([lindex $capy 0] + [lindex $capy 1]) / 2.0}]
    label_port VDD metal1 0 [expr {$yp + 1.14}] 0.5 [expr {$yp + 1.6}]
    label_port VSS metal1 0 [expr {$yn - 1.5}] 0.5 [expr {$yn - 1.07}]
    label_port GP metal1 0 [expr {$yp - 0.855}] 0.4 [expr {$yp - 0.625}]
    label_port GN metal1 0 [expr {$yn - 0.2}] 0.4 [expr {$yn + 0.2}]
    label_port OUT metal2 22.5 3.0 22.9 3.4
    label_port CCP metal4 [expr {$xccp - 0.165}] [expr {$ybridge - 0.5}] [expr {$xccp + 0.165}] [expr {$ybridge + 0.5}]
    label_port CCN metal4 [expr {$xccn - 0.165}] [expr {$ybridge - 0.5}] [expr {$xccn + 0.165}] [expr {$ybridge + 0.5}]

    step "writing cells to [pwd]"
    writeall force
    if {![file exists rrbuf_output.mag]} { error "rrbuf_output.mag was not written" }

    # Check the rules in Magic
    step "running Magic DRC"
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    step "Magic DRC errors: $errors"
    if {$errors != 0} { error "Magic DRC found $errors errors" }
}

if {[catch build message]} {
    puts stderr "rrbuf_output: FAILED: $message"
    exit 1
}
step "done"
exit 0
