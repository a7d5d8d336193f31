# model.tcl -- rrbuf real-number model bench

source [file join [file dirname [file normalize [info script]]] .. scripts meas.tcl]

set ROOT [file normalize [file join [file dirname [file normalize [info script]]] ..]]

source [file join $ROOT scripts decks.tcl]
source [file join $ROOT scripts model_trim.tcl]

# Slew of both edges of a 0.2 V to 1.6 V step in FILE, from the columns IN and OUT, edges found at 0.9 V
proc step_slews {file in out} {
    set blk [meas::read_one $file]
    set t [meas::column $blk time]
    set vin [meas::column $blk $in]
    set vout [meas::column $blk $out]
    set tr [meas::cross $t $vin 0.9 rise]
    set tf [meas::cross $t $vin 0.9 fall $tr]
    return [list [meas::slew $t $vout $tr $tf] [meas::slew $t $vout $tf [lindex $t end]]]
}

# Write DECK as NAME.sp in DIR, run ngspice there and return its standard output. Standard error goes to a
# file of its own because its convergence notes otherwise break the echoed lines.
proc spice {dir name deck} {
    set fh [open [file join $dir $name.sp] w]
    puts $fh [join $deck \n]
    close $fh
    set log [file join $dir $name.log]
    puts stderr "model: ngspice $name.sp"
    if {[catch {exec sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2> $name.err"} msg]} {
        error "ngspice failed on $name.sp ($msg); see $log"
    }
    foreach file [list $log [file join $dir $name.err]] {
        set fh [open $file r]
        set text [read $fh]
        close $fh
        if {[regexp -line {^.*(Error|error:|ERROR).*$} $text bad]} {
            error "ngspice reported: $bad (see $file)"
        }
    }
    set fh [open $log r]
    set text [read $fh]
    close $fh
    return $text
}

# The core of cells/rrbuf.spice without its test mux, with its estimated routes, source and load, and ammeters
# between the folding nodes and the input stage and each trim DAC, both DACs at code 32 (VCL drives bits 0 to 4,
# VCH bit 5). Returns {LINES AMMETERS} (model::top_core).
proc core {} {
    global ROOT
    lassign [model::top_core [file join $ROOT cells rrbuf.spice] {rrbuf_input rrbuf_trimdac}] lines ammeters
    lappend lines \
        "Vdd VDDS 0 \{vdd\}" \
        "Rdd VDDS VDD 0.5" \
        "Rsrc VINS INP 1k" \
        "Csrc INP 0 0.2p" \
        "RL OUT 0 10k" \
        "CL OUT 0 5p" \
        "VTS TESTS 0 0" \
        "RTS TESTS TEST 1k" \
        "VCL VCL 0 0" \
        "VCH VCH 0 \{vdd\}"
    foreach dac {DN DP} {
        for {set k 0} {$k < 6} {incr k} {
            lappend lines "R$dac$k $dac$k [expr {$k == 5 ? "VCH" : "VCL"}] 1k"
        }
    }
    return [list $lines $ammeters]
}

# The differential current that INSTANCE delivers into the folding nodes, as an ngspice expression
proc delivered {ammeters instance} {
    set terms {}
    foreach {net sign} {NDA + NDB - PDA + PDB -} {
        if {[dict exists $ammeters "$instance $net"]} {
            append terms " $sign i([string tolower [dict get $ammeters "$instance $net"]])"
        }
    }
    if {$terms eq ""} {
        error "$instance delivers no current into NDA, NDB, PDA or PDB"
    }
    return "0$terms"
}

# The one instance of CELL in LINES
proc block_instance {lines cell} {
    set found [lsearch -all -inline -regexp $lines "\\s$cell\$"]
    if {[llength $found] != 1} {
        error "[llength $found] instances of $cell in cells/rrbuf.spice, not one"
    }
    return [lindex [lindex $found 0] 0]
}

# The instance of rrbuf_trimdac in LINES whose code pins are PINS (DN or DP)
proc dac_instance {lines pins} {
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words end] eq "rrbuf_trimdac" && "${pins}0" in $words} {
            return [lindex $words 0]
        }
    }
    error "no rrbuf_trimdac instance on ${pins}0"
}

