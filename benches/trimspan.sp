* trimspan -- offset shift against the trim code: the follower at mid-supply input, full load, normal mode, every
* code 0..63 applied as static pins (alterparam, reset, op). The row runs it at 27 C and 1.8 V at each corner's
* process. Writes trimspan.dat (code vos_mv, one block per code, vos = VOUT - VIN); the post script prints low_mv
* and high_mv against code 32, the mean LSB and the DNL at the carries 15/16, 31/32, 47/48.
.include $ROOT/benches/include/rrbuf_env.sp
.include $ROOT/benches/include/pins.sp
.param vin={vdd/2}
Vin VINS 0 {vin}
Vfb OUT FB 0
.control
set wr_vecnames
set wr_singlescale
set appendwrite
shell rm -f trimspan.dat
foreach k 0 15 16 31 32 47 48 63
  alterparam code = $k
  reset
  op
  let code = $k
  let vos_mv = (v(out) - v(inp)) * 1000
  wrdata trimspan.dat code vos_mv
end
.endc
.end
