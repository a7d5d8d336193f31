# ugb_cm: the UGB fell 31% at the top of the common-mode range at fast_hot

**What failed.** The first whole-buffer sign-off run (`signoff run signoff/rrbuf.toml` at commit f4c1312,
schematic) missed the row ugb_cm at fast_hot: 31.0% (limit 25%). The UGB was 14.9 MHz at mid-supply and
10.3 MHz at CM = 1.8 V (VDD - 0.1 V); typical 17.4% and slow_cold 15.8% met the row, both also lowest at the
top end.

**Cause.** Read from an op of the whole buffer at CM = 1.7 V, typical (plain ngspice, same netlist): the output
PMOS sources the 170 uA load plus the class-AB minimum current of the NMOS (63 uA) with 0.1 V across it, deep in
triode: gm 0.44 mS against gds 2.25 mS, so the output stage's gain A2 is about 0.19. The Miller capacitors then
no longer hold the UGB at gm1/Cc: the first stage's current also charges the gate node GP, whose capacitance
appears at the loop's crossover as C_GP/A2 beside Cc, so UGB ~ gm1/(Cc + C_GP/A2). With C_GP ~ 0.15 pF this is
about 0.8 pF beside 1.85 pF: the 17-31% drop.

**Attempts** (each: `signoff sim signoff/rrbuf.toml cmsweep` at the three corners in a run folder of its own,
schematic; loop figures from the same runs' cm_ac.dat through benches/post/loop.tcl):
1. Output PMOS twice as wide (W=60 L=0.5, 50 fingers). A2 rose (0.19 -> 0.31) but C_GP doubled and the class-AB
   quiescent current rose: typical got worse, 26.5% (from 17.4%). Dropped.
2. Output PMOS at L=0.35, same W/L (W=21.6, 18 fingers; its replica MRP1 one 0.864 um finger, so the quiescent
   ratio stays 25): C_GP halves at the same triode state. ugb_cm typical 14.1%, slow_cold 11.0%, fast_hot 26.9%
   (still missed); DC gain at fast_hot fell from 78.3 to 68.6 dB (the PMOS's ro at L=0.35). Dropped.
3. Attempt 2 with the output NMOS also at its shortest (W=20 L=0.15, replica MRN1 W=0.8 L=0.15): ugb_cm met
   everywhere (typical 10.8%, slow_cold 10.1%, fast_hot 16.1%) but DC gain at fast_hot 66.0 dB (limit 74). Dropped.
4. Output PMOS as before (W=30 L=0.5) and the output NMOS at W=20 L=0.15 (25 fingers of 0.8 um; replica MRN1
   W=0.8 L=0.15): ugb_cm typical 11.6%, slow_cold 15.8%, fast_hot 22.1%; DC gain 83.6 / 89.4 / 75.6 dB; lowest
   phase margin 78.2 / 80.2 / 78.0 deg. Kept. The shorter NMOS lowers GN's capacitance and moves the class-AB
   minimum current, which raises the UGB at both ends.

**Fix.** Attempt 4 (cells/rrbuf_output.spice MON, cells/rrbuf_bias.spice MRN1). Its margins are thin: 2.9 points
of ugb_cm and 1.6 dB of DC gain at fast_hot, on the schematic; layout parasitics at GP and GN will take some of
both. The next step's levers, not tried yet: a lower class-AB minimum current (floating-pair sizing), so that the
output PMOS sources less at the top end, or a larger Cc with a proportionally larger input-stage current.
