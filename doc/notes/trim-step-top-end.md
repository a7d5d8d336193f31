# Trim step at the top of the input range drifts with temperature

**What failed.** The flat-step reference brings the input-referred trim step within its +-250 ppm/C target at
INP = 0.2 V (DAC_P, -154 ppm/C at typical) and at mid-supply (both DACs, -204 ppm/C), but not at VDD - 0.2 V
(DAC_N): +554 ppm/C at typical, +520 at slow_cold and +568 at fast_hot (trimspan at 27 C and 1.8 V, schematic DACs,
`make signoff` at commit 23eb35a, row step_tc_high).

**Cause.** The step at each end is the DAC's unit current over the gm of the pair that works there. The P pair runs
at 0.05 uA/um, in weak inversion, so its gm follows 1/(n U_T) of its tail; the N pair runs at 0.32 uA/um, near
moderate inversion, where gm falls more slowly with temperature. Both DACs take their gate lines from one
reference (VBT, a blend of a PTAT current and a VGS/R current), so one temperature coefficient serves two pairs
whose gm differ by about 700 ppm/C. Any single blend leaves at least one end about 350 ppm/C out.

**Attempts.** Each is the bias cell's blend (the VGS/R resistor XRT and the PTAT mirror XMTP, sized to keep the
step at 27 C), with the step's worst deviation from -40 C to 105 C in ppm/C at the low end, mid-supply and top end
on the slow / fast process.

| attempt | XRT l, XMTP W | low end | mid-supply | top end | run |
|---|---|---|---|---|---|
| 1 (in the design) | 290 um, 16.8 um | 197 / 74 | 170 / 198 | 521 / 589 | `make signoff` at 2bf75a0 |
| 2 | 220 um, 11.9 um | 1025 / 888 | 867 / 1019 | 456 / 453 | `signoff sim signoff/rrbuf.toml trimstep --corner slow_cold,fast_hot` on the cells of 3caccd3 with this change |
| 3 | 275 um, 15.7 um | 361 / 230 | 209 / 356 | 382 / 458 | the same with this change |

The three points lie on one line: moving the blend shifts both ends together, and the top end stays about 520 to
710 ppm/C above the low end, wider than the 500 ppm/C that +-250 ppm/C allows. Attempt 3, the blend that centres
the two ends, misses at both (about +-400 ppm/C). Attempt 1 stays in the design because it holds the low end and
mid-supply, where the single-point trim and the drift stretch row are judged. A second reference for DAC_N (its
own blend, one more gate line from the bias cell) is the fix; it is not made here, and the row stays in
signoff/pending.
