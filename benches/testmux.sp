* testmux -- test-mode switches block bench
.param rtest=1e12 test=0 pre=0 vfb={vdd/2} vinp={vdd/2} vout={vdd} iinn=10u
.csparam vstop={vdd-0.1}
.csparam vmid={vdd/2}
.csparam vtop={vdd}
Vdd VDD 0 {vdd}
XMUX VDD 0 TEST PRE INP FB INN OUT CMP rrbuf_testmux
VTS TESTS 0 {vdd*test}
RTS TESTS TEST {rtest}
VPR PRES 0 {vdd*pre}
RPR PRES PRE 1k
Vfb FB 0 {vfb}
Vinp INP 0 {vinp}
Vout OUT 0 {vout}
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
alter Vout $&vmid
op
let idd = -i(Vdd) * 1e9
echo idd_normal_na = $&idd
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
let vc = v(cmp)
echo cmp_test_hi_v = $&vc
alter Vout 0
op
let vc = v(cmp)
echo cmp_test_lo_v = $&vc
* test mode, PRE = 1: the preset closes TG_fb
alterparam pre = 1
alterparam iinn = 10u
alterparam vinp = $&vmid
alterparam vfb = $&vmid
reset
op
let ron = (v(fb) - v(inn)) / 10u
echo ron_fb_pre_ohm = $&ron
.endc
.end
