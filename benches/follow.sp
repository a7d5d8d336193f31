* follow -- the whole buffer as a follower: DC input from 0.1 V to VDD - 0.1 V in 10 mV steps, full load, FB tied
* to OUT at the load, code 32 (mid-scale), normal mode. Writes follow.dat (columns v-sweep vin vout); the post
* script prints err_mv, the largest |VOUT - VIN|, and where it is.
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
