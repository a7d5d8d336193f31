* rrbuf input stage
.subckt rrbuf_input VDD VSS INP INN VBN VBP VSW NDA NDB PDA PDB

* P tail
* 32 uA = 16 x the VBP master, L=2 for matching and output resistance
XMTP PS VBP VDD VDD sky130_fd_pr__pfet_01v8 W=128 L=2 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9

* P pair
* 16 uA a side over 320 um: 0.05 uA/um, weak inversion, so the hand-over adds little gm. The body is at VDD,
* not at PS: the body effect raises VSG, which keeps the pair in saturation above the bottom mirror at 0.1 V input.
XMP1 PDA INN PS VDD sky130_fd_pr__pfet_01v8_lvt W=320 L=0.5 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9
XMP2 PDB INP PS VDD sky130_fd_pr__pfet_01v8_lvt W=320 L=0.5 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9

* current switch
* the pair devices' size and density: the hand-over centres near CM = VSW
XMSW NSW VSW PS VDD sky130_fd_pr__pfet_01v8_lvt W=320 L=0.5 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9

* switch mirror, 1 : 0.9
* sets the N pair's end of the range level with the P pair's
XMNM1 NSW NSW VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
XMNM2 NS NSW VSS VSS sky130_fd_pr__nfet_01v8 W=36 L=1 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8

* N pair
* 12.8 uA a side at the top end over 40 um
XMN1 NDA INN NS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMN2 NDB INP NS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

.ends rrbuf_input
