* rrbuf trim DAC

* control-line inverter
.subckt rrbuf_trimdac_inv A Y VDD VSS
* minimum devices, PMOS twice as wide for a trip point near VDD/2
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rrbuf_trimdac_inv

.subckt rrbuf_trimdac VDD VSS D0 D1 D2 D3 D4 D5 TEST VBT NDA NDB

* control lines
XI0A D0 D0B VDD VSS rrbuf_trimdac_inv
XI0B D0B D0T VDD VSS rrbuf_trimdac_inv
XI1A D1 D1B VDD VSS rrbuf_trimdac_inv
XI1B D1B D1T VDD VSS rrbuf_trimdac_inv
XI2A D2 D2B VDD VSS rrbuf_trimdac_inv
XI2B D2B D2T VDD VSS rrbuf_trimdac_inv
XI3A D3 D3B VDD VSS rrbuf_trimdac_inv
XI3B D3B D3T VDD VSS rrbuf_trimdac_inv
XI4A D4 D4B VDD VSS rrbuf_trimdac_inv
XI4B D4B D4T VDD VSS rrbuf_trimdac_inv
XI5A D5 D5B VDD VSS rrbuf_trimdac_inv
XI5B D5B D5T VDD VSS rrbuf_trimdac_inv
XITA TEST TESTB VDD VSS rrbuf_trimdac_inv
XITB TESTB TESTT VDD VSS rrbuf_trimdac_inv

* steering switches
* one 0.42 um finger per unit of the weight: every weight node sits at the same voltage; L=0.5 for low leakage
XS0A NDA D0B N0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0B NDB D0T N0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1A NDA D1B N1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XS1B NDB D1T N1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XS2A NDA D2B N2 VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.5 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
XS2B NDB D2T N2 VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.5 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
XS3A NDA D3B N3 VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
XS3B NDB D3T N3 VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
XS4A NDA D4B N4 VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.5 nf=16 ad=0.9744 as=1.096 pd=11.36 ps=12.78
XS4B NDB D4T N4 VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.5 nf=16 ad=0.9744 as=1.096 pd=11.36 ps=12.78
XS5A NDA D5B N5 VSS sky130_fd_pr__nfet_01v8 W=13.44 L=0.5 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14
XS5B NDB D5T N5 VSS sky130_fd_pr__nfet_01v8 W=13.44 L=0.5 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14
* test unit: to NDA while TEST is high, else to VDD so that it stays biased
XSTA NDA TESTT NT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTV VDD TESTB NT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* current weights
* A unit is four nfet_01v8 W=1.4 L=20 in series, 115 nA: 112 um2 of gate for 0.4% current matching.
* A weight of k units is one stack with m=k and mult=k: the kit divides the VT spread by sqrt(mult), so
* the weight draws the spread of k units in parallel, and every weight keeps the unit's geometry.
* weight 1 (D0)
XW0_1 N0 VBT W0_1 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=1 mult=1
XW0_2 W0_1 VBT W0_2 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=1 mult=1
XW0_3 W0_2 VBT W0_3 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=1 mult=1
XW0_4 W0_3 VBT VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=1 mult=1
* weight 2 (D1)
XW1_1 N1 VBT W1_1 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=2 mult=2
XW1_2 W1_1 VBT W1_2 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=2 mult=2
XW1_3 W1_2 VBT W1_3 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=2 mult=2
XW1_4 W1_3 VBT VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=2 mult=2
* weight 4 (D2)
XW2_1 N2 VBT W2_1 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=4 mult=4
XW2_2 W2_1 VBT W2_2 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=4 mult=4
XW2_3 W2_2 VBT W2_3 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=4 mult=4
XW2_4 W2_3 VBT VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=4 mult=4
* weight 8 (D3)
XW3_1 N3 VBT W3_1 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=8 mult=8
XW3_2 W3_1 VBT W3_2 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=8 mult=8
XW3_3 W3_2 VBT W3_3 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=8 mult=8
XW3_4 W3_3 VBT VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=8 mult=8
* weight 16 (D4)
XW4_1 N4 VBT W4_1 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=16 mult=16
XW4_2 W4_1 VBT W4_2 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=16 mult=16
XW4_3 W4_2 VBT W4_3 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=16 mult=16
XW4_4 W4_3 VBT VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=16 mult=16
* weight 32 (D5)
XW5_1 N5 VBT W5_1 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=32 mult=32
XW5_2 W5_1 VBT W5_2 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=32 mult=32
XW5_3 W5_2 VBT W5_3 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=32 mult=32
XW5_4 W5_3 VBT VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=32 mult=32
* test unit
XWT_1 NT VBT WT_1 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=1 mult=1
XWT_2 WT_1 VBT WT_2 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=1 mult=1
XWT_3 WT_2 VBT WT_3 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=1 mult=1
XWT_4 WT_3 VBT VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=20 nf=1 ad=0 as=0.406 pd=0 ps=3.38 m=1 mult=1

* estimated wire loads
Cw_n0 N0 VSS 5f
Cw_n1 N1 VSS 5f
Cw_n2 N2 VSS 6f
Cw_n3 N3 VSS 8f
Cw_n4 N4 VSS 12f
Cw_n5 N5 VSS 20f
Cw_nt NT VSS 5f
Cw_vbt VBT VSS 20f
Cw_d0b D0B VSS 5f
Cw_d0t D0T VSS 5f
Cw_d1b D1B VSS 5f
Cw_d1t D1T VSS 5f
Cw_d2b D2B VSS 5f
Cw_d2t D2T VSS 5f
Cw_d3b D3B VSS 8f
Cw_d3t D3T VSS 8f
Cw_d4b D4B VSS 10f
Cw_d4t D4T VSS 10f
Cw_d5b D5B VSS 15f
Cw_d5t D5T VSS 15f
Cw_testb TESTB VSS 5f
Cw_testt TESTT VSS 5f
.ends rrbuf_trimdac
