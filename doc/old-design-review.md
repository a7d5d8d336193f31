# rrbuf — the project's design-review table

Each finding of the architecture's design review (R1-R11), and each case of later reviews, with the run that
answers it and what the run showed. Every figure is from the schematic (no block is drawn yet).

Runs named here:
- **run2**: `signoff run signoff/rrbuf.toml` at commit b90a783 (typical, slow_cold, fast_hot; 30 fixed-seed
  mismatch samples for the trim rows), verdict SIGNOFF OPEN. CI's runs of `make test` in fresh clones at
  314cc7d and b5af612 (same cells) gave a values.csv equal to run2's byte for byte; README's table is generated
  from the run at b5af612.
- **poles**: `signoff sim signoff/rrbuf.toml poles --schematic` at the three corners, on b90a783's cells.
- **testmux**: `signoff sim signoff/rrbuf.toml testmux` at the three corners, on b90a783's cells.
- **trim0**: `signoff sim signoff/rrbuf.toml trim --corner typical --samples 0` (no mismatch), on b90a783's cells.
- **trim-corners**: `signoff sim signoff/rrbuf.toml trim --corner C --samples 0` at typical, slow_cold and
  fast_hot (no mismatch; the trim rows themselves run at typical only), on 4726eca's cells with the trim bench's
  base temperature taken from the corner.
- **rtl**: `make rtl-test rtl-mutants` (Icarus, the engine's own bench; at PRE_CLK, WAIT = (5, 30), (1, 1), (3, 7)).

| id | finding (short) | run | what it showed | status |
|---|---|---|---|---|
| R1 | half-LSB unit must lower OUT-INP | run2, trim bench (30 samples); rtl | signed residual after trim -286 .. +317 uV, mean +12.9 uV, standard deviation 181 uV (a uniform spread over +-0.39 mV, half an LSB, has 226 uV): centred on zero. The engine's bench has known answers at x.3 and x.7 LSB of both signs, each searched to the rounded code (rtl, 0 failures). The logic bench around the real-number model is not built yet (pending) | answered for the transistors; model part open |
| R2 | residual budget (1/2 + DNL + delta) LSB + eps | run2: trimspan, trim | LSB 0.782 / 0.708 / 0.863 mV (typical / slow_cold / fast_hot process at 27 C, 1.8 V); DNL at 15/16, 31/32, 47/48: -0.002 / -0.012 / -0.003 LSB at typical (largest magnitude over the corners 0.014 LSB); offset after trim at most 0.317 mV over 30 samples (limit 0.5). The LSB's process spread is +-10%, outside the 5% target; the span row holds at every process (-22.7 / +21.9 mV at slow_cold) | met |
| R3 | 1:1 transfer not constant gm | run2: cmsweep | UGB deviation over CM 0.1 .. VDD-0.1 V: 11.6% typical, 15.8% slow_cold, 22.1% fast_hot (limit 25%, target 15%). First run at f4c1312 missed fast_hot (31.0%): the output stage, not the input stage's transfer, set the drop (docs/notes/ugb-cm-top-rail.md: four recorded attempts, the fourth kept). fast_hot misses the 15% target | met, thin margin at fast_hot |
| R4 | slew, flatness and settling | run2: step | rising settle to 0.1%: 0.299 / 0.330 / 0.231 us; falling: 0.206 / 0.308 / 0.137 us; slew rise/fall 6.85/8.09, 4.62/5.17, 10.3/13.0 V/us (typical / slow_cold / fast_hot). Targets (>= 4 V/us, >= 2.5 at slow_cold; settle <= 0.7 us, <= 0.9 at slow_cold) are met | met |
| R5 | comparator decisions from the rail are slow | run2: trim; trim0 | search 224.5 us a sample at a 1 MHz clock (PRE_CLK 5, WAIT 30 clocks); slowest decision over 30 samples x 6 bits 8.2 us after PRE falls; in trim0 the first bit had an overdrive of about 0.045 LSB (offset 0.357 mV against the half-LSB step of 0.391 mV) and decided in 27.7 us, inside WAIT = 30 us. ngspice run time 42-59 s a sample (30 samples on 8 cores; run2's whole spec check, every bench at three corners, took 368 s). trim-corners: the search ends after 224.5 us at every corner; slowest decision 27.7 / 2.5 / 1.9 us, offset after trim 0.357 / 0.257 / 0.316 mV, drift 0.68 / 0.73 / 0.21 uV/C (typical / slow_cold / fast_hot, no mismatch) | answered; WAIT has 8% margin at that overdrive |
| R6 | start on a synchronised test edge; abort on test low | rtl | the engine's bench covers test high at reset release, test dropped in a preset and in a wait phase (abort, done low, a later search correct), re-entry; 0 failures, 12 of 12 planted slips caught. The Icarus reset test as a signoff bench and the logic bench around the model are not built yet (pending) | answered in rtl; benches open |
| R7 | range_err for 0 / 63 and a stuck CMP | rtl | offsets of +-40 LSB and CMP stuck at 0 and at 1 end at 0 or 63 with range_err; the trim bench prints range_err = 0 on all 30 samples (run2) | answered in rtl; logic bench open |
| R8 | UGB spread over corners | run2: loop | UGB at mid-supply 11.35 / 9.11 / 14.82 MHz (limit >= 6; target >= 8.5 typical, <= 14 at fast_hot: fast_hot is 6% over that target) | met |
| R9 | PM budget and pole list | run2: loop; poles | phase margin, lowest over all CM points: 78.2 / 80.2 / 78.0 deg (at CM 1.25 / 1.6 / 1.8 V). Pole estimates at mid-supply, each as a multiple of that run's UGB (typical / slow_cold / fast_hot): output 6.7 / 8.9 / 5.6 (budget >= 3); folding node NDB 22 / 24 / 19; PDB 37 / 38 / 34; bottom mirror 17 / 17 / 15 (all >= 5); TG_fb-INN 344 / 132 / 385 (>= 20). Estimated node by node, since ngspice's pz gave no usable list (docs/notes/pole-list.md) | met |
| R10 | LVT overlap at slow_cold, VSW from a replica | run2: cmsweep slow_cold | UGB over CM at slow_cold within 15.8%, lowest at the top end (1.6 V), not in the hand-over (UGB 8.7-9.8 MHz from 0.1 to 1.55 V). The 10 mV sweep across the hand-over in the crossings run is not done yet | open: crossings run |
| R11 | near misses | testmux; run2 | TG_fb on-resistance at most 540 / 1219 / 393 Ohm over FB 0.1 .. VDD-0.1 V (typical / slow_cold / fast_hot), the TG_fb-INN pole >= 261 MHz with 0.5 pF; in compare mode at fast_hot the open TG_fb leaks 1.4 uA with 1.6 V across it (3 nA at typical, where the trim runs); a floating TEST pin sits at VSS, CMP stays at 0 and the mux draws 1.2 nA at typical (312 nA at fast_hot, junction leakage). Code = trim_in ^ 32 in normal mode: rtl (64 words) and benches/cosim_rerun.sp. Drift after trim: 0.8-29 uV/C over 30 samples (run2), the stretch row missed as the review expected. The follow bench at trim_in = 0 through the engine is not run yet (the follow bench drives code 32 on static pins) | partly open |

## Cases of later reviews

The cases of the second review of the plan are entered in doc/design_review.rst, where that review asked for
them: case 1 (phase margin at every common-mode point; the loop bench's pm_deg is now the lowest over the sweep).
