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

**Attempts.** One: the blend that centres the P pair's end and mid-supply (above). Moving the blend towards the
N pair's end by its VGS/R share moves the low end out by as much. A second reference for DAC_N (its own blend,
one more gate line from the bias cell) is the fix this note points to; it is not made here, and the row stays in
signoff/pending.
