# rrbuf benches and measurements

The benches are plain ngspice decks in benches/, run by `signoff` (see README.md). Each deck prints its figures
as `name = number`, or writes a table that a post script in benches/post/ reads with the measurement library
scripts/meas.tcl. This guide says what each bench does and how each figure is measured.

## Shared parts

| file | what it holds |
|---|---|
| benches/include/rrbuf_env.sp | the supply (an ideal source behind 0.5 Ohm), the buffer XDUT, the signal source impedance (1 kOhm and 0.2 pF from node VINS to INP) and the full load (5 pF parallel `rload`, 10 kOhm by default) |
| benches/include/pins.sp | the logic pins TEST and PRE at 0 or VDD through 1 kOhm, and the code pins |
| benches/include/code_pins.sp | DN5..DN0 and DP5..DP0 at 0 or VDD through `rcode` (1 kOhm) for the parameters `coden` and `codep` (32 is mid-scale) |
| benches/include/trim_engine.sp | the Verilated trim engine as a subcircuit with analog pins (see doc/trim_engine.md) |
| benches/include/wire_budget.sp | the layout plan's wiring budgets as capacitors, zero unless `wire_budget=1` |

A deck sets its input source on VINS and ties FB to OUT at the load, or breaks the loop there. Parameters that a
deck may set after the includes (a later `.param` wins): `vin`, `rload`, `vdd_t0` and `t_ramp` (the supply ramp),
`coden`, `codep`, `test`, `pre`.

## Benches of the buffer

