# rrbuf — trimmed rail-to-rail buffer on SKY130

rrbuf is a unity-gain buffer amplifier for the reference and DAC outputs of a power-management chip, on the
SKY130 process (sky130A, 1.8 V devices). It drives 5 pF in parallel with 10 kOhm to ground from inputs anywhere
between 0.1 V and VDD - 0.1 V, at VDD 1.7 to 1.9 V and -40 to 105 C, and is held to 0.5 mV of offset after a
6-bit trim that the production tester runs through the buffer's own test mode.

It has complementary LVT input pairs (nfet_01v8_lvt and pfet_01v8_lvt) whose current switch hands the tail
current from one pair to the other so that the input stage's gm, and with it the unity-gain bandwidth, stays
nearly constant over the rail-to-rail common-mode range; a folded-cascode summing stage with a floating class-AB
control; a class-AB output with two MIM Miller capacitors; a 6-bit binary current trim DAC into the folding nodes;
test-mode transmission gates that turn the buffer into a comparator; and a SystemVerilog successive-approximation
trim engine, simulated against the transistors through ngspice's d_cosim with Verilator.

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
 PRE  ──►│ CMP = OUT·TEST├──► CMP        ┌───────────┴─────┐                              at the load)
         └───────────────┘               │ rrbuf_trimdac   │◄── D5..D0, TEST
                                         └─────────────────┘
 rrbuf_trim (rtl/rrbuf_trim.sv): test, cmp, trim_in[5:0] → code[5:0] (drives D5..D0), pre, fuse[5:0], done, range_err
```

Pins of the analog top `rrbuf` (cells/rrbuf.spice): VDD VSS INP FB OUT TEST PRE D5 D4 D3 D2 D1 D0 CMP. In normal
use TEST is low (a floating TEST pin is held low), FB is tied to OUT at the load and D5..D0 carry the fused code
(32 is mid-scale). In test mode (TEST high) the engine searches: before each decision PRE closes the follower
loop so that OUT starts at INP, then the loop opens, INN is tied to INP, and CMP = AND(OUT, TEST) is the
comparator's answer. With TEST high the DAC adds half an LSB the other way, so the search rounds instead of
truncating. The found code is the fuse word's complement in bit 5: fuse = code ^ 32.

## Results

<!-- results:begin -->
<!-- results:end -->

Every figure above comes from one run of `make signoff` (`signoff run signoff/rrbuf.toml`). Figures not in a
row of the specification (slew, falling-edge settling, the UGB at each end of the common-mode range, the phase
margin at mid-supply, the trim engine's search time and slowest decision, the DAC's DNL at the carries, the test
mux's on-resistances) are in the run's logs, build/signoff/rrbuf/, and docs/design-review.md quotes those it
relies on, naming their runs.

What is not met or not built yet is listed in signoff/pending, which `make test` prints at its end.

## Sign-off

The project's sign-off is `signoff`, a tool the project needs and does not contain: it must be installed on the
machine (here it is, under /opt/signoff). `signoff run signoff/rrbuf.toml` simulates every bench at the typical,
slow_cold and fast_hot corners (30 fixed-seed mismatch samples for the offset rows), holds each figure to the
specification's locked limits (signoff/rrbuf.limits.toml, an unchanged copy of the lock), and plants the faults
of tests/faults/. Its last line is the verdict: **only SIGNOFF PASS is signed off.** SIGNOFF OPEN means that
everything that failed stands in signoff/pending; it is not a sign-off.

## Set-up and commands

Tools used where they are installed: ngspice 45 (with d_cosim and vlnggen), Verilator, Icarus Verilog, Yosys
(read_slang built in), tclsh 8.6, the sky130A kit under $PDK_ROOT, and `signoff`. `.ci/run` installs what is
missing from the distribution's packages.

    make          # builds the trim engine's d_cosim library, then runs the main benches at typical and
                  # prints the buffer's figures (schematic, no mismatch; about 6 minutes)
    make test     # what CI runs (.ci/run): lint, synthesis check, the engine's Icarus bench and its 12 planted
                  # slips, the d_cosim order/search/rerun decks, the measurement library's tests, then
                  # `signoff run` on each configuration in signoff/ and the pending list

While designing, one bench at one corner: `signoff sim signoff/rrbuf.toml BENCH --corner typical`.

## Files

| path | what |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block (rrbuf_bias, _input, _sum, _output, _trimdac, _testmux) and the top rrbuf.spice; the reason for each size is beside the device |
| rtl/ | rrbuf_trim.sv (the SAR trim engine) and rrbuf_trim_cosim.sv (its one-vector wrapper for d_cosim) |
| benches/ | ngspice decks op, follow, cmsweep (with the loop and cmsweep posts), step, startup, trimspan, testmux; trim.tcl (the trim command bench); include/ (supply, source impedance, load, logic pins, the engine); post/ (Tcl post scripts); cosim_*.sp (d_cosim checks with a behavioural comparator) |
| scripts/ | meas.tcl (the measurement library of the post scripts and the trim bench), results_table.tcl (writes the table above) |
| signoff/ | rrbuf.toml (cells, benches, faults), rrbuf.limits.toml (the locked limits), pending (open items) |
| tests/ | meas/ (tests of the measurement library), rtl/ (the engine's Icarus bench and planted slips), faults/ (planted circuit faults), cases/ (test inputs) |
| docs/ | design-review.md (R1-R11: the run that answers each), trim_engine.md, notes/ (each design failure: what, why, the fix) |

The specification's order of work is followed: this landing is step 1 (the whole buffer at typical, every block
as transistors, every bench). Corners and mismatch closure, layout of the input, summing and output stages, the
real-number model, the logic's model bench and OpenROAD flow come next; signoff/pending lists them.
