# Trim engine through the OpenROAD flow

The trim engine (rtl/rrbuf_trim.sv, top rrbuf_trim, PRE_CLK = 5 and WAIT = 30) is taken from RTL to a routed,
extracted block on sky130hd by the kit's stock OpenROAD flow scripts (ORFS, in $FLOW_HOME). One short script,
flow/flow.tcl, runs the stock stages with the design's own flow/config.mk and flow/constraint.sdc, and the command
bench benches/flow.tcl times the result at a slow and a fast corner with OpenSTA.

![The routed trim engine, 72 um square](rrbuf_trim.png)

## Running it

    make flow                                              # the flow alone, into build/flow/
    signoff sim signoff/rrbuf.toml flow --corner typical   # the flow and its figures, as the sign-off runs it
    make flow-png                                          # the flow, then doc/rrbuf_trim.png from its GDS

`tclsh flow/flow.tcl DIR` writes every result, report and log under DIR and never under $FLOW_HOME, which it
refuses as a work folder. It prints one line per stage (synth, floorplan, place, cts, route, finish) and exits
non-zero if a stage fails or a final file is missing. The flow uses 2 threads, and FLOW_CORES=1 makes it use one.
A run takes about 90 s.

## What the flow does

| setting | value |
|---|---|
| front end | Yosys with read_slang (SYNTH_HDL_FRONTEND = slang), mapped for area (ABC_AREA = 1) |
| floorplan | 30% core utilisation, a die of 72 um by 72 um, place density 0.55 |
| corners | CORNERS = slow fast |
| slow corner | sky130_fd_sc_hd__ss_100C_1v60 (SLOW_LIB_FILES) |
| fast corner | sky130_fd_sc_hd__ff_n40C_1v95 (FAST_LIB_FILES) |
| hold repair | HOLD_SLACK_MARGIN = 0.2 ns, at both corners |
| threads | NUM_CORES = 2 |

The Liberty files come from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib. The slow corner is below the buffer's
lowest supply (1.7 V) at a die hotter than 105 C, and the fast corner is above its highest supply (1.9 V) at
-40 C, so both bound the buffer's range. The repair steps see both corners at once, and each stock stage runs
unchanged.

## Clock and constraints

The clock is 100 ns (10 MHz), the architecture's target for the logic. The tester runs the engine at 100 kHz to
1 MHz, so this period is ten times shorter than the fastest clock in use. Register-to-register paths need about
4.2 ns at the slow corner, so the period is far from binding, and it is kept at the target so that the timed
budgets stay those of the plan.

| pins | constraint |
|---|---|
| clk | 100 ns clock |
| rst_n, test, cmp, trim_in[5:0] | input delay 20 ns (20% of the period), driven by sky130_fd_sc_hd__buf_2 |
| code[5:0], pre, fuse[5:0], done, range_err | output delay 20 ns, 50 fF load |
| rst_n, test, cmp into any register | false path |
| every cell and net delay | derate 0.95 early, 1.05 late |

rst_n, test and cmp change with no relation to the clock, and each enters a two-flop synchroniser, so no path
from these pins into a register is timed. The reset synchroniser's output drives the other registers'
asynchronous resets, and those recovery and removal checks are timed like any other register path. The raw test
pin selects code combinationally (code = test ? sar : trim_in ^ 32), and that path keeps its 20 ns input and
20 ns output budgets.

The derate is in the SDC (set_timing_derate -early 0.95 and -late 1.05), so the flow's repair steps and the
bench's timing both see it.

## The figures

benches/flow.tcl runs flow/flow.tcl in the bench's own folder and then reads the routed result:

- `route_violations` is the detailed router's violation count after its last iteration (or the count in its DRC
  report, whichever is larger), plus the nets that break the antenna rule after routing.
- `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns` and `hold_slack_fast_ns` are the worst slacks
  from OpenSTA on the final netlist with its extracted parasitics (6_final.v and 6_final.spef), the design's SDC
  with its derate and a propagated clock, one corner at a time with only that corner's Liberty file loaded
  (flow/sta.tcl). Recovery and removal checks count as setup and hold.
- `flow_s` is the bench's run time. It has no limit.

The bench exits non-zero, printing no figure, if the flow fails, a report is missing or a line of a report cannot
be read. The readers are in scripts/flow_meas.tcl, and tests/meas/flow.tcl tests them (`make meas-test`).

Run `signoff sim signoff/rrbuf.toml flow --corner typical` on the flow files of commit 5d2c8e1 (2 threads):

| figure | limit | result | worst path |
|---|---|---|---|
| route_violations | at most 0 | 0 | 59, 31 and 13 violations in the first three iterations, 0 in the last; 0 antenna nets |
| setup_slack_slow_ns | at least 0 | 57.74 ns | test to code[0], within the 20 ns input and output budgets |
| hold_slack_slow_ns | at least 0 | 0.423 ns | removal check of test_q against the synchronised reset |
| setup_slack_fast_ns | at least 0 | 59.16 ns | test to code[5] |
| hold_slack_fast_ns | at least 0 | 0.203 ns | removal check of test_q against the synchronised reset |
| flow_s | | 86 s | |

The routed block holds 28 flip-flops among 272 logic cells (1881 um^2 of cells, 40% of the core with taps and
port buffers). Hold repair put one delay cell on the synchronised reset at the fast corner. The worst
register-to-register setup slack is 95.9 ns at the slow corner.
