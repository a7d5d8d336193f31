# rrbuf trim engine (rtl/rrbuf_trim.sv) and its d_cosim model

## Function
The engine trims the buffer's two DACs, DAC_N and DAC_P (one for each input pair), through a 12-bit code. Bits
[11:6] of trim_in, code and fuse belong to DAC_N and drive the pins DN5..DN0; bits [5:0] belong to DAC_P and drive
DP5..DP0. In normal mode (test = 0) code = trim_in ^ {32, 32}, combinational from the raw test pin, so an unblown
fuse word of 0 reads mid-scale 32 on each half.

In test mode (test = 1) a 6-bit successive-approximation search runs, MSB first: for each bit, set it; pre high for
PRE_CLK clocks (the follower loop presets OUT to INP); pre low for WAIT clocks; sample cmp through two flops; clear
the bit if cmp = 1. Then done rises, and code and fuse hold until test falls. tsel chooses what the search drives:

| tsel | search drives | other DAC | use |
|---|---|---|---|
| 00 | both DACs with one code | none | the single-point trim at the tester's common mode |
| 01 | DAC_P (code[5:0]) | DAC_N from trim_in[11:6] ^ 32 | DAC_P at INP = 0.2 V, where only the P pair works |
| 10 | DAC_N (code[11:6]) | DAC_P from trim_in[5:0] ^ 32 | DAC_N at INP = VDD - 0.2 V, where only the N pair works |
| 11 | nothing: refused | both from trim_in ^ {32, 32} | none |

fuse = the test-mode code ^ {32, 32}, so the word to blow carries the searched half (or both halves in mode 00)
from the search and the other half as trim_in gave it. range_err is 1 when the searched code ends at 0 or 63
(an offset at or beyond the span, or CMP stuck). The half-LSB unit that the DAC adds in test mode makes the search
round: the found code is round(32 - offset/LSB).

tsel and trim_in are taken once, at the search's start. A change of tsel in mid-search changes nothing until the
next search, which needs test low and then high again, and trim_in may move during a search without effect. tsel
passes through its own two-flop synchroniser, so set it at least one clock before test rises.

With tsel = 11 the engine refuses the search: on the start clock done and range_err rise together, pre never
rises, code stays at trim_in ^ {32, 32} on both halves, and fuse equals trim_in. A tester that blows fuse anyway
blows the word that is already there.

A search starts on a synchronised rising edge of test with rst_n high (also with test high as reset releases).
test low aborts to idle and clears done, pre and range_err within 3 clocks. rst_n asserts asynchronously and
de-asserts through two flops. From reset and after an abort the test-mode code is 0 on both halves, so test rising
shows code 0 for two to three clocks before the search sets bit 5.

## Timing (exact, Icarus bench)
| figure | value |
|---|---|
| clocks per bit | PRE_CLK + WAIT + 2 |
| clocks per search, first clock edge after test rises to the edge that raises done | 3 + 6 (PRE_CLK + WAIT + 2) |
| the same for tsel = 11 | 3 |
| PRE_CLK = 5, WAIT = 8, as the build sets them | 93 clocks: 93 us at 1 MHz, 0.93 ms at 100 kHz |
| raw cmp captured | WAIT clocks after pre falls (WAIT >= 1, PRE_CLK >= 1 enforced at elaboration) |
| after rst_n rises with test high | 2 more clocks (reset synchroniser) |

The RTL's own defaults are PRE_CLK = 5 and WAIT = 30 (225 clocks). Instantiate the engine with WAIT = 8 for the
timing given here.

PRE_CLK and WAIT have one source, the Makefile's `PRE_CLK ?=` and `WAIT ?=` (`make WAIT=n`). make writes them into
build/params.stamp, and the co-simulated engine, the logic bench, the reset test and the flow all read that file.
benches/logic.tcl and flow/flow.tcl stop with one line naming the file when it is missing or unparsed. WAIT is to
be set from the slowest decision measured on the transistors.

Raise test at least 200 us after the supply is within 1% of its level (doc/trim_procedure.md). Each DAC's gate line
GL carries the gates of its own unit stacks (8.9 pF) and is charged by a 1/25 mirror of VBT, so the trim step it
sets is within 0.1% of its final value only 142 us (typical) and 161 us (slow_cold) after the supply reaches 90%
(extracted stages, run PU of doc/trim_procedure.md). A search started earlier sees a trim step that is still
moving.

## d_cosim model
`make` builds build/rrbuf_trim_cosim.so (Verilator via `ngspice -- vlnggen`, see doc/notes/vlnggen-build.md).
The wrapper rtl/rrbuf_trim_cosim.sv has one input and one output vector, listed MSB first in the instance:

| vector | bits |
|---|---|
| i[18:0] | {arm, trim_in[11:0], tsel[1:0], cmp, test, rst_n, clk} |
| o[26:0] | {range_err, done, fuse[11:0], pre, code[11:0]} |

