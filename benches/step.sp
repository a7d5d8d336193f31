* step -- 0.2 V to 1.6 V follower step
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
