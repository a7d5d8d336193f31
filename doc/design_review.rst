Design review
=============

Each case that the plan's reviews could show, with its severity, what was done, and the run that covers it.
R1-R11 come from the review of the first plan, R12-R15 from the review of the first cut and its layout plan,
R16-R18 from the first cut run with mismatch, P1 from the second review of the plan, C1-C8 from the review of
the changed plan (this design's repairs for mismatch and margin), and R19-R33 from the review of the built
specification and of the plan beyond it (two DACs, the flat step, the comparator, the build). Severity is high where a locked row or the
trim would fail, medium where a margin or a target is lost, and low for a near miss or a document. Figures are
typical / slow_cold / fast_hot unless the entry says otherwise.

Runs
----

S
   ``make signoff`` at commit b1105cd: ``signoff run`` of signoff/rrbuf.toml, with the input, summing and output
   stages from their extracted layouts and the bias, trim DAC and test switches from their schematics, mismatch
   rows on 30 fixed-seed samples (SIGNOFF OPEN, every transistor row met, the model, logic and flow rows not
   built), and of signoff/rrbuf_input.toml, rrbuf_sum.toml and rrbuf_output.toml (SIGNOFF PASS each).
S2
   ``make signoff`` at commit 5b855b3, the whole specification built: rrbuf SIGNOFF PASS (26 of 26 rows, the two
   stretch rows printed as missed), every transistor row with the same figure as in S, model_ugb 1.57 / 1.96 /
   3.12% (slow_cold / typical / fast_hot), logic bench 0 failures and reset test 0 unknowns against the committed
   model, the flow with 0 route violations and setup / hold slack 57.30 / 0.695 ns slow and 59.18 / 0.209 ns fast;
   3 of 3 faults caught in rrbuf (function_typical, trim_span_low, logic_bench) and 1 of 1 in rrbuf_input (LVS);
   rrbuf_input, rrbuf_sum and rrbuf_output SIGNOFF PASS.
B
   ``signoff sim signoff/rrbuf.toml cmsweep --schematic --at wire_budget=1`` at the three corners on the cells of
   commit 9cc579f (the same cells as b1105cd): the schematic with the layout plan's wiring budgets as capacitors.
L
   ``signoff sim signoff/rrbuf.toml loop --schematic`` at the three corners on the same cells, for the schematic's
   DC gain.
P
   ``signoff sim signoff/rrbuf.toml poles --schematic`` at the three corners on the same cells.
T
   ``signoff sim signoff/rrbuf.toml testmux --schematic`` at the three corners on the same cells.
X
   ``make crossings`` at commit b1105cd (doc/crossings.md).
M
   ``make mismatch`` at commit ab9e60d (the cells of b1105cd; doc/mismatch.md).
CI
   ``.ci/run`` in a fresh clone of commit 0b6ab71 with an empty HOME on 8 cores: every step passed, rrbuf
   SIGNOFF OPEN (the model, logic and flow rows not built), rrbuf_input, rrbuf_sum and rrbuf_output SIGNOFF PASS.
CI2
   ``.ci/run`` in a fresh clone of commit 53924a7 with an empty HOME on 8 cores: every step passed in 10 min 20 s
   (57 CPU-minutes; not run on a 2-core machine), rrbuf SIGNOFF PASS (26 of 26 rows, 3 of 3 faults),
   rrbuf_input, rrbuf_sum and rrbuf_output SIGNOFF PASS. An earlier run at 0515b62, before the test harness and
   deck inliner were shared, passed the same way in 10 min 5 s.
S3
   ``make signoff`` at commit 23eb35a, the first run with both DACs, the pair trim, the auto-zeroed comparator
   and the engine's modes: rrbuf SIGNOFF FAIL with 43 of 46 rows met. Missed: follow_pair (1.66 mV on sample 28,
   6 of 30 samples over 1 mV), model_trim (5.34% at fast_hot) and step_tc_high (520 to 568 ppm/C); 3 of 3 faults
   caught. The drawn blocks' configurations did not run (make stops at the first failing configuration).
