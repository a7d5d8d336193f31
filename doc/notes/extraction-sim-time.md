# Extracted blocks tripled the simulation time

**What failed.** With the three drawn blocks simulated from their extracted netlists, the sign-off's benches took
about three times as long: the step bench at typical took 31.5 s of CPU against 10.6 s (`signoff sim
signoff/rrbuf.toml step --corner typical`, on 8 loaded cores, commit 9cc579f; the slower run from a copy of
signoff/rrbuf.toml that points at build/extracted/CELL.spice instead of CELL.merged.spice). The 30-sample trim
rows and the mismatch rows would have taken CI past its half hour.

**Cause.** Magic extracts each finger of a generator device as a transistor of its own: 194 in the input stage,
178 in the summing stage, 50 in the output stage, against 11, 14 and 2 instances in the schematic. Each carries
its own model evaluation.

**Fix.** scripts/merge_parallel.tcl joins the fingers of one model with the same gate, body, width and length
between the same two nets into one instance with m = N and mult = N, keeping every wiring capacitor and the
junction totals of each node. The two netlists give the same settling time to 0.05 ns in the step bench above
(0.26946 against 0.26941 us). Under mismatch the joined instance draws one threshold for its N fingers, with the
kit's spread scaled by 1/sqrt(N): the spread of the whole device, though no longer finger by finger.
