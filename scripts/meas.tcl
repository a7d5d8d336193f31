# meas.tcl -- rrbuf measurement library

package require Tcl 8.6
package provide meas 1.0

namespace eval meas {
    namespace export read_table read_one column cross loop worst_dev settle slew t_on \
        max_abs_err trimspan read_echo bits_code decisions decision_states drift loop_table nearest join_blocks argmin argmax \
        emit emit_all net_caps read_values stats histogram signoff_file signoff_vdd run_post \
        tone tone_table unity_cross transimpedance trim_yield \
        pair_span code_step step_drift gate_area before_falls fit_slope decision_figures
    # A decimal number as ngspice writes it: sign, digits, optional point, optional exponent.
    variable NUM_RE {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    variable DBL_MAX 1.7976931348623157e308
}

# ---------------------------------------------------------------- internal checks

# One number: strictly decimal and finite; returns it as a double. WHAT names it in the error.
proc meas::_num {v what} {
    variable NUM_RE
    variable DBL_MAX
    if {[regexp -nocase {^[+-]?(nan|inf|infinity)$} $v]} {
        error "$what: non-finite value \"$v\""
    }
    if {![regexp $NUM_RE $v]} {
        error "$what: not a number: \"$v\""
    }
    # scan reads decimal (expr would read "010" as octal).
    set d [scan $v %g]
    if {!(abs($d) <= $DBL_MAX)} {
        error "$what: non-finite value \"$v\""
    }
    return $d
}

# A non-empty list of numbers, returned as doubles.
proc meas::_nums {l what} {
    if {[llength $l] == 0} {
        error "$what: empty list"
    }
    set out {}
    set i 0
    foreach v $l {
        lappend out [_num $v "$what\[$i\]"]
        incr i
    }
    return $out
}

# Two lists of equal length (at least MIN), X non-decreasing; sets the caller's lists to doubles.
proc meas::_xy {xname yname min who} {
    upvar 1 $xname x $yname y
    set x [_nums $x "$who: $xname"]
    set y [_nums $y "$who: $yname"]
    if {[llength $x] != [llength $y]} {
        error "$who: $xname has [llength $x] values, $yname has [llength $y]"
    }
    if {[llength $x] < $min} {
        error "$who: needs at least $min samples, got [llength $x]"
    }
    set prev [lindex $x 0]
    set i 0
    foreach v $x {
        if {$v < $prev} {
            error "$who: $xname decreases at index $i ($prev -> $v)"
        }
        set prev $v
        incr i
    }
    return
}

# Y at X = XQ by linear interpolation (XQ inside [first X, last X]); at a repeated X, the later sample.
proc meas::_interp {x y xq who} {
    set n [llength $x]
    if {$xq < [lindex $x 0] || $xq > [lindex $x end]} {
        error "$who: $xq is outside the record [lindex $x 0] .. [lindex $x end]"
    }
    for {set i [expr {$n - 1}]} {$i > 0} {incr i -1} {
        if {[lindex $x [expr {$i - 1}]] <= $xq} break
    }
    # now x(i-1) <= xq, and xq <= x(i) unless n == 1
    if {$n == 1} {
        return [lindex $y 0]
    }
    set xa [lindex $x [expr {$i - 1}]]
    set xb [lindex $x $i]
    set ya [lindex $y [expr {$i - 1}]]
    set yb [lindex $y $i]
    if {$xq >= $xb || $xb == $xa} {
        return $yb
    }
    return [expr {$ya + ($yb - $ya) * ($xq - $xa) / ($xb - $xa)}]
}

# A scalar, or a list as long as N; returns a list of N doubles.
proc meas::_spread {v n what} {
    if {[llength $v] == 1} {
        return [lrepeat $n [_num [lindex $v 0] $what]]
    }
    if {[llength $v] != $n} {
        error "$what: has [llength $v] values, expected 1 or $n"
    }
    return [_nums $v $what]
}

# Times TS (starting at the reference instant), errors ES and tolerances TOLS: the time from TS(0)
# after which |E| <= TOL holds to the last point, by linear interpolation of E and TOL between the last
# point outside and the next one; 0 if it holds from the first point. Error if the last point is outside.
proc meas::_hold_from {ts es tols who} {
    set n [llength $ts]
    set k -1
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $es $i]) > [lindex $tols $i]} {
            set k $i
            break
        }
    }
    if {$k < 0} {
        return 0.0
    }
    if {$k == $n - 1} {
        error "$who: the last sample (t = [lindex $ts end]) is outside the band:\
               |error| = [expr {abs([lindex $es end])}] > [lindex $tols end]"
    }
    set ek [lindex $es $k]
    set s [expr {$ek > 0 ? 1.0 : -1.0}]
    set ha [expr {$s * $ek - [lindex $tols $k]}]
    set hb [expr {$s * [lindex $es $k+1] - [lindex $tols $k+1]}]
    set ta [lindex $ts $k]
    set tb [lindex $ts $k+1]
    set tc [expr {$ta + $ha / ($ha - $hb) * ($tb - $ta)}]
    return [expr {$tc - [lindex $ts 0]}]
}

# ---------------------------------------------------------------- tables

# _slurp FILE WHO -> the file's text. Errors: no such file, a file that cannot be opened.
proc meas::_slurp {file who} {
    if {![file isfile $file]} {
        error "$who: no such file"
    }
    if {[catch {open $file r} fh]} {
        error "$who: cannot open: $fh"
    }
    set text [read $fh]
    close $fh
    return $text
}

# read_table FILE -> list of blocks, each a dict: column name -> list of numbers (doubles).
# A line whose first field is not a number is a header; a header after rows starts a new block.
# Blank lines are skipped. Errors: missing or unreadable file, no header, rows before the first header,
# a header without rows, a numeric or duplicate column name, a non-numeric or non-finite field, a row
# whose field count differs from its header's.
proc meas::read_table {file} {
    variable NUM_RE
    set who "meas::read_table $file"
    set text [_slurp $file $who]
    set blocks {}
    set names {}
    set lineno 0
    set hline 0
    foreach line [split $text \n] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set first [lindex $fields 0]
        set is_data [expr {[regexp $NUM_RE $first] ||
                           [regexp -nocase {^[+-]?(nan|inf|infinity)$} $first]}]
        if {!$is_data} {
            if {[llength $names] > 0} {
                if {$nrows == 0} {
                    error "$who: header at line $hline has no rows"
                }
                lappend blocks [_block $names $cols]
            }
            set seen [dict create]
            foreach f $fields {
                if {[regexp $NUM_RE $f]} {
                    error "$who: line $lineno: garbled header (numeric name \"$f\")"
                }
                if {[dict exists $seen $f]} {
                    error "$who: line $lineno: duplicate column \"$f\" (wr_singlescale unset,\
                           or a complex vector?)"
                }
                dict set seen $f 1
            }
            set names $fields
            set cols [lrepeat [llength $names] {}]
            set nrows 0
            set hline $lineno
            continue
        }
        if {[llength $names] == 0} {
            error "$who: line $lineno: data before any header line (wr_vecnames unset?)"
        }
        if {[llength $fields] != [llength $names]} {
            error "$who: line $lineno: ragged row: [llength $fields] fields, header has\
                   [llength $names]"
        }
        set j 0
        foreach f $fields {
            lset cols $j end+1 [_num $f "$who: line $lineno, column [lindex $names $j]"]
            incr j
        }
        incr nrows
    }
    if {[llength $names] == 0} {
        error "$who: empty table (no header line)"
    }
    if {$nrows == 0} {
        error "$who: header at line $hline has no rows"
    }
    lappend blocks [_block $names $cols]
    return $blocks
}

