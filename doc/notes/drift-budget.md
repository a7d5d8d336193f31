# Drift after trim against the 5 uV/C stretch row

**What failed.** The stretch row for the offset drift after trim (at most 5 uV/C from 27 C to -40 C and 105 C)
is missed: over the 30 fixed-seed samples at typical the drift after trim was 0.68 to 13.7 uV/C, with 10 samples
over 5 uV/C (`make signoff` at commit b1105cd, core blocks extracted). The row gates nothing, and nothing was
changed for it in this design.

**Cause.** The trim corrects the offset with a current, and the current does not track the offset over
temperature. The trim step referred to the input is

    LSB = 2 I_u / (gm_N + gm_P)

The unit current I_u is a mirror of the beta multiplier's reference, so it is proportional to U_T / R. The pairs
run at tail currents from the same reference; in weak inversion gm = I / (n U_T) would be proportional to 1 / R,
the ratio proportional to n U_T, that is to absolute temperature (3300 ppm/C at 27 C), and the resistor's own
temperature coefficient would cancel. The pairs are nearer moderate inversion, and the measured step moves less:
`make mismatch` at commit ab9e60d (doc/mismatch.md; DAC schematic, core blocks extracted) gives 0.708 mV at 27 C
and 0.615 mV at -40 C on the slow process, 0.744 mV at 27 C and 0.855 mV at 105 C on the fast process, about
1900 to 2000 ppm/C. The offset it corrects comes mostly from threshold mismatch and hardly moves with
temperature. A die that needs a correction V_c at 27 C therefore drifts by about

    drift = 0.002 / C x V_c = 2 uV/C for each millivolt corrected

from the step alone. The samples show somewhat more: wherever the correction was 2 mV or more, the drift after
trim was 2.2 to 3.5 uV/C for each millivolt of offset before trim (the worst of the 30 samples needed 5.3 mV,
code 39, and drifted 13.7 uV/C; the worst of 200 in `make mismatch` needed 6.2 mV and drifted 17.9 uV/C).
Samples with smaller corrections scatter between 0.7 and 4.9 uV/C. The drift of the residual and of the pairs'
own offset adds to the step's share; this record does not separate them.

**Budget.** At about 3 uV/C a millivolt, a drift of 5 uV/C allows a correction of about 1.5 mV, before the drift
of the residual is added. A design that meets the row over the full 20 mV span needs a trim step whose temperature
coefficient is below 250 ppm/C, about 8 times less than the 1900 to 2000 ppm/C measured. One way is a unit
current taken from a temperature-independent voltage over a resistor of the same type as the bias resistor, so
that the step becomes proportional to that voltage instead of to n U_T. That change is not made in this design.

**Since then.** The unit current now comes from a reference that blends a PTAT current with a VGS/R current, so
that the step at mid-supply moves -204 ppm/C instead of +2000 (doc/notes/trim-step-top-end.md for the top end).
That was the first attempt at this row, and it meets it: over the 30 fixed-seed samples at typical the drift after
trim in mode 00 was 0.17 to 3.87 uV/C (`make signoff` at commit 23eb35a, core blocks extracted, DACs schematic).
