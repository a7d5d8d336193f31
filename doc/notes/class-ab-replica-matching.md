# Class-AB quiescent current spread with one-finger replicas

**What failed.** On the landed cells (commit 1b43e4d, schematic), 30 fixed-seed mismatch samples at typical gave
an output-stage quiescent current of 84 to 163 uA (sigma 21.8 uA, about 20%), against a budget of 10%. DC gain at
fast_hot followed it down to 73.0 dB on some samples.

**Cause.** The quiescent current is set by two translinear loops, each holding the output device's gate-source
voltage to a replica stack minus the floating device. The replicas were one finger of each output device:
0.6 um2 for the PMOS and 0.12 um2 for the NMOS at L = 0.15, whose threshold spread in the kit's model is about
14 and 16 mV. At the output NMOS's gm/ID of 17 S/A that alone moves the current by a quarter.

**Fix.** Eight fingers of each output device in the replica stacks (MRP1, MRN1 of cells/rrbuf_bias.spice) at
32 uA, the floating-device replicas doubled with them (MRP2, MRN2), so the ratio 25/8 keeps 100 uA. Over the same
30 samples at typical the output current spread fell to sigma 8.4 uA, 7.4% of its 114 uA mean (an operating-point
deck of the output devices at mid-supply, unloaded, through `signoff sim --samples 30`; the deck was a working
file and is not kept). The cost is 56 uA of supply current; Iq is 316 uA at typical (`signoff sim
signoff/rrbuf.toml op --corner typical`).
