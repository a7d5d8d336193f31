* rrbuf summing stage
.subckt rrbuf_sum VDD VSS NDA NDB PDA PDB VBP VBN VCP VCN VAN VAP GP GN

* top sources
* 40 uA = 20 x the VBP master: the N pair's 12.8 uA, the DAC's 7 uA and a 20 uA branch
XMTA NDA VBP VDD VDD sky130_fd_pr__pfet_01v8 W=160 L=2 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2
XMTB NDB VBP VDD VDD sky130_fd_pr__pfet_01v8 W=160 L=2 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2

* PMOS cascodes
* 0.3-0.45 uA/um keeps VSD(sat) near 0.15 V; L=1 for gm ro
XMCA YA VCP NDA VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMCB GP VCP NDB VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* floating class-AB pairs
* half the replica devices of the bias cell: each carries about half a branch
XMFPB GN VAP GP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
XMFNB GP VAN GN VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMFPA XA VAP YA VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
XMFNA YA VAN XA VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* NMOS cascodes
* up to 52 uA at VGS about 0.7 V; L=1 for gm ro
XMNCA XA VCN PDA VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMNCB GN VCN PDB VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* bottom mirror
* branch plus P-pair current, 24-52 uA; wide, for a low VDS(sat) under the P pair at 0.1 V input; L=1 keeps the
* mirror's pole above five times the UGB
XMBA PDA XA VSS VSS sky130_fd_pr__nfet_01v8 W=90 L=1 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
XMBB PDB XA VSS VSS sky130_fd_pr__nfet_01v8 W=90 L=1 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
.ends rrbuf_sum
