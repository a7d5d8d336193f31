# rrbuf — trimmed rail-to-rail buffer on SKY130

rrbuf is a unity-gain buffer amplifier for the reference and DAC outputs of a power-management chip, on the
SKY130 process (sky130A, 1.8 V devices). It drives 5 pF in parallel with 10 kOhm to ground from inputs anywhere
between 0.1 V and VDD - 0.1 V, at VDD 1.7 to 1.9 V and -40 to 105 C, and is held to 0.5 mV of offset after a
trim that the production tester runs through the buffer's own test mode.

It has complementary LVT input pairs (nfet_01v8_lvt and pfet_01v8_lvt) whose current switch hands the tail
current from one pair to the other so that the input stage's gm, and with it the unity-gain bandwidth, stays
nearly constant over the rail-to-rail common-mode range; a folded-cascode summing stage with a floating class-AB
control; a class-AB output with two MIM Miller capacitors; two 6-bit current trim DACs into the folding nodes, one
for each input pair, whose currents follow their own pair's share of the tail current; test-mode transmission
gates and an auto-zeroed comparator that turn the buffer into a comparator; and a SystemVerilog
successive-approximation trim engine with three modes, simulated against the transistors through ngspice's d_cosim
with Verilator.

## Block diagram

```
 rrbuf_bias ── VBN VBP VCN VCP VSW VAN VAP VBT ──► every block below

 INP ──┬──────────────►┌─────────────┐ NDA NDB ┌───────────┐  GP GN  ┌──────────────┐
       │      ┌───────►│ rrbuf_input ├────────►│ rrbuf_sum ├────────►│ rrbuf_output ├──┬──► OUT ─┬─ 5 pF ∥ 10 kΩ
       │      │ INN    │ N + P LVT   ├────────►│ folded    │◄────────┤ class AB,    │  │         │
       │      │        │ + switch    │ PDA PDB │ cascode   │ CCP CCN │ MIM Miller   │  │         │
       │      │        └─────────────┘         └─────▲─────┘         └──────────────┘  │         │
       │ ┌────┴──────────┐                           │ NDA NDB                         │         │
       └►│ rrbuf_testmux │◄── FB ◄───────────────────┼─────────────────────────────────┼─────────┘
 TEST ──►│ TG_fb, TG_cmp │◄── OUT ◄──────────────────┼─────────────────────────────────┘ (FB tied to OUT
 PRE  ──►│ auto-zeroed   ├──► CMP     ┌──────────────┴───────────┐                         at the load)
         │ comparator    │            │ rrbuf_trimdac × 2        │◄── DN5..DN0 (DAC_N), DP5..DP0 (DAC_P),
         └───────────────┘            │ steered by INP and VSW   │    TEST, INP, VSW
                                      └──────────────────────────┘
 rrbuf_trim (rtl/rrbuf_trim.sv): test, tsel[1:0], cmp, trim_in[11:0] → code[11:0] (DN, DP), pre, fuse[11:0], done,
                                 range_err
```

Pins of the analog top `rrbuf` (cells/rrbuf.spice): VDD VSS INP FB OUT TEST PRE DN5 DN4 DN3 DN2 DN1 DN0 DP5 DP4 DP3
DP2 DP1 DP0 CMP. In normal use TEST is low (a floating TEST pin is held low), FB is tied to OUT at the load and
DN5..DN0 and DP5..DP0 carry the fused codes (32 is mid-scale on each). DAC_P corrects the P pair, which carries the
input stage's current alone from the bottom rail to the hand-over, and DAC_N the N pair above it; each DAC's current
is steered by a replica of the stage's current switch, so each correction follows its own pair over the input range.
In test mode (TEST high) the engine searches: before each decision PRE closes the follower loop so that OUT starts
at INP and the comparator auto-zeroes at that level, then the loop opens, INN is tied to INP, and CMP tells whether
OUT has risen. With TEST high each DAC adds half an LSB the other way, so the search rounds instead of truncating.
The engine's tsel selects the search: 00 one code for both DACs (a single-point trim at the tester's common mode),
01 DAC_P (run at INP = 0.2 V) and 10 DAC_N (run at VDD - 0.2 V). The fuse word is the code with bit 5 of each half
inverted, so an unblown word reads 32 on each DAC (doc/trim_procedure.md).

