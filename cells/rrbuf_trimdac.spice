* rrbuf_trimdac -- 6-bit binary current-steering trim DAC into the folding nodes NDA / NDB
*
* 63 unit sinks of I_u (nominal 50 nA, 35..70 nA through VBT) in binary weights 1, 2, 4, 8, 16, 32. Each weight
* is a group of separate unit instances (so every unit draws its own mismatch; no m= copies) whose drains join at
* a weight node Nk. A pair of nfet_01v8 steering switches takes the weight to NDA (Dk = 0) or NDB (Dk = 1): the
* total sunk from NDA + NDB is 63 I_u at every code, and a weight steered to NDB raises OUT-INP. D5 is the MSB;
* code 32 is mid-scale. One LSB of the differential current I(NDB) - I(NDA) is 2 I_u.
*
* The on switch (gate at VDD, drain at the folding node, ~VDD-0.25 V) sits in saturation with its source at
* VDD - VGS(switch): it works as a cascode of the unit sinks, so the folding-node voltage hardly moves the unit
* currents, and a switch's own mismatch does not enter the weight. The off switch sees VGS ~ -1 V: no channel
* leakage. Switch widths scale with the weight (0.42 um a finger, one finger a unit) so that every weight node
* sits at the same voltage and every unit sees the same VDS: no systematic weight error from the units' gds.
*
* Test unit (review R1): with TEST = 1 one more unit sinks from NDA, which lowers OUT-INP by 1/2 LSB during the
* SAR search (rounding instead of truncation). With TEST = 0 the test unit is steered to VDD, not switched off:
* it stays in saturation, so VBT, which all 64 units share, sees the same gate charge in both modes, and the
* unit's current is already there (no drain node to charge from 0 V) when TEST rises. Cost: I_u from VDD, 50 nA.
*
* Unit: two nfet_01v8 W=0.7 L=20 in series with a common gate (see rrbuf_trimdac_unit below). Its replica, the
* diode that makes VBT in rrbuf_bias, is 40 such units in parallel (two nfet_01v8 W=28 L=20 nf=40 in series)
* fed with 2 uA: 50 nA a unit. VBT carries the gates of 64 units (~128 x 72 fF, about 9.3 pF); a single-unit
* replica (gm ~ 0.6 uS) would settle it in ~15 us after power-up, the 40-unit one (gm ~ 24 uS) in about 0.6 us
* (docs/notes/trimdac-unit-area.md).
*
* Digital pins D0..D5 and TEST come from a logic driver (0 / VDD): each drives a first inverter (complement, gate
* of the NDA-side switch), which drives a second (true, gate of the NDB-side switch), so the driver sees one
* minimum inverter input and the switch gates see clean rail levels.
*
* Junction areas: 0.29 um x finger width per diffusion strip, shared strips once (drain strips int((nf+1)/2),
* source strips int((nf+2)/2)); wire loads Cw_* are estimates, not devices.
*
* Ports as architecture.md rev B: VDD VSS D0 D1 D2 D3 D4 D5 TEST VBT NDA NDB

* One unit sink: a stack of two W=0.7 L=20 nfet_01v8 (28 um2 of gate). A single W=0.7 L=20 device (14 um2) gives
* sigma(I)/I = 1.8% in the kit's mismatch model at 50 nA (moderate inversion, gm/ID ~ 14.5 S/A, and the kit's
* narrow-width factor on sigma(VT)); the stack, L_eff = 40 um, gives 1.1% (100-instance Monte Carlo, typical).
* W=0.7 is the narrowest width before the kit's narrow-width mismatch factor grows fast; L=20 is the longest
* length the nfet_01v8 models cover (bin to 20.2 um).
.subckt rrbuf_trimdac_unit D G S
* upper device: drain to the weight node; its source strip is shared with the lower device's drain (counted here)
XMU1 D G MID S sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
* lower device: the shared strip is counted once, on the upper device
XMU2 MID G S S sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0 as=0.203 pd=0 ps=1.98
.ends rrbuf_trimdac_unit

* A logic inverter for the control lines: minimum nfet_01v8 / pfet_01v8, PMOS twice as wide for a symmetric trip
* point near VDD/2; a switch gate (at most ~60 fF for the 32 weight) is driven in well under a ns.
.subckt rrbuf_trimdac_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rrbuf_trimdac_inv

.subckt rrbuf_trimdac VDD VSS D0 D1 D2 D3 D4 D5 TEST VBT NDA NDB

* --- control lines: Dk -> inverter -> DkB (NDA switch) -> inverter -> DkT (NDB switch)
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