proc meas::_block {names cols} {
    set d [dict create]
    foreach n $names c $cols {
        dict set d $n $c
    }
    return $d
}

# read_one FILE -> the single block of FILE; error if the file holds more than one block.
proc meas::read_one {file} {
    set blocks [read_table $file]
    if {[llength $blocks] != 1} {
        error "meas::read_one $file: expected one block, found [llength $blocks]"
    }
    return [lindex $blocks 0]
}

# column BLOCK NAME -> the values of column NAME; error if the block has no such column.
proc meas::column {block name} {
    if {![dict exists $block $name]} {
        error "meas::column: missing column \"$name\" (have: [dict keys $block])"
    }
    return [dict get $block $name]
}

# ---------------------------------------------------------------- measures

# cross X Y LEVEL EDGE ?FROM? -> the X of the first crossing of LEVEL at or after FROM (default: the
# first X), by linear interpolation between samples. EDGE: rise (a sample below LEVEL, the next at or
# above it), fall (above, then at or below) or either. X must not decrease. Error if there is none.
proc meas::cross {x y level edge {from ""}} {
    set who "meas::cross"
    _xy x y 2 $who
    set level [_num $level "$who: LEVEL"]
    if {$edge ni {rise fall either}} {
        error "$who: EDGE must be rise, fall or either, not \"$edge\""
    }
    if {$from eq ""} {
        set from [lindex $x 0]
    } else {
        set from [_num $from "$who: FROM"]
    }
    set n [llength $x]
    for {set i 0} {$i < $n - 1} {incr i} {
        set xb [lindex $x $i+1]
        if {$xb < $from} continue
        set ya [lindex $y $i]
        set yb [lindex $y $i+1]
        set up [expr {$ya < $level && $yb >= $level}]
        set dn [expr {$ya > $level && $yb <= $level}]
        if {!(($edge eq "rise" && $up) || ($edge eq "fall" && $dn) ||
              ($edge eq "either" && ($up || $dn)))} continue
        set xa [lindex $x $i]
        set xc [expr {$xa + ($level - $ya) * ($xb - $xa) / ($yb - $ya)}]
        if {$xc >= $from} {
            return $xc
        }
    }
    error "$who: no $edge crossing of $level at or after $from"
}

# loop F MAG_DB PHASE_DEG -> dict
#   dc_gain_db  MAG_DB at the lowest frequency
#   ugb_hz      the first fall of MAG_DB through 0 dB (interpolated linearly in log10 F)
#   pm_deg      180 + the phase at the UGB (interpolated in log10 F), the phase unwrapped from the
#               lowest frequency (steps of more than 180 deg between samples taken as wraps)
# The deck writes the loop gain T, whose DC phase is near 0. Errors: F not strictly increasing or not
# positive, |phase at the lowest frequency| > 45 deg (a sign or convention error), MAG_DB at the lowest
# frequency not above 0 dB, or no fall through 0 dB.
proc meas::loop {f mag ph} {
    set who "meas::loop"
    _xy f mag 2 $who
    set ph [_nums $ph "$who: PHASE_DEG"]
    if {[llength $ph] != [llength $f]} {
        error "$who: F has [llength $f] values, PHASE_DEG has [llength $ph]"
    }
    set n [llength $f]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $f $i] <= 0} {
            error "$who: frequency [lindex $f $i] at index $i is not positive"
        }
        if {$i > 0 && [lindex $f $i] <= [lindex $f $i-1]} {
            error "$who: frequency does not increase at index $i"
        }
    }
    set p0 [lindex $ph 0]
    if {abs($p0) > 45} {
        error "$who: phase at the lowest frequency is $p0 deg (|phase| > 45): not a loop gain\
               with DC phase near 0"
    }
    set m0 [lindex $mag 0]
    if {$m0 <= 0} {
        error "$who: gain at the lowest frequency is $m0 dB: no unity-gain crossing"
    }
    # unwrap
    set pu [list $p0]
    for {set i 1} {$i < $n} {incr i} {
        set d [expr {[lindex $ph $i] - [lindex $ph $i-1]}]
        lappend pu [expr {[lindex $pu end] + $d - 360.0 * round($d / 360.0)}]
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        set ma [lindex $mag $i]
        set mb [lindex $mag $i+1]
        if {!($ma > 0 && $mb <= 0)} continue
        set la [expr {log10([lindex $f $i])}]
        set lb [expr {log10([lindex $f $i+1])}]
        set lu [expr {$la + (0.0 - $ma) * ($lb - $la) / ($mb - $ma)}]
        set pa [lindex $pu $i]
        set pb [lindex $pu $i+1]
        set pm [expr {180.0 + $pa + ($pb - $pa) * ($lu - $la) / ($lb - $la)}]
        return [dict create dc_gain_db $m0 ugb_hz [expr {10.0 ** $lu}] pm_deg $pm]
    }
    error "$who: MAG_DB does not fall through 0 dB (last [lindex $mag end] dB at [lindex $f end] Hz)"
}

# worst_dev VALUES REF -> {percent index}: the largest |v/REF - 1| x 100 over VALUES, and the index
# (from 0) where it is, the first one on ties. Error if REF is 0 or VALUES is empty.
proc meas::worst_dev {values ref} {
    set who "meas::worst_dev"
    set values [_nums $values "$who: VALUES"]
    set ref [_num $ref "$who: REF"]
    if {$ref == 0} {
        error "$who: REF is 0"
    }
    set best -1.0
    set idx -1
    set i 0
    foreach v $values {
        set d [expr {abs($v / $ref - 1.0) * 100.0}]
        if {$d > $best} {
            set best $d
            set idx $i
        }
        incr i
    }
    return [list $best $idx]
}

# settle T Y T0 T1 BAND -> the time from T0 after which |Y - Yfinal| <= BAND holds up to T1, where
# Yfinal is Y at the last sample at or before T1; 0 if it holds from T0. Y at T0 is interpolated; the
# instant of entering the band is interpolated between the last sample outside and the next.
# Errors: T0 >= T1, T0 before the record, the record ending before T1, no sample in (T0, T1],
# BAND not positive.
proc meas::settle {t y t0 t1 band} {
    set who "meas::settle"
    _xy t y 2 $who
    set t0 [_num $t0 "$who: T0"]
    set t1 [_num $t1 "$who: T1"]
    set band [_num $band "$who: BAND"]
    if {$t0 >= $t1} {
        error "$who: T0 ($t0) is not before T1 ($t1)"
    }
    if {$band <= 0} {
        error "$who: BAND ($band) is not positive"
    }
    if {[lindex $t end] < $t1} {
        error "$who: the record ends at [lindex $t end], before T1 ($t1)"
    }
    set y0 [_interp $t $y $t0 $who]
    set ts [list $t0]
    set ys [list $y0]
    foreach tv $t yv $y {
        if {$tv > $t0 && $tv <= $t1} {
            lappend ts $tv
            lappend ys $yv
        }
    }
    if {[llength $ts] < 2} {
        error "$who: no sample in (T0, T1] = ($t0, $t1]"
    }
    set yf [lindex $ys end]
    set es {}
    foreach yv $ys {
        lappend es [expr {$yv - $yf}]
    }
    return [_hold_from $ts $es [lrepeat [llength $ts] $band] $who]
}

