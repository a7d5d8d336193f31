* rrbuf_output -- class-AB push-pull output with two MIM Miller caps
*
* MOP (pfet_01v8_lvt) and MON (nfet_01v8_lvt) drive OUT from GP and GN. LVT devices, not the standard ones: at
* slow_cold (1.7 V, -40 C) VSG(pfet_01v8) + VGS(nfet_01v8) at 100 uA is 1.09 + 0.75 = 1.84 V, more than the supply,
* so the floating class-AB control could not sit between GP and GN (docs/notes/output-devices.md).
* The quiescent current, about 100 uA, is 25 x the 4 uA of the replica stacks in rrbuf_bias, whose output replicas
* are one finger of MOP and one finger of MON. Cascoded Miller compensation: CCP from OUT to NDB and CCN from OUT to
* PDB (the folding nodes of the output branch), 0.92 pF each: UGB = Gm / (CCP + CCN) = 140 uS / 1.85 pF = 12 MHz
* by the formula; the loop bench measures 11.3 MHz at mid-supply at typical (schematic, signoff sim).
* Junction areas: 0.29 um x finger width per diffusion strip; Cw_out estimates the route to the pad.
*
* Ports as architecture.md rev B: VDD VSS GP GN OUT CCP CCN
.subckt rrbuf_output VDD VSS GP GN OUT CCP CCN

* MOP: 25 fingers of 1.2 um, L=0.5; 100 uA quiescent and up to 280 uA sourcing into 10 kOhm at OUT = VDD - 0.1 V,
* where it is in triode with VSG up to about 1.2 V. Its density sets VSG at 100 uA to 0.43 / 0.61 / 0.79 V
* (fast_hot / typical / slow_cold): at least 0.4 V keeps GP low enough for the PMOS cascode above it, at most 0.8 V
* leaves 0.2 V for the floating pair at 1.7 V
XMOP OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.5 nf=25 ad=4.52 as=4.52 pd=38.3 ps=38.3

* MON: 25 fingers of 0.8 um at the shortest length, L=0.15 (W/L 133); about 100 uA quiescent. Short, so that GN
* carries little gate capacitance: near either rail one output device is in triode, the output stage's gain falls
* below 1, and the gate nodes' capacitance divided by that gain adds to the Miller capacitance at the crossover;
* at L=0.3 (W=40) the UGB fell 31% at CM = VDD - 0.1 V at fast_hot (docs/notes/ugb-cm-top-rail.md). L=0.15 costs
* about 1-3 dB of DC gain (its ro); the output PMOS stays at L=0.5, where its ro holds the gain at fast_hot
XMON OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=25 ad=3.02 as=3.02 pd=29.1 ps=29.1

* Miller caps: 21.5 x 21.5 um MIM (2 fF/um2) = 0.92 pF each
XCCP OUT CCP sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
XCCN OUT CCN sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5

Cw_out OUT VSS 20f
.ends rrbuf_output