meas::run_post {
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($v)] || $env($v) eq ""} {
            error "$v is not set"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set vdd [meas::signoff_vdd]
    set corner $env(SIGNOFF_CORNER)
    set head [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    file copy -force [file join $ROOT .spiceinit] [file join $dir .spiceinit]
    set t_start [clock milliseconds]

    # Set the common-mode grid: 0.1 V to VDD - 0.1 V in 50 mV steps, mid-supply on it
    set levels {}
    for {set k 0} {0.1 + 0.05 * $k <= $vdd - 0.1 + 1e-6} {incr k} {
        lappend levels [format %.2f [expr {0.1 + 0.05 * $k}]]
    }
    set mid [format %.4f [expr {$vdd / 2.0}]]
    set kmid [lsearch -exact -real $levels $mid]
    if {$kmid < 0} {
        error "mid-supply $mid V is not on the 50 mV grid"
    }

    # Run each pair's gm over common mode, then each DAC's current at codes 0, 32, 63 and 32 in test mode
    lassign [core] lines ammeters
    set dacn [dac_instance $lines DN]
    set dacp [dac_instance $lines DP]
    set stage [block_instance $lines rrbuf_input]
    foreach net {NDA NDB PDA PDB} {
        if {![dict exists $ammeters "$stage $net"]} {
            error "the input stage $stage has no $net"
        }
        set meter($net) [string tolower [dict get $ammeters "$stage $net"]]
    }
    set deck [list "* model_input -- each pair's gm and each DAC's current, generated by benches/model.tcl for $corner"]
    lappend deck {*}$head {*}$lines \
        "* Hold the folding nodes at AC ground for the short-circuit transconductance, as benches/input_gm.sp does" \
        "Cac_nda NDA 0 1" "Cac_ndb NDB 0 1" "Cac_pda PDA 0 1" "Cac_pdb PDB 0 1" \
        "Vin VINS 0 DC $mid" \
        "Lb OUT INN 1G" "Cb INN ACIN 1" "Vac ACIN 0 DC 0 AC 1" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames"
    set names {}
    set k 0
    foreach level $levels {
        lappend names gm_n_raw_$k gm_p_raw_$k
        lappend deck \
            "alter @vin\[dc\] = $level" \
            "ac lin 1 1k 1k" \
            "let vd = v(inp) - v(inn)" \
            "let gn = real((i($meter(NDA)) - i($meter(NDB))) / vd)" \
            "let gp = real((i($meter(PDA)) - i($meter(PDB))) / vd)" \
            "echo gm_n_raw_$k = \$&gn" \
            "echo gm_p_raw_$k = \$&gp"
        incr k
    }
    set stop [expr {[lindex $levels end] + 0.01}]
    foreach {name low high test} {code_0 0 0 0 code_32 0 1 0 code_63 1 1 0 code_test 0 1 1} {
        lappend deck \
            "alter @vcl\[dc\] = [expr {$low * $vdd}]" \
            "alter @vch\[dc\] = [expr {$high * $vdd}]" \
            "alter @vts\[dc\] = [expr {$test * $vdd}]" \
            "dc Vin 0.1 $stop 0.05" \
            "let cm = v(inp)" \
            "let i_n = [delivered $ammeters $dacn]" \
            "let i_p = [delivered $ammeters $dacp]" \
            "shell rm -f model_$name.dat" \
            "wrdata model_$name.dat cm i_n i_p"
    }
    lappend deck ".endc" ".end"
    set input [meas::read_echo [spice $dir model_input $deck] $names]

    # Orient every current as the pairs' current that raises OUT
    set sign [expr {[dict get $input gm_n_raw_$kmid] + [dict get $input gm_p_raw_$kmid] < 0 ? -1.0 : 1.0}]
    set gm_n {}
    set gm_p {}
    for {set k 0} {$k < [llength $levels]} {incr k} {
        lappend gm_n [expr {$sign * [dict get $input gm_n_raw_$k]}]
        lappend gm_p [expr {$sign * [dict get $input gm_p_raw_$k]}]
    }
    set gm_mid [expr {[lindex $gm_n $kmid] + [lindex $gm_p $kmid]}]
    if {$gm_mid <= 0} {
        error "the input stage's gm at mid-supply is $gm_mid S"
    }
    foreach name {code_0 code_32 code_63 code_test} {
        set blk [meas::read_one [file join $dir model_$name.dat]]
        set cm [meas::column $blk cm]
        if {[llength $cm] != [llength $levels] || abs([lindex $cm end] - [lindex $levels end]) > 1e-3} {
            error "the DC sweep of $name has [llength $cm] points to [lindex $cm end] V, not the [llength $levels] levels"
        }
        foreach dac {n p} {
            set dac_current($name,$dac) [lmap i [meas::column $blk i_$dac] {expr {$sign * $i}}]
        }
    }

    # Split each DAC's current into its step at full share, its share at each common mode and its offsets
    foreach dac {n p} {
        set steps [lmap low $dac_current(code_0,$dac) high $dac_current(code_63,$dac) {expr {($high - $low) / 63.0}}]
        set split [model::shares $levels $steps]
        set i_lsb($dac) [dict get $split i_lsb]
        set share($dac) [dict get $split shares]
        set kfull [lsearch -exact -real $share($dac) 1.0]
        set i_zero($dac) [lindex $dac_current(code_32,$dac) $kfull]
        set i_test($dac) [expr {[lindex $dac_current(code_test,$dac) $kfull] - $i_zero($dac)}]
    }

    # Run the transimpedance from the folding nodes to OUT, INN held at AC ground, a unit of differential
    # current split over the two pairs' drains as the input stage delivers it at mid-supply
    set deck [list "* model_zt -- summing and output stages' transimpedance, generated by benches/model.tcl for $corner"]
    lappend deck {*}$head {*}[lindex [core] 0] \
        "Vin VINS 0 $mid" \
        "Lb OUT INN 1G" "Cb INN 0 1" \
        "Iza 0 NDA DC 0 AC 0.25" "Izb NDB 0 DC 0 AC 0.25" "Izc 0 PDA DC 0 AC 0.25" "Izd PDB 0 DC 0 AC 0.25" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "shell rm -f model_zt.dat" \
        "ac dec 20 10 1G" \
        "let zt_ohm = mag(v(out))" \
        "let zt_deg = cph(v(out)) * 180 / pi" \
        "wrdata model_zt.dat zt_ohm zt_deg"
    # Run the DC transimpedance from the top folding nodes (where the N pair and the DACs deliver) and from the
    # bottom ones (where the P pair delivers) at each level: the two paths differ by a few percent
    set names {}
    set k 0
    foreach level $levels {
        lappend names zt_top_$k zt_bot_$k
        lappend deck "alter @vin\[dc\] = $level"
        foreach {path a b} {top 0.5 0 bot 0 0.5} {
            lappend deck \
                "alter @iza\[acmag\] = $a" "alter @izb\[acmag\] = $a" \
                "alter @izc\[acmag\] = $b" "alter @izd\[acmag\] = $b" \
                "ac lin 1 1 1" \
                "let z = mag(v(out))" \
                "echo zt_${path}_$k = \$&z"
        }
        incr k
    }
    lappend deck ".endc" ".end"
    set zt_paths [meas::read_echo [spice $dir model_zt $deck] $names]
    set path_ratio {}
    for {set k 0} {$k < [llength $levels]} {incr k} {
        set top [dict get $zt_paths zt_top_$k]
        if {$top <= 0} {
            error "the transimpedance from the top folding nodes at [lindex $levels $k] V is $top Ohm"
        }
        lappend path_ratio [expr {[dict get $zt_paths zt_bot_$k] / $top}]
    }
    # Refer the DACs' currents to the pairs' DC path: the DACs deliver where the N pair does, the P pair through
    # the bottom path, so at DC a DAC current I moves the offset by I / (gm_N + r gm_P), where the model's one
    # transimpedance gives I / (gm_N + gm_P). The shares carry the factor; the gm tables stay as measured, which
    # keeps the loop's dynamics.
    foreach dac {n p} {
        set share($dac) [lmap s $share($dac) gn $gm_n gp $gm_p r $path_ratio {
            expr {$s * ($gn + $gp) / ($gn + $r * $gp)}
        }]
    }
    set blk [meas::read_one [file join $dir model_zt.dat]]
    set fmid 1e5
    set zt_f [meas::column $blk frequency]
    set zt_mag [meas::column $blk zt_ohm]
    set zt_ph [meas::column $blk zt_deg]
    set first [meas::transimpedance $zt_f $zt_mag $zt_ph $fmid 1e6]
    set fpole [expr {$gm_mid / (2.0 * acos(-1.0) * [dict get $first ceff])}]
    set zt [meas::transimpedance $zt_f $zt_mag $zt_ph $fmid $fpole]

    # Run a 0.2 V to 1.6 V follower step and back for slew, and the follower at each rail for swing
    set deck [list "* model_step -- follower step and swing, generated by benches/model.tcl for $corner"]
    lappend deck {*}$head \
        [inline [file join $ROOT benches include rrbuf_env.sp]] \
        [inline [file join $ROOT benches include pins.sp]] \
        "Vin VINS 0 PULSE(0.2 1.6 1u 1n 1n 3u 20u)" \
        "Vfb OUT FB 0" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "shell rm -f model_step.dat" \
        "tran 2n 7u 0 2n" \
        "let vin = v(vins)" \
        "let vout = v(out)" \
        "wrdata model_step.dat vin vout" \
        "dc Vin 0 $vdd $vdd" \
        "let low = v(out)\[0\]" \
        "let high = v(out)\[1\]" \
        "echo out_low_v = \$&low" \
        "echo out_high_v = \$&high" \
        ".endc" ".end"
    set swing [meas::read_echo [spice $dir model_step $deck] {out_low_v out_high_v}]
    lassign [step_slews [file join $dir model_step.dat] vin vout] slew_rise slew_fall

    # Run the transistor loop at mid-supply, broken at FB as the loop bench breaks it
    set deck [list "* model_loop -- the follower's loop gain at mid-supply, generated by benches/model.tcl for $corner"]
    lappend deck {*}$head \
        [inline [file join $ROOT benches include rrbuf_env.sp]] \
        [inline [file join $ROOT benches include pins.sp]] \
        [inline [file join $ROOT benches include wire_budget.sp]] \
        "Vin VINS 0 $mid" \
        "Lb OUT FB 1G" "Cb FB ACIN 1" "Vac ACIN 0 DC 0 AC 1" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "shell rm -f model_loop.dat" \
        "ac dec 20 10 1G" \
        "let t = -v(out) / v(fb)" \
        "let mag_db = db(t)" \
        "let phase_deg = cph(t) * 180 / pi" \
        "let cm = mag_db * 0 + $mid" \
        "wrdata model_loop.dat cm mag_db phase_deg" \
        ".endc" ".end"
    spice $dir model_loop $deck
    set table [meas::loop_table [file join $dir model_loop.dat]]
    set loop [dict get $table [meas::nearest $table $mid]]

    # Run the transistors' trim correction: each DAC at codes 0 and 63 against both at 32, at three inputs
    set trim_levels [list 0.1 $mid [format %.4f [expr {$vdd - 0.1}]]]
    set settings {32 32 0 32 63 32 32 0 32 63}
    set deck [list "* model_trim -- the trim correction of each DAC, generated by benches/model.tcl for $corner"]
    lappend deck {*}$head \
        [inline [file join $ROOT benches include rrbuf_env.sp]] \
        [inline [file join $ROOT benches include pins.sp]] \
        "Vin VINS 0 DC $mid" \
        "Vfb OUT FB 0" \
        ".control"
    set names {}
    foreach {coden codep} $settings {
        lappend deck "alterparam coden = $coden" "alterparam codep = $codep" "reset"
        set k 0
        foreach level $trim_levels {
            set name off_${coden}_${codep}_$k
            lappend names $name
            lappend deck "alter @vin\[dc\] = $level" "op" "let off = v(out) - v(inp)" "echo $name = \$&off"
            incr k
        }
    }
    lappend deck ".endc" ".end"
    set offsets [meas::read_echo [spice $dir model_trim $deck] $names]
    set transistors [dict create]
    foreach {dac coden codep code} {n 0 32 0 n 63 32 63 p 32 0 0 p 32 63 63} {
        for {set k 0} {$k < 3} {incr k} {
            dict set transistors "$dac $code $k" \
                [expr {[dict get $offsets off_${coden}_${codep}_$k] - [dict get $offsets off_32_32_$k]}]
        }
    }

    # Write the model's parameters
    set params [list \
        cm_first 0.1 \
        cm_step 0.05 \
        zt_ohm [dict get $zt r0] \
        ceff_f [dict get $zt ceff] \
        p2_hz [dict get $zt p2] \
        slew_rise $slew_rise \
        slew_fall $slew_fall \
        swing_top_v [expr {$vdd - [dict get $swing out_high_v]}] \
        swing_bottom_v [dict get $swing out_low_v] \
        i_lsb_n $i_lsb(n) \
        i_lsb_p $i_lsb(p) \
        i_zero_n $i_zero(n) \
        i_zero_p $i_zero(p) \
        i_test_n $i_test(n) \
        i_test_p $i_test(p) \
        cmp_band_v 5e-3 \
        step_ns 2]
    foreach table {gm_n gm_p share_n share_p} {
        set values [expr {$table eq "gm_n" ? $gm_n : $table eq "gm_p" ? $gm_p :
                          $table eq "share_n" ? $share(n) : $share(p)}]
        for {set k 0} {$k < [llength $values]} {incr k} {
            lappend params ${table}_$k [lindex $values $k]
        }
    }
    set fh [open [file join $dir model.params] w]
    puts $fh "# rrbuf model parameters, written by benches/model.tcl at corner $corner"
    foreach {name value} $params {
        puts $fh [format "%s %.9g" $name $value]
    }
    close $fh

    # Run the model in Icarus
    puts stderr "model: iverilog and vvp"
    set sim [file join $dir model_tb.vvp]
    if {[catch {exec iverilog -g2012 -Pmodel_tb.VDD=$vdd -Pmodel_tb.STEP_NS=2.0 -Pmodel_tb.MID=$mid \
                    -o $sim [file join $ROOT model rrbuf_model.sv] [file join $ROOT benches model_tb.sv] 2>@1} msg]} {
        error "iverilog failed: $msg"
    }
    if {[catch {exec sh -c "cd '$dir' && vvp -n model_tb.vvp > model_tb.log 2>&1"} msg]} {
        error "vvp failed ($msg); see [file join $dir model_tb.log]"
    }
    set fh [open [file join $dir model_tb.log] r]
    set tblog [read $fh]
    close $fh
    if {![string match "*model_tb: done*" $tblog]} {
        error "the model bench did not finish; see [file join $dir model_tb.log]"
    }
    set model [meas::read_echo $tblog {dc_gain_db lsb_mv test_step_mv out_high_v out_low_v}]
    set model_trim [dict create]
    set corrections [meas::read_echo $tblog [lmap key [dict keys $transistors] {string map {" " _} "corr $key"}]]
    foreach key [dict keys $transistors] {
        dict set model_trim $key [dict get $corrections [string map {" " _} "corr $key"]]
    }
    set trim_err [model::trim_error $transistors $model_trim]
    set count [expr {[llength $params] / 2}]
    if {![string match "*rrbuf_model: $count parameters from model.params*" $tblog]} {
        error "the model did not read the $count parameters of model.params; see [file join $dir model_tb.log]"
    }

    # Measure the model's UGB on its open-loop tones and its slew on its step
    set tones [meas::tone_table [file join $dir model_tones.dat] fb out 2]
    set fs {}
    set mags {}
    foreach {f m p} $tones {
        lappend fs $f
        lappend mags $m
    }
    set model_ugb [meas::unity_cross $fs $mags]
    lassign [step_slews [file join $dir model_step.dat] inp out] model_rise model_fall

    set ugb [dict get $loop ugb_hz]
    set lsb [expr {([lindex $share(n) $kmid] * $i_lsb(n) + [lindex $share(p) $kmid] * $i_lsb(p)) / $gm_mid}]
    set figures [list \
        ugb_err_pct [expr {100.0 * abs($model_ugb - $ugb) / $ugb}] \
        trim_err_pct $trim_err \
        model_ugb_mhz [expr {$model_ugb / 1e6}] \
        ugb_mhz [expr {$ugb / 1e6}] \
        model_dc_gain_db [dict get $model dc_gain_db] \
        dc_gain_db [dict get $loop dc_gain_db] \
        model_lsb_mv [dict get $model lsb_mv] \
        model_test_step_mv [dict get $model test_step_mv] \
        model_slew_rise_v_per_us [expr {$model_rise / 1e6}] \
        model_slew_fall_v_per_us [expr {$model_fall / 1e6}] \
        model_out_high_v [dict get $model out_high_v] \
        model_out_low_v [dict get $model out_low_v] \
        slew_rise_v_per_us [expr {$slew_rise / 1e6}] \
        slew_fall_v_per_us [expr {$slew_fall / 1e6}] \
        gm_mid_us [expr {$gm_mid * 1e6}] \
        gm_n_mid_us [expr {[lindex $gm_n $kmid] * 1e6}] \
        gm_p_mid_us [expr {[lindex $gm_p $kmid] * 1e6}] \
        i_lsb_n_na [expr {$i_lsb(n) * 1e9}] \
        i_lsb_p_na [expr {$i_lsb(p) * 1e9}] \
        zt_mohm [expr {[dict get $zt r0] / 1e6}] \
        ceff_pf [expr {[dict get $zt ceff] * 1e12}] \
        p2_mhz [expr {[dict get $zt p2] / 1e6}] \
        lsb_mv [expr {$lsb * 1e3}] \
        run_s [expr {([clock milliseconds] - $t_start) / 1000.0}]]
    foreach key [lsort [dict keys $transistors]] {
        lassign $key dac code k
        lappend figures corr_${dac}_${code}_${k}_mv [expr {[dict get $transistors $key] * 1e3}] \
            model_corr_${dac}_${code}_${k}_mv [expr {[dict get $model_trim $key] * 1e3}]
    }
    meas::emit_all $figures
}