# slew T Y T0 T1 -> the 10%-90% slew rate of Y (units of Y per unit of T: V/s from the decks) between
# Y(T0) and Y(T1) (interpolated): 0.8 |Y(T1) - Y(T0)| / (t90 - t10), where t10 is the first crossing of
# the 10% level after T0 and t90 the first crossing of the 90% level after t10, in the step's
# direction. Positive for a rise and for a fall alike. Errors: T0 >= T1, T0 or T1 outside the record,
# Y(T1) = Y(T0), Y not passing both levels before T1, or t90 = t10.
proc meas::slew {t y t0 t1} {
    set who "meas::slew"
    _xy t y 2 $who
    set t0 [_num $t0 "$who: T0"]
    set t1 [_num $t1 "$who: T1"]
    if {$t0 >= $t1} {
        error "$who: T0 ($t0) is not before T1 ($t1)"
    }
    set y0 [_interp $t $y $t0 $who]
    set y1 [_interp $t $y $t1 $who]
    set dy [expr {$y1 - $y0}]
    if {$dy == 0} {
        error "$who: Y(T1) = Y(T0): no step"
    }
    set edge [expr {$dy > 0 ? "rise" : "fall"}]
    set l10 [expr {$y0 + 0.1 * $dy}]
    set l90 [expr {$y0 + 0.9 * $dy}]
    if {[catch {cross $t $y $l10 $edge $t0} t10] || $t10 > $t1} {
        error "$who: Y does not pass its 10% level ($l10) between T0 and T1"
    }
    if {[catch {cross $t $y $l90 $edge $t10} t90] || $t90 > $t1} {
        error "$who: Y does not pass its 90% level ($l90) between T0 and T1"
    }
    if {$t90 <= $t10} {
        error "$who: 10% and 90% crossings coincide: slew undefined"
    }
    return [expr {0.8 * abs($dy) / ($t90 - $t10)}]
}

# t_on T Y REF TOL T0 -> the time from T0 after which |Y - REF| <= TOL holds to the end of the record;
# 0 if it holds from T0. REF and TOL are each a number or a per-sample list as long as T. Values at T0
# are interpolated; the instant of entering the band is interpolated. Errors: T0 outside the record,
# a negative TOL, the last sample outside the band.
proc meas::t_on {t y ref tol t0} {
    set who "meas::t_on"
    _xy t y 1 $who
    set n [llength $t]
    set ref [_spread $ref $n "$who: REF"]
    set tol [_spread $tol $n "$who: TOL"]
    set t0 [_num $t0 "$who: T0"]
    foreach v $tol {
        if {$v < 0} {
            error "$who: negative TOL ($v)"
        }
    }
    set ts [list $t0]
    set es [list [expr {[_interp $t $y $t0 $who] - [_interp $t $ref $t0 $who]}]]
    set tols [list [_interp $t $tol $t0 $who]]
    foreach tv $t yv $y rv $ref lv $tol {
        if {$tv > $t0} {
            lappend ts $tv
            lappend es [expr {$yv - $rv}]
            lappend tols $lv
        }
    }
    return [_hold_from $ts $es $tols $who]
}

# max_abs_err X A B -> {err x}: the largest |A - B| and the X where it is (the first one on ties).
proc meas::max_abs_err {x a b} {
    set who "meas::max_abs_err"
    set x [_nums $x "$who: X"]
    set a [_nums $a "$who: A"]
    set b [_nums $b "$who: B"]
    if {[llength $a] != [llength $x] || [llength $b] != [llength $x]} {
        error "$who: lengths differ: X [llength $x], A [llength $a], B [llength $b]"
    }
    set best -1.0
    set at {}
    foreach xv $x av $a bv $b {
        set e [expr {abs($av - $bv)}]
        if {$e > $best} {
            set best $e
            set at $xv
        }
    }
    return [list $best $at]
}

# trimspan CODES VOS -> dict (units of VOS)
#   low   vos(0) - vos(32)         high  vos(63) - vos(32)         lsb  (vos(63) - vos(0)) / 63
#   dnl_15_16, dnl_31_32, dnl_47_48: (vos(b) - vos(a)) / lsb - 1 at the carries
# CODES are integers 0..63 (written as floats by wrdata is fine). Errors: a code that is not an integer
# in 0..63, a repeated code, a missing code among 0 15 16 31 32 47 48 63, lsb = 0.
proc meas::trimspan {codes vos} {
    set who "meas::trimspan"
    set v [_codes_vos $who $codes $vos {0 15 16 31 32 47 48 63}]
    set lsb [expr {([dict get $v 63] - [dict get $v 0]) / 63.0}]
    if {$lsb == 0} {
        error "$who: vos(63) = vos(0): lsb is 0"
    }
    set r [dict create \
        low [expr {[dict get $v 0] - [dict get $v 32]}] \
        high [expr {[dict get $v 63] - [dict get $v 32]}] \
        lsb $lsb]
    foreach {a b} {15 16 31 32 47 48} {
        dict set r dnl_${a}_$b [expr {([dict get $v $b] - [dict get $v $a]) / $lsb - 1.0}]
    }
    return $r
}


# codes_vos WHO CODES VOS NEED -> dict code -> vos, after the checks of trimspan (integer codes in 0..63, no
# repeat, every code of NEED present).
proc meas::_codes_vos {who codes vos need} {
    set codes [_nums $codes "$who: CODES"]
    set vos [_nums $vos "$who: VOS"]
    if {[llength $codes] != [llength $vos]} {
        error "$who: CODES has [llength $codes] values, VOS has [llength $vos]"
    }
    set v [dict create]
    foreach c $codes x $vos {
        set k [expr {round($c)}]
        if {abs($c - $k) > 1e-6 || $k < 0 || $k > 63} {
            error "$who: code $c is not an integer in 0..63"
        }
        if {[dict exists $v $k]} {
            error "$who: code $k appears twice"
        }
        dict set v $k $x
    }
    foreach k $need {
        if {![dict exists $v $k]} {
            error "$who: code $k is missing"
        }
    }
    return $v
}

# pair_span CODES VOS -> dict (units of VOS): low vos(0) - vos(32), high vos(63) - vos(32), lsb (vos(63) -
# vos(0)) / 63. One DAC's own span. Errors as trimspan's, for the codes 0 32 63.
proc meas::pair_span {codes vos} {
    set who "meas::pair_span"
    set v [_codes_vos $who $codes $vos {0 32 63}]
    set lsb [expr {([dict get $v 63] - [dict get $v 0]) / 63.0}]
    if {$lsb == 0} {
        error "$who: vos(63) = vos(0): lsb is 0"
    }
    return [dict create \
        low [expr {[dict get $v 0] - [dict get $v 32]}] \
        high [expr {[dict get $v 63] - [dict get $v 32]}] \
        lsb $lsb]
}

# code_step CODES VOS -> (vos(63) - vos(0)) / 63, the mean step. Errors: codes 0 or 63 missing, a step of 0.
proc meas::code_step {codes vos} {
    set who "meas::code_step"
    set v [_codes_vos $who $codes $vos {0 63}]
    set step [expr {([dict get $v 63] - [dict get $v 0]) / 63.0}]
    if {$step == 0} {
        error "$who: vos(63) = vos(0): step is 0"
    }
    return $step
}

