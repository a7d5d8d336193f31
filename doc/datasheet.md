# rrbuf datasheet

rrbuf is a trimmed rail-to-rail unity-gain buffer on SKY130 (sky130A, 1.8 V devices) for the reference and DAC
outputs of a power-management chip. It drives 5 pF in parallel with 10 kOhm to ground from any input between
0.1 V and VDD - 0.1 V, at VDD 1.7 V to 1.9 V and -40 C to 105 C. Two 6-bit trims, one for each input pair, are
found on the tester by the buffer's own test mode and its SAR trim engine. After the pair trim the offset is held
within 0.5 mV at 0.2 V and at VDD - 0.2 V, and the follower error within 1 mV over the whole input range. A
single-point trim holds it within 0.5 mV at the one common mode it is made at.

Complementary LVT input pairs (nfet_01v8_lvt and pfet_01v8_lvt) cover the rail-to-rail input range, and current
switches hand the tail current from one pair to the other so that the input stage's gm, and with it the
bandwidth, stays within about 12% of its mid-supply value over the whole range. A folded-cascode summing stage
drives a class-AB output with two MIM Miller capacitors. Two current DACs into the folding nodes, DAC_N and DAC_P,
trim the offset by about 0.8 mV a step, each scaled by its own pair's share of the tail current. In test mode
(TEST high) transmission gates open the follower loop and turn the buffer into a comparator, auto-zeroed at the
preset level, and the trim engine (rtl/rrbuf_trim.sv) searches a code in 93 clock periods.

## Runs

Every figure in this datasheet names the run that made it, and says whether it comes from the extracted layout,
the schematic or the model.

| run | what | netlist |
|---|---|---|
| S | `make signoff` at commit 5b855b3: `signoff run signoff/rrbuf.toml`, 30 fixed-seed mismatch samples where a row asks for them; the design with one trim DAC | input, summing and output stages from their extracted layouts (capacitance only), bias, trim DAC and test switches from their schematics; the model and logic rows as the table says |
| T | `make signoff` at commit 2bf75a0: the same with two DACs, the pair trim and the auto-zeroed comparator; the README's results table comes from this run | as S |
| P | `make plots` at commit 9869c25 (the benches of 5b855b3): the loop, step, follow, op, noise and trimcode benches at the three corners, nominal die | as S |
| M | `make mismatch` at commit ab9e60d (doc/mismatch.md): 200 trim searches at typical, 30 samples at each corner | as S |
| R | `make model-yield model-linearity model-lsb-temp` at commit 8132a83 (doc/model.md) | the model, parameters from block runs at each corner |
| PU | the start-up deck (benches/startup.sp) at commit f20100e with both codes at 63 and its transient run to 400 us, `signoff sim` at typical and slow_cold, nominal die; the time from VDD at 90% until OUT - INP stays within 0.1% of its value at 400 us | as S |

In the tables below, "extracted" means the whole buffer with its drawn stages extracted, as in S. A bench always
holds the bias, the trim DAC and the test switches as schematics, because they are not drawn.

## Pins

| pin | type | direction | range | description |
|---|---|---|---|---|
| VDD | power | | 1.7 V to 1.9 V | supply |
| VSS | ground | | 0 V | ground and substrate |
| INP | signal | input | 0.1 V to VDD - 0.1 V | non-inverting input |
| FB | signal | input | VSS to VDD | feedback input; tie it to OUT at the load for a follower |
| OUT | signal | output | VSS to VDD | output, up to 5 pF in parallel with 10 kOhm to VSS |
| TEST | digital | input | VSS to VDD | 0 for normal use, 1 for the trim search; a weak pull-down holds a floating pin low |
| PRE | digital | input | VSS to VDD | from the trim engine; while TEST is 1 it closes the follower loop before each decision |
| DN5..DN0 | digital | input | VSS to VDD | DAC_N's trim code, DN5 the MSB, 32 mid-scale; a higher code raises OUT - INP where the N pair works |
| DP5..DP0 | digital | input | VSS to VDD | DAC_P's trim code, likewise where the P pair works |
| CMP | digital | output | VSS to VDD | comparator output: 1 when OUT has risen from its preset level; 0 in normal use and during the preset |

