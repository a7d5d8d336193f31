# rrbuf_sum: L=0.5 cascodes lost loop gain at fast_hot

**What failed.** With the summing stage's cascodes at L=0.5, the DC loop gain at fast_hot (1.9 V, 105 C) fell
near the 74 dB limit in the core deck runs (the output-resistance product of the cascodes dropped with
temperature and with the short channel).

**Cause.** gm * ro of a short-channel device falls at high temperature and high VDS; the folded cascode's gain
is set by the cascodes' intrinsic gain times the sources' output resistance.

**Fix.** Cascodes at L=1 (PMOS W=80 L=1, NMOS W=40 L=1). Core deck results after the change, DC gain at mid
common mode: 83.7 dB typical, 91.6 dB slow_cold, 76.8 dB fast_hot (schematic, core without DAC and test mux).