T
   ``make signoff`` at commit 2bf75a0, after the repairs of S3's misses: rrbuf SIGNOFF OPEN with 45 of 46 rows met;
   the one open row, step_tc_high (521 / 589 ppm/C at the slow / fast process), stands in signoff/pending; 3 of 3
   faults caught; rrbuf_input, rrbuf_sum and rrbuf_output SIGNOFF PASS. The README's results table comes from
   this run.
MP
   ``make mismatch-pair`` at commit a460dc2: the trim bench's three searches on 30 samples at each corner, at the
   corner's own temperature and supply (doc/mismatch.md).
CI3
   ``.ci/run`` in a fresh clone of commit f0afbeb with an empty HOME on 8 cores, with ``make`` before ``make test``:
   every step passed in 30 min 16 s (159 CPU-minutes, so about 80 minutes on 2 cores if the cores are kept busy;
   not run on a 2-core machine). ``make`` built the layouts and their extraction and printed every bench at
   typical, the open row step_tc_high named as open. rrbuf SIGNOFF OPEN (45 of 46 rows, the one open row on
   signoff/pending; 3 of 3 faults caught), rrbuf_input, rrbuf_sum and rrbuf_output SIGNOFF PASS. The lock
   check had no ../shared beside that clone and printed not applicable.
PU
   ``signoff sim`` of the start-up deck at commit f20100e, both codes at 63, transient run to 400 us, at typical
   and slow_cold: the time from VDD at 90% until OUT - INP stays within 0.1% of its final value.
RTL
   ``make rtl-test rtl-mutants`` at commit b1105cd: the engine's own Icarus bench at (PRE_CLK, WAIT) = (5, 30),
   (1, 1) and (3, 7), 1955 checks each and 0 failures, and 12 of 12 planted slips caught.
