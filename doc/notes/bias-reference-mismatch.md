# Unity-gain bandwidth spread from the bias reference

**What failed.** On the landed cells the mid-supply UGB at slow_cold spread from 6.6 to 11.6 MHz over 30
fixed-seed samples (sigma 13.8%), against a budget of 5%.

**Cause.** Across the samples the UGB followed the P tail current (correlation 0.996), and the tail followed the
beta multiplier's reference (correlation 0.965). A sensitivity run of the multiplier alone at slow_cold (a
1 mV source in series with one gate of its PMOS mirror, then of its NMOS pair) moved the reference by 2.2% per mV
either way. The PMOS mirror devices were 4 um2 (threshold spread about 4 mV between the two), so the reference
alone spread by about 9%, and the 4 um2 master against the 32 um2 tail added a few percent more.

**Attempts** (each: 30 samples at slow_cold, `signoff sim` of a mid-supply loop deck with the figures of the
tail, the reference and the UGB; a working deck, not kept; its successor is benches/loop1.sp):
1. Every bias mirror at L = 2 with twice the width (the same density, four times the area), the multiplier still
   at ratio 4 and 2 uA: reference sigma 4.5%, tail 6.8%, UGB 6.5%. Still over.
2. Attempt 1 with the multiplier at ratio 8 and 4 uA (MP1, MP2 W = 16 L = 2; MN1 W = 40, MN2 W = 320, L = 2;
   RB 17.5 kOhm): reference sigma 2.5%, tail 4.3%, UGB 4.3% (9.2 to 10.9 MHz). Kept.

**Fix.** Attempt 2 (cells/rrbuf_bias.spice). The ratio 8 makes the loop's gate-source difference 1.5 times
larger, so the same threshold mismatch moves the reference less; L = 2 quarters the mismatch variance of every
mirror. It costs 4 uA in the multiplier.
