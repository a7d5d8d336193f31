# step: the settling time read 5 us with the output settled

**What failed.** After the core was resized, the step bench printed settle_us = 5.0 at every corner (`signoff sim
signoff/rrbuf.toml step`), although the output was within 0.4 mV of its final value 0.3 us after the rising edge.

**Cause.** The post script took the rising step's final value at the last sample before the falling edge's 50%
crossing. The falling input edge (1 ns) couples into OUT through the input pairs' gate capacitance, which is four
times larger than before: OUT moved 3.4 mV within the first 0.4 ns of the edge, before the input was half-way
down, so the "final value" was already off by more than the 1.4 mV band.

**Fix.** benches/post/step.tcl ends the rising record where the input leaves its top by the band, before the
falling edge starts. tests/meas/run.tcl has a case with a 5 mV kick inside the falling edge that fails on the old
window and passes on the new one. Settling is now 0.26 / 0.38 / 0.25 us at typical / slow_cold / fast_hot.
