# Trim bench: a trial code without its bit (a lost output event of the co-simulated engine)

**What failed.** In a 30-sample run of the trim bench at typical (signoff sim, cells with the larger steering
replicas), sample 23's DAC_N search presented code 26 for its sixth decision as well as its fifth: bit 0, the bit
under trial, never reached the DN0 pin, the search ended at code 26, and the offset at VDD - 0.2 V was -0.492 mV
(-0.66 LSB) where code 27 gives about +0.25 mV. The engine's logic cannot produce that sequence: after the fifth
decision at code 26 the next trial is 27 (cmp = 0) or 25 (cmp = 1). The other 179 searches of that run and of the
run before it presented every trial bit.

**Cause.** Not found. The same deck, run again by hand with the same library, found code 27, so the event was lost
in the co-simulation (the vlnggen shim or the event queue of d_cosim), not in the engine. The run that lost it
shared the machine with four other ngspice runs.

**Fix.** The trim bench checks that each decision's trial code carries the bit under trial (the pins 50 ns before
PRE falls). If a search shows a lost bit, it runs the whole deck once more and prints cosim_reruns = 1; if the
rerun loses a bit too, the bench fails.