## What is built

The six analog blocks as hand-written SPICE subcircuits (cells/; the trim DAC cell is placed twice, as DAC_N and
DAC_P), the trim engine in SystemVerilog (rtl/), the benches (benches/), the input, summing and output stages drawn
in Magic from the kit's device generators (layout/) and simulated from their extractions in the sign-off, the
real-number model (model/) with its command bench and its records (doc/model.md), the engine's logic bench around
the model and its Icarus reset test (tests/logic/), the trim engine routed by the kit's stock OpenROAD flow (flow/,
doc/flow.md), two planted faults in circuits, one in a layout and one in the logic, the datasheet
(doc/datasheet.md) and the production trim procedure (doc/trim_procedure.md). The bias, the two trim DACs and the
test switches with the comparator stay schematics. Besides the specification's rows, signoff/rrbuf.toml holds rows
of the project's own for the pair trim, the comparator's decisions, the model's trim, the flat trim step, the DACs'
spans, DNL and gate area. signoff/pending lists what is open; `make test` prints it at its end.

## Results

<!-- results:begin -->
Generated by scripts/results_table.tcl from the specification table of `signoff run signoff/rrbuf.toml`
(signoff 1.6c), run on 2026-12-25 at commit 2bf75a0; its verdict was **SIGNOFF OPEN**.
In that run rrbuf_input, rrbuf_output, rrbuf_sum came from their extracted layouts
(capacitance only) and rrbuf_bias, rrbuf_testmux, rrbuf_trimdac from their schematics, as the Netlist column says.
signoff's Status reads "on the schematic" whenever a bench holds a block that is not drawn. The
model's rows are the figures taken from the model; the logic and flow rows judge the trim engine. The last
column says whether a row is the specification's (locked) or the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist | Row of |
|---|---|---|---|---|---|---|---|---|---|
| DC loop gain as a follower, full load, every corner, extracted | at least 74 | 82.328 | dB | fast_hot | 82.328 | 91.963 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| Unity-gain bandwidth of the follower's loop, full load, every corner, extracted | at least 6 | 8.2163 | MHz | slow_cold | 8.2163 | 14.838 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| Phase margin as a follower, full load, every corner, extracted | at least 55 | 75.851 | deg | fast_hot | 75.851 | 78.041 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| Stretch: DC loop gain of 90 dB at typical | at least 90 | 87.996 | dB | typical | 87.996 | 87.996 | missed on the schematic (stretch) | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| Largest deviation of unity-gain bandwidth from its mid-supply value, input common mode 0.1 V to VDD - 0.1 V, every corner | at most 25 | 11.918 | % | fast_hot | 8.3959 | 11.918 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| Offset magnitude after the trim engine's search, mid-supply common mode, every mismatch sample at typical, 27 C | at most 0.5 | 0.35273 | mV | typical sample 29 | 0.023408 | 0.35273 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| Offset magnitude before trim (trim code at mid-scale), printed for each mismatch sample | no limit | 1.4227 | mV | typical sample 1 | 0.023408 | 5.0189 | measured on the schematic (stretch) | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| Stretch: offset drift after trim at 27 C, over -40 C to 105 C | at most 5 | 3.7943 | uV/C | typical sample 23 | 0.17395 | 3.7943 | met on the schematic (stretch) | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| Lowest offset shift that the 6-bit trim reaches against mid-scale code 32, at each corner's process, at 27 C and 1.8 V where production trims | at most -20 | -24.721 | mV | slow_cold temp=27 vdd=1.8 | -26.191 | -24.721 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| Highest offset shift that the 6-bit trim reaches against mid-scale code 32, at each corner's process, at 27 C and 1.8 V where production trims | at least 20 | 23.924 | mV | slow_cold temp=27 vdd=1.8 | 23.924 | 25.387 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| DC loop gain as a follower on every mismatch sample at fast_hot, full load, extracted | at least 74 | 81.648 | dB | fast_hot sample 30 | 81.648 | 82.997 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| Unity-gain bandwidth of the follower's loop on every mismatch sample at slow_cold, full load, extracted | at least 6 | 7.4325 | MHz | slow_cold sample 15 | 7.4325 | 8.996 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| Phase margin as a follower on every mismatch sample at fast_hot, full load, extracted | at least 55 | 75.152 | deg | fast_hot sample 12 | 75.152 | 76.275 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| Largest deviation of unity-gain bandwidth from its mid-supply value, input common mode 0.1 V to VDD - 0.1 V, every mismatch sample at slow_cold and fast_hot | at most 25 | 13.882 | % | fast_hot sample 23 | 7.4294 | 13.882 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| Lowest offset shift that the 6-bit trim reaches against code 32, every mismatch sample, slow process at 27 C and 1.8 V | at most -20 | -23.402 | mV | slow_cold temp=27 vdd=1.8 sample 10 | -25.769 | -23.402 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| Highest offset shift that the 6-bit trim reaches against code 32, every mismatch sample, slow process at 27 C and 1.8 V | at least 20 | 22.89 | mV | slow_cold temp=27 vdd=1.8 sample 10 | 22.89 | 25.268 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| A 0.2 V to 1.6 V follower step: time from the input edge until OUT stays within 0.1% of the step of its final value, every corner, extracted | at most 1 | 0.4112 | us | slow_cold | 0.22781 | 0.4112 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| Quiescent supply current, unloaded, typical, taken from a transient | at most 550 | 325.93 | uA | typical | 325.93 | 325.93 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| Whole buffer as a follower: largest \|VOUT - VIN\| for DC inputs 0.1 V to VDD - 0.1 V, mid-scale trim, typical | at most 5 | 0.46133 | mV | typical | 0.46133 | 0.46133 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| Whole buffer as a follower: largest \|VOUT - VIN\| for DC inputs 0.1 V to VDD - 0.1 V, mid-scale trim, every corner | at most 5 | 0.49519 | mV | fast_hot | 0.46133 | 0.49519 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| VDD ramps from 0 in 10 us with VIN at VDD/2: time from VDD reaching 90% until VOUT stays within 1% of VIN (0 if it already is), every corner | at most 10 | 0 | us | typical | 0 | 0 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | specification |
| Unity-gain bandwidth of the real-number model against the transistors, every corner | at most 10 | 3.1358 | % | fast_hot | 1.6635 | 3.1358 | met on the schematic | model in Icarus against the transistors (rrbuf_input, rrbuf_output, rrbuf_sum extracted) | specification |
| Failures of the self-checking trim-engine bench around the real-number model | at most 0 | 0 |  | typical | 0 | 0 | met | RTL in Icarus | specification |
| Outputs that are unknown after reset, in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met | RTL in Icarus | specification |
| Routing violations after the kit's stock OpenROAD flow | at most 0 | 0 |  | typical | 0 | 0 | met | routed by OpenROAD, sky130hd | specification |
| Worst setup slack at the slow corner with a 5% derate | at least 0 | 57.193 | ns | typical | 57.193 | 57.193 | met | routed by OpenROAD, sky130hd | specification |
| Worst hold slack at the slow corner with a 5% derate | at least 0 | 0.6814 | ns | typical | 0.6814 | 0.6814 | met | routed by OpenROAD, sky130hd | specification |
| Worst setup slack at the fast corner with a 5% derate | at least 0 | 59.097 | ns | typical | 59.097 | 59.097 | met | routed by OpenROAD, sky130hd | specification |
| Worst hold slack at the fast corner with a 5% derate | at least 0 | 0.2028 | ns | typical | 0.2028 | 0.2028 | met | routed by OpenROAD, sky130hd | specification |
| Offset magnitude at INP = 0.2 V after the pair-mode searches (DAC_P at 0.2 V, then DAC_N at VDD - 0.2 V), every mismatch sample at typical, 27 C | at most 0.5 | 0.32896 | mV | typical sample 21 | 0.0048997 | 0.32896 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
| Offset magnitude at INP = VDD - 0.2 V after the pair-mode searches, every mismatch sample at typical, 27 C | at most 0.5 | 0.35443 | mV | typical sample 19 | 0.018533 | 0.35443 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
| Whole buffer as a follower after the pair-mode searches: largest \|VOUT - VIN\| for DC inputs 0.1 V to VDD - 0.1 V, every mismatch sample at typical, 27 C | at most 1 | 0.69691 | mV | typical sample 28 | 0.12643 | 0.69691 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
| Slowest comparator decision of the three searches (0.2 V, VDD/2, VDD - 0.2 V) at an overdrive of 0.05 LSB or more, as a share of WAIT, every mismatch sample at typical, 27 C and 1.8 V | at most 0.5 | 0.31252 |  | typical sample 14 | 0.02735 | 0.31252 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
| Slowest comparator decision of the three searches at an overdrive of 0.05 LSB or more, as a share of WAIT, slow and fast process at 27 C and 1.8 V | at most 0.5 | 0.053238 |  | slow_cold temp=27 vdd=1.8 | 0.024728 | 0.053238 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
| Trim correction of the real-number model against the transistors', DAC_N and DAC_P codes away from 32, at INP = 0.1 V, VDD/2 and VDD - 0.1 V, every corner | at most 5 | 2.6384 | % | slow_cold | 1.5817 | 2.6384 | met on the schematic | model in Icarus against the transistors (rrbuf_input, rrbuf_output, rrbuf_sum extracted) | project |
| A 0.2 V to 1.6 V follower step with the trim codes far from 32 (DAC_N 6 and DAC_P 58, then the reverse): time from the input edge until OUT stays within 0.1% of the step of its final value, every corner | at most 1 | 0.5199 | us | slow_cold | 0.25416 | 0.5199 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
| DAC_P's input-referred step at INP = 0.2 V: largest deviation from its 27 C value over -40 C to 105 C | at most 250 | 197.31 | ppm/C | slow_cold temp=27 vdd=1.8 | 73.773 | 197.31 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
| Both DACs' input-referred step at mid-supply: largest deviation from its 27 C value over -40 C to 105 C | at most 250 | 198.23 | ppm/C | fast_hot temp=27 vdd=1.8 | 169.99 | 198.23 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
| DAC_N's input-referred step at INP = VDD - 0.2 V: largest deviation from its 27 C value over -40 C to 105 C | at most 250 | 589.44 | ppm/C | fast_hot temp=27 vdd=1.8 | 520.95 | 589.44 | missed on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
| Lowest offset shift that DAC_P reaches against code 32 at INP = 0.2 V, each corner's process at 27 C and 1.8 V | at most -20 | -24.919 | mV | slow_cold temp=27 vdd=1.8 | -26.357 | -24.919 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
| Highest offset shift that DAC_P reaches against code 32 at INP = 0.2 V, each corner's process at 27 C and 1.8 V | at least 20 | 24.141 | mV | slow_cold temp=27 vdd=1.8 | 24.141 | 25.535 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
| Lowest offset shift that DAC_N reaches against code 32 at INP = VDD - 0.2 V, each corner's process at 27 C and 1.8 V | at most -20 | -23.125 | mV | slow_cold temp=27 vdd=1.8 | -23.299 | -23.125 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
| Highest offset shift that DAC_N reaches against code 32 at INP = VDD - 0.2 V, each corner's process at 27 C and 1.8 V | at least 20 | 22.358 | mV | slow_cold temp=27 vdd=1.8 | 22.358 | 22.528 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
| Lowest offset shift of DAC_P at INP = 0.2 V, every mismatch sample, slow process at 27 C and 1.8 V | at most -20 | -23.628 | mV | slow_cold temp=27 vdd=1.8 sample 10 | -25.955 | -23.628 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
| Highest offset shift of DAC_P at INP = 0.2 V, every mismatch sample, slow process at 27 C and 1.8 V | at least 20 | 23.078 | mV | slow_cold temp=27 vdd=1.8 sample 30 | 23.078 | 25.56 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
| Lowest offset shift of DAC_N at INP = VDD - 0.2 V, every mismatch sample, slow process at 27 C and 1.8 V | at most -20 | -21.88 | mV | slow_cold temp=27 vdd=1.8 sample 10 | -24.482 | -21.88 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
| Highest offset shift of DAC_N at INP = VDD - 0.2 V, every mismatch sample, slow process at 27 C and 1.8 V | at least 20 | 21.164 | mV | slow_cold temp=27 vdd=1.8 sample 20 | 21.164 | 23.715 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
| Sigma of the DNL at the 31/32 carry (both DACs at one code, mid-supply) over the mismatch samples at typical, 27 C and 1.8 V | at most 0.033 | 0.030055 | LSB | typical temp=27 vdd=1.8, sigma of 30 samples | 0.030055 | 0.030055 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
| Gate area of both trim DACs and their unit-current reference, from the schematics | at most 3500 | 3466.9 | um2 | typical temp=27 vdd=1.8 | 3466.9 | 3466.9 | met on the schematic | rrbuf_input, rrbuf_output, rrbuf_sum extracted | project |
<!-- results:end -->