# step_drift TEMPS STEPS -> dict: worst (the deviation of largest magnitude from the 27 C step, in ppm/C,
# signed: (step(T) / step(27) - 1) / (T - 27) * 1e6) and at (its temperature). TEMPS holds 27 exactly once
# and at least one other temperature; repeats are errors.
proc meas::step_drift {temps steps} {
    set who "meas::step_drift"
    set temps [_nums $temps "$who: TEMPS"]
    set steps [_nums $steps "$who: STEPS"]
    if {[llength $temps] != [llength $steps]} {
        error "$who: TEMPS has [llength $temps] values, STEPS has [llength $steps]"
    }
    set s [dict create]
    foreach t $temps x $steps {
        if {[dict exists $s $t]} {
            error "$who: temperature $t appears twice"
        }
        dict set s $t $x
    }
    if {![dict exists $s 27.0]} {
        error "$who: no step at 27 C"
    }
    if {[dict size $s] < 2} {
        error "$who: only the 27 C step"
    }
    set s27 [dict get $s 27.0]
    if {$s27 == 0} {
        error "$who: the 27 C step is 0"
    }
    set worst 0.0
    set at ""
    dict for {t x} $s {
        if {$t == 27.0} continue
        set d [expr {($x / $s27 - 1.0) / ($t - 27.0) * 1e6}]
        if {$at eq "" || abs($d) > abs($worst)} {
            set worst $d
            set at $t
        }
    }
    return [dict create worst $worst at $at]
}

# gate_area FILE CELL ?PATTERN? -> um2 of MOS gate (W * L * m, W and L in um) in subcircuit CELL of the SPICE
# file FILE, counting into the file's own subcircuits that CELL instantiates. PATTERN (a glob, case-insensitive)
# keeps only CELL's own instances whose names match it. Errors: no file, no CELL, a MOS without W or L.
proc meas::_spice_cells {file who} {
    set text [_slurp $file $who]
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set cells [dict create]
    set cur ""
    foreach line $lines {
        set f [regexp -all -inline {\S+} [regsub {[;$].*} $line ""]]
        if {[llength $f] == 0 || [string match {\**} [lindex $f 0]]} continue
        set head [string tolower [lindex $f 0]]
        if {$head eq ".subckt"} {
            set cur [lindex $f 1]
            dict set cells $cur {}
        } elseif {$head eq ".ends"} {
            set cur ""
        } elseif {$cur ne "" && [string match -nocase x* $head]} {
            dict lappend cells $cur $f
        }
    }
    return $cells
}
proc meas::_gate_area {cells cell pattern who depth} {
    if {$depth > 20} {
        error "$who: subcircuits nest deeper than 20"
    }
    set area 0.0
    foreach f [dict get $cells $cell] {
        if {![string match -nocase $pattern [lindex $f 0]]} continue
        set params [dict create]
        set model ""
        foreach w [lrange $f 1 end] {
            if {[regexp {^([A-Za-z_]\w*)=(\S+)$} $w -> k v]} {
                dict set params [string tolower $k] $v
            } elseif {![dict size $params]} {
                set model $w
            }
        }
        set m 1.0
        if {[dict exists $params m]} {
            set m [_num [dict get $params m] "$who: m of [lindex $f 0]"]
        }
        if {[regexp {^sky130_fd_pr__[np]fet} $model]} {
            foreach k {w l} {
                if {![dict exists $params $k]} {
                    error "$who: [lindex $f 0] has no [string toupper $k]"
                }
            }
            set w [_num [dict get $params w] "$who: W of [lindex $f 0]"]
            set l [_num [dict get $params l] "$who: L of [lindex $f 0]"]
            set area [expr {$area + $w * $l * $m}]
        } elseif {[dict exists $cells $model]} {
            set area [expr {$area + $m * [_gate_area $cells $model * $who [expr {$depth + 1}]]}]
        }
    }
    return $area
}
proc meas::gate_area {file cell {pattern *}} {
    set who "meas::gate_area $cell"
    set cells [_spice_cells $file $who]
    if {![dict exists $cells $cell]} {
        error "$who: no subcircuit $cell in $file"
    }
    return [_gate_area $cells $cell $pattern $who 0]
}


# ---------------------------------------------------------------- extracted wiring

# net_caps FILE -> dict net -> total capacitance in fF of the capacitor lines ("Cname n1 n2 value", as Magic's
# ext2spice and signoff's extraction write them) attached to that net; a capacitor between two nets counts on
# both. Values take SPICE's suffixes (a f p n u m) or an exponent. Continuation lines ("+") are refused, since
# a capacitor split over lines would be read wrong. Errors: missing file, no capacitor line, a capacitor line
# with fewer than four fields or a value that does not parse, a negative value.
proc meas::net_caps {file} {
    set who "meas::net_caps $file"
    set text [_slurp $file $who]
    set scale {a 1e-3 f 1.0 p 1e3 n 1e6 u 1e9 m 1e12}
    set caps [dict create]
    set n 0
    set lineno 0
    set prev ""
    foreach line [split $text \n] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set first [lindex $fields 0]
        if {[string index $first 0] eq "+" && [string match -nocase {c*} $prev]} {
            error "$who: line $lineno: a continued capacitor line is not read"
        }
        set prev $first
        if {![string match -nocase {c*} $first]} {
            continue
        }
        if {[llength $fields] < 4} {
            error "$who: line $lineno: capacitor line with [llength $fields] fields"
        }
        lassign $fields name a b v
        if {[regexp -nocase {^([+-]?([0-9]+\.?[0-9]*|\.[0-9]+))([afpnum])?$} $v -> mant -> suf]} {
            set ff [expr {[_num $mant "$who: line $lineno"] * ($suf eq "" ? 1e15 : [dict get $scale [string tolower $suf]])}]
        } elseif {[regexp -nocase {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)[eE][+-]?[0-9]+$} $v]} {
            set ff [expr {[_num $v "$who: line $lineno"] * 1e15}]
        } else {
            error "$who: line $lineno: capacitor value \"$v\" does not parse"
        }
        if {$ff < 0} {
            error "$who: line $lineno: negative capacitor value \"$v\""
        }
        foreach net [list $a $b] {
            dict set caps $net [expr {[expr {[dict exists $caps $net] ? [dict get $caps $net] : 0.0}] + $ff}]
        }
        incr n
    }
    if {$n == 0} {
        error "$who: no capacitor line"
    }
    return $caps
}

# ---------------------------------------------------------------- mismatch records

# read_values FILE -> list of {row where value unit netlist}, one for each line of a values.csv that signoff
# writes (header "row,where,value,unit,netlist"). Errors: missing file, another header, a line without exactly
# five fields, a value that is not a decimal number, no line after the header.
proc meas::read_values {file} {
    set who "meas::read_values $file"
    set lines [split [string trim [_slurp $file $who]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$who: header is \"[lindex $lines 0]\", not row,where,value,unit,netlist"
    }
    set out {}
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set f [split $line ,]
        if {[llength $f] != 5} {
            error "$who: line $lineno: [llength $f] fields, 5 expected"
        }
        lset f 2 [_num [lindex $f 2] "$who: line $lineno: value"]
        lappend out $f
    }
    if {[llength $out] == 0} {
        error "$who: no values"
    }
    return $out
}

