# Icarus 13: $isunknown of a concatenation

**What failed.** The first run of tests/rtl/tb_rrbuf_trim.sv reported "unknown output" on every clock, with
every printed output bit 0 or 1 (44452 failure lines).

**Cause.** Icarus Verilog 13 returns 1 for `$isunknown({a, b})` when a and b are known (a two-line test showed
it); on a packed vector variable it is right.

**Fix.** The bench gathers every output into one vector `outs = {range_err, done, fuse, pre, code}` and tests
`$isunknown(outs)`. A second slip in the same run: a loop that waited on `@(posedge clk)` and then read done
counted one edge too many (done is updated in the NBA region); the loop now waits #1 after the edge.
