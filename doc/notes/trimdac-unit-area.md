# rrbuf_trimdac: a single W=0.7 L=20 unit matched too poorly for 0.1 LSB DNL

**What failed.** With each DAC unit one nfet_01v8 W=0.7 L=20 (14 um2), a 100-instance Monte Carlo at typical
gave sigma(I)/I = 1.8% per unit at 50 nA (moderate inversion, the kit's narrow-width mismatch factor), too much
for the DNL target of 0.1 LSB at the 31/32 carry (32 units against 31).

**Cause.** Area: sigma(VT) scales with 1/sqrt(WL), and W cannot grow without raising the unit's gm/ID spread
into the kit's wider bins.

**Fix.** Two W=0.7 L=20 devices in series per unit (L_eff = 40 um, 28 um2): 1.1% in the same run. The bias
replica in rrbuf_bias is 40 such units in parallel (two nfet_01v8 W=28 L=20 nf=40 in series) at 2 uA, so
50 nA a unit. The trimspan bench at typical prints DNL at the carries (schematic, no mismatch):
-0.002 / -0.012 / -0.004 LSB at 15/16, 31/32, 47/48.
