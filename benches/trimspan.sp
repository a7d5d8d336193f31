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
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code = $k
  reset
  op
  let code = $k
  let vos_mv = (v(out) - v(inp)) * 1000
  wrdata trimspan.dat code vos_mv
end
.endc
.end
