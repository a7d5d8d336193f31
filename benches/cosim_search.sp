* cosim_search -- engine search in each mode against a behavioural comparator
.param vdd=1.8          $ typical supply (the engine has no transistors, so no kit models are loaded)
.include include/trim_engine.sp

.param tclk=1u           $ 1 MHz tester clock
.param tw=0.02           $ width of the smooth logic decisions below (V for pins, LSB for x)

* Logic drivers: vdd levels, 1 ns edges, 1 kOhm source resistance.
Vclk  clk_s  0 PULSE(0 {vdd} 0.5u 1n 1n {tclk/2-1n} {tclk})
Rclk  clk_s  CLK 1k
Vrst  rst_s  0 PWL(0 0 2u 0 2.001u {vdd})
Rrst  rst_s  RSTN 1k
* TEST: high 5.3-340 us, 350.3-690 us, 700.3-1040 us, 1050.3-1390 us, 1400.3 us on (off the clock edges).
Vtest test_s 0 PWL(0 0 5.3u 0 5.301u {vdd} 340u {vdd} 340.001u 0
+ 350.3u 0 350.301u {vdd} 690u {vdd} 690.001u 0
+ 700.3u 0 700.301u {vdd} 1040u {vdd} 1040.001u 0
+ 1050.3u 0 1050.301u {vdd} 1390u {vdd} 1390.001u 0
+ 1400.3u 0 1400.301u {vdd})
Rtest test_s TEST 1k
* TSEL, the fuse word and the comparator's case change while TEST is low, at 345, 695, 1045 and 1395 us.
* TSEL: 00, 01, 10, 00, 11.
Vts0 ts0_s 0 PWL(0 {vdd*0} 345u {vdd*0} 345.001u {vdd*1} 695u {vdd*1} 695.001u {vdd*0} 1395u {vdd*0} 1395.001u {vdd*1})
Vts1 ts1_s 0 PWL(0 {vdd*0} 695u {vdd*0} 695.001u {vdd*1} 1045u {vdd*1} 1045.001u {vdd*0} 1395u {vdd*0} 1395.001u {vdd*1})
Rts0 ts0_s TSEL0 1k
Rts1 ts1_s TSEL1 1k
* Fuse word {TI11..TI6, TI5..TI0}: {0, 0}; {5, 63} (DP's half ignored); {63, 9} (DN's half ignored); {0, 0};
* {45, 18}.
Vti0 ti0_s 0 PWL(0 {vdd*0} 345u {vdd*0} 345.001u {vdd*1} 1045u {vdd*1} 1045.001u {vdd*0})
Vti1 ti1_s 0 PWL(0 {vdd*0} 345u {vdd*0} 345.001u {vdd*1} 695u {vdd*1} 695.001u {vdd*0} 1395u {vdd*0} 1395.001u {vdd*1})
Vti2 ti2_s 0 PWL(0 {vdd*0} 345u {vdd*0} 345.001u {vdd*1} 695u {vdd*1} 695.001u {vdd*0})
Vti3 ti3_s 0 PWL(0 {vdd*0} 345u {vdd*0} 345.001u {vdd*1} 1045u {vdd*1} 1045.001u {vdd*0})
Vti4 ti4_s 0 PWL(0 {vdd*0} 345u {vdd*0} 345.001u {vdd*1} 695u {vdd*1} 695.001u {vdd*0} 1395u {vdd*0} 1395.001u {vdd*1})
Vti5 ti5_s 0 PWL(0 {vdd*0} 345u {vdd*0} 345.001u {vdd*1} 695u {vdd*1} 695.001u {vdd*0})
Vti6 ti6_s 0 PWL(0 {vdd*0} 345u {vdd*0} 345.001u {vdd*1} 1045u {vdd*1} 1045.001u {vdd*0} 1395u {vdd*0} 1395.001u {vdd*1})
Vti7 ti7_s 0 PWL(0 {vdd*0} 695u {vdd*0} 695.001u {vdd*1} 1045u {vdd*1} 1045.001u {vdd*0})
Vti8 ti8_s 0 PWL(0 {vdd*0} 345u {vdd*0} 345.001u {vdd*1} 1045u {vdd*1} 1045.001u {vdd*0} 1395u {vdd*0} 1395.001u {vdd*1})
Vti9 ti9_s 0 PWL(0 {vdd*0} 695u {vdd*0} 695.001u {vdd*1} 1045u {vdd*1} 1045.001u {vdd*0} 1395u {vdd*0} 1395.001u {vdd*1})
Vti10 ti10_s 0 PWL(0 {vdd*0} 695u {vdd*0} 695.001u {vdd*1} 1045u {vdd*1} 1045.001u {vdd*0})
Vti11 ti11_s 0 PWL(0 {vdd*0} 695u {vdd*0} 695.001u {vdd*1} 1045u {vdd*1} 1045.001u {vdd*0} 1395u {vdd*0} 1395.001u {vdd*1})
Rti0 ti0_s TI0 1k
Rti1 ti1_s TI1 1k
Rti2 ti2_s TI2 1k
Rti3 ti3_s TI3 1k
Rti4 ti4_s TI4 1k
Rti5 ti5_s TI5 1k
Rti6 ti6_s TI6 1k
Rti7 ti7_s TI7 1k
Rti8 ti8_s TI8 1k
Rti9 ti9_s TI9 1k
Rti10 ti10_s TI10 1k
Rti11 ti11_s TI11 1k

