* trimspan -- offset shift against the trim code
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
