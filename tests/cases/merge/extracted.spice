* merge test netlist: transistor lines as Magic's extraction writes them
.subckt blk VDD VSS GP GN OUT CCP
X0 VSS GN OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=0.132 pd=1.13 as=0.132 ps=1.13 w=0.8 l=0.15
X1 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.248 pd=2.22 as=0.132 ps=1.13 w=0.8 l=0.15
X2 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.174 pd=1.49 as=0.174 ps=1.49 w=1.2 l=0.5
X3 VDD GP OUT VDD sky130_fd_pr__pfet_01v8_lvt ad=0.348 pd=2.98 as=0.174 ps=1.49 w=1.2 l=0.5
X4 CCP OUT sky130_fd_pr__cap_mim_m3_1 l=23.5 w=23.5
X5 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.174 pd=1.49 as=0.174 ps=1.49 w=1.0 l=0.5
C0 GP VSS 1.5f
.ends
