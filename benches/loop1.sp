* loop1 -- the follower's loop gain at one input level
.include $ROOT/benches/include/rrbuf_env.sp
.include $ROOT/benches/include/pins.sp
Vin VINS 0 {vin}
Lb OUT FB 1G
Cb FB ACIN 1
Vac ACIN 0 DC 0 AC 1
.control
ac dec 40 10 1G
let t = -v(out) / v(fb)
let tmag = mag(t)
let tph = cph(t) * 180 / pi

* Read the crossing and the phase there; a loop gain that never reaches 1 fails the measure and the run.
meas ac ugb when tmag=1 fall=1
meas ac ph_ugb find tph at=ugb
let ugb_mhz = ugb / 1e6
let pm_deg = 180 + ph_ugb
let dc_gain_db = db(tmag[0])
echo ugb_mhz = $&ugb_mhz
echo pm_deg = $&pm_deg
echo dc_gain_db = $&dc_gain_db
.endc
.end
