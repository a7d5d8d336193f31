* startup -- VDD ramps from 0 to {vdd} in 10 us; VIN, a reference derived from the same supply, ramps to VDD/2 with
* it (through the 1 kOhm source impedance); full load; FB tied to OUT; code 32. Writes startup.dat (time vdd vin
* vout); the post script prints t_on_us, the time from VDD reaching 90 % until VOUT stays within 1 % of VIN.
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
