# input_gm read the open loop, not the input stage

**What failed.** The first cut of benches/input_gm.sp swept the input with the summing and output stages attached
and their loop open, and read the current out of the input stage's drains. Its deviation over the input range
moved with the output stage's operating point, and at the rails it read more than the loop's UGB deviation.

**Cause.** With the folding nodes free, the open loop's output swing came back through the Miller capacitors onto
the folding nodes, and the pairs' output conductance added a term to the drain currents that is not the input
stage's transconductance.

**Fix.** The bench holds each folding node at AC ground with 1 F to ground (the short-circuit transconductance);
the operating point is still the summing stage's own. The block row input_gm_flat (signoff/rrbuf_input.toml)
reads this figure.
