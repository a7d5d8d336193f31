* cosim_order -- bit order of the d_cosim instance
.param vdd=1.8          $ typical supply (the engine has no transistors, so no kit models are loaded)
.include include/trim_engine.sp

.param tclk=1u           $ 1 MHz tester clock

* Logic drivers: vdd levels, 1 ns edges, 1 kOhm source resistance.
Vclk  clk_s  0 PULSE(0 {vdd} 0.5u 1n 1n {tclk/2-1n} {tclk})
Rclk  clk_s  CLK 1k
Vrst  rst_s  0 PWL(0 0 2u 0 2.001u {vdd})
Rrst  rst_s  RSTN 1k
* TEST rises at 75.3, 320.3 and 570.3 us (off the clock edges), falls at 310 and 560 us.
Vtest test_s 0 PWL(0 0 75.3u 0 75.301u {vdd} 310u {vdd} 310.001u 0 320.3u 0 320.301u {vdd} 560u {vdd} 560.001u 0
+ 570.3u 0 570.301u {vdd})
Rtest test_s TEST 1k
* TSEL = 01 for the first search, 10 for the second, 11 for the third, each set 3 us or more before TEST rises.
Vts0 ts0_s 0 PWL(0 0 72u 0 72.001u {vdd} 315u {vdd} 315.001u 0 565u 0 565.001u {vdd})
Vts1 ts1_s 0 PWL(0 0 315u 0 315.001u {vdd})
Rts0 ts0_s TSEL0 1k
Rts1 ts1_s TSEL1 1k
* CMP stuck at 1 (comparator output at vdd).
Vcmp  cmp_s  0 {vdd}
Rcmp  cmp_s  CMP 1k
* Walking one: step 0 (5-10 us) all zero; step k (k = 1..12, from 5 + 5k us) TI(k-1) alone high; then all zero.
Vti0 ti0_s 0 PWL(0 0 10u 0 10.001u {vdd} 15u {vdd} 15.001u 0)
Vti1 ti1_s 0 PWL(0 0 15u 0 15.001u {vdd} 20u {vdd} 20.001u 0)
Vti2 ti2_s 0 PWL(0 0 20u 0 20.001u {vdd} 25u {vdd} 25.001u 0)
Vti3 ti3_s 0 PWL(0 0 25u 0 25.001u {vdd} 30u {vdd} 30.001u 0)
Vti4 ti4_s 0 PWL(0 0 30u 0 30.001u {vdd} 35u {vdd} 35.001u 0)
Vti5 ti5_s 0 PWL(0 0 35u 0 35.001u {vdd} 40u {vdd} 40.001u 0)
Vti6 ti6_s 0 PWL(0 0 40u 0 40.001u {vdd} 45u {vdd} 45.001u 0)
Vti7 ti7_s 0 PWL(0 0 45u 0 45.001u {vdd} 50u {vdd} 50.001u 0)
Vti8 ti8_s 0 PWL(0 0 50u 0 50.001u {vdd} 55u {vdd} 55.001u 0)
Vti9 ti9_s 0 PWL(0 0 55u 0 55.001u {vdd} 60u {vdd} 60.001u 0)
Vti10 ti10_s 0 PWL(0 0 60u 0 60.001u {vdd} 65u {vdd} 65.001u 0)
Vti11 ti11_s 0 PWL(0 0 65u 0 65.001u {vdd} 70u {vdd} 70.001u 0)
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
tran 10n 600u 0 20n
if length(time) < 10
  echo ORDER FAIL: transient did not run
  quit 1
end
let vth = v(vdd_ref)[0]/2
let nerr = 0
* Part 1: walking one, each step sampled 2.5 us after it starts; normal mode gives code = trim_in ^ {32, 32}
* and, with the search register cleared, fuse = {32, 32}.
let k = 0
while k <= 12
  let ts = 7.5e-6 + k*5e-6
  let tin = 0
  if k > 0
    let tin = 2^(k-1)
  end
  let pexp = 32
  let nexp = 32
  if k >= 1
    if k <= 5
      let pexp = tin + 32
    end
  end
  if k = 6
    let pexp = 0
  end
  if k >= 7
    if k <= 11
      let nexp = tin/64 + 32
    end
  end
  if k = 12
    let nexp = 0
  end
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
    echo step $&k $&nbad pin measures failed
    let nerr = nerr + 1
  end
  let ok = 1
  if dp <> pexp
    let ok = 0
  end
  if dn <> nexp
    let ok = 0
  end
  if fp <> 32
    let ok = 0
  end
  if fn <> 32
    let ok = 0
  end
  if ok = 1
    echo step $&k trim_in $&tin dn $&dn dp $&dp expect $&nexp $&pexp fuse $&fn $&fp ok
  else
    echo step $&k trim_in $&tin dn $&dn dp $&dp expect $&nexp $&pexp fuse $&fn $&fp expect 32 32 WRONG
    let nerr = nerr + 1
  end
  let k = k + 1
