# rrbuf_trim: WAIT = 0 sampled the preset, not the decision

**What failed.** Nothing in a run: the engine as received documented "PRE_CLK >= 1, WAIT >= 0". With WAIT = 0
the first cmp synchroniser flop captures cmp at the same clock edge that releases pre, i.e. the comparator's
state in the follower preset, not the open-loop decision the architecture describes ("release pre and wait WAIT
clocks; sample cmp").

**Cause.** The timing (raw cmp captured WAIT clocks after pre falls) is right for WAIT >= 1 only.

**Fix.** rtl/rrbuf_trim.sv stops elaboration with $error for WAIT < 1 or PRE_CLK < 1 (Verilator, Yosys/slang
and Icarus all stop). The Icarus bench runs at (20, 30), (1, 1) and (3, 7); benches/cosim_search.sp built with
WAIT = 1 fails as it should (its comparator's decision settles 3.5 us after pre falls).
