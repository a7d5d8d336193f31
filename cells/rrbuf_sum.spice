* rrbuf_sum -- folded-cascode summing stage with the floating class-AB control
*
* Top: PMOS sources MTA/MTB (30 uA each from VBP) feed the folding nodes NDA/NDB, where the N pair's drains and the
* trim DAC sink their currents; PMOS cascodes MCA/MCB (gate VCP) carry what is left down to the two branches.
* Bottom: NMOS sinks MBA/MBB with cascodes MNCA/MNCB (gate VCN); the P pair's drains fold in at PDA/PDB. The
* mirror's diode is on side A (gates of MBA/MBB at XA, low-voltage cascode), so side B is the high-impedance output
* branch. In that branch a floating pair (MFPB gate VAP, MFNB gate VAN, Monticelli's class-AB control) sits between
* GP and GN and holds VSG(out P) + VSG(MFPB) and VGS(out N) + VGS(MFNB) equal to the replica stacks of rrbuf_bias,
* which sets the output stage's quiescent current. Side A carries the same floating pair (MFPA/MFNA) between YA and
* XA so that both branches carry equal currents at equal voltages.
* VBN is not used by this cell: the bottom mirror is biased by side A, not by a fixed gate voltage.
* Junction areas: ad = as = 0.29 um x finger width per diffusion strip; wire loads Cw_* are estimates, not devices.
*
* Ports as architecture.md rev B: VDD VSS NDA NDB PDA PDB VBP VBN VCP VCN VAN VAP GP GN
.subckt rrbuf_sum VDD VSS NDA NDB PDA PDB VBP VBN VCP VCN VAN VAP GP GN

* top sources: 30 uA each = 15 x the VBP master (W=4 L=1 at 2 uA), 0.5 uA/um; L=1 for output resistance. 30 uA covers
* the N pair's largest drain current (6.4 uA) + half the DAC (2 uA) and leaves about 22 uA in each branch
XMTA NDA VBP VDD VDD sky130_fd_pr__pfet_01v8 W=60 L=1 nf=12 ad=8.7 as=10.2 pd=63.5 ps=74.1
XMTB NDB VBP VDD VDD sky130_fd_pr__pfet_01v8 W=60 L=1 nf=12 ad=8.7 as=10.2 pd=63.5 ps=74.1

* PMOS cascodes: W=80 L=1 at about 25 uA; L=1 for gm ro (L=0.5 gave 19 at fast_hot, the DC gain fell to 72 dB);
* wide, 0.3 uA/um, so that VSD(sat) stays near 0.13 V at fast_hot and GP can rise to VDD - 0.35 V there
XMCA YA VCP NDA VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
XMCB GP VCP NDB VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2

* floating class-AB pairs: LVT, 3x the replica devices of rrbuf_bias (W=4 / W=2 at 4 uA) because each carries about
* half a branch, 12 uA; LVT keeps VSG(out P) + VGS(out N) + VDS(float) inside 1.7 V at slow_cold
XMFPB GN VAP GP VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.5 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
XMFNB GP VAN GN VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMFPA XA VAP YA VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.5 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
XMFNA YA VAN XA VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* NMOS cascodes: W=40 L=1 at up to 37 uA (VGS about 0.7 V); L=1 for gm ro, as the PMOS cascodes
XMNCA XA VCN PDA VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
XMNCB GN VCN PDB VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9

* bottom mirror: W=40 L=1 carries branch + P-pair current, 22..37 uA; wide for VDS(sat) near 0.1 V, below the
* 0.18-0.2 V at PDA, so the P pair keeps its VSD at 0.1 V input; long for matching and output resistance
XMBA PDA XA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
XMBB PDB XA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9

* estimated wire loads
Cw_ya YA VSS 10f
Cw_xa XA VSS 15f
.ends rrbuf_sum
