# PMOS current sources at 1 uA/um took too much headroom

**What failed.** The PMOS current sources (bias master, P-pair tail, summing-stage tops) first ran at 1 uA per
um of width at L=1. Their VSG and VDSsat took more of the 1.7 V supply than the stacks below them could spare
at slow_cold (core deck runs before the top was wired; their figures were not kept).

**Cause.** VDSsat and VSG grow with current density; at -40 C and ss the threshold rises too.

**Fix.** 0.5 uA/um for every PMOS source (bias master W=4 L=1 at 2 uA; P tail W=32 L=1 at 16 uA; summing tops
W=60 L=1 at 30 uA). Their area doubled, and their matching improved with it.