arm re-synchronises the outputs after `reset` (doc/notes/cosim-stale-outputs-after-reset.md). The subcircuit in
benches/include/trim_engine.sp is

    rrbuf_trim_dig CLK RSTN TEST CMP TSEL0 TSEL1 TI0 ... TI11 DP0 ... DP5 DN0 ... DN5 PRE DONE RERR F0 ... F11

where TI k and F k are trim_in[k] and fuse[k], DP is code[5:0] and DN is code[11:6]. Inputs pass through an
adc_bridge at vdd/2 with 1 ns delay and 5 fF load each, the engine has 1 ns delay, and outputs are 0/vdd from a
dac_bridge with 1 ns edges and 1 kOhm each. Use one instance per run. The model line is
`simulation="$ROOT/build/rrbuf_trim_cosim"`.

## Measured (plain ngspice, typical header, behavioural comparator; not the IP)
Figures of `make cosim-order cosim-search cosim-rerun rtl-test rtl-mutants` at commit 88c1411.

| deck | figure |
|---|---|
| benches/cosim_order.sp | a walking one on TI0..TI11 returns on DP0..DP5 and DN0..DN5 as trim_in ^ {32, 32} (13 of 13 steps), fuse {32, 32}; CMP stuck at 1 gives DP 0 and DN 32 with tsel 01, DN 0 and DP 32 with tsel 10, each with fuse = code ^ {32, 32}, done, range_err and 6 pre pulses; tsel 11 raises done and range_err 2.2 us after TEST with no pre pulse: ORDER PASS |
| benches/cosim_search.sp | tsel 00 at +3.3 LSB gives {29, 29}; tsel 01 at -7.7 LSB on DAC_P gives DP 40 and DN 37 from fuse bits 5; tsel 10 at +5.7 LSB on DAC_N gives DN 26 and DP 41 from fuse bits 9; tsel 00 at -2.3 LSB gives {34, 34}; tsel 11 with fuse word {45, 18} gives code {13, 50}, fuse {45, 18} and range_err. Each search 224.2 us from TEST crossing vdd/2 to DONE crossing vdd/2 at 1 MHz (PRE_CLK = 5, WAIT = 30): SEARCH PASS |
| benches/cosim_rerun.sp | tsel 01 search (DN 37, DP 40, fuse {5, 8}), then alterparam and reset, normal mode with fuse word {5, 8}: code {37, 40}, fuse {32, 32}: RERUN PASS |
| tests/rtl (Icarus) | 193 searches a parameter set at (5, 30), (1, 1), (3, 7): 10511 checks, 0 failures each; 20 of 20 planted slips caught |

## Testbench (tests/rtl)

tests/rtl/tb_rrbuf_trim.sv is a self-checking Icarus testbench (iverilog -g2012). A behavioural comparator
stands in for the analog side. Each DAC has a weight that stands for its pair's share at the tester's common mode
(0.5 and 0.5 at mid-supply, 0 and 1 at an end), and with the half-LSB unit on in test mode
x = offset + w_N (code_N - 32) + w_P (code_P - 32) - 1/2 with the offset in LSB, and cmp = test & (x > 0). The
decision is shown only in a window of one clock centred WAIT clocks after pre falls, which is the engine's
sampling edge. Outside that window cmp shows the complement, so a sample taken one clock early or late gives a
wrong code. The right code rounds, round(32 - offset) = floor(32.5 - offset).

The cases are:

- reset asserted asynchronously with the clock stopped, with no unknown output during or after it;
- normal mode, code = trim_in ^ {32, 32} for all 4096 words;
- known answers at x.3 and x.7 LSB of both signs in modes 00, 01 and 10, and every code 0 to 63 from both sides in
  mode 00;
- codes 0 and 63 on each DAC, with the other DAC's fuse bits at 0 and at 63;
- the cycle count and the pre pulses of each search;
- tsel 11 refused, with an unblown and with a blown fuse word;
- tsel changed in bit 4 (01 to 10, 10 to 11, 00 to 01), and the next search in the new mode;
- re-entry after test falls and rises again, and test dropped mid-search (abort, done cleared, a later search
  correct);
- offsets beyond the span and cmp stuck at 0 and at 1 (range_err) in each searching mode;
- test already high as reset releases (a search starts), and trim_in and tsel moving during a search and while
  the result is held (no effect).

Every output is checked for X and Z on each falling clock edge from the first reset. The testbench prints a
failure count and ends with $fatal on any failure. PRE_CLK and WAIT pass to the engine
(`iverilog -P tb_rrbuf_trim.WAIT=5 ...`); `make rtl-test` runs three pairs.

