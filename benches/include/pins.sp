* pins -- static logic drivers for the buffer's digital pins: 0 / vdd through 1 kOhm, as a logic output.
* Parameters (a later .param wins): code (trim code 0..63, D5 the MSB; 32 is mid-scale; from code_pins.sp),
* test, pre (0 or 1).
.include $ROOT/benches/include/code_pins.sp
.param test=0 pre=0
VTS TESTS 0 {vdd*test}
RTS TESTS TEST 1k
VPR PRES 0 {vdd*pre}
RPR PRES PRE 1k
