* cosim_rerun -- engine outputs after reset
.param vdd=1.8          $ typical supply (the engine has no transistors, so no kit models are loaded)
.include include/trim_engine.sp

.param tclk=1u           $ 1 MHz tester clock
.param tw=0.02           $ width of the smooth logic decisions (V for pins, LSB for x)
.param testv=1           $ 1: TEST rises at 5.3 us (search); 0: normal mode
.param tiv0=0 tiv1=0 tiv2=0 tiv3=0 tiv4=0 tiv5=0   $ fuse word on TI0..TI5 (0 or 1 each)

Vclk  clk_s  0 PULSE(0 {vdd} 0.5u 1n 1n {tclk/2-1n} {tclk})
Rclk  clk_s  CLK 1k
Vrst  rst_s  0 PWL(0 0 2u 0 2.001u {vdd})
Rrst  rst_s  RSTN 1k
Vtest test_s 0 PWL(0 0 5.3u 0 5.301u {vdd*testv})
Rtest test_s TEST 1k
Vti0 ti0_s 0 {vdd*tiv0}
Vti1 ti1_s 0 {vdd*tiv1}
Vti2 ti2_s 0 {vdd*tiv2}
Vti3 ti3_s 0 {vdd*tiv3}
Vti4 ti4_s 0 {vdd*tiv4}
Vti5 ti5_s 0 {vdd*tiv5}
Rti0 ti0_s TI0 1k
Rti1 ti1_s TI1 1k
Rti2 ti2_s TI2 1k
Rti3 ti3_s TI3 1k
Rti4 ti4_s TI4 1k
Rti5 ti5_s TI5 1k

* Offset +3.3 LSB: the search finds code 29, fuse word 61 (111101).
Voff off 0 3.3

* Behavioural comparator.
Bcode code 0 V = 32*0.5*(1+tanh((v(D5)-{vdd/2})/{tw})) + 16*0.5*(1+tanh((v(D4)-{vdd/2})/{tw}))
+ + 8*0.5*(1+tanh((v(D3)-{vdd/2})/{tw})) + 4*0.5*(1+tanh((v(D2)-{vdd/2})/{tw}))
+ + 2*0.5*(1+tanh((v(D1)-{vdd/2})/{tw})) + 1*0.5*(1+tanh((v(D0)-{vdd/2})/{tw}))
Btst  tbit 0 V = 0.5*(1+tanh((v(TEST)-{vdd/2})/{tw}))
Bx    x    0 V = v(off) + v(code) - 32 - 0.5*v(tbit)
Bdec  dec  0 V = 0.5*(1+tanh(v(x)/{tw}))
Rpd   PRE  pre_rc 5k
Cpd   pre_rc 0 1n
Bpb   pbit 0 V = 0.5*(1+tanh((v(pre_rc)-{vdd/2})/{tw}))
Bcmp  cmp_s 0 V = {vdd}*v(tbit)*(v(pbit)*(1-v(dec)) + (1-v(pbit))*v(dec))
Rcmp  cmp_s CMP 1k

* Supply reference for the thresholds of the checks below (no load).
Vref  vdd_ref 0 {vdd}

Xtrim CLK RSTN TEST CMP TI0 TI1 TI2 TI3 TI4 TI5 D0 D1 D2 D3 D4 D5 PRE DONE RERR F0 F1 F2 F3 F4 F5 rrbuf_trim_dig

* Next-stage loads: the DAC switch gates on D (estimate 20 fF a pin), on-chip routes elsewhere (50 fF).
Cl_d0 D0 0 20f
Cl_d1 D1 0 20f
Cl_d2 D2 0 20f
Cl_d3 D3 0 20f
Cl_d4 D4 0 20f
Cl_d5 D5 0 20f
Cl_pre PRE 0 50f
Cl_done DONE 0 50f
Cl_rerr RERR 0 50f
Cl_f0 F0 0 50f
Cl_f1 F1 0 50f
Cl_f2 F2 0 50f
Cl_f3 F3 0 50f
Cl_f4 F4 0 50f
Cl_f5 F5 0 50f

.save v(vdd_ref) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(PRE) v(DONE) v(RERR) v(F0) v(F1) v(F2) v(F3) v(F4) v(F5)
+ v(TEST)

.control
set num_threads=1
let nerr = 0
tran 10n 330u 0 20n
let vth = v(vdd_ref)[0]/2
let code1 = 0
let fuse1 = 0
let b = 0
while b <= 5
  let vb = -100
  let vf = -100
  meas tran vb find v(D$&b) at=325u
  meas tran vf find v(F$&b) at=325u
  if vb < -50
    let nerr = nerr + 1
  end
  if vf < -50
    let nerr = nerr + 1
  end
  if vb > vth
    let code1 = code1 + 2^b
  end
  if vf > vth
    let fuse1 = fuse1 + 2^b
  end
  let b = b + 1
end
echo rerun first run: search code $&code1 fuse $&fuse1 expect 29 and 61
if code1 <> 29
  let nerr = nerr + 1
end
if fuse1 <> 61
  let nerr = nerr + 1
end
* Second run: normal mode, fuse word 61 on TI0..TI5 (TI1 low).
alterparam testv=0
alterparam tiv0=1
alterparam tiv2=1
alterparam tiv3=1
alterparam tiv4=1
alterparam tiv5=1
reset
tran 10n 10u 0 20n
let vth = v(vdd_ref)[0]/2
let code2 = 0
let fuse2 = 0
let b = 0
while b <= 5
  let vb = -100
  let vf = -100
  meas tran vb find v(D$&b) at=8u
  meas tran vf find v(F$&b) at=8u
  if vb < -50
    let nerr = nerr + 1
  end
  if vf < -50
    let nerr = nerr + 1
  end
  if vb > vth
    let code2 = code2 + 2^b
  end
  if vf > vth
    let fuse2 = fuse2 + 2^b
  end
  let b = b + 1
end
* normal mode: code = trim_in ^ 32 = 29; fuse = sar ^ 32 with sar cleared = 32
echo rerun second run: normal-mode code $&code2 fuse $&fuse2 expect 29 and 32
if code2 <> 29
  let nerr = nerr + 1
end
if fuse2 <> 32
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
