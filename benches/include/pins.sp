* pins -- static logic drivers for the buffer's digital pins: 0 / vdd through 1 kOhm, as a logic output.
* Parameters (a later .param wins): code (trim code 0..63, D5 the MSB; 32 is mid-scale), test, pre (0 or 1).
.param code=32 test=0 pre=0
VD5 D5S 0 {vdd*floor(code/32)}
VD4 D4S 0 {vdd*(floor(code/16)-2*floor(code/32))}
VD3 D3S 0 {vdd*(floor(code/8)-2*floor(code/16))}
VD2 D2S 0 {vdd*(floor(code/4)-2*floor(code/8))}
VD1 D1S 0 {vdd*(floor(code/2)-2*floor(code/4))}
VD0 D0S 0 {vdd*(code-2*floor(code/2))}
RD5 D5S D5 1k
RD4 D4S D4 1k
RD3 D3S D3 1k
RD2 D2S D2 1k
RD1 D1S D1 1k
RD0 D0S D0 1k
VTS TESTS 0 {vdd*test}
RTS TESTS TEST 1k
VPR PRES 0 {vdd*pre}
RPR PRES PRE 1k
