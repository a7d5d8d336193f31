# Trim engine bench: the comparator model missed its first window with PRE_CLK = 5

**What failed.** With the engine's preset shortened from 20 to 5 clocks, `make rtl-test` failed twice at
(PRE_CLK, WAIT) = (5, 30): the first known answer (3.3 LSB gave code 32, expected 29) and the search that starts
as an asynchronous reset releases (code 31, expected 52). The engine was not at fault.

**Cause.** The bench's comparator model opens its decision window WAIT - 0.5 clocks after each fall of pre, in
an `always @(negedge pre)` block with delays. The X -> 0 of pre at time 0, and its fall at an asynchronous
reset, start that block too; with a 5-clock preset the first real fall of pre came while the block was still
waiting, so that bit saw no window and the model answered the wrong way. With a 20-clock preset the first fall
came late enough.

**Fix.** A rise of pre disables the pending window block (tests/rtl/tb_rrbuf_trim.sv). The bench passes at
(5, 30), (1, 1) and (3, 7), and still catches all 12 planted slips.
