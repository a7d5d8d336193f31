* step -- a 0.2 V to 1.6 V follower step and back, full load, FB tied to OUT, code 32: the input source steps with
* 1 ns edges at 1 us (rising) and 6 us (falling) through the 1 kOhm source impedance; the record runs 5 us past
* each edge. Writes step.dat (time vin vout; vin is the source before its impedance); the post script prints
* settle_us (rising edge, 0.1 % of the step), settle_fall_us and both 10-90 % slew rates.
.include $ROOT/benches/include/rrbuf_env.sp
.include $ROOT/benches/include/pins.sp
Vin VINS 0 PULSE(0.2 1.6 1u 1n 1n 5u 20u)
Vfb OUT FB 0
.control
set wr_singlescale
set wr_vecnames
shell rm -f step.dat
tran 2n 11u 0 2n
let vin = v(vins)
let vout = v(out)
wrdata step.dat vin vout
.endc
.end