Every figure above comes from one run of `make signoff` (`signoff run signoff/rrbuf.toml`). Rows marked
"pair mode" come from the two searches of the pair trim (DAC_P at INP = 0.2 V, then DAC_N at VDD - 0.2 V); the
specification's offset and span rows come from the single-point search (mode 00, one code for both DACs at
mid-supply). Figures that are not a row (slew, falling-edge settling, the UGB at each end of the input range, the
trim engine's search time, the DAC's DNL at each carry) are in that run's logs, build/signoff/rrbuf/, and the
datasheet (doc/datasheet.md) tabulates them with the run that made each. The stretch row for DC gain (90 dB at
typical) is missed and printed; it gates nothing. The drift stretch row is met since the trim step was made flat
(doc/notes/drift-budget.md).

The drawn blocks have their own configurations (signoff/rrbuf_input.toml, rrbuf_sum.toml, rrbuf_output.toml):
zero DRC errors in KLayout and Magic, an LVS match and one row on the block alone, from its extracted netlist
(doc/layout.md).

## Sign-off

The project's sign-off is `signoff`, a tool that the project needs and does not contain: it must be installed and
on PATH. `signoff run signoff/rrbuf.toml` simulates every bench at the typical, slow_cold and fast_hot corners
(30 fixed-seed mismatch samples for the offset and mismatch rows), holds each figure to the specification's locked
limits (signoff/rrbuf.limits.toml, an unchanged copy of the lock) and plants the faults of tests/faults/. Its last
line is the verdict: **only SIGNOFF PASS is signed off.** SIGNOFF OPEN means that everything that failed stands
in signoff/pending; it is not a sign-off.