The trim engine rrbuf_trim is synthesised with the chip's logic, with WAIT = 8 (its RTL default is 30). Its pins
are clk, rst_n, test, tsel[1:0], cmp, trim_in[11:0] (inputs) and code[11:0], pre, fuse[11:0], done, range_err
(outputs); bits 11 to 6 are DAC_N's and 5 to 0 DAC_P's. In normal mode each half of code is the same half of
trim_in XOR 32, so an unblown fuse word (all zero) gives mid-scale on both DACs. doc/trim_engine.md describes it.

## Conditions

Unless a row says otherwise, the load is 5 pF in parallel with 10 kOhm to VSS, FB is tied to OUT at the load,
the input is driven through 1 kOhm and 0.2 pF, the common mode is VDD/2 and the trim code is 32. The three
corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.7 V, -40 C, high resistors and capacitors) and
fast_hot (ff, 1.9 V, 105 C, low resistors and capacitors). Min and max are over these three corners, and typ is
the typical corner, unless the row names mismatch samples.

## Electrical characteristics

### Buffer

| parameter | conditions | min | typ | max | unit | limit | netlist, run |
|---|---|---|---|---|---|---|---|
| supply current | unloaded (no 10 kOhm), from a transient | 201.2 | 317.7 | 479.0 | uA | at most 550 at typical | extracted; typ S, min and max P |
| DC loop gain | follower loop broken at FB | 82.4 | 87.9 | 91.8 | dB | at least 74 | extracted, S |
| unity-gain bandwidth | loop gain at mid-supply | 8.21 | 10.98 | 14.83 | MHz | at least 6 | extracted, S |
| unity-gain bandwidth over the input range | common mode 0.1 V to VDD - 0.1 V | 7.52 | 10.42 to 12.15 | 15.95 | MHz | | extracted, P |
| largest deviation of the UGB from mid-supply | common mode 0.1 V to VDD - 0.1 V | 8.4 | 10.7 | 11.9 | % | at most 25 | extracted, S |
| phase margin, lowest over the input range | follower | 75.9 | 78.2 | 78.2 | deg | at least 55 | extracted, S |
| phase margin at mid-supply | follower | 87.4 | 88.7 | 88.7 | deg | | extracted, P |
| settling to 0.1%, rising | 0.2 V to 1.6 V step | 0.228 | 0.269 | 0.412 | us | at most 1 | extracted, S |
| settling to 0.1%, falling | 1.6 V to 0.2 V step | 0.150 | 0.229 | 0.358 | us | | extracted, P |
| slew rate, rising | 10% to 90% of the step | 3.80 | 5.81 | 8.95 | V/us | | extracted, P |
| slew rate, falling | 90% to 10% of the step | 4.37 | 7.06 | 11.55 | V/us | | extracted, P |
| follower error | DC input 0.1 V to VDD - 0.1 V, code 32, nominal die | 0.39 | 0.43 | 0.51 | mV | at most 5 | extracted, S |
| start-up | VDD ramps from 0 in 10 us; from VDD at 90% until OUT is within 1% of INP | 0 | 0 | 0 | us | at most 10 | extracted, S |
| input noise density | .noise of the follower at 1 kHz, 10 kHz, 1 MHz | | 398, 153, 36 | | nV/sqrt(Hz) | | extracted, P (typical) |
| input noise, integrated | .noise, 10 Hz to 1 MHz | 54.9 | 57.4 | 58.5 | uV rms | | extracted, P |

After power-up the trim takes effect as the gate lines settle, so a trimmed part reaches its trimmed offset within
142 us after VDD reaches 90% at typical, and 161 us at slow_cold (both codes at 63, the largest trim step, within
0.1%; extracted, PU). The start-up row is at code 32.

The phase margin is lowest where the input nears the top rail (1.6 V to 1.8 V), and the UGB is lowest there too.
The noise figures are small-signal .noise results of the follower at its operating point.

### Trim

The pair trim searches DAC_P at INP = 0.2 V and DAC_N at VDD - 0.2 V (tsel 01, then 10); the single-point trim
searches one code for both DACs at one common mode (tsel 00), here mid-supply. Every trim figure is at 27 C and
1.8 V unless its row says otherwise.

