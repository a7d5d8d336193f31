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

## d_cosim model
`make` builds build/rrbuf_trim_cosim.so (Verilator via `ngspice -- vlnggen`, see docs/notes/vlnggen-build.md).
Wrapper rtl/rrbuf_trim_cosim.sv: i[10:0] = {arm, trim_in[5:0], cmp, test, rst_n, clk},
o[14:0] = {range_err, done, fuse[5:0], pre, code[5:0]}; vectors are listed MSB first in the instance.
arm re-synchronises the outputs after `reset` (docs/notes/cosim-stale-outputs-after-reset.md).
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
