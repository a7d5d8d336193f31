* startup -- supply ramp from zero
.include $ROOT/benches/include/rrbuf_env.sp
.include $ROOT/benches/include/pins.sp
.param vdd_t0=0 t_ramp=10u
Vin VINS 0 PWL(0 0 10u {vdd/2})
Vfb OUT FB 0
.control
set wr_singlescale
set wr_vecnames
shell rm -f startup.dat
tran 5n 40u 0 20n uic
let vdd = v(vdd)
let vin = v(vins)
let vout = v(out)
wrdata startup.dat vdd vin vout
.endc
.end
