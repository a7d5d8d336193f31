# rrbuf_bias: a plain diode for the cascode bias left the P pair in triode at fast_hot

**What failed.** The first cut biased the cascodes from single diode-connected devices. At fast_hot with the
input at 0.1 V the P pair ran in triode, and the UGB at the low end of the common-mode sweep dropped with its gm
(core deck runs at fast_hot before the top was wired; the figures of those runs were not kept).

**Cause.** A single diode's gate voltage tracks the threshold, not the saturation voltage the stacked devices
need: at ff and 105 C the drain headroom left below the pair shrank.

**Fix.** VCP and VCN come from self-cascode stacks (MPC2 W=6.4 L=1 on MPC3 W=2 L=4; MNC2 W=2.4 L=1 on
MNC3 W=1.5 L=4), which place the cascode gate one VGS plus about one VDSsat from the rail, and VAP/VAN from
replica stacks at 4 uA.
