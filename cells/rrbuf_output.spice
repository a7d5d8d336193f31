* rrbuf output stage
.subckt rrbuf_output VDD VSS GP GN OUT CCP CCN

* output PMOS
* 25 fingers of 1.2 um: 100 uA quiescent at VSG 0.45-0.8 V over the corners, up to 300 uA into 10 kOhm.
* Written finger by finger (m=25 mult=25), as the layout extracts: the kit's corner shift of the threshold
* depends on the width it is given, and the bias cell's replicas are fingers of this device.
XMOP OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=25 mult=25

* output NMOS
* 25 fingers of 0.8 um at the shortest length, so that GN carries little gate capacitance near the rails
XMON OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=25 mult=25

* Miller capacitors, top plate first
* two 23.5 um squares each, 2.25 pF: the kit's MIM is at most 30 um on a side
XCCP1 CCP OUT sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
XCCP2 CCP OUT sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
XCCN1 CCN OUT sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
XCCN2 CCN OUT sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5

.ends rrbuf_output
