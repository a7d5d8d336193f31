# rrbuf layout

The input, summing and output stages are drawn; the bias, the trim DAC and the test switches stay schematics.
Each drawn block is one Magic Tcl script in layout/ that places the kit's device generators (sky130_fd_pr) and
draws the straps by hand. No GDS or extraction output is kept in the repository: `make` draws them again.

## Commands

    make layout        # draws build/layout/CELL/CELL.mag from layout/CELL.tcl, for the three blocks
    make extracted     # signoff extract of each block, then scripts/merge_parallel.tcl:
                       # build/extracted/CELL.spice and CELL.merged.spice
    make wiring        # prints the extracted wiring of the budgeted nets against their budgets
    make layout-png    # redraws doc/rrbuf_input.png, rrbuf_sum.png and rrbuf_output.png from the built GDS
    signoff run signoff/rrbuf_input.toml     # DRC (KLayout and Magic), LVS, the block's own row, the layout fault

`make signoff` (and so `make test` and CI) draws and extracts the blocks before it runs the sign-off, and
signoff/rrbuf.toml simulates each drawn block from its extracted netlist at every corner.

## Blocks

| block | script | area | matching | wiring budget inside the block |
|---|---|---|---|---|
| rrbuf_input | layout/rrbuf_input.tcl | 2683 um2 | P pair as 32 units of W = 10 um in an n-well of its own at VDD, common-centroid by drain (ABBA repeated eight times), the switch device's 16 units in two halves beside it, dummies at the ends; N pair common-centroid by drain (D ABBAABBA D); switch mirror interdigitated (RO repeated, dummies at the ends); the P tail in its own n-well | INN, INP 30 fF; NDA, NDB, PDA, PDB 20 fF |
| rrbuf_sum | layout/rrbuf_sum.tcl | 2925 um2 | top sources in two rows, ABBA above BAAB, with a dummy finger at each end; bottom mirror ABBA with dummies between the two NMOS cascodes; side B's cascodes, floating pair and the GP and GN ports together at the edge that faces the output stage | GP, GN 12 fF; folding nodes 20 fF |
| rrbuf_output | layout/rrbuf_output.tcl | 2884 um2 | MOP and MON as multi-finger rows with their gates strapped next to the GP and GN ports; two MIM capacitors per Miller branch with their bottom plates (metal3) on OUT | GP, GN 12 fF; CCP, CCN 10 fF besides the MIM |

The MIM capacitors are listed top plate first in cells/rrbuf_output.spice (`XCCP1 CCP OUT ...`), as the
extraction reads them, so that LVS matches.

In the summing stage the source and drain strips of the long fingers are contacted over 20% of their width and
left in local interconnect: beside the gates, the contact strips are most of the folding nodes' capacitance.

## Extracted wiring against the budget

`make wiring` reads each block's extracted netlist (parasitics = "c": capacitance to ground and between nets, no
resistance) and prints, for each budgeted net, the wiring capacitance (every capacitor on the net, without the
devices' own junction and gate capacitance). The figures below come from `tclsh scripts/wiring.tcl`, the
command that `make wiring` runs, on the blocks extracted at commit b1105cd (extracted layout):

| block | net | wiring | budget |
|---|---|---|---|
| rrbuf_input | INN | 26.52 fF | 30 fF |
| rrbuf_input | INP | 27.92 fF | 30 fF |
| rrbuf_input | NDA | 3.09 fF | 20 fF |
| rrbuf_input | NDB | 2.79 fF | 20 fF |
| rrbuf_input | PDA | 13.11 fF | 20 fF |
| rrbuf_input | PDB | 12.82 fF | 20 fF |
| rrbuf_sum | GP | 7.70 fF | 12 fF |
| rrbuf_sum | GN | 6.75 fF | 12 fF |
| rrbuf_sum | NDA | 18.91 fF | 20 fF |
| rrbuf_sum | NDB | 18.92 fF | 20 fF |
| rrbuf_sum | PDA | 9.75 fF | 20 fF |
| rrbuf_sum | PDB | 8.23 fF | 20 fF |
| rrbuf_output | GP | 9.93 fF | 12 fF |
| rrbuf_output | GN | 8.21 fF | 12 fF |
| rrbuf_output | CCP | 9.24 fF | 10 fF |
| rrbuf_output | CCN | 9.24 fF | 10 fF |

GP and GN are 7.7 + 9.9 fF and 6.8 + 8.2 fF over the two cells, against 24 fF (12 fF a cell) in the pre-layout
common-mode sweep, which ran with every budget added as a capacitor on the schematic
(`signoff sim signoff/rrbuf.toml cmsweep --schematic --at wire_budget=1`; figures in doc/design_review.rst).

## Each block's own row

Each drawn block has a configuration of kind analog (signoff/CELL.toml) with the three locked corners and one row
on that block alone, from a bench that loads it with its next stage; `signoff run` on it also requires zero DRC
errors in KLayout and in Magic and an LVS match. Run: `make signoff` at commit b1105cd (`signoff run signoff/CELL.toml`, each SIGNOFF PASS), figures from
the extracted netlist (typical / slow_cold / fast_hot):

| block | bench | row | limit | figures |
|---|---|---|---|---|
| rrbuf_input | input_gm (benches/input_gm.sp) | input_gm_flat: deviation of the short-circuit transconductance over the input range | at most 20% | 9.15 / 8.01 / 8.52% |
| rrbuf_sum | sum_zt (benches/sum_zt.sp) | sum_transimpedance: NDB to GP at mid-supply, with the output stage and the full load | at least 1.5 MOhm | 12.9 / 25.0 / 5.32 MOhm |
| rrbuf_output | out_iq (benches/out_iq.sp) | output_quiescent: output stage current, unloaded, mid-supply | 50 to 250 uA | 120.8 / 62.5 / 203.0 uA |

## Extracted netlists in the simulation

Magic extracts each finger of the generator devices as its own transistor (194 in the input stage, 178 in the
summing stage, 50 in the output stage). scripts/merge_parallel.tcl joins the fingers of one model with the same
gate, body, width and length between the same two nets into one instance with m = N and mult = N, and spreads the
junction areas over them so that each node keeps its totals; the wiring capacitors are copied as they are. The kit
scales the threshold spread of an instance by 1/sqrt(mult), so the joined instance draws the spread of its N fingers
together under mismatch. Without the merge the trim bench's 30 mismatch samples at typical took several times as
long (doc/notes/extraction-sim-time.md). The merge has its own tests in tests/meas/run.tcl.

## Planted layout fault

tests/faults/n_pair_unit_on_wrong_side.patch mistypes one letter of the N pair's unit pattern in
layout/rrbuf_input.tcl, so that one unit of MN2 is drawn as a unit of MN1 (5 units against 3). Its [[fault]]
entry in signoff/rrbuf_input.toml names lvs, which catches it. In the run above, lvs reported MN1 as W = 50 and MN2 as W = 30 in the layout against
W = 40 each in the schematic.

## Pictures

doc/rrbuf_input.png, doc/rrbuf_sum.png and doc/rrbuf_output.png are drawn by `make layout-png` from the GDS that
scripts/mag2gds.tcl writes of each build, by scripts/layout_png.py (KLayout's Python module, $PYTHON_EXE).
