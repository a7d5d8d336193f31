* trimcode -- offset at every trim code
.include $ROOT/benches/include/rrbuf_env.sp
.include $ROOT/benches/include/pins.sp
.param vin={vdd/2}
Vin VINS 0 {vin}
Vfb OUT FB 0
.control
set wr_vecnames
set wr_singlescale
set appendwrite
shell rm -f trimcode.dat
let k = 0
while k < 64
  alterparam coden = $&k
  alterparam codep = $&k
  reset
  op
  let code = k
  let vos_mv = (v(out) - v(inp)) * 1000
  wrdata trimcode.dat code vos_mv
  let k = k + 1
end
echo codes = $&k
.endc
.end
