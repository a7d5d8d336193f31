* wiring test netlist: capacitor lines as Magic's ext2spice writes them
X0 GP GN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.31 pd=2.62 as=0.165 ps=1.33 w=1 l=0.5
C0 GP VSUBS 3f
C1 GP GN 1.5f **FLOATING
C2 GN VSUBS 0.002p
C3 GPX VSUBS 7.25f
C4 GP VSUBS 2.5e-15
C5 NDB VSUBS 12.5f
