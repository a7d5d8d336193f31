# P pair in triode at the bottom of the input range

**What failed.** At fast_hot with 0.1 V at the input, the P pair (pfet_01v8_lvt, its body at the tail node PS)
had 77 mV of source-drain voltage: it left saturation, and the UGB at the bottom of the range fell away from its
mid-supply value (an operating-point deck at 0.1 V input through `signoff sim --corner fast_hot`, schematic; the
deck was a working file and is not kept).

**Cause.** At ff and 105 C an LVT PMOS in weak inversion needs only about 0.15 V of source-gate voltage with its
body at its source. PS then sits 0.25 V above ground, and the pair's drains PDA and PDB sit on the bottom mirror
of the summing stage, which needs its own saturation voltage.

**Fix.** The P pair's body, and the switch devices' (MSW and its replica MSWR), go to VDD in an n-well of their
own (cells/rrbuf_input.spice, rrbuf_bias.spice). The body effect raises the source-gate voltage, PS sits higher,
and the pair keeps 0.18 V of margin above its saturation voltage at 0.1 V input at fast_hot. The cost is a larger
source-gate voltage at the top of the range, where the N pair carries the current anyway.
