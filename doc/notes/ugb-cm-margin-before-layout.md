# ugb_cm margin before drawing

**What failed.** With the layout plan's wiring budgets added as capacitors (GP and GN 24 fF, folding nodes 40 to
50 fF, INN and INP 30 fF), the landed cells gave ugb_cm 14.2 / 18.7 / 25.0% at typical / slow_cold / fast_hot
(the cmsweep bench with the budget capacitors, schematic), against a target of 18% at every corner. The fast_hot
figure came from the top of the common-mode range, where the output PMOS is in triode and the gate node's
capacitance divided by the output stage's gain adds to the Miller capacitance.

**Attempts** (each: the budgeted cmsweep and the loop post at the three corners, schematic, no mismatch; figures
typical / slow_cold / fast_hot):
1. Miller capacitors doubled (1.85 pF each) with the input stage's gm doubled in step (tails and pair widths twice,
   the DAC unit current twice): 18.0 / 9.7 / 16.9%. The top-rail drop shrank to 11%; the hand-over now showed a
   bump of 17 to 18% above mid-supply, because the pairs ran in moderate inversion, where two pairs sharing a tail
   give more gm than one.
2. Attempt 1 with the switch mirror ratio at 0.65 instead of 0.8: 27.1 / 21.8 / 28.0%. The N pair's end of the
   range fell 15% below mid-supply. Dropped.
3. Attempt 1 with the P pair and the switch device twice as wide again (320 um, 0.05 uA/um, near weak inversion):
   11.7 / 13.6 / 18.4%. The bump fell to 10%.
4. Attempt 3 with the class-AB replica current at 60%: fast_hot lost its DC gain (64 dB) and phase margin (68 deg).
   Dropped.
5. Attempt 3 with the mismatch repairs of the bias and output replicas, the top sources at L = 2 and the bottom
   mirror at L = 2: the mirror's pole fell to 4.5 times the UGB and the lowest phase margin to 69 deg at fast_hot.
   The bottom mirror went back to L = 1, at W = 90 for a lower saturation voltage (DC gain at fast_hot 76.0 to
   79.4 dB).
6. Attempt 5 with 2.25 pF Miller capacitors: 9.8 / 11.1 / 17.1%, lowest phase margin 80.8 / 80.7 / 78.4 deg.
   Kept.

**Fix.** Attempt 6 (cells/rrbuf_input.spice, rrbuf_sum.spice, rrbuf_output.spice, rrbuf_bias.spice). Run:
`signoff sim signoff/rrbuf.toml cmsweep --schematic --at wire_budget=1` at each corner. The fast_hot figure now
comes from the bottom of the range (0.1 V input, 11.7 MHz against 14.2 MHz at mid-supply), where the P pair is
close to triode and the output NMOS is in triode. Two checks showed that neither sets it alone: a lower NMOS
cascode gate (more headroom for the P pair) left the bottom point unchanged, and an output NMOS twice as wide
moved it by 0.1 MHz. The target is met at every corner; fast_hot keeps 0.9 points of it.
