# Trim search: one comparator decision past WAIT

**What failed.** In `make mismatch` at commit ab9e60d (200 fixed-seed samples at typical, core blocks extracted),
the search of sample 181 had its comparator's last crossing 30.7 us after PRE fell, past the engine's sampling
edge at WAIT = 30 clocks (30 us at 1 MHz). Over the 30 samples at each corner the slowest decision was 18.4 /
24.2 / 13.7 us, so CI's samples never showed it. The offset after trim of sample 181 was -371 uV, inside the
0.5 mV row.

**Cause.** A decision is slow only when the comparator's overdrive is tiny. With the half-step unit on, every
trial level of the search lies on a boundary between two codes' rounding intervals, so at such an overdrive
either answer is nearly as good: a decision read wrong at an overdrive x lands on the neighbouring code, and the
residual grows by at most |x| beyond half a step.

**Fix.** None in this design: the late decision cost microvolts, not the row. A longer wait (`make WAIT=n`) adds
6 clocks to a search for each clock of WAIT; it is for the trim procedure to choose.
