# rrbuf_bias: the VGS/R follower ran out of headroom under a standard PMOS diode

**What failed.** The first trim reference summed its VGS/R part into a pfet_01v8 diode at VBT of W/L = 1.25. VBT sat
at 0.53 V at ss, 5 mV above the follower's source, so MTF ran in triode with its gate at VDD. RT's current was then
(VDD - VSG) / R rather than VGS / R, and the unit current followed the supply.

**Cause.** The diode's VSG (about 1.27 V at 4 uA) plus MTA's VGS plus MTF's saturation voltage exceeded 1.8 V.

**Fix.** The VBT diode and each DAC's mirror segments are pfet_01v8_lvt of W = 4, L = 2 (the diode five in parallel,
W/L = 10), and MTA is an nfet_01v8_lvt. At ss, -40 C and 1.7 V, VBT is 0.98 V and MTF keeps 0.47 V of VDS.