* Offset in LSB (1 V = 1 LSB): +3.3, -7.7, +5.7, -2.3, 0.
Voff off 0 PWL(0 3.3 345u 3.3 345.001u -7.7 695u -7.7 695.001u 5.7 1045u 5.7 1045.001u -2.3 1395u -2.3 1395.001u 0.0)
* Each DAC's weight in the input current, as the pairs' shares at the tester's common mode: mid-supply blends
* (0.4 and 0.6, then 0.5 and 0.5), 0.2 V gives DAC_P alone (search 2), VDD - 0.2 V DAC_N alone (search 3).
Vwn wn 0 PWL(0 0.4 345u 0.4 345.001u 0.0 695u 0.0 695.001u 1.0 1045u 1.0 1045.001u 0.5 1395u 0.5 1395.001u 0.5)
Vwp wp 0 PWL(0 0.6 345u 0.6 345.001u 1.0 695u 1.0 695.001u 0.0 1045u 0.0 1045.001u 0.5 1395u 0.5 1395.001u 0.5)

* Behavioural comparator.
Bcodep codep 0 V = 32*0.5*(1+tanh((v(DP5)-{vdd/2})/{tw})) + 16*0.5*(1+tanh((v(DP4)-{vdd/2})/{tw}))
+ + 8*0.5*(1+tanh((v(DP3)-{vdd/2})/{tw})) + 4*0.5*(1+tanh((v(DP2)-{vdd/2})/{tw}))
+ + 2*0.5*(1+tanh((v(DP1)-{vdd/2})/{tw})) + 1*0.5*(1+tanh((v(DP0)-{vdd/2})/{tw}))
Bcoden coden 0 V = 32*0.5*(1+tanh((v(DN5)-{vdd/2})/{tw})) + 16*0.5*(1+tanh((v(DN4)-{vdd/2})/{tw}))
+ + 8*0.5*(1+tanh((v(DN3)-{vdd/2})/{tw})) + 4*0.5*(1+tanh((v(DN2)-{vdd/2})/{tw}))
+ + 2*0.5*(1+tanh((v(DN1)-{vdd/2})/{tw})) + 1*0.5*(1+tanh((v(DN0)-{vdd/2})/{tw}))
Btst  tbit 0 V = 0.5*(1+tanh((v(TEST)-{vdd/2})/{tw}))
Bx    x    0 V = v(off) + v(wn)*(v(coden) - 32) + v(wp)*(v(codep) - 32) - 0.5*v(tbit)
Bdec  dec  0 V = 0.5*(1+tanh(v(x)/{tw}))
Rpd   PRE  pre_rc 5k
Cpd   pre_rc 0 1n
Bpb   pbit 0 V = 0.5*(1+tanh((v(pre_rc)-{vdd/2})/{tw}))
Bcmp  cmp_s 0 V = {vdd}*v(tbit)*(v(pbit)*(1-v(dec)) + (1-v(pbit))*v(dec))
Rcmp  cmp_s CMP 1k

