# decide bench: the broken loop made the transient a hundred times slower at 0.2 V

**What failed.** The decide bench measures the loop's UGB with the loop broken at FB (1 GH, 1 F, as in loop1),
then runs the comparator's transient in the same deck. With the break left in place, the transient at 0.2 V
ran for 17 minutes at a 2 ns step and more than 5 minutes at 20 ns, against 5 s at VDD/2.

**Cause.** Not found in full. The buffer beside the comparator is held only by the 1 F capacitor in the
transient, and at 0.2 V its operating point makes the solver take tiny steps.

**Fix.** The break is parameterised (lbreak, cbreak) and closed again for the transient (1 nH, 1 fF), so the
buffer sits still as a follower. The whole bench then takes about 20 s a corner.