| parameter | conditions | min | typ | max | unit | limit | netlist, run |
|---|---|---|---|---|---|---|---|
| offset before trim | both codes 32, mid-supply, 30 mismatch samples at typical | 0.023 | | 5.02 | mV | printed | extracted, T |
| offset after the pair trim, INP = 0.2 V | pair searches, then the found codes on static pins, 30 samples | 0.005 | | 0.329 | mV | at most 0.5 | extracted, T |
| offset after the pair trim, INP = VDD - 0.2 V | as above | 0.019 | | 0.354 | mV | at most 0.5 | extracted, T |
| follower error after the pair trim | DC input 0.1 V to VDD - 0.1 V, 30 samples | 0.126 | | 0.697 | mV | at most 1 | extracted, T |
| offset after the single-point trim | mode 00 at mid-supply, 30 samples | 0.023 | | 0.353 | mV | at most 0.5 | extracted, T |
| follower error after the single-point trim | DC input 0.1 V to VDD - 0.1 V, the mode-00 code, 30 samples | 0.29 | | 5.98 | mV | | extracted, T |
| offset drift after the single-point trim | 27 C to -40 C and 105 C, the code held, 30 samples | 0.17 | | 3.79 | uV/C | at most 5 (stretch) | extracted, T |
| trim shift at code 0, both DACs | mid-supply, process of each corner | -26.19 | -25.41 | -24.72 | mV | at most -20 | extracted, T |
| trim shift at code 63, both DACs | as above | 23.92 | 24.63 | 25.39 | mV | at least 20 | extracted, T |
| DAC_P's shift at codes 0 and 63 | INP = 0.2 V, process of each corner | -26.36 / 24.14 | -25.59 / 24.79 | -24.92 / 25.53 | mV | -20 / +20 | extracted, T |
| DAC_N's shift at codes 0 and 63 | INP = VDD - 0.2 V, process of each corner | -23.30 / 22.36 | -23.19 / 22.42 | -23.13 / 22.53 | mV | -20 / +20 | extracted, T |
| spans on the slow process | 30 samples: DAC_P at 0.2 V, DAC_N at VDD - 0.2 V, both at mid-supply | | | -23.63 / 22.89 worst | mV | -20 / +20 | extracted, T |
| trim step | mid-supply / DAC_P at 0.2 V / DAC_N at VDD - 0.2 V, typical | | 0.794 / 0.800 / 0.724 | | mV | | extracted, T |
| step drift, -40 C to 105 C | DAC_P at 0.2 V, mid-supply, DAC_N at VDD - 0.2 V; slow and fast process | | | 197 / 198 / 589 | ppm/C | 250 | extracted, T |
| DNL at the 31/32 carry | sigma over 30 samples at typical | | 0.030 | | LSB | at most 0.033 | extracted, T |
| gate area of both DACs and their reference | from the netlists | | 3467 | | um2 | at most 3500 | schematic, T |
| trim search | TEST rising to done rising, 1 MHz clock, WAIT = 8 | | 92.5 | | us | | extracted with the Verilated engine, T |
| slowest comparator decision | three searches of 30 samples; at 0.05 LSB of overdrive or more / any | | | 2.50 / 4.82 | us | half of WAIT = 4 | extracted, T |
| model against the transistors' trim | DAC_N and DAC_P at codes 0 and 63, INP = 0.1 V, VDD/2, VDD - 0.1 V | 1.58 | 2.04 | 2.64 | % | at most 5 | model against extracted, T |

The trim step at the top end (DAC_N) still rises with temperature, because the N pair runs nearer moderate
inversion than the P pair and one reference serves both DACs (doc/notes/trim-step-top-end.md). After a
single-point trim the pair that the search did not see keeps its own offset, so the follower error away from the
trim's common mode reaches a few millivolts; use the pair trim when the input sweeps the range.

### Model and logic

| parameter | conditions | min | typ | max | unit | limit | netlist, run |
|---|---|---|---|---|---|---|---|
| model UGB against the transistors | model's open loop in Icarus against the loop bench, parameters from block runs at the same corner | 1.57 | 1.96 | 3.12 | % | at most 10 | model against extracted, S |
| logic bench failures | the engine against the model in comparator mode, 20 searches, 247 checks | | 0 | | | 0 | RTL in Icarus, S |
| unknown outputs after reset | 7 reset sequences | | 0 | | | 0 | RTL in Icarus, S |
| routing violations | stock OpenROAD flow, sky130hd | | 0 | | | 0 | routed, S |
| setup slack | 100 ns clock, 5% derate; ss_n40C_1v60, ff_n40C_1v95 | 57.30 | | 59.18 | ns | at least 0 | routed, S |
| hold slack | as above; slow, fast | 0.209 | | 0.695 | ns | at least 0 | routed, S |

