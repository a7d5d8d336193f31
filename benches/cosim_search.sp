* cosim_search -- engine search against a behavioural comparator
.param vdd=1.8          $ typical supply (the engine has no transistors, so no kit models are loaded)
.include include/trim_engine.sp

.param tclk=1u           $ 1 MHz tester clock
.param tw=0.02           $ width of the smooth logic decisions below (V for pins, LSB for x)

* Logic drivers: vdd levels, 1 ns edges, 1 kOhm source resistance.
Vclk  clk_s  0 PULSE(0 {vdd} 0.5u 1n 1n {tclk/2-1n} {tclk})
Rclk  clk_s  CLK 1k
Vrst  rst_s  0 PWL(0 0 2u 0 2.001u {vdd})
Rrst  rst_s  RSTN 1k
* TEST: high 5.3-340 us, 350.3-690 us, 700.3-1040 us, 1050.3-1400 us (ns edges, off the clock edges).
Vtest test_s 0 PWL(0 0 5.3u 0 5.301u {vdd} 340u {vdd} 340.001u 0
+ 350.3u 0 350.301u {vdd} 690u {vdd} 690.001u 0
+ 700.3u 0 700.301u {vdd} 1040u {vdd} 1040.001u 0
+ 1050.3u 0 1050.301u {vdd})
Rtest test_s TEST 1k
* Fuse inputs at 0 (unblown); they set the code only in normal mode.
Rti0 TI0 0 1k
Rti1 TI1 0 1k
Rti2 TI2 0 1k
Rti3 TI3 0 1k
Rti4 TI4 0 1k
Rti5 TI5 0 1k

* Offset in LSB (1 V = 1 LSB), changed while TEST is low: +3.3, -7.7, +5.7, -2.3.
Voff off 0 PWL(0 3.3 345u 3.3 345.001u -7.7 695u -7.7 695.001u 5.7 1045u 5.7 1045.001u -2.3)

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
+ v(TEST) v(CMP) v(code) v(off)

.control
set num_threads=1
tran 10n 1400u 0 20n
if length(time) < 10
  echo SEARCH FAIL: transient did not run
  quit
end
let vth = v(vdd_ref)[0]/2
let nerr = 0
let offs = vector(4)
let offs[0] = 3.3
let offs[1] = -7.7
let offs[2] = 5.7
let offs[3] = -2.3
* sample each search's result 5 us before TEST falls
let tread = vector(4)
let tread[0] = 335e-6
let tread[1] = 685e-6
let tread[2] = 1035e-6
let tread[3] = 1395e-6
let tmax = 0
let n = 0
while n < 4
  let off = offs[n]
  let expect = floor(32 - off + 0.5)
  let ts = tread[n]
  let code = 0
  let fuse = 0
  let b = 0
  while b <= 5
    let vb = -100
    let vf = -100
    meas tran vb find v(D$&b) at=$&ts
    meas tran vf find v(F$&b) at=$&ts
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
  * fuse must be code ^ 32: equal to code - 32 for code >= 32, code + 32 below
  if code >= 32
    let fexp = code - 32
  else
    let fexp = code + 32
  end
  let ok = 1
  if code <> expect
    let ok = 0
  end
  if fuse <> fexp
    let ok = 0
  end
  if vdone < vth
    let ok = 0
  end
  if vrerr > vth
    let ok = 0
  end
  if vrerr < -50
    let ok = 0
  end
  if tsearch <= 0
    let ok = 0
  end
  if tsearch > tmax
    let tmax = tsearch
  end
  let resid = off + code - 32
  if ok = 1
    echo search $&k offset_lsb $&off code $&code expect $&expect residual_lsb $&resid fuse $&fuse done $&vdone rerr $&vrerr search_us $&tsearch ok
  else
    echo search $&k offset_lsb $&off code $&code expect $&expect residual_lsb $&resid fuse $&fuse done $&vdone rerr $&vrerr search_us $&tsearch WRONG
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
echo search longest_us $&tmax
if nerr = 0
  echo SEARCH PASS
else
  echo SEARCH FAIL: $&nerr wrong
end
quit
.endc
.end
