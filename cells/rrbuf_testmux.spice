* rrbuf test-mode switches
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

* FBON = NAND(TESTT, PREB)
* series NMOS twice as wide, to match the PMOS pull-up
XMFN1 FBON TESTT FBX VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFN2 FBX PREB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0 as=0.2436 pd=0 ps=2.26
XMFP1 FBON TESTT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFP2 FBON PREB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0 as=0.2436 pd=0 ps=2.26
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

* CMP = AND(OUT, TEST)
* TESTT's NMOS at the bottom of the stack cuts it in normal mode, so an analog OUT draws no crowbar current
XMAN1 CMPB OUT AX VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAN2 AX TESTT VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0 as=0.2436 pd=0 ps=2.26
XMAP1 CMPB OUT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAP2 CMPB TESTT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0 as=0.2436 pd=0 ps=2.26
* CMP driver, twice the minimum: the trim engine's synchroniser input and its wire
XMON CMP CMPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XMOP CMP CMPB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52

* estimated wire loads
Cw_testb TESTB VSS 5f
Cw_testt TESTT VSS 5f
Cw_preb PREB VSS 5f
Cw_fbon FBON VSS 10f
Cw_cmpon CMPON VSS 10f
Cw_cmpb CMPB VSS 5f
.ends rrbuf_testmux
