* rrbuf trim DAC

* control-line inverter
.subckt rrbuf_trimdac_inv A Y VDD VSS
* minimum devices, PMOS twice as wide for a trip point near VDD/2
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rrbuf_trimdac_inv

* two-input NAND
.subckt rrbuf_trimdac_nand A B Y VDD VSS
XMNA Y A X VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB X B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_x X VSS 1f
.ends rrbuf_trimdac_nand

* two-input NOR
.subckt rrbuf_trimdac_nor A B Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA X A VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPB Y B X VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cw_x X VSS 1f
.ends rrbuf_trimdac_nor

.subckt rrbuf_trimdac VDD VSS D0 D1 D2 D3 D4 D5 TEST VBT INP VSW SWA SWB INA INB

* binary control lines
XI0A D0 D0B VDD VSS rrbuf_trimdac_inv
XI0B D0B D0T VDD VSS rrbuf_trimdac_inv
XI1A D1 D1B VDD VSS rrbuf_trimdac_inv
XI1B D1B D1T VDD VSS rrbuf_trimdac_inv
XI2A D2 D2B VDD VSS rrbuf_trimdac_inv
XI2B D2B D2T VDD VSS rrbuf_trimdac_inv
XI3A D3 D3B VDD VSS rrbuf_trimdac_inv
XI3B D3B D3T VDD VSS rrbuf_trimdac_inv

* segment control lines
* the two top bits drive three equal 16-unit segments as a thermometer code: S1 = D5 | D4, S2 = D5,
* S3 = D5 & D4, so that each carry of the two top bits swaps one segment against the 15 binary units
XG1 D5 D4 S1B VDD VSS rrbuf_trimdac_nor
XG1T S1B S1T VDD VSS rrbuf_trimdac_inv
XG2 D5 S2B VDD VSS rrbuf_trimdac_inv
XG2T S2B S2T VDD VSS rrbuf_trimdac_inv
XG3 D5 D4 S3B VDD VSS rrbuf_trimdac_nand
XG3T S3B S3T VDD VSS rrbuf_trimdac_inv
XITA TEST TESTB VDD VSS rrbuf_trimdac_inv
XITB TESTB TESTT VDD VSS rrbuf_trimdac_inv

* code switches
* one 0.42 um finger per unit, so every weight node sits at the same voltage; a low bit sends its weight to
* line LA, a high bit to line LB
XS0A LA D0B N0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0B LB D0T N0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1A LA D1B N1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XS1B LB D1T N1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XS2A LA D2B N2 VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
XS2B LB D2T N2 VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
XS3A LA D3B N3 VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
XS3B LB D3T N3 VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
XSG1A LA S1B NG1 VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
XSG1B LB S1T NG1 VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
XSG2A LA S2B NG2 VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
XSG2B LB S2T NG2 VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
XSG3A LA S3B NG3 VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
XSG3B LB S3T NG3 VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
* test unit: to line LA while TEST is high, else to VDD so that it stays biased
XSTA LA TESTT NT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTV VDD TESTB NT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* share steering
* Each line splits between a VSW-gated device and an INP-gated one, in weak inversion so that the split does not
* depend on the line's current: the VSW side carries the P pair's share of the tail, the INP side the N pair's.
* Three fingers against one, not the pair's 2:1: the stage's own hand-over sits about 18 mV above a 2:1
* replica's (its pair runs near moderate inversion), and 3:1 brings the worst share error at typical from 0.11
* to 0.04. L=1.5 and 9 um fingers (54 um2 a line): the two lines' replicas must match, because in the hand-over
* each line's mid-scale current of 32 units sees its own split, and at 6 um2 a line their mismatch left up to
* 1.7 mV of follower error there. The common source stays near 0.55 V at 0.1 V input.
XQSA SWA VSW LA VSS sky130_fd_pr__nfet_01v8_lvt W=27 L=1.5 nf=3 ad=2.61 as=5.22 pd=18.58 ps=37.16
XQIA INA INP LA VSS sky130_fd_pr__nfet_01v8_lvt W=9 L=1.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XQSB SWB VSW LB VSS sky130_fd_pr__nfet_01v8_lvt W=27 L=1.5 nf=3 ad=2.61 as=5.22 pd=18.58 ps=37.16
XQIB INB INP LB VSS sky130_fd_pr__nfet_01v8_lvt W=9 L=1.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* unit reference
* five segments of the bias cell's VBT diode in series: one fifth of a segment's current, 1/25 of VBT's
XMR1 R1 VBT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 R2 VBT R1 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3 R3 VBT R2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4 R4 VBT R3 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR5 GL VBT R4 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one unit as the diode of the DAC's own gate line GL (about 9 pF), so that no gate line is shared
XWR_1 GL GL WR_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWR_2 WR_1 GL WR_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
XWR_3 WR_2 GL WR_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
XWR_4 WR_3 GL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42

