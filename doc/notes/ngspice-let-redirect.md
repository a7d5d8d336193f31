# trim bench: `>` in an ngspice `let` is an output redirection

**What failed.** The first trim bench computed the found code in its .control block as
`let cf = 32*(fd5 > 0.9) + ...`. ngspice took `>` as a redirection of the command's output to a file named
after the rest of the line; `cf` was never defined, `echo found_code = $&cf` failed ("&cf: no such variable")
and `alterparam code =` had no value, so the normal-mode offset was measured at code 32.

**Cause.** In ngspice's control language `>` and `<` redirect, as in a shell; the comparison operators are
`gt`, `lt`, `ge`, `le`.

**Fix.** benches/trim.tcl writes `gt`. The bench also cross-checks the code it reads from the D pins in the
written waveforms against the deck's `found_code`, and fails on any "Error" line in the ngspice log.

**The same family, in benches/poles.sp.** A vector named `gt` (the TG's conductance) made
`let p_inn = gt / (...)` a syntax error: `gt` is the operator. The vector is named `gtg`. The same deck's pole
estimates from the op vanished with the following `ac` (doc/notes/wrdata-let-vector-lost-after-op.md); they are
kept in control variables (`set pout = "$&p_out"`) across it.
