* cosim_rerun -- engine outputs after reset
.param vdd=1.8          $ typical supply (the engine has no transistors, so no kit models are loaded)
.include include/trim_engine.sp

.param tclk=1u           $ 1 MHz tester clock
.param tw=0.02           $ width of the smooth logic decisions (V for pins, LSB for x)
.param testv=1           $ 1: TEST rises at 5.3 us (search); 0: normal mode
.param tsv0=1 tsv1=0     $ TSEL = 01: the search trims DAC_P, DAC_N takes its fuse bits
.param tiv0=0 tiv1=0 tiv2=0 tiv3=0 tiv4=0 tiv5=0   $ fuse word on TI0..TI11 (0 or 1 each)
.param tiv6=1 tiv7=0 tiv8=1 tiv9=0 tiv10=0 tiv11=0   $ DAC_N's fuse bits 5 in the search

* Logic drivers: vdd levels, 1 ns edges, 1 kOhm source resistance.
Vclk  clk_s  0 PULSE(0 {vdd} 0.5u 1n 1n {tclk/2-1n} {tclk})
Rclk  clk_s  CLK 1k
Vrst  rst_s  0 PWL(0 0 2u 0 2.001u {vdd})
Rrst  rst_s  RSTN 1k
Vtest test_s 0 PWL(0 0 5.3u 0 5.301u {vdd*testv})
Rtest test_s TEST 1k
Vts0 ts0_s 0 {vdd*tsv0}
Vts1 ts1_s 0 {vdd*tsv1}
Rts0 ts0_s TSEL0 1k
Rts1 ts1_s TSEL1 1k
Vti0 ti0_s 0 {vdd*tiv0}
Vti1 ti1_s 0 {vdd*tiv1}
Vti2 ti2_s 0 {vdd*tiv2}
Vti3 ti3_s 0 {vdd*tiv3}
Vti4 ti4_s 0 {vdd*tiv4}
Vti5 ti5_s 0 {vdd*tiv5}
Vti6 ti6_s 0 {vdd*tiv6}
Vti7 ti7_s 0 {vdd*tiv7}
Vti8 ti8_s 0 {vdd*tiv8}
Vti9 ti9_s 0 {vdd*tiv9}
Vti10 ti10_s 0 {vdd*tiv10}
Vti11 ti11_s 0 {vdd*tiv11}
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

* Offset -7.7 LSB, on DAC_P alone (the pairs' shares at 0.2 V): the search finds DP = 40 and keeps DN = 5 ^ 32 = 37,
* fuse word {5, 8}.
Voff off 0 -7.7

* Behavioural comparator.
Bcodep codep 0 V = 32*0.5*(1+tanh((v(DP5)-{vdd/2})/{tw})) + 16*0.5*(1+tanh((v(DP4)-{vdd/2})/{tw}))
+ + 8*0.5*(1+tanh((v(DP3)-{vdd/2})/{tw})) + 4*0.5*(1+tanh((v(DP2)-{vdd/2})/{tw}))
+ + 2*0.5*(1+tanh((v(DP1)-{vdd/2})/{tw})) + 1*0.5*(1+tanh((v(DP0)-{vdd/2})/{tw}))
Btst  tbit 0 V = 0.5*(1+tanh((v(TEST)-{vdd/2})/{tw}))
Bx    x    0 V = v(off) + v(codep) - 32 - 0.5*v(tbit)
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
+ v(DONE) v(RERR) v(F0) v(F1) v(F2) v(F3) v(F4) v(F5) v(F6) v(F7) v(F8) v(F9) v(F10) v(F11) v(TEST)

.control
set num_threads=1
let nerr = 0
tran 10n 330u 0 20n
let vth = v(vdd_ref)[0]/2
let ts = 325e-6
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
    echo rerun first run: $&nbad pin measures failed
    let nerr = nerr + 1
  end
echo rerun first run: search dn $&dn dp $&dp fuse $&fn $&fp expect 37 40 and 5 8
if dn <> 37
  let nerr = nerr + 1
end
if dp <> 40
  let nerr = nerr + 1
end
if fn <> 5
  let nerr = nerr + 1
end
if fp <> 8
  let nerr = nerr + 1
end
* Second run: normal mode, the fuse word {5, 8} on TI11..TI0 (TI8, TI6 and TI3 high).
alterparam testv=0
alterparam tiv3=1
reset
tran 10n 10u 0 20n
let vth = v(vdd_ref)[0]/2
let ts = 8e-6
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
    echo rerun second run: $&nbad pin measures failed
    let nerr = nerr + 1
  end
* normal mode: code = trim_in ^ {32, 32}; fuse = the cleared search code ^ {32, 32} = {32, 32}
echo rerun second run: normal-mode dn $&dn dp $&dp fuse $&fn $&fp expect 37 40 and 32 32
if dn <> 37
  let nerr = nerr + 1
end
if dp <> 40
  let nerr = nerr + 1
end
if fn <> 32
  let nerr = nerr + 1
end
if fp <> 32
  let nerr = nerr + 1
end
if nerr = 0
  echo RERUN PASS
else
  echo RERUN FAIL: $&nerr wrong
end
quit
.endc
.end
