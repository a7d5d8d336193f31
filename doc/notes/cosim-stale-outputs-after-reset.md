# d_cosim outputs stale after `reset` (second transient in one ngspice run)

**What failed.** A search in a first transient found code 29 (fuse word 61). After `alterparam` and `reset`, a
second transient in normal mode with trim_in = 61 must show code 61 ^ 32 = 29 on D0..D5; it read code 0, and the
fuse pins read 0 instead of 32 (benches/cosim_rerun.sp with the arm pulse removed: `RERUN FAIL: 2 wrong`).

**Cause.** The shim that `ngspice vlnggen` compiles into the library (ngspice-45,
scripts/src/verilator_shim.cpp) keeps the last value it reported for each output bit in a static array and
reports a bit only when it differs from that value. `reset` re-creates the d_cosim instance and XSPICE starts
every output at 0 again, but the library is not re-initialised, so the array still holds the first run's last
values: a bit that is 1 at the end of the first run and 1 at the start of the second is never reported. This
hits the trim bench exactly (search, then the found code as a static pin after alterparam and reset). The same
static array means one instance of a given library per run.

**Fix.** The cosim wrapper has an extra input bit, arm (i[10]); while it is 0 every output is 0. The subcircuit
benches/include/trim_engine.sp drives arm 0 -> 1 -> 0 -> 1 in the first 15 ns of each run: the 0 phase brings
the shim's history to all-zero (what XSPICE holds after reset), the last rise reports every bit that is 1.
Outputs are valid from 20 ns. benches/cosim_rerun.sp now prints `RERUN PASS` (code 29, fuse 32 in the second
run). The engine itself (rtl/rrbuf_trim.sv) is unchanged.