# stats VALUES -> dict n mean sigma min max imin imax: sigma is the sample standard deviation (n - 1); imin and
# imax are the indices of the first smallest and first largest value. Errors: fewer than two values, a value
# that is not a number.
proc meas::stats {values} {
    set v [_nums $values "meas::stats"]
    set n [llength $v]
    if {$n < 2} {
        error "meas::stats: $n value(s), at least 2 needed"
    }
    set sum 0.0
    foreach x $v {
        set sum [expr {$sum + $x}]
    }
    set mean [expr {$sum / $n}]
    set ss 0.0
    foreach x $v {
        set ss [expr {$ss + ($x - $mean) ** 2}]
    }
    set imin [argmin $v]
    set imax [argmax $v]
    return [dict create n $n mean $mean sigma [expr {sqrt($ss / ($n - 1))}] \
                min [lindex $v $imin] max [lindex $v $imax] imin $imin imax $imax]
}

# histogram VALUES LO HI N -> dict counts (N counts of equal bins over [LO, HI); the last bin also takes HI)
# under (values below LO) over (values above HI). Errors: N < 1, HI <= LO, a value that is not a number.
proc meas::histogram {values lo hi n} {
    set who "meas::histogram"
    set v [_nums $values $who]
    set lo [_num $lo "$who: LO"]
    set hi [_num $hi "$who: HI"]
    if {![string is integer -strict $n] || $n < 1} {
        error "$who: N ($n) is not a positive integer"
    }
    if {$hi <= $lo} {
        error "$who: HI ($hi) is not above LO ($lo)"
    }
    set counts [lrepeat $n 0]
    set under 0
    set over 0
    foreach x $v {
        if {$x < $lo} {
            incr under
        } elseif {$x > $hi} {
            incr over
        } else {
            set k [expr {min($n - 1, int(floor(($x - $lo) / ($hi - $lo) * $n)))}]
            lset counts $k [expr {[lindex $counts $k] + 1}]
        }
    }
    return [dict create counts $counts under $under over $over]
}

# ---------------------------------------------------------------- trim bench (benches/trim.tcl)

# read_echo TEXT NAMES -> dict NAME -> number, from lines "NAME = NUMBER" in TEXT (an ngspice log with
# `echo NAME = $&vec` lines). Each NAME must appear exactly once, with one decimal number after " = ".
proc meas::read_echo {text names} {
    variable NUM_RE
    set who "meas::read_echo"
    set r [dict create]
    foreach n $names {
        set hits [regexp -all -inline -line "^\\s*[string map {( \\( ) \\) . \\.} $n]\\s*=\\s*(.*?)\\s*$" $text]
        if {[llength $hits] == 0} {
            error "$who: no line \"$n = ...\""
        }
        if {[llength $hits] > 2} {
            error "$who: \"$n\" is given [expr {[llength $hits] / 2}] times"
        }
        dict set r $n [_num [lindex $hits 1] "$who: $n"]
    }
    return $r
}

# bits_code LEVELS VDD -> the integer that the pin voltages LEVELS (MSB first) stand for: a level above
# 0.7 VDD is 1, below 0.3 VDD is 0. Error on a level between (a pin not driven to a rail), an empty list
# or VDD not positive.
proc meas::bits_code {levels vdd} {
    set who "meas::bits_code"
    set levels [_nums $levels "$who: LEVELS"]
    set vdd [_num $vdd "$who: VDD"]
    if {$vdd <= 0} {
        error "$who: VDD ($vdd) is not positive"
    }
    if {[llength $levels] == 0} {
        error "$who: no levels"
    }
    set code 0
    set i 0
    foreach v $levels {
        if {$v > 0.7 * $vdd} {
            set b 1
        } elseif {$v < 0.3 * $vdd} {
            set b 0
        } else {
            error "$who: bit $i (MSB first) is at $v V, between the rails"
        }
        set code [expr {2 * $code + $b}]
        incr i
    }
    return $code
}

# decisions T PRE CMP LEVEL FROM TO ?VDD? -> one time per falling edge of PRE (through LEVEL) in [FROM, TO]:
# from that edge to CMP's final state, the last entry of CMP into the rail band it holds at the window's end
# (at or below 10% of VDD for a 0, at or above 90% for a 1); 0 if CMP holds that band through the window. A
# window ends at the next rise of PRE, or at TO. VDD defaults to 2 * LEVEL. Errors: as cross, no falling edge
# of PRE in [FROM, TO], and a decision that never settles (CMP between the bands at the window's end).
proc meas::decisions {t pre cmp level from to {vdd ""}} {
    set out {}
    foreach {time state} [_decision_windows $t $pre $cmp $level $from $to $vdd "meas::decisions"] {
        lappend out $time
    }
    return $out
}

# decision_states T PRE CMP LEVEL FROM TO ?VDD? -> the final state (0 or 1) of CMP in each window of
# decisions, with its errors.
proc meas::decision_states {t pre cmp level from to {vdd ""}} {
    set out {}
    foreach {time state} [_decision_windows $t $pre $cmp $level $from $to $vdd "meas::decision_states"] {
        lappend out $state
    }
    return $out
}

# The windows of decisions: a flat list {time state ...}.
proc meas::_decision_windows {t pre cmp level from to vdd who} {
    _xy t pre 2 $who
    _xy t cmp 2 $who
    set level [_num $level "$who: LEVEL"]
    set from [_num $from "$who: FROM"]
    set to [_num $to "$who: TO"]
    if {$vdd eq ""} {
        set vdd [expr {2.0 * $level}]
    } else {
        set vdd [_num $vdd "$who: VDD"]
    }
    if {$vdd <= 0} {
        error "$who: VDD ($vdd) is not positive"
    }
    set lo [expr {0.1 * $vdd}]
    set hi [expr {0.9 * $vdd}]
    set out {}
    set at $from
    while {1} {
        if {[catch {cross $t $pre $level fall $at} tf] || $tf > $to} {
            break
        }
        if {[catch {cross $t $pre $level rise $tf} tr] || $tr > $to} {
            set tr $to
        }

        # Take the window's samples, with CMP interpolated at both ends.
        set ws [list $tf]
        set wy [list [_interp $t $cmp $tf $who]]
        set k [lsearch -sorted -real -bisect $t $tf]
        for {incr k} {$k < [llength $t] && [lindex $t $k] < $tr} {incr k} {
            if {[lindex $t $k] > $tf} {
                lappend ws [lindex $t $k]
                lappend wy [lindex $cmp $k]
            }
        }
        lappend ws $tr
        lappend wy [_interp $t $cmp $tr $who]

        # Read the final state at the window's end.
        set yend [lindex $wy end]
        if {$yend >= $hi} {
            set state 1
            set edge $hi
        } elseif {$yend <= $lo} {
            set state 0
            set edge $lo
        } else {
            error [format "%s: the decision after PRE falls at %g never settles: CMP is at %g V at %g,                    between 10%% and 90%% of VDD (%g V)" $who $tf $yend $tr $vdd]
        }

        # Find the last sample outside that band; CMP crosses into it after that sample.
        set time 0.0
        for {set j [expr {[llength $ws] - 2}]} {$j >= 0} {incr j -1} {
            set y [lindex $wy $j]
            if {($state && $y < $hi) || (!$state && $y > $lo)} {
                set xa [lindex $ws $j]
                set xb [lindex $ws $j+1]
                set yb [lindex $wy $j+1]
                set tc [expr {$yb == $y ? $xb : $xa + ($edge - $y) * ($xb - $xa) / ($yb - $y)}]
                set time [expr {$tc - $tf}]
                break
            }
        }
        lappend out $time $state
        set at $tr
        if {$tr >= $to} {
            break
        }
    }
    if {[llength $out] == 0} {
        error "$who: PRE has no falling edge between $from and $to"
    }
    return $out
}

