# rrbuf trim engine (rtl/rrbuf_trim.sv) and its d_cosim model

## Function
In test mode (test = 1) a 6-bit successive-approximation search, MSB first: for each bit, set it; pre high for
PRE_CLK clocks (the follower loop presets OUT to INP); pre low for WAIT clocks; sample cmp through two flops;
clear the bit if cmp = 1. Then done rises; code and fuse hold until test falls; range_err = 1 when the code is 0
or 63. A search starts on a synchronised rising edge of test with rst_n high (also with test high as reset
releases); test low aborts to idle and clears done, pre and range_err within 3 clocks. In normal mode
code = trim_in ^ 32 (combinational, from the raw test pin); fuse = sar ^ 32. rst_n asserts asynchronously and
de-asserts through two flops. With the DAC's half-LSB unit on in test mode the search rounds: the found code is
round(32 - offset/LSB).

## Timing (exact, Icarus bench)
| figure | value |
|---|---|
| clocks per bit | PRE_CLK + WAIT + 2 |
| clocks per search, first clock edge after test rises to the edge that raises done | 3 + 6 (PRE_CLK + WAIT + 2) |
| defaults PRE_CLK = 5, WAIT = 30 | 225 clocks: 225 us at 1 MHz, 2.25 ms at 100 kHz |
| raw cmp captured | WAIT clocks after pre falls (WAIT >= 1, PRE_CLK >= 1 enforced at elaboration) |
| after rst_n rises with test high | 2 more clocks (reset synchroniser) |

WAIT is to be set from the slowest decision measured on the transistors (`make WAIT=n`).

Raise test at least 25 us after the supply reaches its level. The trim units' gate VBT carries the gates of all 64
units and settles to 0.1% within 12 us at typical and 14 us at the slowest corner; a search started earlier sees
a trim step that is still moving.

## d_cosim model
`make` builds build/rrbuf_trim_cosim.so (Verilator via `ngspice -- vlnggen`, see doc/notes/vlnggen-build.md).
Wrapper rtl/rrbuf_trim_cosim.sv: i[10:0] = {arm, trim_in[5:0], cmp, test, rst_n, clk},
o[14:0] = {range_err, done, fuse[5:0], pre, code[5:0]}; vectors are listed MSB first in the instance.
arm re-synchronises the outputs after `reset` (doc/notes/cosim-stale-outputs-after-reset.md).
benches/include/trim_engine.sp: subcircuit `rrbuf_trim_dig CLK RSTN TEST CMP TI0..TI5 D0..D5 PRE DONE RERR F0..F5`;
inputs by adc_bridge at vdd/2 with 1 ns delay and 5 fF load each; engine delay 1 ns; outputs 0/vdd by dac_bridge,
1 ns edges, 1 kOhm each. One instance per run. Model line `simulation="$ROOT/build/rrbuf_trim_cosim"`.

## Measured (plain ngspice, typical header, behavioural comparator; not the IP)
| deck | figure |
|---|---|
| benches/cosim_order.sp | walking one on TI0..TI5 returns on D0..D5 as trim_in ^ 32 (7 of 7 steps); cmp stuck at 1 gives code 0, fuse 32, done, range_err, 6 pre pulses: ORDER PASS |
| benches/cosim_search.sp | offsets +3.3, -7.7, +5.7, -2.3 LSB give codes 29, 40, 26, 34 (residual +0.3, +0.3, -0.3, -0.3 LSB), fuse = code ^ 32, range_err 0; search 224.2 us from TEST crossing vdd/2 to DONE crossing vdd/2 at 1 MHz (PRE_CLK = 5, WAIT = 30): SEARCH PASS |
| benches/cosim_rerun.sp | search (code 29), then alterparam + reset, normal mode with fuse word 61: code 29, fuse 32: RERUN PASS |
| tests/rtl (Icarus) | 152 searches a parameter set at (5, 30), (1, 1), (3, 7): 1955 checks, 0 failures each; 12 of 12 planted slips caught |

## Testbench (tests/rtl)

tests/rtl/tb_rrbuf_trim.sv is a self-checking Icarus testbench (iverilog -g2012). A behavioural comparator
stands in for the analog side. With the engine's code and the half-LSB unit on in test mode,
x = offset + (code - 32 - 1/2) with the offset in LSB, and cmp = test & (x > 0). The decision is shown only in a
window of one clock centred WAIT clocks after pre falls, which is the engine's sampling edge. Outside that window
cmp shows the complement, so a sample taken one clock early or late gives a wrong code. The right code rounds,
round(32 - offset) = floor(32.5 - offset).

The cases are:

- reset asserted asynchronously with the clock stopped, with no unknown output during or after it;
- normal mode, code = trim_in ^ 32 for all 64 words;
- known-answer searches at x.3 and x.7 LSB of both signs, and every code 0 to 63 from both sides;
- the cycle count and the pre pulses of each search;
- re-entry after test falls and rises again, and test dropped mid-search (abort, done cleared, a later search
  correct);
- offsets beyond the span and cmp stuck at 0 and at 1 (range_err);
- test already high as reset releases (a search starts), and trim_in moving during a search (no effect).

Every output is checked for X and Z on each falling clock edge from the first reset. The testbench prints a
failure count and ends with $fatal on any failure. PRE_CLK and WAIT pass to the engine
(`iverilog -P tb_rrbuf_trim.WAIT=5 ...`); `make rtl-test` runs three pairs.

tests/rtl/mutants.sh (`make rtl-mutants`) plants twelve plausible slips in copies of rtl/rrbuf_trim.sv under
build/mutants/, one sed edit each, and the testbench must fail on every one. An edit that no longer applies,
because the source changed, counts as a failure.

## Logic bench and reset test (tests/logic)

