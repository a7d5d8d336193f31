# Trim engine through the OpenROAD flow

The trim engine (rtl/rrbuf_trim.sv, top rrbuf_trim) is taken from RTL to a routed,
extracted block on sky130hd by the kit's stock OpenROAD flow scripts (ORFS, in $FLOW_HOME). One short script,
flow/flow.tcl, runs the stock stages with the design's own flow/config.mk and flow/constraint.sdc, and the command
bench benches/flow.tcl times the result at a slow and a fast corner with OpenSTA.

PRE_CLK and WAIT come from build/params.stamp, the file that make writes from the Makefile's PRE_CLK and WAIT for
the co-simulated engine too, and flow/flow.tcl passes them to synthesis as VERILOG_TOP_PARAMS. The script stops
with one line naming the file when it is missing or unparsed, so run `make flow` (which writes it first) or
`make lib` before `tclsh flow/flow.tcl`. A WAIT of 200 gives the counter two more flip-flops in the synthesised
netlist (48 against 46), which shows that the value reaches synthesis.

![The routed trim engine, 91 um square](rrbuf_trim.png)

## Running it

    make flow                                              # the flow alone, into build/flow/
    signoff sim signoff/rrbuf.toml flow --corner typical   # the flow and its figures, as the sign-off runs it
    make flow-png                                          # the flow, then doc/rrbuf_trim.png from its GDS

`tclsh flow/flow.tcl DIR` writes every result, report and log under DIR and never under $FLOW_HOME, which it
refuses as a work folder. It empties DIR first, so it also refuses a folder that holds other files and no flow.log
of an earlier run. It prints one line per stage (synth, floorplan, place, cts, route, finish, and the
platform's KLayout DRC of the final GDS) and exits non-zero if a stage fails or a final file is missing. The flow uses 2 threads, and FLOW_CORES=1 makes it use one.
A run takes about 95 s.

## What the flow does

| setting | value |
|---|---|
| front end | Yosys with read_slang (SYNTH_HDL_FRONTEND = slang), mapped for area (ABC_AREA = 1) |
| floorplan | 30% core utilisation, a die of 91.25 um by 91.25 um, place density 0.55 |
| corners | CORNERS = slow fast |
| slow corner | sky130_fd_sc_hd__ss_n40C_1v60 (SLOW_LIB_FILES) |
| fast corner | sky130_fd_sc_hd__ff_n40C_1v95 (FAST_LIB_FILES) |
| hold repair | HOLD_SLACK_MARGIN = 0.2 ns, at both corners |
| threads | NUM_CORES = 2 |

The Liberty files come from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib. The buffer runs at 1.7 V to 1.9 V and
-40 C to 105 C. Both views lie outside that supply range, at 1.60 V and at 1.95 V. The slow view is the cold one
because at 1.6 V these cells are slower at -40 C than at 100 C. On the routed engine ss_n40C_1v60 leaves 0.5 ns
less setup slack than ss_100C_1v60, and ff_n40C_1v95 leaves less hold slack than ff_100C_1v95. The repair steps
see both corners at once, and each stock stage runs unchanged. Hold is repaired to 0.2 ns rather than to zero to
leave room between the flow's timing, with both corners loaded, and the bench's, one corner at a time. On the run
below the two agree to 0.01 ns.

## Clock and constraints

The clock is 100 ns (10 MHz), the architecture's target for the logic. The tester runs the engine at 100 kHz to
1 MHz, so this period is ten times shorter than the fastest clock in use. Register-to-register paths need about
4.5 ns at the slow corner, so the period is far from binding. It is kept at the architecture's target so that the
input and output budgets below are those of a 10 MHz part.

| pins | constraint |
|---|---|
| clk | 100 ns clock |
| rst_n, test, cmp, trim_in[5:0] | input delay 20 ns (20% of the period), driven by sky130_fd_sc_hd__buf_2 |
| code[5:0], pre, fuse[5:0], done, range_err | output delay 20 ns, 50 fF load |
| rst_n, test, cmp into any register | false path |
| every cell and net delay | derate 0.95 early, 1.05 late |

rst_n, test, tsel and cmp change with no relation to the clock, and each enters a two-flop synchroniser, so no
path from these pins into a register is timed. trim_in is captured at a search's start into the register that
holds the halves that are not searched, and that path keeps its input budget. The reset synchroniser's output drives the other registers'
asynchronous resets, and those recovery and removal checks are timed like any other register path. The raw test
pin selects code combinationally (code = test ? the search's code : trim_in ^ {32, 32}), and that path keeps its
20 ns input and 20 ns output budgets.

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
- `gds_drc_errors` is the number of markers that the platform's KLayout DRC deck (sky130hd.lydrc) finds in
  6_final.gds. The detailed router skips some via enclosure rules of the technology LEF (DRT-0349), and this
  check of the GDS covers them. It has no limit of its own.
- `flow_s` is the bench's run time. It has no limit.

The bench exits non-zero, printing no figure, if the flow fails, a report is missing or a line of a report cannot
be read. The readers are in scripts/flow_meas.tcl, and tests/meas/flow.tcl tests them (`make meas-test`).

Figures of `signoff sim signoff/rrbuf.toml flow` with 2 threads at commit 0d1083a (PRE_CLK = 5, WAIT = 30, the
engine with tsel and 12-bit words).

| figure | limit | result | worst path |
|---|---|---|---|
| route_violations | at most 0 | 0 | 108, 16, 12 and 1 violations in the first four iterations, 0 in the last, and no antenna net |
| setup_slack_slow_ns | at least 0 | 57.35 ns | test to code[11], within the 20 ns input and output budgets |
| hold_slack_slow_ns | at least 0 | 0.354 ns | rst_s to state[2], a removal check |
| setup_slack_fast_ns | at least 0 | 59.14 ns | test to code[11] |
| hold_slack_fast_ns | at least 0 | 0.191 ns | rst_s to state[2], a removal check |
| gds_drc_errors | | 0 | 0 markers |
| flow_s | | 94 s | |

The routed block holds 46 flip-flops among 321 cells, not counting taps and fillers (3152 um^2 with the taps, 41%
of the 7727 um^2 core). Hold repair put two delay cells (dlygate4sd3) in the netlist. The worst hold slack of a
data path is 0.69 ns at the slow corner and 0.21 ns at the fast one, tsel_m to tsel_s in tsel's synchroniser.
The picture above is from `make flow-png` at commit 0d1083a.