* current weights
* A unit is four nfet_01v8 W=0.42 L=14 in series (23.5 um2 of gate, about 0.57% current spread, near
* V_ov = 0.35 V), L=14 to leave the steering its area inside the DACs' gate budget. Four short devices, not
* three of L=20: the kit's W=0.42 L=20 stack finds no operating point at ss. A weight of k units is one stack
* with m=k and mult=k: the kit divides the VT spread by
* sqrt(mult), so the weight draws the spread of k units in parallel and keeps the unit's geometry.
* weight 1 (D0)
XW0_1 N0 GL W0_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
XW0_2 W0_1 GL W0_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=1 mult=1
XW0_3 W0_2 GL W0_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=1 mult=1
XW0_4 W0_3 GL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=1 mult=1
* weight 2 (D1)
XW1_1 N1 GL W1_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
XW1_2 W1_1 GL W1_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=2 mult=2
XW1_3 W1_2 GL W1_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=2 mult=2
XW1_4 W1_3 GL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=2 mult=2
* weight 4 (D2)
XW2_1 N2 GL W2_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XW2_2 W2_1 GL W2_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=4 mult=4
XW2_3 W2_2 GL W2_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=4 mult=4
XW2_4 W2_3 GL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=4 mult=4
* weight 8 (D3)
XW3_1 N3 GL W3_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
XW3_2 W3_1 GL W3_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=8 mult=8
XW3_3 W3_2 GL W3_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=8 mult=8
XW3_4 W3_3 GL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=8 mult=8
* segment 1
XWG1_1 NG1 GL WG1_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XWG1_2 WG1_1 GL WG1_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=16 mult=16
XWG1_3 WG1_2 GL WG1_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=16 mult=16
XWG1_4 WG1_3 GL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=16 mult=16
* segment 2
XWG2_1 NG2 GL WG2_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XWG2_2 WG2_1 GL WG2_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=16 mult=16
XWG2_3 WG2_2 GL WG2_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=16 mult=16
XWG2_4 WG2_3 GL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=16 mult=16
* segment 3
XWG3_1 NG3 GL WG3_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XWG3_2 WG3_1 GL WG3_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=16 mult=16
XWG3_3 WG3_2 GL WG3_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=16 mult=16
XWG3_4 WG3_3 GL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=16 mult=16
* test unit
XWT_1 NT GL WT_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
XWT_2 WT_1 GL WT_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=1 mult=1
XWT_3 WT_2 GL WT_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=1 mult=1
XWT_4 WT_3 GL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=14 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 m=1 mult=1

* estimated wire loads
Cw_n0 N0 VSS 5f
Cw_n1 N1 VSS 5f
Cw_n2 N2 VSS 6f
Cw_n3 N3 VSS 8f
Cw_ng1 NG1 VSS 12f
Cw_ng2 NG2 VSS 12f
Cw_ng3 NG3 VSS 12f
Cw_nt NT VSS 5f
Cw_la LA VSS 30f
Cw_lb LB VSS 30f
Cw_gl GL VSS 40f
Cw_vbt VBT VSS 10f
Cw_r1 R1 VSS 2f
Cw_r2 R2 VSS 2f
Cw_r3 R3 VSS 2f
Cw_r4 R4 VSS 2f
Cw_d0b D0B VSS 5f
Cw_d0t D0T VSS 5f
Cw_d1b D1B VSS 7f
Cw_d1t D1T VSS 7f
Cw_d2b D2B VSS 9f
Cw_d2t D2T VSS 9f
Cw_d3b D3B VSS 11f
Cw_d3t D3T VSS 11f
Cw_s1b S1B VSS 10f
Cw_s1t S1T VSS 10f
Cw_s2b S2B VSS 10f
Cw_s2t S2T VSS 10f
Cw_s3b S3B VSS 10f
Cw_s3t S3T VSS 10f
Cw_testb TESTB VSS 5f
Cw_testt TESTT VSS 5f
.ends rrbuf_trimdac
