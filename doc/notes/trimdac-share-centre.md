# rrbuf_trimdac: a 2:1 steering replica hands over 18 mV below the input stage

**What failed.** With each DAC line split by a VSW-gated device of two fingers against an INP-gated device of one
(the stage's two pair devices against MSW), the DAC's share s_P differed from the stage's own by up to 0.11 at
INP = 1.2 V at typical (0.31 against 0.42).

**Cause.** The replica runs in weak inversion, where its hand-over centres at VSW + n U_T ln 2. The stage's P pair
runs near moderate inversion at 0.05 uA/um, and its hand-over sits about 18 mV higher and is a little softer.

**Fix.** Three fingers against one (W = 9, nf = 3 against W = 3): the centres agree, and the worst error is 0.04
at typical. Narrower devices (moderate inversion) also soften the replica, but make the split depend on the
line's current, which changes with the code.
