# A let vector is gone after the next analysis (wrdata probe deck)

What failed: the first version of tests/cases/meas/ngspice/wrdata_probe.sp counted its op runs with
`let k = 0` / `while k < 3` after a tran. ngspice printed "vector k is not available or has zero
length" and "no such vector code", and op.dat was never written; the run still exited 0.

Cause: a vector made by `let` belongs to the plot that is current when it is made. Each `op` (or any
analysis) makes a new current plot, so `k` and everything derived from it vanished.

Fix: loop with a shell variable (`foreach k 0 1 2` ... `alter V1 dc = $k` ... `let code = $k`), and
make the vectors to write (`let code`, `let vos_mv`) after the analysis they describe. A deck's post
script must not trust the exit code alone: read_table fails on the missing file.