## Set-up and commands

Run every command from the repository's root. Three variables tell the build where the kit and the flow are:

    export PDK_ROOT=/opt/pdk          # the folder that holds sky130A (the default)
    export PDK=sky130A                # the kit's variant (the default)
    export FLOW_HOME=/opt/orfs/flow   # the OpenROAD flow scripts, for make flow and make test

`make` stops with one line, before it runs or deletes anything, when $PDK_ROOT holds no $PDK kit or when WAIT
or PRE_CLK is not a positive integer. `.ci/run` installs what is missing from the distribution's packages, then
runs `make` and `make test`.

The project was run with these tools:

| tool | version |
|---|---|
| ngspice (with d_cosim and vlnggen) | 45 |
| Verilator | 5.046 |
| Icarus Verilog | 13.0 |
| Yosys (read_slang built in) | 0.69 |
| tclsh | 8.6.16 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| KLayout | 0.30.8 |
| OpenROAD | 26Q2 |
| OpenSTA (`sta`) | 3.1.0 |
| signoff | 1.6c |

    make              # builds the trim engine's d_cosim library, the layouts and their extraction, then
                      # runs the main benches at typical and prints the buffer's figures
    make test         # what CI runs (.ci/run): lint, synthesis check, the engine's Icarus bench and its
                      # planted slips, the d_cosim decks, the measurement library's tests, the layouts, their
                      # extraction and wiring, then `signoff run` on each configuration in signoff/ and the
                      # pending list
    make signoff      # the layouts, their extraction, and `signoff run` on each configuration
    make readme       # the results table above, from the last `make signoff`
    make plots        # the datasheet's curves (doc/curve_*.png), after `make signoff`; installs gnuplot-nox
    make layout       # the three layouts (build/layout/); `make extracted`, `make wiring`, `make layout-png`
    make crossings    # outside CI: each block's shortest bench at the crossings of benches/crossings.toml,
                      # the hand-over sweep and the trim search on a slow and a fast die (doc/crossings.md)
    make mismatch     # outside CI: 200 trim searches, 200 DAC sweeps, 30 samples at each corner
                      # (doc/mismatch.md); `make mismatch-pair`, the pair-mode searches on 30 samples
                      # at each corner
    make logic        # the logic bench around the model and the reset test, outside signoff
    make flow         # the trim engine through the stock OpenROAD flow into build/flow/ (doc/flow.md);
                      # `make flow-png` draws doc/rrbuf_trim.png from it
    make model-yield  # outside CI, from the model: 10,000 trim searches; `make model-linearity`,
                      # `make model-lsb-temp` (doc/model.md)

