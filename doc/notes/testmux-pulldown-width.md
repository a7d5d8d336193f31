# rrbuf_testmux: a W=0.42 L=20 pull-down had no operating point at slow_cold

**What failed.** The TEST and PRE pull-downs were first nfet_01v8 W=0.42 L=20 stacks. At slow_cold (ss,
-40 C) ngspice found no operating point for the block with them (the block bench of the first cut).

**Cause.** Not found in full: the kit's ss model at the minimum width and the longest length sits at a bin
edge; at W=0.5 the same stack converges at every corner.

**Fix.** W=0.5 L=20 (two in series), about 1.5 uA with the pin driven high. The testmux bench at typical
(signoff sim, schematic) shows a floating TEST pin held at VSS and TG_fb at most 540 Ohm over FB.