LG
   ``signoff sim signoff/rrbuf.toml logic --corner typical`` at commit ce180cc, with model/rrbuf_model.sv before
   its first commit (its typical defaults, LSB read as 0.700 mV): the logic bench around the model, 20 searches
   and 247 checks, failures 0, worst trimmed follower error 0.301 LSB; the reset test, 7 sequences,
   reset_unknowns 0. The same run in a copy with tests/faults/range_err_from_trial.patch applied: failures 3.

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R1
     - The half-LSB unit pointed the wrong way: the search landed one code low on about 3 dies in 4.
     - high
     - In test mode the extra unit lowers OUT - INP by half an LSB.
     - S: offset after trim at most 0.381 mV over 30 samples (limit 0.5), signed residual -382 to +296 uV, mean
       -50 uV. M: 200 searches at typical, at most 0.381 mV, signed -381 to +333 uV, mean -20 uV, sigma 205 uV.
       RTL: known answers at x.3 and x.7 LSB of both signs. LG and S2: the same against the model, 0 failures.
   * - R2
     - The residual budget did not close: (1/2 + DNL) LSB plus the decision band reached 0.58 mV.
     - high
     - Budget (1/2 + DNL + delta) LSB + eps with DNL at most 0.1 LSB at the carries.
     - S: trim step 0.724 / 0.708 / 0.744 mV (27 C, 1.8 V, each corner's process), offset after trim at most
       0.381 mV. M: DNL over 200 sweeps at typical -0.088 to +0.061 LSB at 31/32, -0.062 to +0.057 at the other
       two carries, within 0.1 LSB.
   * - R3
     - A 1:1 transfer of the tail is not constant gm in moderate inversion: ugb_cm past 25% at fast_hot.
     - high
     - P pair wide, near weak inversion; switch mirror 1:0.9; target 15%.
     - S: ugb_cm 10.7 / 8.4 / 11.9% (limit 25), extracted core. X: at most 17.6% (ss_1v7_hot).
   * - R4
     - Slew, flatness and settling pull gm/ID three ways.
     - medium
     - Slew at least 4 V/us (2.5 at slow_cold), settling at most 0.7 us (0.9 at slow_cold) as targets.
     - S: settling 0.269 / 0.412 / 0.228 us (limit 1), slew rising 5.81 / 3.80 / 8.95 V/us and falling 7.06 /
       4.37 / 11.5 V/us. The targets are met.
   * - R5
     - Comparator decisions from a rail take 0.3-0.5 ms a bit.
     - high
     - PRE phase: the follower presets OUT before each decision; WAIT from the slowest measured decision.
     - S: search 224.5 us a sample at 1 MHz, slowest decision 18.4 us after PRE falls over 30 samples (WAIT
       30 us), 20 to 26 s of ngspice a sample. X: 1.6 us (ss) and 20.2 us (ff) at 27 C. M: slowest decision over 30
       samples 18.4 / 24.2 / 13.7 us; over 200 at typical one of 30.7 us, past the sampling edge, with a residual
       of -371 uV (doc/mismatch.md: a late decision only comes at a tiny overdrive).
   * - R6
     - The engine started only on reset release with TEST high, and a TEST drop left a stale code with DONE high.
     - high
     - Start on a synchronised rising edge of TEST; TEST low aborts to idle and clears DONE.
     - RTL: TEST high at reset release, TEST dropped in a preset and in a wait, re-entry, 0 failures. LG and S2: TEST
       dropped in a preset and in a wait and re-entry against the model, 0 failures; no unknown output after reset
       in 7 sequences.
   * - R7
     - An offset beyond the span or a stuck CMP gave a normal-looking code 0 or 63.
     - high
     - range_err when the search ends at 0 or 63.
     - RTL: offsets of +-40 LSB and CMP stuck at 0 and 1 end with range_err. S: range_err 0 on all 30 samples.
       LG and S2: the same against the model, 0 failures; the planted range_err fault gives 3 (LG) and is caught (S2).
   * - R8
     - The UGB spread over corners with tail currents set by 1/(mu R^2).
     - high
     - Tail currents proportional to U_T / R from a beta multiplier in weak inversion.
     - S: UGB 10.98 / 8.21 / 14.83 MHz (limit 6, target 8.5 at typical), extracted core. X: 8.65 to 14.46 MHz.
   * - R9
     - The phase-margin budget could not give its target once every pole was counted.
     - high
     - Output pole at least 3 x UGB, the TG_fb-INN pole at least 20 x UGB, every other pole at least 5 x UGB.
     - S: lowest phase margin over the input range 78.2 / 77.8 / 75.9 deg (limit 55). P: poles over UGB at
       mid-supply, output 6.98 / 7.06 / 6.76, NDB 20.1 / 20.6 / 18.3, PDB 37.2 / 39.2 / 33.7, bottom mirror
       14.0 / 15.1 / 12.0, TG_fb-INN 132 / 51.7 / 151.
   * - R10
     - The pairs' overlap at slow_cold is narrower than a fixed VSW's hand-over: gm dips near 0.8 V.
     - high
     - VSW from a replica of the P pair's source-gate voltage plus its tail's saturation voltage.
     - S: ugb_cm 8.4% at slow_cold. X: 10 mV sweep over the hand-over at slow_cold, sf and fs, largest step
       between two points 0.8% at slow_cold, a notch of 7.7% under the mid-supply UGB at 1.194 V on sf at 1.9 V.
   * - R11
     - Near misses: TG_fb resistance, a floating TEST, an unblown fuse word, drift of the trimmed offset, the
       class-AB current moving with common mode and code.
     - medium
     - LVT gates; weak pull-down on TEST; code = trim_in ^ 32 in normal mode; drift noted; Iq watched.
     - T: TG_fb at most 540 / 1219 / 393 Ohm, its pole at 589 / 261 / 810 MHz; floating TEST at VSS; open TG_fb
       leaks 3 nA / 2 pA / 1.39 uA in compare mode. RTL: code = trim_in ^ 32 for all 64 words. S: drift after
       trim 0.68 to 13.7 uV/C, the stretch row (5 uV/C) missed on 10 of 30 samples (doc/notes/drift-budget.md).
       The follow bench through the engine at trim_in = 0 is not run.
   * - R12
     - Wiring on GP and GN could take ugb_cm past 25% at fast_hot once drawn.
     - high
     - GP and GN at most 12 fF a cell; ugb_cm at most 18% with the budgets as capacitors before drawing.
     - B: ugb_cm 11.2 / 8.5 / 11.9%. Extracted wiring GP 7.7 + 9.9 fF, GN 6.8 + 8.2 fF over the two cells
       (doc/layout.md). S: ugb_cm 10.7 / 8.4 / 11.9% extracted.
   * - R13
     - With the MIM bottom plate on OUT, the schematic's terminal order failed LVS.
     - high
     - Schematic lists the top plate first (XCCP1 CCP OUT).
     - S: LVS match of rrbuf_output.
   * - R14
     - A DC-gain target against layout guards nothing, and its lever (output NMOS at L = 0.3) undid ugb_cm.
     - medium
     - No gain target against layout; the output NMOS stays at L = 0.15.
     - L: schematic DC gain 87.88 / 91.70 / 82.46 dB. S: extracted core 87.88 / 91.75 / 82.37 dB, within 0.1 dB.
   * - R15
     - Scaling the pairs' gm without the DAC unit shrinks the trim span past its limits.
     - high
     - The DAC unit current scaled with the pairs' gm (115 nA a unit).
     - S: span -22.65 / +21.92 mV on the slow process at 27 C, 1.8 V (limits -20, +20); over 30 samples
       -22.18 / +21.31 mV.
   * - R16
     - One-finger class-AB replicas: Iq 160-257 uA over 30 samples, DC gain at fast_hot under 74 dB on some.
     - high
     - Eight-finger replicas at 36 uA, floating-device replicas doubled.
     - S: DC gain over 30 samples at fast_hot 81.65 to 83.30 dB (limit 74); ugb_cm at most 13.0% over 30
       samples at slow_cold and fast_hot. M: supply current over 30 samples 291-338 / 181-218 / 447-503 uA,
       sigma 4.6 / 5.7 / 3.6% of the mean.
   * - R17
     - UGB spread from the bias reference, sigma 14% at slow_cold.
     - high
     - Beta multiplier of ratio 8 at 4 uA, every bias mirror at L = 2 (doc/notes/bias-reference-mismatch.md).
     - S: UGB over 30 samples at slow_cold 7.34 to 8.86 MHz, sigma 4.9% (budget 5); phase margin over 30 samples
       at fast_hot at least 75.3 deg.
   * - R18
     - Trim span and DNL under mismatch: span under 20 mV at slow_cold, DNL at 31/32 up to 0.31 LSB.
     - high
     - Units of four L = 20 devices, 112 um2 (doc/notes/trimdac-dnl-and-sim-time.md).
     - S: span over 30 samples -22.18 / +21.31 mV at the slow process. M: DNL at 31/32 over 200 sweeps at
       typical sigma 0.025 LSB (budget 0.05), span -22.28 / +21.48 mV at worst.
   * - P1
     - A phase margin read only at mid-supply misses a lower margin elsewhere in the input range.
     - medium
     - The loop bench reports the lowest phase margin over every cmsweep input level.
     - S: lowest 78.2 / 77.8 / 75.9 deg at 1.7 / 1.6 / 1.8 V input, against 88.7 / 87.4 / 88.1 deg at
       mid-supply.
   * - C1
     - P pair in triode at 0.1 V input at fast_hot with its body at its source.
     - high
     - P pair and switch bodies at VDD (doc/notes/p-pair-headroom.md).
     - 0.18 V above saturation at 0.1 V input at fast_hot (operating point, schematic). S: ugb_cm met.
   * - C2
     - Bottom mirror of the summing stage at the edge of saturation.
     - medium
     - VCN's triode device MNC3 at W = 1, so the mirror keeps about 0.1 V.
     - About 0.09 / 0.08 / 0.11 V above saturation (operating point, schematic). S: DC gain met.
   * - C3
     - PMOS cascode squeezed at low common mode at fast_hot (-7 mV of margin).
     - medium
     - VCP's triode device MPC3 at W = 2.5.
     - +25 mV of margin (operating point, schematic). S: dc_gain and ugb_cm met at fast_hot.
   * - C4
     - The class-AB replica stack left the output current at slow_cold at 52 uA against 50 uA.
     - medium
     - Floating PMOS bodies at their sources failed (no operating point on 18 of 30 samples); replica current
       raised to 36 uA instead (doc/notes/class-ab-slow-cold-current.md).
     - S: output stage 120.8 / 62.5 / 203.0 uA, extracted (limits 50 to 250).
   * - C5
     - The design guide's trim step formula missed the factor 2 of a unit moved from one side to the other.
     - low
     - Step written as 2 I_u / (gm_N + gm_P) in doc/design.md.
     - S: trim step 0.724 / 0.708 / 0.744 mV, the span rows met at every process.
   * - C6
     - Each DAC's gate line settles slowly after power-up; a trim started early reads a wrong step.
     - medium
     - The trim starts at least 200 us after VDD is within 1% of its level (doc/trim_procedure.md).
     - PU: trim step within 0.1% 142 us (typical) and 161 us (slow_cold) after VDD reaches 90%, both codes 63,
       extracted.
   * - C7
     - The CPU time of the sign-off on a 2-core machine.
     - medium
     - Trim bench on merged extracted netlists, span rows on codes 0, 32 and 63 only.
     - S: spec check 321 s on 8 cores; rrbuf.toml 59 core-minutes, about 35 minutes on 2 cores. CI: 9 min
       38 s on 8 cores and 61 CPU-minutes for the whole of .ci/run, so about 31 minutes on 2 cores if every core
       is kept busy; not run on a 2-core machine.
   * - C8
     - Bias mirror fingers of other widths than their master shift differently at the corners.
     - low
     - MN2 and MRPS fingers at MN1's 5 um.
     - S: UGB and output current within their rows at every corner.
   * - F1
     - After trim at mid-supply, the follower error over the input range stays large where the other pair
       works: the trim corrects only the pair that carries the current at mid-supply.
     - medium
     - None in this design: one trim word for both pairs. The function row is met on the nominal die.
     - M: follower error after trim, input 0.1 V to VDD - 0.1 V, over 30 samples 0.17-4.63 / 0.14-4.62 /
       0.39-4.66 mV; over 200 at typical up to 6.58 mV, 4 samples over 5 mV. The datasheet is to state the
       offset after trim at mid-supply only.
   * - R19
     - The trim held at one common mode: one code served both pairs, and away from mid-supply the follower error
       after trim reached 4.63 mV over 30 samples (6.58 mV over 200).
     - high
     - Two DACs, DAC_N and DAC_P, each scaled by its own pair's share of the tail current; the engine's modes 01
       and 10 search each DAC where its pair works alone (0.2 V and VDD - 0.2 V). Documents corrected.
     - T: offset after the pair searches at most 0.329 mV at 0.2 V and 0.354 mV at VDD - 0.2 V over 30 samples
       (limit 0.5); follower error after the pair searches 0.126 to 0.697 mV (limit 1). MP: at most 0.70 / 0.65 / 0.67 mV at typical / slow_cold / fast_hot, each at its own temperature and supply.
   * - R20
     - The trim step moved about +2000 ppm/C, so each millivolt corrected drifted 2 to 3.5 uV/C; drift after
       trim 13.7 uV/C.
     - medium
     - The unit current blends a PTAT current with a VGS/R current (reference in rrbuf_bias).
     - T: step 197 / 198 / 589 ppm/C at the low end, mid-supply and top end (worst of slow and fast
       process); the top end misses its 250 ppm/C (signoff/pending, doc/notes/trim-step-top-end.md). Drift after
       trim 0.17 to 3.79 uV/C over 30 samples: the stretch row is met.
   * - R21
     - The DAC was larger than the core: 11,650 um2 of gate, about 97 pF on VBT.
     - medium
     - Units of four W = 0.42 um, L = 14 um devices (23.5 um2); a thermometer code on the two top bits; each DAC
       drives its own gate line from a 1/25 mirror of VBT.
     - T: 3467 um2 of gate for both DACs and their reference (row dac_gate_area, limit 3500); each gate line
       8.9 pF (AC run of the 65 unit stacks, schematic, before the units went to L = 14).
   * - R22
     - The class-AB current is set by replicas in the bias cell, away from the devices they copy.
     - medium
     - Not yet: the replicas move into rrbuf_output when the rest of the macro is drawn.
     - Not yet.
   * - R23
     - The input stage's extraction carries the dummies' junctions.
     - low
     - Not yet: the merging of extracted devices is reworked when the rest of the macro is drawn.
     - Not yet.
   * - R24
     - A fresh clone's ``make`` failed after 12 s: no extracted netlist.
     - medium
     - Every target depends on what it reads (benches on the extraction, the extraction on the layout); a wrong
       PDK_ROOT or a WAIT that is not a positive integer stops make with one line before any recipe runs.
     - CI3: ``make`` in the fresh clone passed, then ``make test``.
   * - R25
     - The comparator tripped near 0.8 V: from a preset at 0.2 V a "1" needed 0.6 V of travel, so misreads
       piled up on one side at the ends of the input range.
     - high
     - A comparator AC-coupled to OUT and auto-zeroed while PRE is high, so its trip point sits at the preset
       level at every common mode; CMP gated by TEST and the preset.
     - T: offset rows at 0.2 V and VDD - 0.2 V met (R19); slowest decision at 0.05 LSB of overdrive or more
       2.50 us over 30 samples against WAIT = 8 us.
   * - R26
     - WAIT had no margin, a decision that never settled read as 0 us, and WAIT reached only the co-simulated
       engine.
     - medium
     - The decision reader gives the time to CMP's final rail band and fails on a decision that never settles;
       each decision's overdrive is read from its preset level; WAIT = 8 from the comparator's decisions at
       0.05 LSB with a margin of two; PRE_CLK and WAIT reach the library, the logic bench, the reset test and
       the flow from build/params.stamp.
     - T: row decide_trim 0.31 of WAIT at most over 30 samples (limit 0.5), decide_process 0.053 / 0.025 on
       the slow and fast process; meas tests of the reader (a decision that never settles fails).
   * - R27
     - Fuses were blown before the trimmed offset was verified.
     - medium
     - The procedure verifies with the found word on trim_in and TEST low before blowing, and states the tester
       accuracy the residual budget needs (doc/trim_procedure.md).
     - T: the trim bench's verify through the engine in normal mode agrees with the static-pin offset within
       1.1 uV on every sample.
   * - R28
     - The model's trim did not follow the circuit over common mode.
     - medium
     - The model's trim is each DAC's current at its pair's share beside gm_N(cm) V_N and gm_P(cm) V_P, the
       tables from block runs; the DAC currents are referred to the pairs' DC path, because the P pair delivers
       through the bottom folding nodes.
     - T: row model_trim 1.58 / 2.04 / 2.64 (fast_hot / typical / slow_cold) % (limit 5); S3 gave 5.34% at fast_hot before the path correction.
   * - R29
     - The datasheet states less than was measured.
     - medium
     - Not yet: completed when the whole macro is drawn. Its trim section now gives pair and single-point figures
       with their conditions.
     - Not yet.
   * - R30
     - In pair mode the blend follows current while the offset follows gm; a 1:1 replica of a 2:1 stage errs.
     - medium
     - A replica weighted 3:1 matches the stage's measured shares (worst error 0.04 at typical); the replicas of
       the two lines of each DAC drawn at 54 um2 a line, because their mismatch against the lines' mid-scale
       current left up to 1.66 mV in the hand-over (S3; doc/design.md).
     - T: follower error after the pair searches, as R19.
   * - R31
     - Share-switched gate lines could not follow INP, so a trimmed part missed the 1 us settling row.
     - high
     - Static gate lines; the share is steered on each DAC's output lines.
     - T: row settle_far 0.52 us at worst over the corners with the codes 6 and 58 (limit 1).
   * - R32
     - A V_0/R unit current did not flatten the step.
     - medium
     - V_0 rising about +1300 ppm/C from a PTAT and a VGS/R part.
     - As R20.
   * - R33
     - The gate budget could not hold the matching at the 31/32 carry.
     - medium
     - Thermometer-coded top bits, so a carry swaps 31 units; units of 23.5 um2.
     - T: row dnl_31_32_sigma 0.030 LSB over 30 samples (limit 0.033).