# before_falls T PRE Y LEVEL FROM TO LEAD -> Y at LEAD before each falling edge of PRE (through LEVEL) in
# [FROM, TO], in time order. Errors: as cross, LEAD negative, no falling edge in [FROM, TO], an edge less than
# LEAD after the record's start.
proc meas::before_falls {t pre y level from to lead} {
    set who "meas::before_falls"
    _xy t pre 2 $who
    _xy t y 2 $who
    set from [_num $from "$who: FROM"]
    set to [_num $to "$who: TO"]
    set lead [_num $lead "$who: LEAD"]
    if {$lead < 0} {
        error "$who: LEAD $lead is negative"
    }
    set out {}
    set at $from
    while {![catch {cross $t $pre $level fall $at} tf] && $tf <= $to} {
        lappend out [_interp $t $y [expr {$tf - $lead}] $who]
        set k [lsearch -sorted -real -bisect $t $tf]
        if {$k + 1 >= [llength $t]} {
            break
        }
        set at [lindex $t [expr {$k + 1}]]
    }
    if {[llength $out] == 0} {
        error "$who: PRE has no falling edge between $from and $to"
    }
    return $out
}

# fit_slope X Y -> the least-squares slope of Y against X. Errors: fewer than two points, lists of unequal
# length, X all equal.
proc meas::fit_slope {x y} {
    set who "meas::fit_slope"
    set x [_nums $x "$who: X"]
    set y [_nums $y "$who: Y"]
    set n [llength $x]
    if {$n < 2 || $n != [llength $y]} {
        error "$who: X has $n values, Y [llength $y] (need equal, at least two)"
    }
    set mx [expr {[tcl::mathop::+ {*}$x] / double($n)}]
    set my [expr {[tcl::mathop::+ {*}$y] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach a $x b $y {
        set sxx [expr {$sxx + ($a - $mx) * ($a - $mx)}]
        set sxy [expr {$sxy + ($a - $mx) * ($b - $my)}]
    }
    if {$sxx == 0} {
        error "$who: X is constant"
    }
    return [expr {$sxy / $sxx}]
}

# decision_figures SEARCHES DELTA WAIT -> {slowest slowest_above overdrive_min late}: over the searches (dicts with
# lists "decisions" in s, "overdrives" in V and a scalar "lsb" in V), the slowest decision, the slowest of those
# at an overdrive of at least DELTA LSB (0 if none), the smallest overdrive in LSB and the number of decisions
# slower than WAIT. Errors: no decision, lists of unequal length, an LSB that is not positive.
proc meas::decision_figures {searches delta wait} {
    set who "meas::decision_figures"
    set delta [_num $delta "$who: DELTA"]
    set wait [_num $wait "$who: WAIT"]
    set all 0.0
    set above 0.0
    set od_min ""
    set late 0
    foreach s $searches {
        set lsb [_num [dict get $s lsb] "$who: LSB"]
        if {$lsb <= 0} {
            error "$who: LSB $lsb is not positive"
        }
        set dec [_nums [dict get $s decisions] "$who: decisions"]
        set od [_nums [dict get $s overdrives] "$who: overdrives"]
        if {[llength $dec] != [llength $od]} {
            error "$who: [llength $dec] decisions against [llength $od] overdrives"
        }
        foreach d $dec v $od {
            set x [expr {abs($v) / $lsb}]
            set all [expr {max($all, $d)}]
            if {$x >= $delta} {
                set above [expr {max($above, $d)}]
            }
            if {$od_min eq "" || $x < $od_min} {
                set od_min $x
            }
            if {$d > $wait} {
                incr late
            }
        }
    }
    if {$od_min eq ""} {
        error "$who: no decision"
    }
    return [list $all $above $od_min $late]
}

# drift VOS TEMPS VOS0 T0 -> the largest |VOS(i) - VOS0| / |TEMPS(i) - T0| (units of VOS per kelvin).
# Errors: lists empty or of unequal length, a temperature equal to T0.
proc meas::drift {vos temps vos0 t0} {
    set who "meas::drift"
    set vos [_nums $vos "$who: VOS"]
    set temps [_nums $temps "$who: TEMPS"]
    set vos0 [_num $vos0 "$who: VOS0"]
    set t0 [_num $t0 "$who: T0"]
    if {[llength $vos] == 0 || [llength $vos] != [llength $temps]} {
        error "$who: VOS has [llength $vos] values, TEMPS [llength $temps] (need equal, at least one)"
    }
    set worst 0.0
    foreach v $vos t $temps {
        if {$t == $t0} {
            error "$who: temperature $t equals T0"
        }
        set s [expr {abs($v - $vos0) / abs($t - $t0)}]
        if {$s > $worst} {
            set worst $s
        }
    }
    return $worst
}


# ---------------------------------------------------------------- model bench (benches/model.tcl)

# tone T Y F FROM -> dict amplitude phase_deg: the component of Y at frequency F (Hz, T in s), as
# amplitude * sin(2 pi F t + phase), over the largest whole number of periods from FROM to the end of the
# record (trapezoidal sums, the window's ends interpolated). Errors: F not positive, FROM outside the record,
# less than one period after FROM, fewer than 8 samples a period.
proc meas::tone {t y f from} {
    set who "meas::tone"
    _xy t y 2 $who
    set f [_num $f "$who: F"]
    set from [_num $from "$who: FROM"]
    if {$f <= 0} {
        error "$who: F ($f) is not positive"
    }
    set period [expr {1.0 / $f}]
    set periods [expr {int(floor(([lindex $t end] - $from) / $period * (1.0 + 1e-9)))}]
    if {$from < [lindex $t 0] || $from > [lindex $t end]} {
        error "$who: FROM ($from) is outside the record [lindex $t 0] .. [lindex $t end]"
    }
    if {$periods < 1} {
        error "$who: less than one period of $f Hz after $from"
    }
    set to [expr {min($from + $periods * $period, [lindex $t end])}]
    set ts [list $from]
    set ys [list [_interp $t $y $from $who]]
    foreach tv $t yv $y {
        if {$tv > $from && $tv < $to} {
            lappend ts $tv
            lappend ys $yv
        }
    }
    lappend ts $to
    lappend ys [_interp $t $y $to $who]
    if {[llength $ts] - 1 < 8 * $periods} {
        error "$who: fewer than 8 samples a period of $f Hz"
    }
    set w [expr {2.0 * acos(-1.0) * $f}]
    set re 0.0
    set im 0.0
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set ta [lindex $ts $i-1]
        set tb [lindex $ts $i]
        set ya [lindex $ys $i-1]
        set yb [lindex $ys $i]
        set dt [expr {$tb - $ta}]
        set re [expr {$re + 0.5 * $dt * ($ya * sin($w * $ta) + $yb * sin($w * $tb))}]
        set im [expr {$im + 0.5 * $dt * ($ya * cos($w * $ta) + $yb * cos($w * $tb))}]
    }
    set span [expr {$to - $from}]
    set a [expr {2.0 / $span * $re}]
    set b [expr {2.0 / $span * $im}]
    return [dict create amplitude [expr {hypot($a, $b)}] phase_deg [expr {atan2($b, $a) * 180.0 / acos(-1.0)}]]
}

# tone_table FILE IN OUT SKIP -> {f mag phase_deg ...}, one triple a block of FILE (columns frequency time
# IN OUT, frequency constant inside a block): the gain -OUT/IN at that frequency, as a loop bench reads T =
# -v(out)/v(fb), from the tones of both columns after the first SKIP periods; the phase in (-180, 180].
# Errors: a frequency that changes inside a block or does not rise from block to block, an IN tone below 1e-6
# of IN's largest magnitude, and those of read_table, column and tone.
proc meas::tone_table {file in out skip} {
    set who "meas::tone_table $file"
    set res {}
    foreach blk [read_table $file] {
        set fs [column $blk frequency]
        set f [lindex $fs 0]
        foreach v $fs {
            if {$v != $f} {
                error "$who: frequency is not constant inside a block ($f, $v)"
            }
        }
        if {[llength $res] > 0 && $f <= [lindex $res end-2]} {
            error "$who: frequency $f does not rise from the block before"
        }
        set t [column $blk time]
        set from [expr {[lindex $t 0] + $skip / $f}]
        set a [tone $t [column $blk $in] $f $from]
        set b [tone $t [column $blk $out] $f $from]
        set peak [tcl::mathfunc::max {*}[lmap v [column $blk $in] {expr {abs($v)}}]]
        if {[dict get $a amplitude] <= 1e-6 * $peak} {
            error "$who: no tone in $in at $f Hz"
        }
        set ph [expr {[dict get $b phase_deg] - [dict get $a phase_deg] + 180.0}]
        set ph [expr {$ph - 360.0 * ceil(($ph - 180.0) / 360.0)}]
        lappend res $f [expr {[dict get $b amplitude] / [dict get $a amplitude]}] $ph
    }
    if {[llength $res] == 0} {
        error "$who: no tone"
    }
    return $res
}

# unity_cross F MAG -> the frequency where MAG (a gain ratio, not dB) first falls through 1, interpolated
# linearly in log F and log MAG. Errors: F not positive or not rising, MAG not positive, MAG at the lowest
# frequency not above 1, no fall through 1.
proc meas::unity_cross {f mag} {
    set who "meas::unity_cross"
    _xy f mag 2 $who
    for {set i 0} {$i < [llength $f]} {incr i} {
        if {[lindex $f $i] <= 0 || [lindex $mag $i] <= 0} {
            error "$who: frequency or gain at index $i is not positive"
        }
        if {$i > 0 && [lindex $f $i] <= [lindex $f $i-1]} {
            error "$who: frequency does not rise at index $i"
        }
    }
    if {[lindex $mag 0] <= 1} {
        error "$who: gain at the lowest frequency is [lindex $mag 0]: no unity crossing"
    }
    for {set i 1} {$i < [llength $f]} {incr i} {
        set mb [lindex $mag $i]
        if {$mb > 1} continue
        set la [expr {log([lindex $f $i-1])}]
        set lb [expr {log([lindex $f $i])}]
        set ga [expr {log([lindex $mag $i-1])}]
        set gb [expr {log($mb)}]
        return [expr {exp($la + (0.0 - $ga) * ($lb - $la) / ($gb - $ga))}]
    }
    error "$who: gain does not fall through 1 (last [lindex $mag end] at [lindex $f end] Hz)"
}

# transimpedance F MAG PHASE_DEG FMID FPOLE -> dict r0 ceff p1 p2: a one-integrator fit of a transimpedance
# MAG (Ohm) with phase PHASE_DEG (continuous, near 0 at the lowest frequency) against F (Hz). r0 is MAG at the
# lowest frequency; the capacitance ceff makes the pole p1 = 1 / (2 pi r0 ceff) give MAG at FMID; p2 is the
# second pole that, with p1, gives the phase at FPOLE. Values between samples are interpolated in log F (MAG
# in log). Errors: F not rising, |phase| > 45 deg at the lowest frequency, FMID or FPOLE outside the record
# or FMID not above the lowest frequency, MAG at FMID not below r0, less than 0.01 deg of lag beyond p1's at
# FPOLE (or 90 deg or more).
proc meas::transimpedance {f mag ph fmid fpole} {
    set who "meas::transimpedance"
    _xy f mag 2 $who
    set ph [_nums $ph "$who: PHASE_DEG"]
    if {[llength $ph] != [llength $f]} {
        error "$who: F has [llength $f] values, PHASE_DEG has [llength $ph]"
    }
    set fmid [_num $fmid "$who: FMID"]
    set fpole [_num $fpole "$who: FPOLE"]
    set lf {}
    set lm {}
    for {set i 0} {$i < [llength $f]} {incr i} {
        if {[lindex $f $i] <= 0 || [lindex $mag $i] <= 0} {
            error "$who: frequency or magnitude at index $i is not positive"
        }
        if {$i > 0 && [lindex $f $i] <= [lindex $f $i-1]} {
            error "$who: frequency does not rise at index $i"
        }
        lappend lf [expr {log([lindex $f $i])}]
        lappend lm [expr {log([lindex $mag $i])}]
    }
    if {abs([lindex $ph 0]) > 45} {
        error "$who: phase at the lowest frequency is [lindex $ph 0] deg"
    }
    foreach {name v} [list FMID $fmid FPOLE $fpole] {
        if {$v <= [lindex $f 0] || $v > [lindex $f end]} {
            error "$who: $name ($v) is outside the record ([lindex $f 0], [lindex $f end]]"
        }
    }
    set pi [expr {acos(-1.0)}]
    set r0 [lindex $mag 0]
    set zmid [expr {exp([_interp $lf $lm [expr {log($fmid)}] $who])}]
    if {$zmid >= $r0} {
        error "$who: magnitude at FMID ($zmid) is not below r0 ($r0)"
    }
    set ceff [expr {sqrt(($r0 / $zmid) ** 2 - 1.0) / (2.0 * $pi * $fmid * $r0)}]
    set p1 [expr {1.0 / (2.0 * $pi * $r0 * $ceff)}]
    set lag [expr {-[_interp $lf $ph [expr {log($fpole)}] $who] - atan($fpole / $p1) * 180.0 / $pi}]
    if {$lag < 0.01 || $lag >= 90} {
        error "$who: phase lag beyond the first pole at FPOLE is $lag deg: no second pole to read"
    }
    set p2 [expr {$fpole / tan($lag * $pi / 180.0)}]
    return [dict create r0 $r0 ceff $ceff p1 $p1 p2 $p2]
}

# trim_yield OFFSETS DONE CODES FLAGS RESIDUALS LSB -> dict of the trim searches of one record: searches,
# unfinished (DONE 0), inside (the searches whose rounded code 32 - round(offset / LSB) is 1 to 62), wrong (of
# those, a code other than the rounded one), residuals (their RESIDUALS in LSB), worst (the largest magnitude of
# those), over (those beyond 0.501 LSB, which leaves a die on a rounding boundary its finite loop gain), beyond (the
# others), unflagged (of those, FLAGS 0), at_0, at_63,
# flagged (FLAGS 1), flag_wrong (FLAGS other than code 0 or 63). Errors: lists of unequal length or empty, LSB
# not positive, a code that is not an integer 0 to 63, DONE or FLAGS other than 0 or 1, no search inside.
proc meas::trim_yield {offsets done codes flags residuals lsb} {
    set who "meas::trim_yield"
    set offsets [_nums $offsets "$who: OFFSETS"]
    set residuals [_nums $residuals "$who: RESIDUALS"]
    set lsb [_num $lsb "$who: LSB"]
    set n [llength $offsets]
    foreach name {done codes flags residuals} {
        if {[llength [set $name]] != $n} {
            error "$who: OFFSETS has $n values, [string toupper $name] [llength [set $name]]"
        }
    }
    if {$lsb <= 0} {
        error "$who: LSB ($lsb) is not positive"
    }
    set r [dict create searches $n unfinished 0 inside 0 wrong 0 residuals {} worst 0.0 over 0 beyond 0 \
               unflagged 0 at_0 0 at_63 0 flagged 0 flag_wrong 0]
    set i 0
    foreach v $offsets d $done c $codes e $flags x $residuals {
        foreach {what bit} [list DONE $d FLAGS $e] {
            if {$bit != 0 && $bit != 1} {
                error "$who: $what at index $i is \"$bit\", not 0 or 1"
            }
        }
        set k [expr {round([_num $c "$who: CODES\[$i\]"])}]
        if {abs($c - $k) > 1e-9 || $k < 0 || $k > 63} {
            error "$who: code $c at index $i is not an integer 0 to 63"
        }
        set edge [expr {$k == 0 || $k == 63}]
        if {$d == 0} { dict incr r unfinished }
        if {$k == 0} { dict incr r at_0 }
        if {$k == 63} { dict incr r at_63 }
        if {$e == 1} { dict incr r flagged }
        if {($e == 1) != $edge} { dict incr r flag_wrong }
        set expected [expr {32 - round($v / $lsb)}]
        if {$expected >= 1 && $expected <= 62} {
            dict incr r inside
            set y [expr {$x / $lsb}]
            dict lappend r residuals $y
            if {abs($y) > [dict get $r worst]} { dict set r worst [expr {abs($y)}] }
            if {abs($y) > 0.501} { dict incr r over }
            if {$k != $expected} { dict incr r wrong }
        } else {
            dict incr r beyond
            if {$e != 1} { dict incr r unflagged }
        }
        incr i
    }
    if {$n == 0} {
        error "$who: no search"
    }
    if {[dict get $r inside] == 0} {
        error "$who: no search inside the span"
    }
    return $r
}

# ---------------------------------------------------------------- helpers for the post scripts

# loop_table FILE -> {cm result cm result ...} in file order: one loop result (see loop) per block of
# FILE, whose columns are frequency cm mag_db phase_deg. Errors: cm not constant inside a block, the
# same cm in two blocks, and every error of read_table, column and loop.
proc meas::loop_table {file} {
    set out {}
    foreach blk [read_table $file] {
        set cm [column $blk cm]
        set c0 [lindex $cm 0]
        foreach c $cm {
            if {$c != $c0} {
                error "meas::loop_table $file: cm is not constant inside a block ($c0, $c)"
            }
        }
        foreach {c r} $out {
            if {$c == $c0} {
                error "meas::loop_table $file: cm $c0 appears in two blocks"
            }
        }
        if {[catch {loop [column $blk frequency] [column $blk mag_db] [column $blk phase_deg]} r]} {
            error "$r (block at cm = $c0)"
        }
        lappend out $c0 $r
    }
    return $out
}

# nearest PAIRS TARGET -> the key of PAIRS {key value ...} nearest TARGET (the lower key on a tie).
proc meas::nearest {pairs target} {
    set target [_num $target "meas::nearest: TARGET"]
    if {[llength $pairs] == 0} {
        error "meas::nearest: no keys"
    }
    set best {}
    foreach {k v} $pairs {
        set d [expr {abs($k - $target)}]
        if {$best eq {} || $d < $bd || ($d == $bd && $k < $best)} {
            set best $k
            set bd $d
        }
    }
    return $best
}

# join_blocks BLOCKS -> one block holding the rows of every block in order (e.g. one wrdata per `op`
# with appendwrite gives one block per row). Error if the blocks' column names differ.
proc meas::join_blocks {blocks} {
    if {[llength $blocks] == 0} {
        error "meas::join_blocks: no blocks"
    }
    set out [lindex $blocks 0]
    set names [dict keys $out]
    foreach blk [lrange $blocks 1 end] {
        if {[lsort [dict keys $blk]] ne [lsort $names]} {
            error "meas::join_blocks: columns differ: {$names} and {[dict keys $blk]}"
        }
        foreach n $names {
            dict lappend out $n {*}[dict get $blk $n]
        }
    }
    return $out
}

# argmin LIST / argmax LIST -> the index of the smallest / largest value (the first one on ties).
proc meas::argmin {l} {
    set l [_nums $l "meas::argmin"]
    set k 0
    for {set i 1} {$i < [llength $l]} {incr i} {
        if {[lindex $l $i] < [lindex $l $k]} {
            set k $i
        }
    }
    return $k
}

proc meas::argmax {l} {
    set l [_nums $l "meas::argmax"]
    set k 0
    for {set i 1} {$i < [llength $l]} {incr i} {
        if {[lindex $l $i] > [lindex $l $k]} {
            set k $i
        }
    }
    return $k
}

# ---------------------------------------------------------------- logic bench (benches/logic.tcl)

# sim_count TEXT NAME -> the count N from the one line "NAME = N" of a testbench log TEXT. N must be a
# decimal integer, at least 0, and equal to the number of lines that begin with "FAIL ", because the
# testbenches print one such line for each item they count. Errors: no line or more than one, a value that
# is not an integer, a count that does not match the FAIL lines.
proc meas::sim_count {text name} {
    set who "meas::sim_count $name"
    set hits [regexp -all -inline -line "^[string map {. \\.} $name] = (.*)$" $text]
    if {[llength $hits] == 0} {
        error "$who: no line \"$name = ...\" (the testbench did not finish)"
    }
    if {[llength $hits] > 2} {
        error "$who: given [expr {[llength $hits] / 2}] times"
    }
    set v [string trim [lindex $hits 1]]
    if {![regexp {^[0-9]+$} $v]} {
        error "$who: not a count: \"$v\""
    }
    set n [scan $v %d]
    set fails [llength [regexp -all -inline -line {^FAIL } $text]]
    if {$fails != $n} {
        error "$who: $name = $n, but the log has $fails FAIL lines"
    }
    return $n
}

# ---------------------------------------------------------------- output and environment

proc meas::_emit_check {name value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "meas::emit: bad figure name \"$name\""
    }
    return [_num $value "meas::emit $name"]
}

