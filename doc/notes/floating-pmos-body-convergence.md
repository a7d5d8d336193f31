# Floating PMOS with the body at its source: no operating point under mismatch

**What failed.** To give the class-AB replica stack (MRPS, MRP1, MRP2 in cells/rrbuf_bias.spice) more room at
slow_cold, the floating PMOS of the summing stage (MFPA, MFPB) and their replica MRP2 were moved into n-wells at
their sources, which removes their body effect. With that change 18 of 30 mismatch samples at fast_hot found no
operating point at some input levels of the common-mode sweep (`signoff sim signoff/rrbuf.toml cmsweep --corner
fast_hot --samples 30`, schematic).

**Cause.** Not found. ngspice's operating-point search failed on those samples, and the same samples converge
with the bodies at VDD; no further analysis was run.

**Fix.** Bodies back at VDD (commit 23f7a47). The replica stack's room at slow_cold came instead from a higher
class-AB current (doc/notes/class-ab-slow-cold-current.md).