tests/rtl/mutants.sh (`make rtl-mutants`) plants twenty plausible slips in copies of rtl/rrbuf_trim.sv under
build/mutants/, one sed edit each, and the testbench must fail on every one. An edit that no longer applies,
because the source changed, counts as a failure.

## Logic bench and reset test (tests/logic)

The logic bench (tests/logic/tb_rrbuf_logic.sv) runs the engine against the real-number model
(model/rrbuf_model.sv) in Icarus, so that every decision comes from the model's comparator and not from a
behavioural stand-in. FB is tied to OUT at a 1.8 V supply, and TEST drives the engine and the model alike. The
engine's code and pre reach the model, and the model's CMP reaches the engine, 2 ns late. The tester clock is
1 MHz, and each half period is moved by up to 20 ns with a fixed seed, so input changes never line up with a
clock edge.

The bench first reads the model's step from follower runs with the DACs driven to 16 and then 48, bypassing the
engine: both DACs at VDD/2, DAC_P at 0.2 V and DAC_N at 1.6 V. It also reads the follower's offset at code 32 with
no pair offset there, which is the DACs' own half unit at mid-scale (about half a step), and adds it to each
offset when it works out the expected code. Every offset below is given in the step at the search's input, so the
bench follows the model's parameters without a number typed in. The model's comparator is
unknown until OUT has left its band, and the bench counts a failure for each decision that the engine takes while
its synchronised cmp is unknown.

| case | what is checked |
|---|---|
| tsel 00 at VDD/2, both pairs' offsets at +-0.3, 0.7, 5.3, 5.7, 17.7 and 30.3 LSB | code, fuse = code ^ {32, 32}, range_err low, the clock count, 6 pre pulses, the result held until test falls |
| tsel 01 at 0.2 V, P pair offsets of 0.3 to 29.7 LSB, the N pair 9.3 LSB off | the same, with DN from its fuse bits |
| tsel 10 at 1.6 V, N pair offsets of 0.3 to 29.7 LSB, the P pair 9.3 LSB off | the same, with DP from its fuse bits |
| round trip after each known answer | the fuse word fed back as trim_in with test low gives the found code, and the model's follower error is within 0.65 LSB |
| the procedure: tsel 01 at 0.2 V, then tsel 10 at 1.6 V from the first fuse word | DAC_P's code kept, follower error within 0.65 LSB at both ends |
| pair offsets of +40 and -40 LSB in each mode | code 0 and 63 on the searched DAC, range_err high |
| the engine's cmp forced to 0 and to 1 | code 63 and 0, range_err high |
| tsel 11 | refused on the start clock, code and fuse from trim_in, no pre pulse |
| tsel changed in bit 4, and the next search | the search keeps its mode, the next one takes the new tsel |
| test dropped in bit 4's preset and in its wait | code = trim_in ^ {32, 32} at once, pre, done and range_err low, no search while test is low, a correct search after |
| re-entry | a second search with no reset gives the same code |

Every case returns to normal mode at its end, where code must be trim_in ^ {32, 32} as test falls and done, pre
and range_err must be low three clocks later. The bench prints one FAIL line naming the case for each failed check
and ends with `failures = N`.

The reset test (tests/logic/tb_rrbuf_reset.sv) checks every bit of every output for X and Z from the moment reset
is asserted to the end of each sequence, every 50 ns and at each output change. It runs the engine alone through
these sequences:

| sequence | inputs |
|---|---|
| power-up with test low | clk unknown during reset, then running before release; cmp and tsel unknown |
| test high through reset, tsel 00 | trim_in and cmp unknown; a search starts at release |
| test high through reset, tsel 01, 10 and 11 | cmp unknown; a search (or the refusal) starts at release |
| test low, clock stopped low at release | cmp and tsel unknown |
| test high, tsel 00, clock stopped high at release | trim_in unknown |
| reset in mid-search | test held high, tsel 01, clock running |
| reset pulse of 100 ns between clock edges | test low |
| release on a rising clock edge | test low |

An input is left unknown only where the engine must not read it. tsel and trim_in are read at a search's start,
trim_in only for the halves that are not searched, so tsel may be X while test is low and trim_in may be X in mode
00. cmp is used only at a search's decisions. TEST is never X, because a floating TEST pin is held low. The test
counts each output bit that is unknown at some check in a sequence once, prints a FAIL line for it and ends with
`reset_unknowns = N`.

benches/logic.tcl reads PRE_CLK and WAIT from build/params.stamp, compiles and runs both in $SIGNOFF_DIR with
them, and prints `failures` and `reset_unknowns`, which the rows logic_bench and logic_reset hold to 0. It exits
non-zero when the stamp is missing or unparsed, when a compile or a run fails, when a figure line is missing or
when the number of FAIL lines differs from the count. The bench has no analog corner and runs once. You can run it
in either of two ways:

    signoff sim signoff/rrbuf.toml logic --corner typical
    make logic

