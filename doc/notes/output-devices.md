# rrbuf_output: standard-threshold output devices left no room for the class-AB control

**What failed.** With pfet_01v8 and nfet_01v8 as the output pair, the floating class-AB control of rrbuf_sum
could not hold its operating point at slow_cold (1.7 V, -40 C): the control pair sits between GP and GN, and
VSG(pfet_01v8) + VGS(nfet_01v8) at the planned 100 uA quiescent current is about 1.09 V + 0.75 V = 1.84 V, more
than the 1.7 V supply (hand sum from the kit's ss models at -40 C, checked with an op run of the output stage
alone at slow_cold; no figure of the whole buffer was taken with these devices).

**Cause.** Two threshold voltages plus overdrive stacked across the supply; at -40 C the standard devices'
thresholds rise by about 0.1 V each.

**Fix.** MOP is pfet_01v8_lvt and MON nfet_01v8_lvt (cells/rrbuf_output.spice), each sized so that its VGS at
100 uA is 0.4-0.8 V over the corners. The architecture table names pfet_01v8 / nfet_01v8 for the output; the
LVT flavours are the same kit's devices with lower thresholds. The output replicas in rrbuf_bias use the same
LVT devices.
