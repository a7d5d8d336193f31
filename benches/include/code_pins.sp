* code_pins -- static drivers of the trim code pins
.param coden=32 codep=32 rcode=1k
VDN5 DN5S 0 {vdd*floor(coden/32)}
VDN4 DN4S 0 {vdd*(floor(coden/16)-2*floor(coden/32))}
VDN3 DN3S 0 {vdd*(floor(coden/8)-2*floor(coden/16))}
VDN2 DN2S 0 {vdd*(floor(coden/4)-2*floor(coden/8))}
VDN1 DN1S 0 {vdd*(floor(coden/2)-2*floor(coden/4))}
VDN0 DN0S 0 {vdd*(coden-2*floor(coden/2))}
RDN5 DN5S DN5 {rcode}
RDN4 DN4S DN4 {rcode}
RDN3 DN3S DN3 {rcode}
RDN2 DN2S DN2 {rcode}
RDN1 DN1S DN1 {rcode}
RDN0 DN0S DN0 {rcode}
VDP5 DP5S 0 {vdd*floor(codep/32)}
VDP4 DP4S 0 {vdd*(floor(codep/16)-2*floor(codep/32))}
VDP3 DP3S 0 {vdd*(floor(codep/8)-2*floor(codep/16))}
VDP2 DP2S 0 {vdd*(floor(codep/4)-2*floor(codep/8))}
VDP1 DP1S 0 {vdd*(floor(codep/2)-2*floor(codep/4))}
VDP0 DP0S 0 {vdd*(codep-2*floor(codep/2))}
RDP5 DP5S DP5 {rcode}
RDP4 DP4S DP4 {rcode}
RDP3 DP3S DP3 {rcode}
RDP2 DP2S DP2 {rcode}
RDP1 DP1S DP1 {rcode}
RDP0 DP0S DP0 {rcode}