At commit a416fee `make logic` gave failures = 0 (38 searches, 224 decisions, 724 checks, the model's defaults of
the typical corner, worst trimmed follower error 0.239 LSB, slowest model decision 0.391 us with a 5 mV band) and
reset_unknowns = 0 (10 sequences).

The planted fault tests/faults/range_err_from_trial.patch flags range_err from the trial code in sar instead of
the decided code. Applied to a copy at commit a416fee, the logic bench caught it five times: at -30.3 LSB in mode
00, at +40 LSB in each of the three searching modes and with cmp stuck at 1.

## Trim bench (benches/trim.tcl)

The trim bench is a command bench of signoff/rrbuf.toml: one ngspice run for each corner and mismatch sample, on
the six blocks of the netlist that signoff hands it, wired by cells/rrbuf.spice in the shared bench environment
(supply, 1 kOhm source, 5 pF parallel 10 kOhm, FB tied to OUT). The tester's pins (clock, reset, TEST, tsel and
the fuse word on trim_in) are sources behind 1 kOhm with 1 ns edges; TEST rises at 20 us in each transient.
Each run does these steps in one ngspice run, with `alterparam` and `reset` between them.

1. Mode 00 at VDD/2: the Verilated engine searches one code for both DACs against the transistors.
2. Mode 01 at INP = 0.2 V: it searches DAC_P, DAC_N taking 32 from its unblown fuse bits.
3. Mode 10 at INP = VDD - 0.2 V: it searches DAC_N, with DAC_P's fuse bits from step 2 on trim_in.
4. Verify: TEST low, the whole fuse word on trim_in, the engine in normal mode drives the code pins; OUT - INP
   after 20 us at 0.2 V and at VDD - 0.2 V.
5. The pair codes as static pins (the engine cut off by 1 GOhm): operating points at 0.2 V and VDD - 0.2 V and a
   DC sweep from 0.1 V to VDD - 0.1 V.
6. The mode-00 code as static pins on both DACs at VDD/2: the trimmed offset at the corner's temperature T0 (27 C
   at typical, where the offset rows run), the follower error over the range, then code 32 for the untrimmed
   offset, and the mode-00 code at the other two of -40, 27 and 105 C for the drift.

Each search's record gives its decisions: the time from PRE's fall to CMP's final rail band, and the decision's
overdrive, OUT - INP at the end of its preset (the follower then holds OUT at INP plus the offset at the trial
code). A fit of those overdrives against the trial codes gives the search's LSB. The bench checks that every trial
code carries the bit under trial, and runs the deck once more if one does not (doc/notes/cosim-lost-trial-bit.md).

The offset is V(OUT) - V(INP) at the pins, in normal mode, input at VDD/2, full load. The bench prints:

| figure | meaning |
|---|---|
| vos_trimmed_mv | offset magnitude after trim, at T0 |
| vos_untrimmed_mv | offset magnitude at code 32 |
| vos_signed_uv | signed offset after trim (the residuals must centre on zero) |
| err_trimmed_mv | largest follower error, input 0.1 V to VDD - 0.1 V, with the found code |
| drift_uv_per_c | the larger of abs(vos(T) - vos(T0)) / abs(T - T0) over the two other temperatures |
| code, code_p, code_n | the codes of the mode-00, DAC_P and DAC_N searches |
| vos_pair_low_mv, vos_pair_high_mv | offset magnitude with the pair codes at 0.2 V and VDD - 0.2 V |
| verify_low_uv, verify_high_uv | the signed offsets of the verify step through the engine |
| err_pair_mv | largest follower error, input 0.1 V to VDD - 0.1 V, with the pair codes |
| decide_us, decide_delta_us | the slowest decision of the three searches, and the slowest at an overdrive of 0.05 LSB or more |
| decide_of_wait | decide_delta_us over WAIT |
| overdrive_min_lsb, late_decisions | the smallest overdrive in LSB, and the number of decisions slower than WAIT |
| lsb_00_mv, lsb_01_mv, lsb_10_mv | each search's LSB from its overdrives |
| cosim_reruns | 1 when the deck ran a second time after a lost trial bit |
| code | the code the engine found, read from the D pins at the end of the search |
| search_us | from TEST's rising edge to DONE's rising edge |
| decide_us | the slowest comparator decision: from PRE's fall to CMP's last crossing of VDD/2 before the next PRE rise or DONE |
| wait_us | WAIT of the built engine at this clock, to read decide_us against |
| range_err | 1 if the engine flagged the search (code 0 or 63) |
| run_s | wall time of the ngspice run |

The bench exits non-zero when ngspice fails, a measure fails, DONE never rises or a D pin sits between the
rails. Its deck is written to $SIGNOFF_DIR/trim.sp from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the project's
includes, with $ROOT replaced by the project's root.