# emit NAME VALUE -> prints "NAME = VALUE" with %.6g. Refuses a non-finite or non-numeric value.
proc meas::emit {name value} {
    set d [_emit_check $name $value]
    puts [format "%s = %.6g" $name $d]
}

# emit_all {NAME VALUE ...} -> checks every pair, then prints them all: a bad value prints nothing.
proc meas::emit_all {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "meas::emit_all: needs NAME VALUE pairs"
    }
    set lines {}
    foreach {n v} $pairs {
        lappend lines [format "%s = %.6g" $n [_emit_check $n $v]]
    }
    puts [join $lines \n]
}

# signoff_file NAME -> the path of NAME in $env(SIGNOFF_DIR).
proc meas::signoff_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

# signoff_vdd -> $env(SIGNOFF_VDD) in volts; error if unset, not a number or not positive.
proc meas::signoff_vdd {} {
    if {![info exists ::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    set v [_num $::env(SIGNOFF_VDD) "SIGNOFF_VDD"]
    if {$v <= 0} {
        error "SIGNOFF_VDD ($v) is not positive"
    }
    return $v
}

# run_post SCRIPT -> evaluates SCRIPT at global level; on any error prints "NAME: error: ..." to stderr
# and exits 1, else exits 0.
proc meas::run_post {script} {
    if {[catch {uplevel #0 $script} msg]} {
        puts stderr "[file tail $::argv0]: error: $msg"
        exit 1
    }
    exit 0
}
