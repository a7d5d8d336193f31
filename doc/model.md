# rrbuf real-number model

model/rrbuf_model.sv is a real-number SystemVerilog model of the buffer for Icarus (`iverilog -g2012`). It stands
in for the transistors wherever a run is too long for ngspice: the trim engine's bench, the yield of the trim
search over many dies, and the follower's error over the whole input range. Its parameters come from block runs
of the transistors at the same corner, which `benches/model.tcl` makes and writes to a file, and the sign-off holds
its unity-gain bandwidth within 10% of the transistors' at every corner (row `model_ugb`).

## Equations

The model is a two-pole loop with a slew-limited input stage, two input pairs with their own gm and offset, and
one trim DAC for each pair whose current reaches the folding nodes in that pair's share. In each step it evaluates:

    INN  = FB                                   TEST = 0
         = OUT                                  TEST = 1, PRE = 1 (follower preset)
         = INP                                  TEST = 1, PRE = 0 (loop open, comparator)
    vd   = INP - INN
    i    = gm_N(cm) (vd + vos_n) + gm_P(cm) (vd + vos_p)
           + s_N(cm) ((DN - 32) i_lsb_n + i_zero_n + TEST i_test_n)
           + s_P(cm) ((DP - 32) i_lsb_p + i_zero_p + TEST i_test_p),      cm = INP
    i1   = I_lim tanh(i / I_lim),               I_lim = ceff_f slew_rise (i > 0), ceff_f slew_fall (i < 0)
    ceff_f dx/dt = i1 - (x - VDD/2) / zt_ohm,   x held within swing_bottom_v .. VDD - swing_top_v
    dOUT/dt = 2 pi p2_hz (x - OUT)

so the DC loop gain is (gm_N + gm_P) zt_ohm, the dominant pole is 1 / (2 pi zt_ohm ceff_f), and the unity-gain
bandwidth is close to (gm_N + gm_P) / (2 pi ceff_f). In a follower each DAC moves OUT - INP by
s (code - 32) i_lsb / (gm_N + gm_P), so DAC_P's correction holds at the bottom of the input range and fades where
the P pair hands over, and DAC_N's the other way round. A pair's offset shows in the same proportion,
gm_N / (gm_N + gm_P) and gm_P / (gm_N + gm_P). The DACs' output lines are steered by a replica of the stage, so s_N
and s_P are measured on the DACs and not taken from the pairs' gm. In test mode each DAC adds its half-LSB unit,
i_test (about -i_lsb / 2), so a search ends at code 32 - round(offset / step) for offsets inside the span, with the
step of the searched DACs at the search's input.

Every table is interpolated linearly over the input common mode and held past its ends. Both states are advanced
with exact exponential steps of step_ns, the inputs held over each step, so a step longer than the output pole's
time constant stays stable. At the default 2 ns step, 222 us of simulated time (a six-decision trim search) takes
about 0.3 s of Icarus time.

