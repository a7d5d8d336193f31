# The loop post-script test first put its lowest phase margin in the middle

What failed: the first loop.tcl test was meant to place the lowest phase margin in the first block
(case a) and in the last block (case b), to test the pick of a worst in both orders. Its own check
("lowest pm is at index 0 / 3") failed: the 0.9 V block (A0 = 2000, second pole 30 MHz: UGB 20 MHz,
pm 56 deg) was the lowest in both cases, so the cases tested the same middle position twice.

Cause: the block parameters were chosen by feel, not from the closed form.

Fix: parameters set from the two-pole closed form (first or last block: second pole at 10 MHz,
pm 52 deg; the others 72-76 deg); the test keeps the self-check so that a wrong case fails loudly.