* Supply reference for the thresholds of the checks below (no load).
Vref  vdd_ref 0 {vdd}

Xtrim CLK RSTN TEST CMP TSEL0 TSEL1 TI0 TI1 TI2 TI3 TI4 TI5 TI6 TI7 TI8 TI9 TI10 TI11
+ DP0 DP1 DP2 DP3 DP4 DP5 DN0 DN1 DN2 DN3 DN4 DN5 PRE DONE RERR
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 rrbuf_trim_dig

* Next-stage loads: the DAC switch gates on DP and DN (estimate 20 fF a pin), on-chip routes elsewhere (50 fF).
Cl_dp0 DP0 0 20f
Cl_dp1 DP1 0 20f
Cl_dp2 DP2 0 20f
Cl_dp3 DP3 0 20f
Cl_dp4 DP4 0 20f
Cl_dp5 DP5 0 20f
Cl_dn0 DN0 0 20f
Cl_dn1 DN1 0 20f
Cl_dn2 DN2 0 20f
Cl_dn3 DN3 0 20f
Cl_dn4 DN4 0 20f
Cl_dn5 DN5 0 20f
Cl_pre PRE 0 50f
Cl_done DONE 0 50f
Cl_rerr RERR 0 50f
Cl_f0 F0 0 50f
Cl_f1 F1 0 50f
Cl_f2 F2 0 50f
Cl_f3 F3 0 50f
Cl_f4 F4 0 50f
Cl_f5 F5 0 50f
Cl_f6 F6 0 50f
Cl_f7 F7 0 50f
Cl_f8 F8 0 50f
Cl_f9 F9 0 50f
Cl_f10 F10 0 50f
Cl_f11 F11 0 50f

.save v(vdd_ref) v(DP0) v(DP1) v(DP2) v(DP3) v(DP4) v(DP5) v(DN0) v(DN1) v(DN2) v(DN3) v(DN4) v(DN5) v(PRE)
+ v(DONE) v(RERR) v(F0) v(F1) v(F2) v(F3) v(F4) v(F5) v(F6) v(F7) v(F8) v(F9) v(F10) v(F11) v(TEST) v(CMP)
+ v(coden) v(codep) v(off)

.control
set num_threads=1
tran 10n 1420u 0 20n
if length(time) < 10
  echo SEARCH FAIL: transient did not run
  quit
