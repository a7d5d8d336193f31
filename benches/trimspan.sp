* trimspan -- offset shift against the trim codes and each DAC's own span
.include $ROOT/benches/include/rrbuf_env.sp
.include $ROOT/benches/include/pins.sp
.param vin={vdd/2}
Vin VINS 0 {vin}
Vfb OUT FB 0
.control
set wr_vecnames
set wr_singlescale
set appendwrite
shell rm -f trimspan.dat trimspan_p.dat trimspan_n.dat

* sweep both DACs together at mid-supply
foreach k 0 15 16 31 32 47 48 63
  alterparam coden = $k
  alterparam codep = $k
  reset
  op
  let code = $k
  let vos_mv = (v(out) - v(inp)) * 1000
  wrdata trimspan.dat code vos_mv
end

* sweep DAC_P at 0.2 V, DAC_N at 32
alterparam coden = 32
alterparam vin = 0.2
foreach k 0 32 63
  alterparam codep = $k
  reset
  op
  let code = $k
  let vos_mv = (v(out) - v(inp)) * 1000
  wrdata trimspan_p.dat code vos_mv
end

* sweep DAC_N at VDD - 0.2 V, DAC_P at 32
alterparam codep = 32
alterparam vin = {vdd - 0.2}
foreach k 0 32 63
  alterparam coden = $k
  reset
  op
  let code = $k
  let vos_mv = (v(out) - v(inp)) * 1000
  wrdata trimspan_n.dat code vos_mv
end

.endc
.end
