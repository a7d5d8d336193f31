# Logic bench: the model's LSB read through the engine

**What failed.** With the engine's planted slip no_xor32 (tests/rtl/mutants.sh), which drops the XOR from
code = trim_in ^ 32, the logic bench stopped with "the model's LSB can't be read" instead of counting
failures.

**Cause.** The bench read the LSB from two follower runs whose codes it set through trim_in, so the reading went
through the engine's normal-mode path. With that path wrong the two codes swapped and the LSB came out negative.

**Fix.** The bench drives the model's D pins itself (codes 16 and 48) for the LSB reading and hands them back to
the engine afterwards. The same slip now gives 48 failures, from the round trips and the returns to normal mode.
