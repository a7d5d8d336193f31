* code_pins -- static drivers of the trim code pins
.param code=32 rcode=1k
VD5 D5S 0 {vdd*floor(code/32)}
VD4 D4S 0 {vdd*(floor(code/16)-2*floor(code/32))}
VD3 D3S 0 {vdd*(floor(code/8)-2*floor(code/16))}
VD2 D2S 0 {vdd*(floor(code/4)-2*floor(code/8))}
VD1 D1S 0 {vdd*(floor(code/2)-2*floor(code/4))}
VD0 D0S 0 {vdd*(code-2*floor(code/2))}
RD5 D5S D5 {rcode}
RD4 D4S D4 {rcode}
RD3 D3S D3 {rcode}
RD2 D2S D2 {rcode}
RD1 D1S D1 {rcode}
RD0 D0S D0 {rcode}