* --- steering switches: nfet_01v8 L=0.5 (low leakage, some cascode gain), one 0.42 um finger per unit of the weight
* weight 1
XS0A NDA D0B N0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0B NDB D0T N0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weight 2: 2 fingers
XS1A NDA D1B N1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XS1B NDB D1T N1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* weight 4: 4 fingers
XS2A NDA D2B N2 VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.5 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
XS2B NDB D2T N2 VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.5 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
* weight 8: 8 fingers
XS3A NDA D3B N3 VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
XS3B NDB D3T N3 VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
* weight 16: 16 fingers
XS4A NDA D4B N4 VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.5 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
XS4B NDB D4T N4 VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.5 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
* weight 32: 32 fingers
XS5A NDA D5B N5 VSS sky130_fd_pr__nfet_01v8 W=13.44 L=0.5 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14
XS5B NDB D5T N5 VSS sky130_fd_pr__nfet_01v8 W=13.44 L=0.5 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14
* test unit: to NDA with TEST = 1, to VDD with TEST = 0 (same finger as weight 1)
XSTA NDA TESTT NT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTV VDD TESTB NT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- unit sinks (separate instances: one mismatch draw each)
* weight 1 (D0)
XU0_0 N0 VBT VSS rrbuf_trimdac_unit
* weight 2 (D1)
XU1_0 N1 VBT VSS rrbuf_trimdac_unit
XU1_1 N1 VBT VSS rrbuf_trimdac_unit
* weight 4 (D2)
XU2_0 N2 VBT VSS rrbuf_trimdac_unit
XU2_1 N2 VBT VSS rrbuf_trimdac_unit
XU2_2 N2 VBT VSS rrbuf_trimdac_unit
XU2_3 N2 VBT VSS rrbuf_trimdac_unit
* weight 8 (D3)
XU3_0 N3 VBT VSS rrbuf_trimdac_unit
XU3_1 N3 VBT VSS rrbuf_trimdac_unit
XU3_2 N3 VBT VSS rrbuf_trimdac_unit
XU3_3 N3 VBT VSS rrbuf_trimdac_unit
XU3_4 N3 VBT VSS rrbuf_trimdac_unit
XU3_5 N3 VBT VSS rrbuf_trimdac_unit
XU3_6 N3 VBT VSS rrbuf_trimdac_unit
XU3_7 N3 VBT VSS rrbuf_trimdac_unit
* weight 16 (D4)
XU4_0 N4 VBT VSS rrbuf_trimdac_unit
XU4_1 N4 VBT VSS rrbuf_trimdac_unit
XU4_2 N4 VBT VSS rrbuf_trimdac_unit
XU4_3 N4 VBT VSS rrbuf_trimdac_unit
XU4_4 N4 VBT VSS rrbuf_trimdac_unit
XU4_5 N4 VBT VSS rrbuf_trimdac_unit
XU4_6 N4 VBT VSS rrbuf_trimdac_unit
XU4_7 N4 VBT VSS rrbuf_trimdac_unit
XU4_8 N4 VBT VSS rrbuf_trimdac_unit
XU4_9 N4 VBT VSS rrbuf_trimdac_unit
XU4_10 N4 VBT VSS rrbuf_trimdac_unit
XU4_11 N4 VBT VSS rrbuf_trimdac_unit
XU4_12 N4 VBT VSS rrbuf_trimdac_unit
XU4_13 N4 VBT VSS rrbuf_trimdac_unit
XU4_14 N4 VBT VSS rrbuf_trimdac_unit
XU4_15 N4 VBT VSS rrbuf_trimdac_unit
* weight 32 (D5, MSB)
XU5_0 N5 VBT VSS rrbuf_trimdac_unit
XU5_1 N5 VBT VSS rrbuf_trimdac_unit
XU5_2 N5 VBT VSS rrbuf_trimdac_unit
XU5_3 N5 VBT VSS rrbuf_trimdac_unit
XU5_4 N5 VBT VSS rrbuf_trimdac_unit
XU5_5 N5 VBT VSS rrbuf_trimdac_unit
XU5_6 N5 VBT VSS rrbuf_trimdac_unit
XU5_7 N5 VBT VSS rrbuf_trimdac_unit
XU5_8 N5 VBT VSS rrbuf_trimdac_unit
XU5_9 N5 VBT VSS rrbuf_trimdac_unit
XU5_10 N5 VBT VSS rrbuf_trimdac_unit
XU5_11 N5 VBT VSS rrbuf_trimdac_unit
XU5_12 N5 VBT VSS rrbuf_trimdac_unit
XU5_13 N5 VBT VSS rrbuf_trimdac_unit
XU5_14 N5 VBT VSS rrbuf_trimdac_unit
XU5_15 N5 VBT VSS rrbuf_trimdac_unit
XU5_16 N5 VBT VSS rrbuf_trimdac_unit
XU5_17 N5 VBT VSS rrbuf_trimdac_unit
XU5_18 N5 VBT VSS rrbuf_trimdac_unit
XU5_19 N5 VBT VSS rrbuf_trimdac_unit
XU5_20 N5 VBT VSS rrbuf_trimdac_unit
XU5_21 N5 VBT VSS rrbuf_trimdac_unit
XU5_22 N5 VBT VSS rrbuf_trimdac_unit
XU5_23 N5 VBT VSS rrbuf_trimdac_unit
XU5_24 N5 VBT VSS rrbuf_trimdac_unit
XU5_25 N5 VBT VSS rrbuf_trimdac_unit
XU5_26 N5 VBT VSS rrbuf_trimdac_unit
XU5_27 N5 VBT VSS rrbuf_trimdac_unit
XU5_28 N5 VBT VSS rrbuf_trimdac_unit
XU5_29 N5 VBT VSS rrbuf_trimdac_unit
XU5_30 N5 VBT VSS rrbuf_trimdac_unit
XU5_31 N5 VBT VSS rrbuf_trimdac_unit
* test unit (-1/2 LSB while TEST = 1)
XUT NT VBT VSS rrbuf_trimdac_unit

* --- estimated wire loads: weight nodes grow with the span of their group in the unit array (~1 fF per unit
* pitch, 5 fF floor); gate lines ~10 fF each; VBT runs over the whole array (~20 fF)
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
