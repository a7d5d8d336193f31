# cosim_search: a control vector named like a node, and vector(n)

**What failed.** The first cosim_search deck for the modes read every search right and still printed
`SEARCH FAIL`. After a `let rerr = ...` in the loop, each later `meas tran vrerr find v(RERR) at=...` failed and
left its start value of -100. Separately, the searches whose expected range_err was 0 were marked wrong.

**Cause.** ngspice's vector names are case-blind and share one name space with the transient's node vectors:
`let rerr` replaced v(RERR) in the current plot, so the measures read the new one-point vector. The same hit a
`let off = ...` against the deck's node `off`. And `vector(5)` is the vector 0, 1, 2, 3, 4, not five zeros, so
an expected-flag vector that set only its last entry held 1, 2 and 3 in the others.

**Fix.** Control vectors in the cosim decks never take a node's name (`rflag`, `offv`), and every entry of a vector
made with vector(n) is set. benches/cosim_search.sp then prints `SEARCH PASS`.
