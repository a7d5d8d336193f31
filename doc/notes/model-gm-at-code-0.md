# Model bench: gm read at code 0 after the pair trim

**What failed.** After the merge of the two-DAC top (commit 931340a), the model bench gave ugb_err_pct = 6.25,
8.35 and 6.39% at typical, slow_cold and fast_hot, against 1.96, 1.57 and 3.12% before, while the transistors'
UGB had not moved (10.974 MHz at typical, 10.978 before). The model's gm at mid-supply read 293.4 uS.

**Cause.** The bench's own code drivers for the DAC currents started at 0, so the AC runs for gm and the
transimpedance ran with both DACs at code 0. With every unit on one side the folding nodes' currents shift, and
the pairs' gm at mid-supply reads 293.2 uS at code 0 against 306.0 uS at code 32 (typical, the model_input deck
rerun by hand with bit 5 high). The loop bench runs at code 32.

**Fix.** The deck's core starts with both DACs at code 32 (bit 5 high), and the code-0, 32, 63 and test-mode DC
sweeps set their codes after the AC runs. Note that the pairs' gm moving by 4% between code 32 and code 0 is a
property of the circuit, and the model, whose gm does not depend on the code, does not show it.
