* cmsweep -- the follower's loop gain over the input common-mode range
.include $ROOT/benches/include/rrbuf_env.sp
.include $ROOT/benches/include/pins.sp
.include $ROOT/benches/include/wire_budget.sp
Vin VINS 0 {vin}
Lb OUT FB 1G
Cb FB ACIN 1
Vac ACIN 0 DC 0 AC 1
.csparam vstop={vdd-0.1}
.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f cm_ac.dat
* 0.10 V ... 1.85 V in 50 mV steps, kept up to VDD - 0.1 V
foreach cmv 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45 1.50 1.55 1.60 1.65 1.70 1.75 1.80 1.85
  if $cmv <= vstop + 1e-6
    alterparam vin = $cmv
    reset
    ac dec 20 10 1G
    let t = -v(out) / v(fb)
    let mag_db = db(t)
    let phase_deg = cph(t) * 180 / pi
    let cm = mag_db * 0 + $cmv
    wrdata cm_ac.dat cm mag_db phase_deg
  end
end
.endc
.end
