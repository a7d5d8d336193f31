# Miller capacitor larger than one MIM

**What failed.** The margin repair asked for 2.2 pF Miller capacitors, first written as one cap_mim_m3_1 of
33.2 x 33.2 um each. The kit's MIM generator (sky130A.tcl, cap_mim_m3_1 defaults) allows at most 30 um on a side.

**Cause.** A limit of the device, read before drawing.

**Fix.** Each Miller capacitor is two 23.5 um squares in parallel (XCCP1, XCCP2, XCCN1, XCCN2 in
cells/rrbuf_output.spice), 2.25 pF with their perimeter, listed top plate first. The loop figures moved by less
than 1%.
