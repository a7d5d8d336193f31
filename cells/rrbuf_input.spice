* rrbuf_input -- complementary LVT input pairs with a constant-gm current switch
*
* The P pair (pfet_01v8_lvt) has a fixed tail I_T = 16 uA from VBP. A switch transistor MSW (pfet_01v8_lvt, gate
* VSW) shares the P pair's source node PS: as the input common mode rises past VSW, MSW takes the tail current away
* from the P pair and hands it, through the 1:k mirror MNM1/MNM2, to the N pair (nfet_01v8_lvt) as its tail. Below
* the hand-over only the P pair works, above it only the N pair, and inside it both share: with both pairs near weak
* inversion gm ~ I/(n U_T), so gm_P(I_T - I_sw) + gm_N(k I_sw) stays about constant when k = gm/ID_P / gm/ID_N.
* Junction areas: ad = as = 0.29 um x finger width per diffusion strip (shared strips counted once); wire loads
* are estimated (Cw_*), not devices.
* VBN is not used by this cell: the N pair's tail is the switch mirror's output, not a fixed source.
*
* Ports as architecture.md rev B: VDD VSS INP INN VBN VBP VSW NDA NDB PDA PDB
*   INN drives the A-side devices (drains NDA, PDA), INP the B side (NDB, PDB): the output branch hangs on side B.
.subckt rrbuf_input VDD VSS INP INN VBN VBP VSW NDA NDB PDA PDB

* P tail: 16 uA = 8 x the VBP master (pfet_01v8 W=4 L=1 at 2 uA, 0.5 uA/um), L=1 for output resistance
XMTP PS VBP VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9

* P pair: W=80 L=0.5 in 8 fingers: 8 uA each at the low-CM end is 0.1 uA/um, near weak inversion (gm/ID ~ 17 S/A);
* body tied to PS (own n-well) to keep VSG small for headroom at the top of the P pair's range
XMP1 PDA INN PS PS sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=84.6 ps=106
XMP2 PDB INP PS PS sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=84.6 ps=106

* current switch: same device and current density as one pair device, so the hand-over centres near CM = VSW
XMSW NSW VSW PS PS sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=84.6 ps=106

* switch mirror 1:k, k = 0.8 (MNM2 : MNM1 = 8 : 10 fingers): the N pair's gm/ID at k I_T/2 is higher than the P
* pair's at I_T/2, so a ratio below 1 matches the two ends of the common-mode range
XMNM1 NSW NSW VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.5
XMNM2 NS NSW VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=8 ad=2.32 as=2.9 pd=18.3 ps=22.9

* N pair: W=20 L=0.5 in 4 fingers; 6.4 uA each at the top-CM end is 0.32 uA/um, gm/ID ~ 22 S/A
XMN1 NDA INN NS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=22 ps=32
XMN2 NDB INP NS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=22 ps=32

* estimated wire loads (about 10 fF per short local net)
Cw_ps PS VSS 10f
Cw_ns NS VSS 10f
Cw_nsw NSW VSS 10f
.ends rrbuf_input