While designing, one bench at one corner: `signoff sim signoff/rrbuf.toml BENCH --corner typical`.
`--schematic` simulates the drawn blocks from their schematics instead.

## Files

| path | what |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block (rrbuf_bias, _input, _sum, _output, _trimdac, _testmux) and the top rrbuf.spice; the reason for each size is beside the device |
| rtl/ | rrbuf_trim.sv (the SAR trim engine) and rrbuf_trim_cosim.sv (its one-vector wrapper for d_cosim) |
| model/ | rrbuf_model.sv (the real-number model) and the testbenches of its records (yield_tb.sv, linearity_tb.sv) |
| layout/ | one Magic Tcl script a drawn block (rrbuf_input, rrbuf_sum, rrbuf_output) |
| benches/ | plain ngspice decks (op, follow, cmsweep, loop1, step, startup, trimspan, testmux, poles, noise, and the blocks' own input_gm, sum_zt, out_iq), trim.tcl, logic.tcl, flow.tcl and model.tcl (the trim, logic, flow and model command benches; model_tb.sv is the model's testbench), include/, post/ (Tcl post scripts), cosim_*.sp (d_cosim checks), crossings.toml, mismatch.toml and plots.toml with trimcode.sp (configurations for the runs outside CI) |
| flow/ | flow.tcl (the trim engine through the stock OpenROAD flow), its config.mk and constraint.sdc, sta.tcl (OpenSTA at one corner) |
| scripts/ | meas.tcl (the measurement library), flow_meas.tcl (the flow's figures from its reports), merge_parallel.tcl (joins extracted fingers), wiring.tcl, mismatch_record.tcl, model_yield.tcl, model_linearity.tcl, model_lsb_temp.tcl (the model's records), plots.tcl (the datasheet's curves), results_table.tcl, mag2gds.tcl and layout_png.py (the layout pictures) |
| signoff/ | rrbuf.toml and the three drawn blocks' configurations, rrbuf.limits.toml (the locked limits), pending (open items) |
| tests/ | meas/ (tests of the measurement library and scripts), rtl/ (the engine's Icarus bench and planted slips), logic/ (the logic bench around the model and the reset test), faults/ (planted faults), cases/ (test inputs) |
| doc/ | design.md (the circuit), layout.md, measurements.md (benches and figures), trim_engine.md, flow.md (the trim engine through the OpenROAD flow), crossings.md, mismatch.md, model.md, datasheet.md, trim_procedure.md, design_review.rst (the review table), notes/ (each design failure: what failed, its cause, its fix), the layout pictures and the datasheet's curves |
