* follow -- the buffer as a follower over the input range
.include $ROOT/benches/include/rrbuf_env.sp
.include $ROOT/benches/include/pins.sp
.csparam vstop={vdd-0.1+1e-6}
Vin VINS 0 {vin}
Vfb OUT FB 0
.control
set wr_singlescale
set wr_vecnames
shell rm -f follow.dat
dc vin 0.1 $&vstop 0.01
let vin = v(vins)
let vout = v(out)
wrdata follow.dat vin vout
.endc
.end