| bench | deck and post | what it does | figures |
|---|---|---|---|
| op | op.sp | input at mid-supply, unloaded (the 5 pF stays), code 32; the mean supply current over 15 to 20 us of a transient, since a failed operating point would silently become a transient one | `iq_ua` |
| loop | cmsweep.sp, post/loop.tcl | the loop broken at FB: a 1 GH inductor from OUT to FB holds the DC operating point, 1 F injects the test signal, T = -v(out)/v(fb); one AC run at each input level from 0.1 V to VDD - 0.1 V in 50 mV steps | `dc_gain_db`, `ugb_mhz` and `pm_mid_deg` at the level nearest VDD/2 (the lower on a tie); `pm_deg` the lowest phase margin over all levels and `pm_cm_v` where; `ugb_min_mhz`, `ugb_max_mhz` |
| cmsweep | cmsweep.sp, post/cmsweep.tcl | the same sweep | `ugb_dev_pct` the largest abs(UGB / UGB(mid) - 1) x 100 and `ugb_dev_cm_v` where; `ugb_mid_mhz`, `ugb_lo_mhz`, `ugb_hi_mhz` at mid-supply and at the two ends |
| loop1 | loop1.sp | the loop gain at one input level `vin` (the crossings sweep it 10 mV at a time) | `ugb_mhz`, `pm_deg`, `dc_gain_db` |
| step | step.sp, post/step.tcl | a 0.2 V to 1.6 V step with 1 ns edges at 1 us and back at 6 us, through the source impedance | `settle_us` from the rising edge until OUT stays within 0.1% of the step (1.4 mV) of its value where the input leaves its top; `settle_fall_us` the same for the falling edge against the end of the record; `slew_rise_v_per_us`, `slew_fall_v_per_us` from 10% to 90% |
| step_far | step_far.sp, post/step.tcl | the step of the step bench twice, with DAC_N at 6 and DAC_P at 58, then the reverse | `settle_us` the slower of the two (each record's own as `step_np_settle_us`, `step_pn_settle_us`), slews the lower |
| trimstep | trimstep.sp, post/trimstep.tcl | operating points at codes 0 and 63 at -40, 27 and 105 C: DAC_P at 0.2 V, both DACs at mid-supply, DAC_N at VDD - 0.2 V | `step_*_mv` at 27 C, `drift_*_ppm` the signed worst deviation from the 27 C step per kelvin, `step_tc_*_ppm` its magnitude |
| startup | startup.sp, post/startup.tcl | VDD ramps from 0 in 10 us, the input ramps with it to VDD/2 | `t_on_us` the time from VDD reaching 90% until OUT stays within 1% of the input (0 if it already is) |
| follow | follow.sp, post/follow.tcl | DC input from 0.1 V to VDD - 0.1 V in 10 mV steps, code 32 | `err_mv` the largest abs(VOUT - VIN), `err_vin_v` where |
| trimspan | trimspan.sp, post/trimspan.tcl | the follower at mid-supply input with both DACs at codes 0, 15, 16, 31, 32, 47, 48 and 63 as static pins; DAC_P at codes 0, 32, 63 at 0.2 V and DAC_N at VDD - 0.2 V | `low_mv` = vos(0) - vos(32), `high_mv` = vos(63) - vos(32), `lsb_mv` = (vos(63) - vos(0)) / 63, `dnl_15_16`, `dnl_31_32`, `dnl_47_48` = step / lsb - 1 at the carries; `p_low_mv`, `p_high_mv`, `n_low_mv`, `n_high_mv` each DAC's own span; `gate_um2` the gate area of both DACs and the bias cell's trim reference, read from the netlists |
| testmux | testmux.sp | rrbuf_testmux alone, INN loaded with 0.5 pF (the pairs' gates), TEST and PRE through 1 kOhm or TEST floating | `ron_fb_max_ohm` TG_fb's largest on-resistance over FB, `tgfb_pole_mhz` its pole with 0.5 pF, `test_float_v` a floating TEST pin, `cmp_normal_v`, `idd_normal_na` in normal mode, `ron_cmp_max_ohm` TG_cmp's on-resistance, `fb_leak_na` the open TG_fb's leakage in compare mode, `cmp_test_hi_v`, `cmp_test_lo_v`, `ron_fb_pre_ohm` |
| poles | poles.sp | pole estimates at mid-supply, node by node from the operating point (a node's conductance over its capacitance, from the values ngspice reports for its devices, plus the wire load); run with `--schematic`, since it reads devices by name. ngspice's pole-zero analysis gave no usable list for the whole netlist (doc/notes/pole-list.md) | `ugb_mhz`; `p_out_mhz`, `p_ndb_mhz`, `p_pdb_mhz`, `p_mirror_mhz`, `p_inn_mhz`; `r_out` ... `r_inn`, each pole over the UGB |
| noise | noise.sp | .noise of the follower at mid-supply on the default solver, the source resistor made noiseless, 10 Hz to 1 MHz | `en_1k_nv`, `en_10k_nv`, `en_1m_nv` input-referred density in nV/sqrt(Hz), `en_total_uv` integrated from 10 Hz to 1 MHz; the spectrum goes to noise.dat for the datasheet |
| trim | trim.tcl | the trim search with the Verilated engine, then the trimmed offset (see doc/trim_engine.md) | `vos_trimmed_mv`, `vos_untrimmed_mv`, `vos_signed_uv`, `err_trimmed_mv`, `drift_uv_per_c`, `code`, `search_us`, `decide_us`, `wait_us`, `range_err`, `run_s` |
| logic | logic.tcl | the trim engine against the real-number model, and its reset test, in Icarus (see doc/trim_engine.md); no analog corner | `failures`, `reset_unknowns` |
| model | model.tcl, model_tb.sv | block runs for the real-number model's parameters, the transistor loop at mid-supply, then the model in Icarus with its loop broken at FB (see doc/model.md) | `ugb_err_pct` = 100 abs(model UGB - transistor UGB) / transistor UGB; `model_ugb_mhz`, `model_dc_gain_db`, `model_lsb_mv`, `model_test_step_mv`, `model_slew_rise_v_per_us`, `model_slew_fall_v_per_us`, `model_out_high_v`, `model_out_low_v` measured on the model; `ugb_mhz`, `dc_gain_db` of the transistor loop; `slew_rise_v_per_us`, `slew_fall_v_per_us`, `gm_mid_us`, `zt_mohm`, `ceff_pf`, `p2_mhz`, `lsb_mv` from the block runs; `run_s` |

benches/plots.toml adds one bench for the datasheet's curves, outside CI: trimcode (trimcode.sp) steps the code
from 0 to 63 at mid-supply input and writes OUT - INP at each code to trimcode.dat. `make plots` runs it with the
loop, step, follow and noise benches at the three corners and draws doc/curve_*.png with scripts/plots.tcl.

The block benches of the drawn cells (input_gm, sum_zt, out_iq) build the core from its blocks in the deck and
are described in doc/layout.md.

## Engine checks

Three plain decks check the Verilated engine and its bridges against a behavioural comparator; they test the
engine, not the buffer, and run from `make cosim-order`, `cosim-search` and `cosim-rerun`.

| deck | what it shows |
|---|---|
| cosim_order.sp | a walking one on TI0..TI5 comes back on the same D pin in normal mode, and with CMP stuck at 1 the search ends at code 0, fuse 32, DONE, RERR and six PRE pulses: the bit order of the d_cosim vectors |
| cosim_search.sp | four searches at offsets of +3.3, -7.7, +5.7 and -2.3 LSB, each a re-entry after TEST falls, find the rounded codes; the comparator shows the complement while PRE is high, so a sample taken too early gives a wrong code |
| cosim_rerun.sp | a search, then alterparam and reset, then normal mode with the found fuse word: the code comes back, which fails without the wrapper's arm input |

## The measurement library

The post scripts, the trim bench and the record scripts use scripts/meas.tcl. Every procedure raises an error,
never a default, on a missing file, an empty or garbled table (a field that is not a finite decimal number, a
ragged row, a duplicate or missing column), lists of unequal length, or a signal where the measure is undefined.
Units are those of the inputs unless a procedure says otherwise. tests/meas/run.tcl tests each procedure and post
script with known answers (`make meas-test`). The known answers are closed forms of synthetic signals (two-pole
loops, first-order settling, ramps), with tolerances well inside a factor of 2, a swapped edge or a flipped sign.
Wherever a procedure picks a worst, the worst is tested both first and last, and missing, empty and garbled inputs
must raise an error. The script writes its generated inputs to tests/cases/meas/gen/ at every run (not
committed). tests/cases/meas/ngspice/ holds wrdata_probe.sp and the small tables that ngspice 45 wrote with it;
`tclsh tests/meas/run.tcl -ngspice` reruns the deck (ngspice must be on PATH) and checks that the fresh tables
read as the committed ones.

The tables are what ngspice 45's `wrdata` writes with `wr_singlescale`, `wr_vecnames` and `appendwrite`
(checked with tests/cases/meas/ngspice/wrdata_probe.sp): a header line of vector names, then rows; the plot's
scale first, once; every further wrdata to the same file appends a new header and its rows, which starts a new
block. After `op`, which has no scale, the first column is some vector of the op plot, so columns are read by
name, never by position.

| procedure | result |
|---|---|
| `read_table FILE` | list of blocks; a block is a dict: column name -> list of numbers |
| `read_one FILE` | the only block of FILE (error if it has more than one) |
| `column BLOCK NAME` | the list of column NAME (error if missing) |
| `cross X Y LEVEL EDGE ?FROM?` | X of the first crossing of LEVEL at or after FROM (linear) |
| `loop F MAG_DB PHASE_DEG` | dict dc_gain_db ugb_hz pm_deg |
| `worst_dev VALUES REF` | {percent index}: the largest \|v/REF - 1\| x 100, first index on ties |
| `settle T Y T0 T1 BAND` | settling time from T0 (0 if settled at T0) |
| `slew T Y T0 T1` | 10%-90% slew rate, V/s, positive for a rise and a fall alike |
| `t_on T Y REF TOL T0` | time from T0 after which \|Y - REF\| <= TOL holds to the end |
| `max_abs_err X A B` | {err x}: the largest \|A - B\| and the X where it is |
| `trimspan CODES VOS` | dict low high lsb dnl_15_16 dnl_31_32 dnl_47_48 |
| `read_echo TEXT NAMES` | dict NAME -> number from "NAME = NUMBER" lines, each exactly once |
| `bits_code LEVELS VDD` | integer from pin voltages, MSB first (error between the rails) |
| `decisions T PRE CMP LEVEL FROM TO` | per falling PRE edge: time until CMP's last crossing of LEVEL |
| `drift VOS TEMPS VOS0 T0` | the largest \|VOS - VOS0\| / \|T - T0\| |
| `emit NAME VALUE` | prints "NAME = VALUE" (%.6g); refuses a non-finite value |
| `emit_all {NAME VALUE ...}` | checks every pair first, then prints them all (all or nothing) |
| `loop_table FILE` | {cm loopdict ...}: loop per block of a frequency cm mag_db phase_deg table |
| `nearest PAIRS TARGET` | the key of {key value ...} nearest TARGET (lower key on a tie) |
| `join_blocks BLOCKS` | one block with the rows of all (same columns required) |
| `argmin LIST, argmax LIST` | index of the smallest, largest value (first on ties) |
| `net_caps FILE` | dict net -> fF: the capacitors on each net of an extracted netlist |
| `read_values FILE` | list of {row where value unit netlist}: a signoff values.csv |
| `stats VALUES` | dict n mean sigma min max imin imax (sample standard deviation) |
| `histogram VALUES LO HI N` | dict counts under over: N equal bins over [LO, HI) |
| `signoff_file NAME` | $env(SIGNOFF_DIR)/NAME (error if SIGNOFF_DIR is unset) |
| `signoff_vdd` | $env(SIGNOFF_VDD) as a number (error if unset or not positive) |
| `run_post SCRIPT` | runs SCRIPT at global level; on any error prints it and exits 1 |
| `tone T Y F FROM` | dict amplitude phase_deg of the component of Y at F, over whole periods from FROM |
| `tone_table FILE IN OUT SKIP` | {f gain phase_deg ...}: -OUT/IN at each block's tone, as a loop bench reads T |
| `unity_cross F MAG` | the frequency where a gain ratio first falls through 1 (log-log) |
| `transimpedance F MAG PHASE_DEG FMID FPOLE` | dict r0 ceff p1 p2: a one-integrator fit with a second pole read from the phase at FPOLE |
| `trim_yield OFFSETS DONE CODES FLAGS RESIDUALS LSB` | dict of a trim-search record: wrong codes, residuals in LSB, searches at the ends, range_err agreement |

Two command-line scripts use the library: scripts/wiring.tcl prints the extracted wiring of named nets against
their budget, and scripts/mismatch_record.tcl prints the statistics and histograms of per-sample figures from a
`values.csv` of signoff, over all samples and, where they come from more than one corner, one line a corner:

    tclsh scripts/mismatch_record.tcl VALUES.csv ROW[:LO:HI:BINS] ...
