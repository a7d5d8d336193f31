* cosim_order -- bit order of the d_cosim instance
.param vdd=1.8          $ typical supply (the engine has no transistors, so no kit models are loaded)
.include include/trim_engine.sp

.param tclk=1u           $ 1 MHz tester clock
.param tstep=5u          $ walking-one step length

* Logic drivers: vdd levels, 1 ns edges, 1 kOhm source resistance.
Vclk  clk_s  0 PULSE(0 {vdd} 0.5u 1n 1n {tclk/2-1n} {tclk})
Rclk  clk_s  CLK 1k
Vrst  rst_s  0 PWL(0 0 2u 0 2.001u {vdd})
Rrst  rst_s  RSTN 1k
* TEST rises at 45.3 us (after the walking one), not on a clock edge.
Vtest test_s 0 PWL(0 0 45.3u 0 45.301u {vdd})
Rtest test_s TEST 1k
* CMP stuck at 1 (comparator output at vdd).
Vcmp  cmp_s  0 {vdd}
Rcmp  cmp_s  CMP 1k
* Walking one: step 0 (5-10 us) all zero; step k (k = 1..6, from 5 + 5k us) TI(k-1) alone high; then all zero.
Vti0 ti0_s 0 PWL(0 0 10u 0 10.001u {vdd} 15u {vdd} 15.001u 0)
Vti1 ti1_s 0 PWL(0 0 15u 0 15.001u {vdd} 20u {vdd} 20.001u 0)
Vti2 ti2_s 0 PWL(0 0 20u 0 20.001u {vdd} 25u {vdd} 25.001u 0)
Vti3 ti3_s 0 PWL(0 0 25u 0 25.001u {vdd} 30u {vdd} 30.001u 0)
Vti4 ti4_s 0 PWL(0 0 30u 0 30.001u {vdd} 35u {vdd} 35.001u 0)
Vti5 ti5_s 0 PWL(0 0 35u 0 35.001u {vdd} 40u {vdd} 40.001u 0)
Rti0 ti0_s TI0 1k
Rti1 ti1_s TI1 1k
Rti2 ti2_s TI2 1k
Rti3 ti3_s TI3 1k
Rti4 ti4_s TI4 1k
Rti5 ti5_s TI5 1k

* Supply reference for the thresholds of the checks below (no load).
Vref  vdd_ref 0 {vdd}

Xtrim CLK RSTN TEST CMP TI0 TI1 TI2 TI3 TI4 TI5 D0 D1 D2 D3 D4 D5 PRE DONE RERR F0 F1 F2 F3 F4 F5 rrbuf_trim_dig

* Next-stage loads: the DAC switch gates on D (estimate 20 fF a pin), a tester input elsewhere (estimate 10 pF
* would be a pin; here a 50 fF on-chip route).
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

.save v(vdd_ref) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(PRE) v(DONE) v(RERR) v(F0) v(F1) v(F2) v(F3) v(F4) v(F5) v(TEST)

.control
set num_threads=1
tran 10n 380u 0 20n
if length(time) < 10
  echo ORDER FAIL: transient did not run
  quit 1
end
let vth = v(vdd_ref)[0]/2
let nerr = 0
* Part 1: walking one; sample each step 2.5 us after it starts.
let k = 0
while k <= 6
  let ts = 7.5e-6 + k*5e-6
  if k = 0
    let tin = 0
  else
    let tin = 2^(k-1)
  end
  * expected code = trim_in ^ 32: the one-hot word plus 32, except TI5 alone gives 0
  if tin = 32
    let expect = 0
  else
    let expect = tin + 32
  end
  let code = 0
  let b = 0
  while b <= 5
    let vb = -100
    meas tran vb find v(D$&b) at=$&ts
    if vb < -50
      echo step $&k measure of D$&b failed
      let nerr = nerr + 1
    end
    if vb > vth
      let code = code + 2^b
    end
    let b = b + 1
  end
  if code = expect
    echo step $&k trim_in $&tin code $&code expect $&expect ok
  else
    echo step $&k trim_in $&tin code $&code expect $&expect WRONG
    let nerr = nerr + 1
  end
  let k = k + 1
end
* Part 2: search with CMP stuck at 1, sampled at 375 us (the search ends about 315 us after TEST rises).
let code = 0
let fuse = 0
let b = 0
while b <= 5
  let vb = -100
  let vf = -100
  meas tran vb find v(D$&b) at=375u
  meas tran vf find v(F$&b) at=375u
  if vb < -50
    let nerr = nerr + 1
  end
  if vf < -50
    let nerr = nerr + 1
  end
  if vb > vth
    let code = code + 2^b
  end
  if vf > vth
    let fuse = fuse + 2^b
  end
  let b = b + 1
end
* Failing start values: a measure that fails keeps them (npre_7 is expected to fail: there is no seventh pulse).
let vdone = -1
let vrerr = -1
let npre_t = -1
let npre_7 = 0
let tdone = -1
let ttest = 0
meas tran vdone find v(DONE) at=375u
meas tran vrerr find v(RERR) at=375u
meas tran npre_t when v(PRE)=$&vth rise=6
meas tran npre_7 when v(PRE)=$&vth rise=7
meas tran tdone when v(DONE)=$&vth rise=1
meas tran ttest when v(TEST)=$&vth rise=1
let nok = 1
if code <> 0
  let nok = 0
end
if fuse <> 32
  let nok = 0
end
if vdone < vth
  let nok = 0
end
if vrerr < vth
  let nok = 0
end
* a sixth PRE rise must exist (npre_t > 0) and no seventh (its measure fails and keeps 0: tested below)
if npre_t <= ttest
  let nok = 0
end
if npre_7 > 0
  let nok = 0
end
let tsearch = (tdone - ttest)*1e6
echo step search code $&code expect 0 fuse $&fuse expect 32 done $&vdone rerr $&vrerr search_us $&tsearch
if nok = 0
  echo step search WRONG
  let nerr = nerr + 1
end
if nerr = 0
  echo ORDER PASS: d_cosim vectors listed MSB first, i = arm trim_in5..0 cmp test rst_n clk, o = range_err done fuse5..0 pre code5..0
else
  echo ORDER FAIL: $&nerr steps wrong
end
quit
.endc
.end
