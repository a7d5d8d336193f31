# rrbuf_sum layout

# Contact only 20% of each long finger and leave the strips in local interconnect: next to the gates the
# contact strips are most of the folding nodes' capacitance, and 20% still spans both metal1 tracks of a row.
set cover 20

# Row centres, cell size and track offsets (um)
array set row {N 4.0 P 12.7 T2 19.35 T1 24.72}
set right 104.5
set top 28.22
set offsetTop 0.3
set offset 0.45

# Drawing helpers, in um on the 5 nm grid
proc i {v} { return [expr {int(round($v * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [i $x1]i [i $y1]i [i $x2]i [i $y2]i
    paint $layer
}
proc hline {layer x1 x2 y {half 0.07}} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vline {layer x y1 y2 {half 0.07}} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }
proc mcon {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc via1 {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc link {x y1 y2} {
    vline m2 $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]
    via1 $x $y1
    via1 $x $y2
}

# Place one generator device with its diffusion centred on (cx, cy)
proc place {name device cx cy nf l w params} {
    global dev
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf $nf guard 0 viasrc 0 viadrn 0 {*}$params
    select cell $name
    set outer [box values]
    if {[lindex $outer 2] <= [lindex $outer 0]} { error "the generator drew nothing for $name" }
    set def [instance list celldef]
    load $def

    # Refuse a size that the generator changed (it clamps to its limits without a word)
    set drawn [property parameters]
    foreach key {w l nf} value [list $w $l $nf] {
        if {[dict get $drawn $key] != $value} { error "$name: the generator drew $key [dict get $drawn $key], not $value" }
    }

    # Move the instance so that its diffusion lands on the centre asked for
    select top cell
    set local [box values]
    select area [expr {[string match p* $device] ? "pdiff" : "ndiff"}]
    set diff [select bbox]
    load rrbuf_sum
    select cell $name
    set dx [expr {[i $cx] - [lindex $outer 0] + [lindex $local 0] - ([lindex $diff 0] + [lindex $diff 2]) / 2}]
    set dy [expr {[i $cy] - [lindex $outer 1] + [lindex $local 1] - ([lindex $diff 1] + [lindex $diff 3]) / 2}]
    if {$dx > 0} { move e ${dx}i } elseif {$dx < 0} { move w [expr {-$dx}]i }
    if {$dy > 0} { move n ${dy}i } elseif {$dy < 0} { move s [expr {-$dy}]i }
    set pad [expr {$w / 2.0 + ([string match p* $device] ? 0.32 : 0.275)}]
    dict set dev $name [dict create cx $cx cy $cy nf $nf l $l pad $pad]
}

# Place devices {name device nf l w params} left to right from x, with a diffusion gap between them
proc lineup {x cy gap devices} {
    foreach d $devices {
        lassign $d name device nf l w params
        set width [expr {$nf * ($l + 0.29) + 0.29}]
        place $name $device [expr {$x + $width / 2.0}] $cy $nf $l $w $params
        set x [expr {$x + $width + $gap}]
    }
}

# Device geometry: strip k counts from 0 at the left, gate j sits right of strip j
proc param {name key} { global dev; return [dict get $dev $name $key] }
proc strip {name k} {
    return [expr {[param $name cx] + ($k - [param $name nf] / 2.0) * ([param $name l] + 0.29)}]
}
proc gate {name j} { return [strip $name [expr {$j + 0.5}]] }
proc edge {name side} { return [expr {[strip $name [expr {$side > 0 ? [param $name nf] : 0}]] + $side * 0.145}] }

# Contact the strips of one parity (0 even, 1 odd) to a metal1 track at y, stretched to the columns given
proc contacts {name parity y} {
    for {set k $parity} {$k <= [param $name nf]} {incr k 2} { mcon [strip $name $k] $y }
}
proc track {name parity y {columns {}}} {
    set first [expr {[strip $name $parity] - 0.145}]
    set last [expr {[strip $name [expr {[param $name nf] - ([param $name nf] - $parity) % 2}]] + 0.145}]
    foreach x $columns {
        set first [expr {min($first, $x - 0.18)}]
        set last [expr {max($last, $x + 0.18)}]
    }
    hline m1 $first $last $y
    contacts $name $parity $y
}

# Run strips (one parity, or all) in local interconnect to a rail at y
proc comb {name parity y} {
    set cy [param $name cy]
    set step [expr {$parity eq "all" ? 1 : 2}]
    for {set k [expr {$parity eq "all" ? 0 : $parity}]} {$k <= [param $name nf]} {incr k $step} {
        set x [strip $name $k]
        rect li [expr {$x - 0.085}] [expr {min($y, $cy)}] [expr {$x + 0.085}] [expr {max($y, $cy)}]
    }
}

# Tie a dummy's gate pad (side 1 top, -1 bottom) to its strips in local interconnect
proc tie {name side} {
    set y [expr {[param $name cy] + $side * [param $name pad]}]
    rect li [expr {[strip $name 0] - 0.085}] [expr {$y - 0.085}] [expr {[strip $name [param $name nf]] + 0.085}] [expr {$y + 0.085}]
}

# Strap the gate pads from the first device to the last on one side, stretched left to a column
proc gates {first last side {column {}}} {
    set x1 [expr {[gate $first 0] - [param $first l] / 2.0 + 0.02}]
    set x2 [expr {[gate $last [expr {[param $last nf] - 1}]] + [param $last l] / 2.0 - 0.02}]
    if {$column ne {}} { set x1 [expr {min($x1, $column - 0.18)}] }
    hline m1 $x1 $x2 [expr {[param $first cy] + $side * [param $first pad]}] 0.115
}

# Draw a tap rail: diffusion, contacts, local interconnect and metal1
proc rail {kind y1 y2} {
    global right
    set ym [expr {($y1 + $y2) / 2.0}]
    rect li 0.2 $y1 [expr {$right - 0.2}] $y2
    rect ${kind}sd 0.4 [expr {$ym - 0.25}] [expr {$right - 0.4}] [expr {$ym + 0.25}]
    rect ${kind}sc 0.6 [expr {$ym - 0.085}] [expr {$right - 0.6}] [expr {$ym + 0.085}]
    rect m1 0.2 [expr {$ym - 0.25}] [expr {$right - 0.2}] [expr {$ym + 0.25}]
    rect mcon 0.6 [expr {$ym - 0.085}] [expr {$right - 0.6}] [expr {$ym + 0.085}]
}

proc pin {name layer x y} {
    box values [i [expr {$x - 0.05}]]i [i [expr {$y - 0.05}]]i [i [expr {$x + 0.05}]]i [i [expr {$y + 0.05}]]i
    label $name c $layer
    port make
}

proc build {} {
    global cover row right top offsetTop offset dev
    set dev [dict create]

    # Delete the cells of an earlier build: load would read them back and the script would draw over them
    foreach file [glob -nocomplain rrbuf_sum.mag sky130_fd_pr__*.mag] { file delete $file }
    load rrbuf_sum
    catch {cellname delete (UNNAMED)}

    # Place the top sources: A B B A in the upper row, B A A B below it, a dummy finger at each end
    puts "rrbuf_sum: top sources MTA/MTB"
    foreach {name letters} {T1 {D A B B A D} T2 {D B A A B D}} {
        set high [expr {$name eq "T1"}]
        set devices {}
        set n 0
        foreach letter $letters {
            if {$letter eq "D"} {
                set pads [list topc $high botc [expr {!$high}]]
                lappend devices [list XMTD_${name}_$n pfet_01v8 1 2 4 [list diffcov $cover viagate 0 {*}$pads]]
            } else {
                set pads [list topc [expr {!$high}] botc $high]
                lappend devices [list XMT${letter}_${name}_$n pfet_01v8 10 2 4 [list diffcov $cover {*}$pads]]
            }
            incr n
        }
        lineup 1.5 $row($name) 0.76 $devices
    }

    # Place the PMOS row: cascodes under the outer top-source slots, floating PMOS outside them
    puts "rrbuf_sum: PMOS cascodes and floating PMOS"
    set pcascode [list diffcov $cover topc 1 botc 0]
    set floating {topc 0 botc 1}
    place XMCA pfet_01v8 [expr {[param XMTA_T1_1 cx] + 1.29}] $row(P) 16 1 5 $pcascode
    place XMCB pfet_01v8 [expr {[param XMTA_T1_4 cx] - 1.29}] $row(P) 16 1 5 $pcascode
    place XMFPA pfet_01v8_lvt [expr {[edge XMCA -1] - 2.83}] [expr {$row(P) - 0.5}] 3 0.5 4 $floating
    place XMFPB pfet_01v8_lvt [expr {[edge XMCB 1] + 2.83}] [expr {$row(P) - 0.5}] 3 0.5 4 $floating

    # Place the NMOS row: the bottom mirror A B B A with a dummy finger at each end, between the cascodes
    puts "rrbuf_sum: NMOS cascodes, floating NMOS and bottom mirror MBA/MBB"
    set ncascode [list diffcov $cover topc 0 botc 1]
    set mirror [list diffcov $cover topc 1 botc 0]
    set dummy [list diffcov $cover viagate 0 topc 0 botc 1]
    set floating {topc 1 botc 0}
    place XMFNA nfet_01v8_lvt [param XMFPA cx] [expr {$row(N) + 0.8}] 1 0.5 6 $floating
    place XMFNB nfet_01v8_lvt [param XMFPB cx] [expr {$row(N) + 0.8}] 1 0.5 6 $floating
    lineup [edge XMCA -1] $row(N) 0.76 [list [list XMNCA nfet_01v8 8 1 5 $ncascode]]
    set devices {}
    set n 0
    foreach letter {D A B B A D} {
        if {$letter eq "D"} {
            lappend devices [list XMBD_$n nfet_01v8 1 1 5 $dummy]
        } else {
            lappend devices [list XMB${letter}_$n nfet_01v8 9 1 5 $mirror]
        }
        incr n
    }
    lineup [expr {[edge XMNCA 1] + 0.76}] $row(N) 0.4 $devices
    lineup [expr {[edge XMBD_5 1] + 0.76}] $row(N) 0.76 [list [list XMNCB nfet_01v8 8 1 5 $ncascode]]

    # Draw the rails, taps and well
    puts "rrbuf_sum: rails, taps and well"
    rail n [expr {$row(T1) + 2.6}] [expr {$row(T1) + 3.3}]
    rail n [expr {$row(T2) - 3.3}] [expr {$row(T2) - 2.6}]
    rail p [expr {$row(P) - 4.1}] [expr {$row(P) - 3.6}]
    rail p [expr {$row(N) - 3.74}] [expr {$row(N) - 3.05}]
    rect nwell 0 [expr {$row(P) - 3.1}] $right $top
    foreach x [list 0.45 [expr {$right - 0.45}]] {
        vline m1 $x [expr {$row(T2) - 3.3}] [expr {$row(T1) + 3.3}] 0.25
        vline m1 $x [expr {$row(N) - 3.74}] [expr {$row(P) - 3.6}] 0.25
    }

    # Tie the sources and the dummies to the rails
    foreach {name y side} [list T1 [expr {$row(T1) + 2.7}] 1 T2 [expr {$row(T2) - 2.7}] -1] {
        foreach device [dict keys $dev XMT?_${name}_*] {
            if {[string match XMTD* $device]} {
                comb $device all $y
                tie $device $side
            } else {
                comb $device 0 $y
            }
        }
    }
    foreach device [dict keys $dev XMB*] {
        if {[string match XMBD* $device]} {
            comb $device all [expr {$row(N) - 3.1}]
            tie $device -1
        } else {
            comb $device 0 [expr {$row(N) - 3.1}]
        }
    }

    # Track heights
    foreach name {T1 T2} {
        set upper($name) [expr {$row($name) + $offsetTop}]
        set lower($name) [expr {$row($name) - $offsetTop}]
    }
    foreach name {P N} {
        set upper($name) [expr {$row($name) + $offset}]
        set lower($name) [expr {$row($name) - $offset}]
    }

    # Join the top sources' drains, NDA on the upper track and NDB on the lower; the two rows swap at the
    # slot boundaries, and the first NDA column drops on to MCA
    puts "rrbuf_sum: folding nodes NDA/NDB"
    set column(NDA1) [expr {[strip XMTA_T1_1 9] + 0.54}]
    set column(NDB1) [expr {[strip XMTB_T1_2 1] - 1.19}]
    set column(NDB2) [expr {[strip XMTB_T1_3 9] + 1.14}]
    set column(NDA2) [expr {[strip XMTA_T1_4 1] - 1.19}]
    set column(NDB) [expr {[param XMTA_T1_1 cx] + [param XMTA_T1_4 cx] - $column(NDA1)}]
    track XMTA_T1_1 1 $upper(T1) $column(NDA1)
    track XMTA_T1_4 1 $upper(T1) $column(NDA2)
    hline m1 [expr {$column(NDB1) - 0.18}] [expr {$column(NDB2) + 0.18}] $lower(T1)
    contacts XMTB_T1_2 1 $lower(T1)
    contacts XMTB_T1_3 1 $lower(T1)
    hline m1 [expr {$column(NDA1) - 0.18}] [expr {$column(NDA2) + 0.18}] $upper(T2)
    contacts XMTA_T2_2 1 $upper(T2)
    contacts XMTA_T2_3 1 $upper(T2)
    track XMTB_T2_1 1 $lower(T2) $column(NDB1)
    track XMTB_T2_4 1 $lower(T2) $column(NDB2)
    link $column(NDA1) $upper(T1) $lower(P)
    via1 $column(NDA1) $upper(T2)
    link $column(NDB1) $lower(T1) $lower(T2)
    link $column(NDB2) $lower(T1) $lower(T2)
    link $column(NDA2) $upper(T1) $upper(T2)
    link $column(NDB) $lower(T2) $lower(P)

    # Strap VBP over the bottom pads of the upper row and the top pads of the lower row
    rect m1 [expr {[gate XMTB_T2_1 0] - 0.98}] [expr {$row(T2) + 2.205}] [expr {[gate XMTB_T2_4 9] + 0.98}] [expr {$row(T1) - 2.205}]

    # Wire the PMOS row: YA and GP on the upper track, XA, NDA, NDB and GN on the lower
    puts "rrbuf_sum: cascode and floating-pair nets"
    set column(YA) [expr {[strip XMFPA 0] - 1.1}]
    set column(XA) [expr {[strip XMFPA 0] - 0.5}]
    set column(GN) [expr {[strip XMFPB 3] + 0.5}]
    set column(GP) [expr {[strip XMFPB 3] + 1.1}]
    set column(gate) [expr {[edge XMNCA 1] + 0.38}]
    track XMCA 0 $upper(P) $column(YA)
    contacts XMFPA 1 $upper(P)
    track XMFPA 0 $lower(P) $column(XA)
    track XMCA 1 $lower(P)
    track XMCB 1 $lower(P)
    track XMCB 0 $upper(P) $column(GP)
    contacts XMFPB 0 $upper(P)
    track XMFPB 1 $lower(P) $column(GN)
    gates XMCA XMCB 1
    gates XMFPA XMFPB -1

    # Wire the NMOS row: XA, PDB and GP on the upper track, YA, PDA and GN on the lower
    track XMNCA 0 $upper(N) [list $column(XA) $column(gate)]
    contacts XMFNA 1 $upper(N)
    track XMFNA 0 $lower(N) $column(YA)
    track XMNCA 1 $lower(N)
    hline m1 [expr {[strip XMNCA 1] - 0.145}] [expr {[strip XMBA_4 9] + 0.145}] $lower(N)
    contacts XMBA_1 1 $lower(N)
    contacts XMBA_4 1 $lower(N)
    hline m1 [expr {[strip XMBB_2 1] - 0.145}] [expr {[strip XMNCB 7] + 0.145}] $upper(N)
    contacts XMBB_2 1 $upper(N)
    contacts XMBB_3 1 $upper(N)
    contacts XMNCB 1 $upper(N)
    track XMNCB 0 $lower(N) $column(GN)
    contacts XMFNB 0 $lower(N)
    track XMFNB 1 $upper(N) $column(GP)
    gates XMNCA XMNCB -1
    gates XMFNA XMFNB 1
    gates XMBA_1 XMBA_4 1 $column(gate)

    # Join the rows: YA and XA at the left edge, GN and GP at the right, XA on to the mirror gates
    link $column(YA) $upper(P) $lower(N)
    link $column(XA) $lower(P) $upper(N)
    link $column(GN) $lower(P) $lower(N)
    link $column(GP) $upper(P) $upper(N)
    link $column(gate) $upper(N) [expr {$row(N) + [param XMBA_1 pad]}]

    # Label the ports in the schematic's order; VBN only passes the cell, on a pad of its own
    puts "rrbuf_sum: ports"
    set mid 52.0
    rect m2 1.0 [expr {$row(N) + 1.6}] 1.4 [expr {$row(N) + 2.0}]
    pin VDD m1 $mid [expr {$row(T1) + 2.95}]
    pin VSS m1 $mid [expr {$row(N) - 3.395}]
    pin NDA m1 $mid $upper(T2)
    pin NDB m1 $mid $lower(T1)
    pin PDA m1 $mid $lower(N)
    pin PDB m1 $mid $upper(N)
    pin VBP m1 $mid [expr {$row(T2) + 2.685}]
    pin VBN m2 1.2 [expr {$row(N) + 1.8}]
    pin VCP m1 $mid [expr {$row(P) + [param XMCA pad]}]
    pin VCN m1 $mid [expr {$row(N) - [param XMNCA pad]}]
    pin VAN m1 $mid [expr {$row(N) + 0.8 + [param XMFNA pad]}]
    pin VAP m1 $mid [expr {$row(P) - 0.5 - [param XMFPA pad]}]
    pin GP m2 $column(GP) [expr {$row(P) - 2.0}]
    pin GN m2 $column(GN) [expr {$row(P) - 2.0}]

    puts "rrbuf_sum: writing cells"
    select top cell
    writeall force
}

if {[catch build message]} {
    puts stderr "rrbuf_sum: failed: $message"
    exit 1
}
puts "rrbuf_sum: done, [llength [dict keys $dev]] devices"
quit -noprompt