The logic bench (tests/logic/tb_rrbuf_logic.sv) runs the engine against the real-number model
(model/rrbuf_model.sv) in Icarus, so that every decision comes from the model's comparator and not from a
behavioural stand-in. FB is tied to OUT, the input sits at VDD/2 (1.8 V supply), and TEST drives the engine and
the model alike. The engine's code and pre reach the model, and the model's CMP reaches the engine, 2 ns late.
The tester clock is 1 MHz, and each half period is moved by up to 20 ns with a fixed seed, so input changes never
line up with a clock edge.

The bench first reads the model's LSB from two follower runs with D driven to 16 and then 48, bypassing the
engine. Every offset below is given in that LSB, so the bench follows the model's parameters without a number
typed in. The expected code of an offset inside the span is round(32 - offset/LSB).

| case | what is checked |
|---|---|
| known answers at +-0.3, 0.7, 5.3, 5.7, 17.7 and 30.3 LSB | code, fuse = code ^ 32, range_err low, the search's clock count, the result held until test falls |
| round trip after each known answer | the fuse word fed back as trim_in with test low gives the found code, and the model's follower error is within 0.65 LSB |
| offsets of +40 and -40 LSB | code 0 and 63, range_err high |
| the engine's cmp forced to 0 and to 1 | code 63 and 0, range_err high |
| test dropped in bit 4's preset and in its wait | code = trim_in ^ 32 at once, pre, done and range_err low, no search while test is low, a correct search after |
| re-entry | a second search with no reset gives the same code |

Every case returns to normal mode at its end, where code must be trim_in ^ 32 as test falls and done, pre and
range_err must be low three clocks later. The bench prints one FAIL line naming the case for each failed check and
ends with `failures = N`.

The reset test (tests/logic/tb_rrbuf_reset.sv) checks every bit of every output for X and Z from the moment reset
is asserted to the end of each sequence, every 50 ns and at each output change. It runs the engine alone through
these sequences:

| sequence | inputs |
|---|---|
| power-up with test low | clk unknown during reset, then running before release; cmp unknown |
| test high through reset | trim_in and cmp unknown; a search starts at release |
| test low, clock stopped low at release | cmp unknown |
| test high, clock stopped high at release | trim_in unknown |
| reset in mid-search | test held high, clock running |
| reset pulse of 100 ns between clock edges | test low |
| release on a rising clock edge | test low |

An input is left unknown only where the engine must not read it. The fuse word is not used while test is high, and
cmp is used only at a search's decisions, so both may be X until then. TEST is never X, because a
floating TEST pin is held low. The test counts each output bit that is unknown at some check in a sequence once,
prints a FAIL line for it and ends with `reset_unknowns = N`.

benches/logic.tcl compiles and runs both in $SIGNOFF_DIR and prints `failures` and `reset_unknowns`, which the
rows logic_bench and logic_reset hold to 0. It exits non-zero when a compile or a run fails, when a figure line is
missing or when the number of FAIL lines differs from the count. The bench has no analog corner and runs once.
You can run it in either of two ways:

    signoff sim signoff/rrbuf.toml logic --corner typical
    make logic

The planted fault tests/faults/range_err_from_trial.patch flags range_err from the trial code in sar instead of
the decided code. The logic bench catches it at the offsets of -30.3 and +40 LSB and with cmp stuck at 1.

## Trim bench (benches/trim.tcl)

The trim bench is a command bench of signoff/rrbuf.toml: one ngspice run for each corner and mismatch sample, on
the six blocks of the netlist that signoff hands it, wired by cells/rrbuf.spice in the shared bench environment
(supply, 1 kOhm source, 5 pF parallel 10 kOhm, FB tied to OUT). Each run does three things.

1. Test mode. The Verilated engine searches against the transistors: a 1 MHz tester clock and RSTN through
   1 kOhm with 1 ns edges, TEST rising at 20 us, the input at VDD/2. The engine drives D5..D0 and PRE and reads CMP.
2. Normal mode. The found code goes to D5..D0 as a static pin (alterparam, reset; the engine is cut off by
   1 GOhm) with TEST low. An operating point gives the trimmed offset at the corner's temperature T0 (27 C at
   typical, where the offset rows run), a DC sweep of the input from 0.1 V to VDD - 0.1 V gives the follower error
   after trim, and two more operating points at the other two of -40, 27 and 105 C, code held, give the drift.
3. Code 32, reset, an operating point: the untrimmed offset.

The offset is V(OUT) - V(INP) at the pins, in normal mode, input at VDD/2, full load. The bench prints:

| figure | meaning |
|---|---|
| vos_trimmed_mv | offset magnitude after trim, at T0 |
| vos_untrimmed_mv | offset magnitude at code 32 |
| vos_signed_uv | signed offset after trim (the residuals must centre on zero) |
| err_trimmed_mv | largest follower error, input 0.1 V to VDD - 0.1 V, with the found code |
| drift_uv_per_c | the larger of abs(vos(T) - vos(T0)) / abs(T - T0) over the two other temperatures |
| code | the code the engine found, read from the D pins at the end of the search |
| search_us | from TEST's rising edge to DONE's rising edge |
| decide_us | the slowest comparator decision: from PRE's fall to CMP's last crossing of VDD/2 before the next PRE rise or DONE |
| wait_us | WAIT of the built engine at this clock, to read decide_us against |
| range_err | 1 if the engine flagged the search (code 0 or 63) |
| run_s | wall time of the ngspice run |

The bench exits non-zero when ngspice fails, a measure fails, DONE never rises or a D pin sits between the
rails. Its deck is written to $SIGNOFF_DIR/trim.sp from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the project's
includes, with $ROOT replaced by the project's root.
