* op -- quiescent supply current
.include $ROOT/benches/include/rrbuf_env.sp
.include $ROOT/benches/include/pins.sp
.param rload=1e12 vin={vdd/2}
Vin VINS 0 {vin}
Vfb OUT FB 0
.control
tran 10n 20u
meas tran idd_avg avg i(vdd) from=15u to=20u
let iq_ua = -idd_avg * 1e6
echo "iq_ua = $&iq_ua"
.endc
.end
