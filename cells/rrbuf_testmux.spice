* rrbuf test-mode switches and comparator
.subckt rrbuf_testmux VDD VSS TEST PRE INP FB INN OUT CMP

* weak pull-downs
* two W=0.5 L=20 in series, gate at VDD: about 1.5 uA with the pin high, none with it low.
* W=0.5, not 0.42: at W=0.42 L=20 the kit's ss model gives no operating point at -40 C.
XMPDT1 TEST VDD PDT VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPDT2 PDT VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0 as=0.145 pd=0 ps=1.58
XMPDP1 PRE VDD PDP VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPDP2 PDP VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0 as=0.145 pd=0 ps=1.58

* input inverters
* minimum devices, PMOS twice as wide for a trip point near VDD/2
XMTIN TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTIP TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTTN TESTT TESTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTTP TESTT TESTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPIN PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPIP PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PREBD, PREB delayed for the loop switches
* Long-channel inverters, about 1 ns each: the auto-zero switch must open before TG_fb opens and TG_cmp closes,
* so that their charge and the loop's first movement land on the coupling capacitor as signal, not as preset.
XMD1N PRED PREB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1P PRED PREB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2N PREBD PRED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2P PREBD PRED VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* FBON = NAND(TESTT, PREBD)
* series NMOS twice as wide, to match the PMOS pull-up
XMFN1 FBON TESTT FBX VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFN2 FBX PREBD VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0 as=0.2436 pd=0 ps=2.26
XMFP1 FBON TESTT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFP2 FBON PREBD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0 as=0.2436 pd=0 ps=2.26
* CMPON = NOT FBON
* twice the minimum: it drives TG_fb's PMOS gate, about 40 fF
XMCN CMPON FBON VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XMCP CMPON FBON VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52

* TG_fb, FB to INN
* LVT, so that mid-rail at slow_cold still has overdrive on both devices; the PMOS twice as wide, so that
* R_on stays flat across FB (at most 1.3 kOhm)
XMFBN FB FBON INN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMFBP FB CMPON INN VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* TG_cmp, INP to INN
* small: some kOhm settle INN within ns, and its junctions and gate charge on INN and INP stay small
XMCMN INP CMPON INN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCMP INP FBON INN VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* AZ = NOR(PREB, TESTB), AZB = NOT AZ
* minimum devices; AZ falls two gates after PRE, ahead of the delayed loop switches
XMZN1 AZ PREB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZN2 AZ TESTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZP1 AZX PREB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMZP2 AZ TESTB AZX VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0 pd=3.94 ps=0
XMZBN AZB AZ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZBP AZB AZ VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* coupling capacitor, OUT to X
* 7 um square, about 110 fF: X follows about 80% of OUT's movement against the gate and Miller capacitance of
* INV1, and OUT sees about 2% of its 5 pF. Bottom plate on OUT, the low-impedance side.
XCC X OUT sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* auto-zero switch, X to Y, with a half-size dummy on X
* X rests near 0.7 V, where the PMOS half barely conducts, so the NMOS channel charge dominates; the dummy (gate
* AZB, drain and source on X) takes half of it back. At typical X steps -1.6 mV without the dummy, +0.55 mV with it.
XMAZN X AZ Y VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAZP X AZB Y VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZD X AZB X VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* X clamp in normal mode
* holds INV1's input at VSS with TEST low, so no inverter of the comparator draws current
XMXC X TESTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INV1 and INV2, the gain stages
* L=1 for gain and about 1 uA at the trip point (0.71 V at typical); equal sizes, so that Y rests near INV2's trip
XMI1N Y X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P Y X VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=1 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMI2N Z Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P Z Y VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=1 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* CMPB = NAND(Z, TESTT, PREBD)
* TESTT and PREBD cut the NMOS stack in normal mode and during the preset, when Z may rest between the rails
XMAN1 CMPB Z AX1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAN2 AX1 TESTT AX2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XMAN3 AX2 PREBD VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0 as=0.2436 pd=0 ps=2.26
XMAP1 CMPB Z VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAP2 CMPB TESTT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0 as=0.2436 pd=0 ps=2.26
XMAP3 CMPB PREBD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0 as=0.2436 pd=0 ps=2.26
* CMP driver, twice the minimum: the trim engine's synchroniser input and its wire
XMON CMP CMPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XMOP CMP CMPB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52

* estimated wire loads
Cw_testb TESTB VSS 5f
Cw_testt TESTT VSS 5f
Cw_preb PREB VSS 5f
Cw_pred PRED VSS 3f
Cw_prebd PREBD VSS 5f
Cw_fbon FBON VSS 10f
Cw_cmpon CMPON VSS 10f
Cw_az AZ VSS 3f
Cw_azb AZB VSS 3f
Cw_x X VSS 3f
Cw_y Y VSS 3f
Cw_z Z VSS 3f
Cw_cmpb CMPB VSS 5f
* the MIM's bottom plate to the substrate, about 4% of XCC
Cbp_out OUT VSS 4f
.ends rrbuf_testmux
