# Logic bench: a negative delay hung the bench

**What failed.** The first run of tests/logic/tb_rrbuf_logic.sv stopped at its watchdog (19.5 ms) in the first
case that drops test (in a preset), with no figure printed.

**Cause.** The case moved test's fall by a fixed-seed delay drawn from -200 to +200 ns around a quiet point.
Icarus 13 takes a negative real delay as an unsigned time of about 1.8e19 ps, so the process never woke (a
three-line test showed `#(-50.0)` ending at 18446744073709504512 ps).

**Fix.** The delay is drawn from 0 to 400 ns after the quiet point, so every delay in the bench is positive.
