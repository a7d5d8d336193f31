# trim bench: the drift figure read about 1e-11 uV/C after a variable was reused

**What failed.** After the trim bench learnt to take its base temperature from the corner (SIGNOFF_TEMP), its
runs at typical, slow_cold and fast_hot (`signoff sim ... trim --samples 0`) printed drift_uv_per_c of 1.5e-11 to
5e-11, while the same runs' logs held offsets that differ by tens of uV between -40, 27 and 105 C.

**Cause.** benches/trim.tcl named the base temperature `t0` and later reused `t0` for the run's start time in
milliseconds, so the drift was divided by about 1.7e12 kelvin.

**Fix.** Separate names (temp0, t_start); SIGNOFF_TEMP must be set to a number, or the bench fails. Rerun at the
three corners: see doc/design_review.rst (R5, R11). The drift procedure itself (meas::drift) was right and is
tested in tests/meas/run.tcl with slopes that differ in both orders.
