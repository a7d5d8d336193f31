# rrbuf_trimdac: a W=0.42 L=20 unit stack finds no operating point at ss

**What failed.** With each unit three nfet_01v8 of W = 0.42 um, L = 20 um in series, every deck at the ss corner
stopped with "Transient op failed, timestep too small" (gmin and source stepping failed too), at any temperature.
tt and ff ran.

**Cause.** A diode-connected stack of that device alone, fed by 100 nA, already fails at ss; a single device of the
same size and a stack of L = 15 devices converge. The kit's ss parameters for the W = 0.42, L = 20 bin give the
stack's inner nodes no solution that ngspice reaches from zero.

**Fix.** Four devices of L = 15 in series: the same 60 um of length and 25.2 um2 of gate, the same current and
spread, and an operating point at every corner.
