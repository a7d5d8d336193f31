* testmux -- test-mode switches and comparator block bench
.param rtest=1e12 test=0 pre=0 vfb={vdd/2} vinp={vdd/2} vout={vdd} iinn=10u
.param wave=0 dv=5m swing=0
.csparam vstop={vdd-0.1}
.csparam vmid={vdd/2}
.csparam vtop={vdd}
.csparam vlimit={0.1*vdd}
Vdd VDD 0 {vdd}
XMUX VDD 0 TEST PRE INP FB INN OUT CMP rrbuf_testmux
VTS TESTS 0 {vdd*test}
RTS TESTS TEST {rtest}
* PRE: a static level, plus the engine's preset pulses when wave = 1 (high to 2 us, and 6 to 8 us)
VPR PRES PREW {vdd*pre}
VPW PREW 0 PWL(0 {wave*vdd} 2u {wave*vdd} 2.001u 0 6u 0 6.001u {wave*vdd} 8u {wave*vdd} 8.001u 0)
RPR PRES PRE 1k
Vfb FB 0 {vfb}
Vinp INP 0 {vinp}
* OUT: a static level, plus dv up at 3 us and down at 9 us when wave = 1, or a rail-to-rail swing when swing = 1,
* through the output's resistance into its 5 pF load
Vout OUTS OUTW DC {vout} AC 1
VOW OUTW OUTX PWL(0 0 3u 0 3.01u {wave*dv} 9u {wave*dv} 9.01u {-wave*dv})
VOX OUTX 0 PWL(0 0 1u 0 1.1u {swing*(1.7-vout)} 3u {swing*(1.7-vout)} 3.1u {swing*(0.1-vout)})
Rout OUTS OUT 500
Cout OUT 0 5p
Cinn INN 0 0.5p
Iinn INN 0 {iinn}
* the synchroniser input of the trim engine on CMP, with its wire
Ccmp CMP 0 10f
.control
set noaskquit
* normal mode, TEST floating: TG_fb across FB
dc Vfb 0.1 $&vstop 0.05
let ron = (v(fb) - v(inn)) / 10u
let rmax = vecmax(abs(ron))
echo ron_fb_max_ohm = $&rmax
let fp = 1 / (2 * 3.14159265 * rmax * 0.5p) / 1e6
echo tgfb_pole_mhz = $&fp
op
let vt = v(test)
echo test_float_v = $&vt
let vc = v(cmp)
echo cmp_normal_v = $&vc
alterparam vout = $&vmid
reset
op
let idd = -i(Vdd) * 1e9
echo idd_normal_na = $&idd
* normal mode: the comparator's load on OUT at 1 MHz, beside the 5 pF
ac lin 1 1meg 1meg
let yout = -i(Vout) / v(out)
let cload = imag(yout) / (2 * pi * 1e6) * 1e15 - 5000
echo cout_load_ff = $&cload
* normal mode: OUT swings 0.1 V to 1.7 V; CMP must stay low and the supply quiet
alterparam swing = 1
reset
tran 5n 5u
let cmax = vecmax(v(cmp))
echo cmp_normal_max_v = $&cmax
let imax = vecmax(-i(Vdd)) * 1e6
echo idd_normal_swing_max_ua = $&imax
alterparam swing = 0
* test mode, PRE = 0: compare; TG_cmp across INP, 1 uA from INN
alterparam rtest = 1k
alterparam test = 1
alterparam iinn = 1u
alterparam vfb = $&vstop
reset
dc Vinp 0.1 $&vstop 0.05
let ron = (v(inp) - v(inn)) / 1u
let rmax = vecmax(abs(ron))
echo ron_cmp_max_ohm = $&rmax
alterparam iinn = 0
alterparam vinp = 0.1
reset
op
let ifb = abs(i(Vfb)) * 1e9
echo fb_leak_na = $&ifb
* test mode: preset at VDD/2, then OUT dv above the preset (CMP high), preset again, then dv below (CMP low)
alterparam vout = $&vmid
alterparam vinp = $&vmid
alterparam vfb = $&vmid
alterparam wave = 1
reset
tran 2n 12u
meas tran vc_hi find v(cmp) at=5.9u
meas tran vc_lo find v(cmp) at=11.9u
meas tran vc_pre find v(cmp) at=1.9u
meas tran x_before find v(xmux.x) at=1.99u
meas tran x_after find v(xmux.x) at=2.9u
meas tran idd_preset avg i(Vdd) from=1u to=1.99u
echo cmp_test_hi_v = $&vc_hi
echo cmp_test_lo_v = $&vc_lo
echo cmp_preset_v = $&vc_pre
let az_step = (x_after - x_before) * 1000
echo az_step_mv = $&az_step
let ipre = -idd_preset * 1e6
echo idd_test_preset_ua = $&ipre
* test mode, PRE = 1: the preset closes TG_fb
alterparam wave = 0
alterparam pre = 1
alterparam iinn = 10u
reset
op
let ron = (v(fb) - v(inn)) / 10u
echo ron_fb_pre_ohm = $&ron
.endc
.end