end
* Part 2: three searches with CMP stuck at 1 and trim_in at 0, each read 5 us before TEST falls or the run ends.
* TSEL = 01 searches DP to 0 and holds DN at 32; 10 the reverse; 11 is refused at once with RERR, both halves
* at 32, fuse 0 and no PRE pulse.
let tread = vector(3)
let tread[0] = 305e-6
let tread[1] = 555e-6
let tread[2] = 595e-6
let dpexp = vector(3)
let dnexp = vector(3)
let dpexp[0] = 0
let dnexp[0] = 32
let dpexp[1] = 32
let dnexp[1] = 0
let dpexp[2] = 32
let dnexp[2] = 32
let n = 0
while n < 3
  let ts = tread[n]
  let k = n + 1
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
    echo search $&k $&nbad pin measures failed
    let nerr = nerr + 1
  end
  let vdone = -100
  let vrerr = -100
  meas tran vdone find v(DONE) at=$&ts
  meas tran vrerr find v(RERR) at=$&ts
  let ttest = -1
  let tdone = -2
  meas tran ttest when v(TEST)=$&vth rise=$&k
  meas tran tdone when v(DONE)=$&vth rise=$&k
  let tsearch = (tdone - ttest)*1e6
  let fpexp = dpexp[n] + 32
  if dpexp[n] >= 32
    let fpexp = dpexp[n] - 32
  end
  let fnexp = dnexp[n] + 32
  if dnexp[n] >= 32
    let fnexp = dnexp[n] - 32
  end
  let ok = 1
  if dp <> dpexp[n]
    let ok = 0
  end
  if dn <> dnexp[n]
    let ok = 0
  end
  if fp <> fpexp
    let ok = 0
  end
  if fn <> fnexp
    let ok = 0
  end
  if vdone < vth
    let ok = 0
  end
  if vrerr < vth
    let ok = 0
  end
  if tsearch <= 0
    let ok = 0
  end
  let de = dnexp[n]
  let pe = dpexp[n]
  if ok = 1
    echo search $&k dn $&dn dp $&dp expect $&de $&pe fuse $&fn $&fp done $&vdone rerr $&vrerr search_us $&tsearch ok
  else
    echo search $&k dn $&dn dp $&dp expect $&de $&pe fuse $&fn $&fp done $&vdone rerr $&vrerr search_us $&tsearch WRONG
    let nerr = nerr + 1
  end
  let n = n + 1
end
* PRE: six pulses in each of the first two searches, none in the refused one; the refusal within 5 us.
let npre_6 = -1
let npre_12 = -1
let npre_13 = 0
let ttest3 = 0
let tdone3 = 1
meas tran npre_6 when v(PRE)=$&vth rise=6
meas tran npre_12 when v(PRE)=$&vth rise=12
meas tran npre_13 when v(PRE)=$&vth rise=13
meas tran ttest3 when v(TEST)=$&vth rise=3
meas tran tdone3 when v(DONE)=$&vth rise=3
let trefuse = (tdone3 - ttest3)*1e6
echo search pre rises 6th $&npre_6 12th $&npre_12 refusal_us $&trefuse
if npre_6 <= 75e-6
  echo search sixth PRE rise outside the first search WRONG
  let nerr = nerr + 1
end
if npre_6 >= 310e-6
  echo search sixth PRE rise outside the first search WRONG
  let nerr = nerr + 1
end
if npre_12 <= 320e-6
  echo search twelfth PRE rise outside the second search WRONG
  let nerr = nerr + 1
end
if npre_12 >= 560e-6
  echo search twelfth PRE rise outside the second search WRONG
  let nerr = nerr + 1
end
if npre_13 > 0
  echo search a thirteenth PRE rise WRONG
  let nerr = nerr + 1
end
if trefuse <= 0
  echo search refusal of TSEL = 11 not within 5 us WRONG
  let nerr = nerr + 1
end
if trefuse > 5
  echo search refusal of TSEL = 11 not within 5 us WRONG
  let nerr = nerr + 1
end
if nerr = 0
  echo ORDER PASS: d_cosim vectors listed MSB first, i = arm trim_in11..0 tsel1..0 cmp test rst_n clk, o = range_err done fuse11..0 pre code11..0
else
  echo ORDER FAIL: $&nerr steps wrong
end
quit
.endc
.end
