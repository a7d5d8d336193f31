* pins -- static drivers of the logic pins
.include $ROOT/benches/include/code_pins.sp
.param test=0 pre=0
VTS TESTS 0 {vdd*test}
RTS TESTS TEST 1k
VPR PRES 0 {vdd*pre}
RPR PRES PRE 1k