## Curves

The curves are drawn by scripts/plots.tcl (`make plots`) from run P, and from run S for the mismatch samples.

Loop gain and phase at mid-supply, the loop broken at FB:

![Loop gain and phase](curve_loop.png)

Unity-gain bandwidth and phase margin against the input common mode:

![UGB and phase margin against common mode](curve_ugb_cm.png)

The 0.2 V to 1.6 V follower step and back:

![Follower step](curve_step.png)

Follower error (OUT - INP) against the input, code 32:

![Follower error](curve_follow.png)

Offset against the trim code, input at VDD/2, at each corner's own temperature and supply:

![Offset against trim code](curve_trimcode.png)

Offset magnitude before and after trim on the 30 mismatch samples of run S:

![Offset before and after trim](curve_trim_samples.png)

Input-referred noise density. This is an ngspice .noise analysis of the follower at typical, a small-signal
estimate; ngspice's devices make no noise in a transient, so the clocked test mode has no noise figure here.

![Noise spectrum](curve_noise.png)

## Layout

The input, summing and output stages are drawn in Magic from the kit's device generators (layout/, doc/layout.md),
with common-centroid input pairs. The trim engine is placed and routed by the kit's stock OpenROAD flow
(doc/flow.md).

| block | picture |
|---|---|
| rrbuf_input | ![rrbuf_input](rrbuf_input.png) |
| rrbuf_sum | ![rrbuf_sum](rrbuf_sum.png) |
| rrbuf_output | ![rrbuf_output](rrbuf_output.png) |
| rrbuf_trim | ![rrbuf_trim](rrbuf_trim.png) |

## Trim

You trim each part once, on the tester, at 1.8 V and 27 C. For a buffer whose input sweeps the range (a DAC
output) use the pair trim: search DAC_P with tsel = 01 at INP = 0.2 V, then DAC_N with tsel = 10 at VDD - 0.2 V,
with the P half of the first fuse word fed back on trim_in. For a reference buffer that sits at one voltage use the
single-point trim with tsel = 00 at that voltage. In both cases verify OUT - INP with the found word on trim_in and
TEST low before you blow any fuse. doc/trim_procedure.md gives the sequence pin by pin and the tester accuracy.

| trim figure | value | netlist, run |
|---|---|---|
| search time at 1 MHz | 93 clock periods, 92.5 us a search | extracted with the Verilated engine, T |
| offset after the pair trim, 30 samples | at most 0.329 mV at 0.2 V, 0.354 mV at VDD - 0.2 V | extracted, T |
| offset after the single-point trim, 30 samples | at most 0.353 mV at mid-supply | extracted, T |
| offset after the single-point trim, 200 samples, one-DAC design | at most 0.381 mV, sigma 205 uV | extracted, M |

The tester clock may be 100 kHz to 1 MHz. The engine waits WAIT = 8 clock periods for each comparator decision,
8 us at 1 MHz, twice the slowest decision at 0.05 LSB of overdrive measured on the comparator and the whole buffer.
The flow closes the engine's timing at a 100 ns clock with a 5% derate, ten times faster than the fastest tester
clock.

## Not met

One stretch row of the specification is missed. It gates nothing and is printed by every sign-off run. One row
of the project's own is open in signoff/pending.

| row | target | best figure | reason |
|---|---|---|---|
| DC loop gain at typical | 90 dB | 88.0 dB (extracted, T) | The design aimed at 85 dB at typical. Its gain changes served the 74 dB row at fast_hot (doc/notes/cascode-length.md), and no change aimed at 90 dB at typical is recorded. |
| trim step drift at the top end | 250 ppm/C | 589 ppm/C at the fast process (schematic DACs, T) | One reference serves both DACs, and the N pair's gm moves about 700 ppm/C less with temperature than the P pair's (doc/notes/trim-step-top-end.md). |
