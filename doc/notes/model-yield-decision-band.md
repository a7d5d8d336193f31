# Yield record: codes one off next to a rounding boundary with the comparator's band

**What failed.** `tclsh scripts/model_yield.tcl build/sim/model3/spec/model/typical/model.params build/model/yield
10000 1 2 1.8 5 30` at commit 7d2b1f7 (the model with the auto-zeroed comparator and its 5 mV band, parameters of
the model bench at typical on the two-DAC top) stopped with failures: 21 of 7744 searches inside the span gave a
code other than 32 - round(offset / lsb), 16 residuals lay between 0.501 and 0.5031 LSB, and one offset just past
the span gave a code next to 0 or 63 without range_err.

**Cause.** Next to a rounding boundary the residual overdrive at a decision is a few microvolts, and the open loop
then needs longer than WAIT (30 us) to move OUT by the band. CMP is still unknown when the engine samples it, and
in Icarus the engine's `if (cmp_s)` takes an unknown as 0, so the bit is kept. This is the decision band that the
residual budget (1/2 + DNL + delta) LSB carries as delta, here about 0.003 LSB. The script's limits (no wrong code,
no residual past 0.501 LSB) are those of the earlier model, whose comparator decided at once.

**Fix.** Not made yet. The record needs limits that carry the band (a code one off allowed within delta of a
boundary, with delta read from the model's band, gm and WAIT), and a count of decisions taken on an unknown CMP,
which the logic bench already counts as failures.
