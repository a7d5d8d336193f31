Design review: cases of the second review of the plan
=====================================================

Cases that held for the plan, each with the run that shows it and what was done. The architecture's own
findings R1-R11 are in docs/design-review.md. Every figure here is from the schematic.

Case 1: phase margin judged at one common mode
----------------------------------------------

A loop bench that measures phase margin only at mid-supply can miss a lower margin elsewhere in the input range,
where the output devices carry different currents and the output pole moves. The loop bench now reads the loop
gain at every cmsweep input point (0.1 V to VDD - 0.1 V in 50 mV steps, full load) and reports the lowest phase
margin as ``loop.pm_deg``, with the input level where it occurs (``pm_cm_v``) and the mid-supply value
(``pm_mid_deg``).

Run: ``signoff run signoff/rrbuf.toml`` at commit b90a783 (and CI's run at 314cc7d, the same figures). Lowest
phase margin 78.2 / 80.2 / 78.0 deg at inputs of 1.25 / 1.6 / 1.8 V (typical / slow_cold / fast_hot), against
87.9 / 87.7 / 86.6 deg at mid-supply: a mid-supply figure alone would have read about 10 deg high. In this design
the worst points are near the top rail and in the pairs' hand-over, not near the bottom rail. The output-pole
budget (at least 3 x UGB) is estimated at mid-supply by the poles bench (5.6 x UGB at fast_hot); at the worst
points the measured margin is the check.