The comparator is auto-zeroed while PRE is high, as the transistors' is. At PRE's fall it holds OUT's level, and
once the loop is open it trips when OUT has moved cmp_band_v away from that level:

    CMP = 0                 TEST = 0
        = unknown (X)       TEST = 1 and PRE = 1, or |OUT - OUT(PRE's fall)| <= cmp_band_v
        = 1                 OUT > OUT(PRE's fall) + cmp_band_v
        = 0                 OUT < OUT(PRE's fall) - cmp_band_v

so a decision takes the time that the open loop needs to move OUT by the band, which grows as the residual
offset shrinks. An engine that samples CMP before that time reads X, which the logic bench counts as a failure.
cmp_band_v is 5 mV until the comparator's own block run gives it.

## Ports

| port | type | meaning |
|---|---|---|
| PARAMS | string parameter | file of "name value" lines, or "" for the defaults (the typical corner) |
| vdd | input real | supply, V |
| inp | input real | INP, V |
| fb | input real | FB, V (tie it to out for a follower) |
| vos_n | input real | this die's N pair offset before trim, input-referred, V |
| vos_p | input real | this die's P pair offset before trim, input-referred, V |
| test | input logic | TEST |
| pre | input logic | PRE, read only while test is 1 |
| d[11:0] | input logic | trim code, {DN5..DN0, DP5..DP0}, 32 is mid-scale on each half |
| out | output real | OUT, V |
| cmp | output logic | CMP, unknown until the comparator has decided |

An offset of the summing stage is one that both pairs share: give vos_n and vos_p the same value.

Icarus 13 does not bind a parameter of the instantiating module to PARAMS (`Unable to bind variable`), so you
must pass a string literal, for example `rrbuf_model #(.PARAMS("model.params")) buffer (...)`. The model prints
`rrbuf_model: N parameters from FILE` when it has read the file, and stops with `$fatal` on a file it cannot open,
an unparsed line, an unknown name or tables of unequal length.

## Parameters

| name | unit | block run in benches/model.tcl |
|---|---|---|
| gm_n_0, gm_n_1, ... | S | the N pair's short-circuit transconductance, from the differential current of its drains NDA and NDB (folding nodes held at AC ground, as benches/input_gm.sp reads them), one AC run a level from cm_first in steps of cm_step up to VDD - 0.1 V |
| gm_p_0, gm_p_1, ... | S | the P pair's, from its drains PDA and PDB in the same runs |
| share_n_0, ... | | DAC_N's current step into the folding nodes at each level, over i_lsb_n |
| share_p_0, ... | | DAC_P's, over i_lsb_p |
| cm_first, cm_step | V | 0.1 and 0.05 |
| i_lsb_n, i_lsb_p | A | the DAC's largest step over the levels, from its differential current into NDA, NDB, PDA and PDB at codes 0 and 63 (both DACs at once, the other DAC's current read on its own ammeters), in a DC sweep of the follower's input |
| i_zero_n, i_zero_p | A | the DAC's current at code 32, at the level where its share is 1 |
| i_test_n, i_test_p | A | the change of that current when TEST rises |
| zt_ohm | Ohm | the summing and output stages' transimpedance at 10 Hz, from a unit of differential current split over the folding nodes NDA, NDB, PDA, PDB to OUT with INN at AC ground |
| ceff_f | F | the capacitance that gives that transimpedance's magnitude at 100 kHz with one pole |
| p2_hz | Hz | the second pole that gives the transimpedance's phase at gm / (2 pi ceff_f) |
| slew_rise, slew_fall | V/s | the 10% to 90% slew of a 0.2 V to 1.6 V follower step and back, whole buffer |
| swing_top_v, swing_bottom_v | V | the follower's output with the input at VDD and at 0, whole buffer, full load |
| cmp_band_v | V | 5e-3 |
| step_ns | ns | integration step, 2 |

Every current is signed as the pairs' current that raises OUT. The deck's core is the body of cells/rrbuf.spice
without its test mux, with an ammeter between each folding node and the input stage and each DAC
(scripts/model_trim.tcl, tested by `make model-trim-test`). None of these is the loop's unity-gain bandwidth: the
bench finds that on the model's own response.

## The model bench

You run it at one corner with

    signoff sim signoff/rrbuf.toml model --corner typical --samples 0

It simulates the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the drawn blocks from their extracted
layouts), one ngspice run at a time, writes model.params in its run folder, runs the transistor loop at
mid-supply exactly as the loop bench does (benches/cmsweep.sp at VDD/2), and runs the whole buffer as a follower
with each DAC at codes 0 and 63 against both at 32 at INP = 0.1 V, VDD/2 and VDD - 0.1 V. Then it compiles the
model with benches/model_tb.sv and runs it in Icarus. The testbench measures the model's DC gain with its loop
open at FB, 1 uV either side of the follower's DC point, its trim step of both DACs from codes 0 and 63 and its
test-mode step at mid-supply, the same trim corrections as the transistors', its swing, a 0.2 V to 1.6 V step and
back, and finally breaks the loop at FB at the follower's DC point and applies 1 mV tones from 1 MHz to 50 MHz, 20
a decade, each a whole number of model steps a period. The UGB is where -OUT/FB, read over whole periods, first
falls through 1. The bench exits non-zero when any simulation fails, a value cannot be read or the model did not
read every parameter.

| figure | meaning |
|---|---|
| ugb_err_pct | the model's UGB against the transistors', in percent of theirs (row model_ugb, at most 10) |
| trim_err_pct | the largest difference between the model's and the transistors' trim correction, over DAC_N and DAC_P at codes 0 and 63 and INP = 0.1 V, VDD/2 and VDD - 0.1 V, in percent of the transistors' largest correction by the same DAC and code |
| corr_D_C_K_mv, model_corr_D_C_K_mv | each correction (DAC D at code C, input K of the three), transistors and model |
| gm_n_mid_us, gm_p_mid_us | each pair's gm at mid-supply |
| i_lsb_n_na, i_lsb_p_na | each DAC's step at full share |

A correction is scaled by the largest of its DAC and code because a DAC has almost no correction at the end of
the range where its pair is off, and a percentage of that would measure nothing.

Figures of `signoff sim signoff/rrbuf.toml model --corner typical,slow_cold,fast_hot --samples 0 -j 2` at commit
b8075c6 (the two-DAC top of the dacs branch at a00c1b4, merged at 931340a), the drawn blocks extracted and the
bias, DACs and test switches as schematics. Figures named model_ are measured on the model; the others are from the
transistors.

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| UGB error, % (`ugb_err_pct`, row model_ugb, at most 10) | 1.924 | 1.602 | 3.061 |
| trim correction error, % (`trim_err_pct`) | 4.435 | 3.989 | 5.21 |
| model UGB, MHz (`model_ugb_mhz`) | 10.762 | 8.0796 | 14.372 |
| transistor UGB, MHz (`ugb_mhz`) | 10.974 | 8.2111 | 14.825 |
| model DC gain, dB (`model_dc_gain_db`) | 88.017 | 91.906 | 82.363 |
| transistor DC gain, dB (`dc_gain_db`) | 87.925 | 91.859 | 82.257 |
| model trim step of both DACs at VDD/2, mV (`model_lsb_mv`) | 0.72525 | 0.68077 | 0.75542 |
| model test-mode step, mV (`model_test_step_mv`) | -0.36261 | -0.34038 | -0.3777 |
| N pair gm at mid-supply, uS (`gm_n_mid_us`) | 0.4864 | 25.16 | 0.04792 |
| P pair gm at mid-supply, uS (`gm_p_mid_us`) | 305.95 | 232.88 | 362.13 |
| DAC_N step at full share, nA (`i_lsb_n_na`) | 222.7 | 180.82 | 273.84 |
| DAC_P step at full share, nA (`i_lsb_p_na`) | 222.29 | 176.73 | 273.62 |
| DAC_N at code 0, INP = VDD - 0.1 V, transistors, mV (`corr_n_0_2_mv`) | -21.705 | -21.264 | -22.897 |
| the same, model, mV (`model_corr_n_0_2_mv`) | -21.305 | -20.76 | -22.571 |
| DAC_P at code 0, INP = 0.1 V, transistors, mV (`corr_p_0_0_mv`) | -24.302 | -23.465 | -24.963 |
| the same, model, mV (`model_corr_p_0_0_mv`) | -23.225 | -22.535 | -23.657 |
| DAC_P at code 63, INP = VDD/2, transistors, mV (`corr_p_63_1_mv`) | 23.295 | 19.566 | 24.295 |
| the same, model, mV (`model_corr_p_63_1_mv`) | 22.458 | 19.105 | 23.416 |
| zt_ohm, MOhm (`zt_mohm`) | 82.169 | 152.69 | 36.26 |
| ceff_f, pF (`ceff_pf`) | 4.534 | 5.0841 | 4.0149 |
| p2_hz, MHz (`p2_mhz`) | 302.58 | 270.76 | 322.81 |
| bench time, s (`run_s`) | 130.4 | 163.4 | 121.3 |

The worst trim correction error sits on DAC_P at codes 0 and 63, where the model's correction is 4% to 5% short
of the transistors'. The model's gm is read with both DACs at code 32, and on the transistors the pairs' gm moves
with the code (doc/notes/model-gm-at-code-0.md), so a correction at the end codes differs from a straight line
through code 32 by that much. DAC_N at VDD - 0.1 V is within 2%. The model's UGB sits 1.6% to 3.1% below the
transistors', as before the pair trim.

## Records from the model

The records below were made with the model of one trim DAC at commit 8132a83, before the pair trim, and their
figures belong to that model. Rerun them with the targets below for the present one.

These targets run outside CI on 2 cores (`MODEL_JOBS`). Every figure in this section is from the model, with
parameters from the block runs of `make model-corners` at commit 8132a83.

### Trim yield

    make model-yield

runs rtl/rrbuf_trim.sv (PRE_CLK 5, WAIT 30, 1 MHz clock) against the model at the typical corner for 10,000
offsets drawn uniformly over 40 LSB either way with seed 1, which covers the span of -31.5 to +32.5 LSB and
beyond. Each search starts with the fuse word unblown. After done, the fuse word is applied with TEST low and the
trimmed offset is read as OUT - INP of the follower. The searches run at a 10 ns step, and the first 200 are rerun
at the bench's 2 ns step, where every code must agree. The script (scripts/model_yield.tcl) exits non-zero on any
failure below and writes build/model/yield/yield.txt.

| figure | value |
|---|---|
| searches | 10,000, offsets uniform over 40 LSB either way (lsb 0.6989 mV) |
| searches without done | 0 |
| inside the span (rounded code 1 to 62) | 7753 |
| code other than 32 - round(offset / lsb) | 0 |
| residual after trim, inside the span | mean -0.0003 LSB, sigma 0.2901 LSB, worst 0.5000 LSB |
| residual beyond 0.501 LSB | 0 |
| beyond the span | 2247, every one with range_err |
| code 0, code 63 | 1074, 1173 |
| range_err other than at code 0 or 63 | 0 |
| codes that differ at a 2 ns step (first 200 offsets) | 0 |
| time | 376 s for the 10,000 searches on 2 cores, then 200 searches at 2 ns |

Residual after trim inside the span, 0.1 LSB bins:

| bin (LSB) | -0.5 .. -0.4 | -0.4 .. -0.3 | -0.3 .. -0.2 | -0.2 .. -0.1 | -0.1 .. 0 | 0 .. 0.1 | 0.1 .. 0.2 | 0.2 .. 0.3 | 0.3 .. 0.4 | 0.4 .. 0.5 |
|---|---|---|---|---|---|---|---|---|---|---|
| searches | 792 | 791 | 770 | 755 | 757 | 755 | 772 | 785 | 812 | 764 |

No residual lies beyond half a step. A flat histogram with a sigma of 0.290 LSB (1/sqrt(12) is 0.289) is what
rounding gives, since the model's trim step is uniform and its comparator has no decision band. The
transistors' own spread is in doc/mismatch.md.

### Follower linearity

    make model-linearity

steps the follower's input from 0 to VDD in 5 mV steps, code 32 and no offset, at each corner's parameters
(scripts/model_linearity.tcl, build/model/linearity/linearity.txt).

| corner | VDD (V) | worst error, 0.1 V to VDD - 0.1 V (uV) | at INP (V) | OUT at INP = 0 (V) | OUT at INP = VDD (V) | INP range within 1 mV (V) |
|---|---|---|---|---|---|---|
| typical | 1.80 | 32.0 | 0.100 | 0.000885 | 1.7633 | 0 to 1.760 |
| slow_cold | 1.70 | 19.8 | 0.100 | 0.000625 | 1.6630 | 0 to 1.660 |
| fast_hot | 1.90 | 62.5 | 0.100 | 0.003016 | 1.8620 | 0.005 to 1.860 |

The model has no offset that moves with the common mode, so its error inside the input range is the finite loop
gain alone. The transistors' follower error (the follow bench, up to 0.51 mV) is mostly such an offset, which
only the transistor benches show.

### Trim step against temperature

    make model-lsb-temp

runs the model bench at the typical process and supply at seven temperatures (`--at temp=...`), so the DAC and
the input stage are simulated at each temperature and feed the model, and tabulates the model's trim step
(scripts/model_lsb_temp.tcl, build/model/lsb_temp.txt).

| temperature (C) | model trim step (mV) | step from the block runs (mV) | gm at mid-supply (uS) | UGB error (%) |
|---|---|---|---|---|
| -40 | 0.62240 | 0.62242 | 279.19 | 1.106 |
| -15 | 0.64927 | 0.64929 | 290.85 | 1.471 |
| 10 | 0.67789 | 0.67791 | 300.87 | 1.788 |
| 27 | 0.69884 | 0.69886 | 306.44 | 1.960 |
| 50 | 0.72909 | 0.72912 | 312.40 | 2.135 |
| 75 | 0.76416 | 0.76420 | 317.00 | 2.257 |
| 105 | 0.80869 | 0.80874 | 320.36 | 2.305 |

A straight line through the model's steps rises 1.285 uV/C, 1817 ppm/C of their mean (0.707 mV). The step grows
with temperature because the DAC's unit current grows faster than the pairs' gm. At -40 C, 31 steps reach
+19.3 mV at typical process, below the 20 mV that the span rows hold at 27 C, where production trims. The UGB
error stays within 2.4% at every temperature.

## A circuit fault seen by the model

The planted fault tests/faults/trim_bias_half_width.patch gives the trim units' bias source half its width. The
sign-off's row trim_span_low fails with it, and the model bench shows where: the model's trim step falls by a third
while its loop is unchanged. Both runs below are `signoff sim signoff/rrbuf.toml model --corner typical` at commit
034f253, the second on a copy of the project with the patch applied.

| figure | without the fault | with the fault |
|---|---|---|
| model trim step, mV (`model_lsb_mv`) | 0.69884 | 0.45869 |
| model test-mode step, mV (`model_test_step_mv`) | -0.34942 | -0.22935 |
| model UGB, MHz (`model_ugb_mhz`) | 10.763 | 10.764 |
| model DC gain, dB (`model_dc_gain_db`) | 88.159 | 87.731 |
| UGB error, % (`ugb_err_pct`) | 1.9604 | 1.9434 |

Note that the row model_ugb can't catch a fault in a block, because the model takes its parameters from the same
faulty block and both UGBs move together. It catches a model that no longer describes the circuit.

## What the model leaves out

The comparator's band is a parameter, not yet measured on the comparator itself, and it has no delay of its own
beyond the time that OUT takes to cross the band. The pairs' offsets are inputs and do not move with temperature,
and the model has no noise, no DAC nonlinearity (each DAC's step is uniform) and no supply dependence beyond the
swing and the VDD/2 references. The transimpedance is measured with the input stage's signal split evenly over the
two pairs, as at mid-supply, so the model's UGB near the rails follows the gm tables only.
