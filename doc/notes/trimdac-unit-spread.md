# rrbuf_trimdac: 25 um2 units spread 0.55%, not 0.42%

**What failed.** A unit of minimum width and 60 um of length (25.2 um2) near V_ov = 0.35 V was expected to reach
0.42% current spread, enough for 0.033 LSB (one sigma) of DNL at the 31/32 carry of a binary DAC, where 32 units
switch against 31 (sqrt(63) x 0.42%). A 200-device Monte Carlo at typical gave 0.56% at 115 nA (0.044 LSB).

**Cause.** The kit multiplies the nfet_01v8 threshold spread by (0.035 x 7 / W + 0.965), 1.55 at W = 0.42 um. At a
fixed current the spread then falls only with L, and the 3,500 um2 budget for both DACs holds no longer units.

**Fix.** The two top bits drive three 16-unit segments as a thermometer code, so each carry of the top bits
switches 16 units against 15 (sqrt(31) x 0.55% = 0.031 LSB). The gate area is unchanged.