end
let vth = v(vdd_ref)[0]/2
let nerr = 0
* Expected codes: the searched half rounds, floor(32.5 - offset); the other half is its fuse bits ^ 32; the refused
* search (TSEL = 11) keeps both fuse halves, 45 ^ 32 = 13 and 18 ^ 32 = 50.
let offs = vector(5)
let offs[0] = 3.3
let offs[1] = -7.7
let offs[2] = 5.7
let offs[3] = -2.3
let offs[4] = 0
let mode = vector(5)
let mode[0] = 0
let mode[1] = 1
let mode[2] = 2
let mode[3] = 0
let mode[4] = 3
let dnexp = vector(5)
let dpexp = vector(5)
let dnexp[0] = 29
let dpexp[0] = 29
let dnexp[1] = 37
let dpexp[1] = 40
let dnexp[2] = 26
let dpexp[2] = 41
let dnexp[3] = 34
let dpexp[3] = 34
let dnexp[4] = 13
let dpexp[4] = 50
let rerrexp = vector(5)
let rerrexp[0] = 0
let rerrexp[1] = 0
let rerrexp[2] = 0
let rerrexp[3] = 0
let rerrexp[4] = 1
* sample each search's result 5 us before TEST falls (the refused one at 1415 us)
let tread = vector(5)
let tread[0] = 335e-6
let tread[1] = 685e-6
let tread[2] = 1035e-6
let tread[3] = 1385e-6
let tread[4] = 1415e-6
let tmax = 0
let n = 0
while n < 5
  let ts = tread[n]
  let offv = offs[n]
  let m = mode[n]
  let de = dnexp[n]
  let pe = dpexp[n]
  let dp = 0
  let dn = 0
  let fp = 0
  let fn = 0
  let nbad = 0
  let b = 0
  while b <= 5
    let b6 = b + 6
    let v1 = -100
    let v2 = -100
    let v3 = -100
    let v4 = -100
    meas tran v1 find v(DP$&b) at=$&ts
    meas tran v2 find v(DN$&b) at=$&ts
    meas tran v3 find v(F$&b) at=$&ts
    meas tran v4 find v(F$&b6) at=$&ts
    if v1 < -50
      let nbad = nbad + 1
    end
    if v2 < -50
      let nbad = nbad + 1
    end
    if v3 < -50
      let nbad = nbad + 1
    end
    if v4 < -50
      let nbad = nbad + 1
    end
    if v1 > vth
      let dp = dp + 2^b
    end
    if v2 > vth
      let dn = dn + 2^b
    end
    if v3 > vth
      let fp = fp + 2^b
    end
    if v4 > vth
      let fn = fn + 2^b
    end
    let b = b + 1
  end
  if nbad > 0
    echo search $&nbad pin measures failed
    let nerr = nerr + 1
  end
  let vdone = -100
  let vrerr = -100
  meas tran vdone find v(DONE) at=$&ts
  meas tran vrerr find v(RERR) at=$&ts
  let k = n + 1
  let ttest = -1
  let tdone = -2
  meas tran ttest when v(TEST)=$&vth rise=$&k
  meas tran tdone when v(DONE)=$&vth rise=$&k
  let tsearch = (tdone - ttest)*1e6
  * fuse = code ^ 32 on each half: code - 32 for code >= 32, code + 32 below
  let fnexp = de + 32
  if de >= 32
    let fnexp = de - 32
  end
  let fpexp = pe + 32
  if pe >= 32
    let fpexp = pe - 32
  end
  let ok = 1
  if dn <> de
    let ok = 0
  end
  if dp <> pe
    let ok = 0
  end
  if fn <> fnexp
    let ok = 0
  end
  if fp <> fpexp
    let ok = 0
  end
  if vdone < vth
    let ok = 0
  end
  let rflag = 0
  if vrerr > vth
    let rflag = 1
  end
  if rflag <> rerrexp[n]
    let ok = 0
  end
  if vrerr < -50
    let ok = 0
  end
  if tsearch <= 0
    let ok = 0
  end
  if m < 3
    if tsearch > tmax
      let tmax = tsearch
    end
  end
  if ok = 1
    echo search $&k tsel $&m offset_lsb $&offv dn $&dn dp $&dp expect $&de $&pe fuse $&fn $&fp done $&vdone rerr $&vrerr search_us $&tsearch ok
  else
    echo search $&k tsel $&m offset_lsb $&offv dn $&dn dp $&dp expect $&de $&pe fuse $&fn $&fp done $&vdone rerr $&vrerr search_us $&tsearch WRONG
    let nerr = nerr + 1
  end
  let n = n + 1
end
* done must be low while TEST is low between searches (abort to idle clears it)
let vlow = -100
meas tran vlow find v(DONE) at=348u
if vlow > vth
  echo search done not cleared while TEST low
  let nerr = nerr + 1
end
if vlow < -50
  let nerr = nerr + 1
end
* the refused search raises no PRE: 24 rises in the four searches, no 25th
let npre_24 = -1
let npre_25 = 0
meas tran npre_24 when v(PRE)=$&vth rise=24
meas tran npre_25 when v(PRE)=$&vth rise=25
if npre_24 < 1050e-6
  echo search the 24th PRE rise is at $&npre_24 s, before the fourth search
  let nerr = nerr + 1
end
if npre_25 > 0
  echo search a 25th PRE rise at $&npre_25 s, in the refused search
  let nerr = nerr + 1
end
echo search longest_us $&tmax
if nerr = 0
  echo SEARCH PASS
else
  echo SEARCH FAIL: $&nerr wrong
end
quit
.endc
.end
