* step_far -- 0.2 V to 1.6 V follower step, trim codes far from mid-scale
.include $ROOT/benches/include/rrbuf_env.sp
.include $ROOT/benches/include/pins.sp
Vin VINS 0 PULSE(0.2 1.6 1u 1n 1n 5u 20u)
Vfb OUT FB 0
.control
set wr_singlescale
set wr_vecnames
shell rm -f step_np.dat step_pn.dat
* DAC_N low, DAC_P high
alterparam coden = 6
alterparam codep = 58
reset
tran 2n 11u 0 2n
let vin = v(vins)
let vout = v(out)
wrdata step_np.dat vin vout
* DAC_N high, DAC_P low
alterparam coden = 58
alterparam codep = 6
reset
tran 2n 11u 0 2n
let vin = v(vins)
let vout = v(out)
wrdata step_pn.dat vin vout
.endc
.end
