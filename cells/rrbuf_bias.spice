* rrbuf bias generator
.subckt rrbuf_bias VDD VSS VBN VBP VCN VCP VSW VAN VAP VBT

* beta multiplier, 4 uA
* L=2 on every mirror device of this cell: four times the area of L=1 at the same density, half the VT spread
* master of every PMOS source, 0.25 uA/um
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* equal to MP1
XMP2 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* master of every NMOS sink, 0.1 uA/um, near weak inversion
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 8 x MN1: dVGS = n UT ln 8, so a millivolt of VT mismatch moves the current less
XMN2 VBP VBN NR VSS sky130_fd_pr__nfet_01v8 W=320 L=2 nf=64 ad=46.4 as=47.13 pd=338.6 ps=343.9
* 71 mV / 4 uA
XRB NR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=17.5

* start-up
* longest bin: about 0.2 uA at most
XMSPA SUM VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* in series with MSPA
XMSPB SU VSS SUM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MN1's density: 2 uA, ten times the pull-up
XMS1 SU VBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* injector
XMS3 VBP SU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascode gate VCP, 2 uA
* 2 uA from VBN
XMPC1 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* triode: the top sources' VSD
XMPC3 CP1 VCP VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* PMOS cascode's density, 0.4 uA/um
XMPC2 VCP VCP CP1 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS cascode gate VCN, 2 uA
* 2 uA from VBP
XMNC1 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* NMOS cascode's density, 0.9 uA/um
XMNC2 VCN VCN CN1 VSS sky130_fd_pr__nfet_01v8 W=2.2 L=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
* triode: the bottom mirror's VDS
XMNC3 CN1 VCN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* class-AB P control VAP, 36 uA
* replicas written finger by finger, like the output and floating devices they copy
* 8 fingers of MOP: 25/8 x 36 uA = 112 uA quiescent, about 62 uA at 1.7 V and -40 C
XMRP1 RP RP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=8 mult=8
* 2 x MFPB, at its density
XMRP2 VAP VAP RP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6
* 36 uA from VBN
XMRPS VAP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=360 L=2 nf=72 ad=52.2 as=53.65 pd=380.9 ps=391.5

* class-AB N control VAN, 36 uA
* 36 uA from VBP
XMRNS VAN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=144 L=2 nf=36 ad=20.88 as=22.04 pd=154.4 ps=163
* 2 x MFNB, at its density
XMRN2 VAN VAN RN VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2
* 8 fingers of MON
XMRN1 RN RN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=8 mult=8

* current-switch gate VSW, 4 uA
* 0.25 V: the P tail's VSD(sat) and margin
XRSW VDD SW1 VSS sky130_fd_pr__res_high_po w=0.35 l=62
* P pair's density, 0.05 uA/um, body at VDD like the pair
XMSWR VSW VSW SW1 VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* 4 uA from VBN
XMSWS VSW VBN VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* trim-unit reference VBT, about 2.6 uA
* The unit current is V_0/R with V_0 rising about +1300 ppm/C, so that the trim step I_u/gm stays flat: a PTAT
* part from VBN (UT/R) and a VGS/R part, summed into the diode VBT.
* MTA's bias, 0.5 uA from VBP
XMTB TA VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VGS source, MN1's density
XMTA TA TG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* follower: holds VGS(MTA) across RT
XMTF VBT TA TG VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VGS/R part, about 1 uA
XRT TG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=305
* PTAT part from VBN, about 1.6 uA
XMTP VBT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* diode: five W=4 L=2 segments in parallel; each DAC's source is five in series, 1/25 of this current. W/L = 10
* keeps VSG near 0.75 V, so that MTF keeps its VDS at 1.7 V and -40 C.
XMTD VBT VBT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=5 ad=3.48 as=3.48 pd=19.74 ps=19.74
* loop compensation on the high-impedance node TA
XCT TA VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* estimated wire loads
Cw_vbp VBP VSS 20f
Cw_vbn VBN VSS 20f
Cw_vcp VCP VSS 20f
Cw_vcn VCN VSS 20f
Cw_vap VAP VSS 20f
Cw_van VAN VSS 20f
Cw_vsw VSW VSS 20f
Cw_vbt VBT VSS 20f
Cw_nr NR VSS 5f
Cw_su SU VSS 5f
Cw_cp1 CP1 VSS 5f
Cw_cn1 CN1 VSS 5f
Cw_ta TA VSS 5f
Cw_tg TG VSS 10f
.ends rrbuf_bias
