* rrbuf_testmux -- test-mode transmission gates and the comparator-output buffer of rrbuf
*
* TG_fb joins FB (the sense pin, tied to OUT at the load) to INN; TG_cmp joins INP to INN. Both are
* nfet_01v8_lvt + pfet_01v8_lvt transmission gates (review R11: standard devices are tens of kOhm mid-rail at
* slow_cold). Control (kit-device logic):
*   fb_on  = NOT TEST OR PRE   = NAND(TEST, NOT PRE)
*   cmp_on = TEST AND NOT PRE  = NOT fb_on
* Normal mode (TEST = 0, or TEST floating: weak pull-down): TG_fb on, TG_cmp off, whatever PRE is.
* Test mode (TEST = 1): PRE = 1 closes the follower loop (preset); PRE = 0 opens it and ties INN to INP, so the
* amplifier runs as a comparator. cmp_on is the complement of fb_on, so exactly one TG is on in every state.
* CMP = AND(OUT, TEST): a NAND of OUT and the buffered TEST, then an inverter. With TEST = 0 the NAND's NMOS stack
* is cut by the TEST device, so an analog OUT level makes no crowbar current in normal use.
*
* Pull-downs: TEST and PRE each have a long-channel nfet_01v8 stack with its gate at VDD. It conducts only while the
* pin is high (test mode, ~1 uA from the logic driver); with the pin low or floating low it carries no current,
* and it holds a floating pin at VSS against junction leakage and coupling. A keeper (gate from the inverter) would
* draw nothing in test mode too, but can latch a floating pin high at power-up: not used.
*
* TG_fb: R_on at most 540 / 1219 / 393 Ohm for FB = 0.1 .. VDD-0.1 V at typical / slow_cold / fast_hot (testmux
* bench), so the TG_fb-INN pole with 0.5 pF of input-pair gates is at least 261 MHz, over 20 x the UGB at each
* corner (review R9). In compare mode at fast_hot the open TG_fb leaks about 1.4 uA with 1.6 V across it (a trim
* runs at 27 C, where it is 3 nA). TG_cmp: small (its R_on only has to settle INN onto INP within ns in compare
* mode), so its off leakage into INN in normal mode and its charge injection stay small.
*
* Junction areas: 0.29 um x finger width per diffusion strip, shared strips once (drain strips int((nf+1)/2),
* source strips int((nf+2)/2)); wire loads Cw_* are estimates, not devices.
*
* Ports as architecture.md rev B: VDD VSS TEST PRE INP FB INN OUT CMP

.subckt rrbuf_testmux VDD VSS TEST PRE INP FB INN OUT CMP

* --- weak pull-downs: two nfet_01v8 W=0.5 L=20 in series (L_eff = 40 um), gate at VDD: ~1.5 uA with the pin high.
* W=0.5, not the minimum 0.42: at W=0.42 L=20 the kit's ss model gives no operating point at -40 C
* (docs/notes/testmux-pulldown-width.md)
XMPDT1 TEST VDD PDT VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPDT2 PDT VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0 as=0.145 pd=0 ps=1.58
XMPDP1 PRE VDD PDP VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPDP2 PDP VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0 as=0.145 pd=0 ps=1.58

* --- input inverters (minimum devices, PMOS 2x for a trip point near VDD/2): TESTB, then TESTT; PREB
XMTIN TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTIP TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTTN TESTT TESTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTTP TESTT TESTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPIN PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPIP PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --- FBON = NAND(TESTT, PREB) = fb_on; NMOS in series 2x wide to match the PMOS pull-up
XMFN1 FBON TESTT FBX VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFN2 FBX PREB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0 as=0.2436 pd=0 ps=2.26
XMFP1 FBON TESTT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFP2 FBON PREB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0 as=0.2436 pd=0 ps=2.26
* CMPON = NOT FBON = cmp_on; 2x inverter: it drives TG_fb's PMOS gate (~40 fF)
XMCN CMPON FBON VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XMCP CMPON FBON VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52

* --- TG_fb: FB <-> INN, on when FBON = 1. LVT so that mid-rail at slow_cold (VGS ~ VDD/2 = 0.85 V) still has
* overdrive on both devices; NMOS W=8 at Lmin 0.15 (8 fingers of 1 um), PMOS W=16 at Lmin 0.35 (8 fingers of 2 um),
* the PMOS about twice as wide for its lower mobility, so R_on stays flat across FB
XMFBN FB FBON INN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMFBP FB CMPON INN VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* --- TG_cmp: INP <-> INN, on when CMPON = 1. Small: NMOS W=0.42 L=0.15, PMOS W=0.84 L=0.35 (R_on some kOhm,
* INN settles onto INP in ns); small junctions and gate charge on INN and INP
XMCMN INP CMPON INN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCMP INP FBON INN VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --- CMP = AND(OUT, TEST): NAND(OUT, TESTT) -> CMPB, inverter -> CMP. TESTT's NMOS sits at the bottom of the stack
* and cuts it in normal mode; OUT's NMOS at the top
XMAN1 CMPB OUT AX VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAN2 AX TESTT VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0 as=0.2436 pd=0 ps=2.26
XMAP1 CMPB OUT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAP2 CMPB TESTT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0 as=0.2436 pd=0 ps=2.26
* CMP driver: 2x inverter, it drives the trim engine's synchroniser input and its wire
XMON CMP CMPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XMOP CMP CMPB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52

* --- estimated wire loads (short local nets ~5 fF; the TG control lines run to both gates ~10 fF)
Cw_testb TESTB VSS 5f
Cw_testt TESTT VSS 5f
Cw_preb PREB VSS 5f
Cw_fbon FBON VSS 10f
Cw_cmpon CMPON VSS 10f
Cw_cmpb CMPB VSS 5f
.ends rrbuf_testmux
