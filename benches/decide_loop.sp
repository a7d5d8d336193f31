* decide_loop -- the whole buffer's decisions at the two codes around its balance
.include $ROOT/benches/include/rrbuf_env.sp
.include $ROOT/benches/include/code_pins.sp

* the buffer in test mode: FB tied to OUT at the load; one preset, then one decision
.param tpre=5u twait=30u
.csparam tstop={tpre+twait}
.csparam tread={tpre-10n}
.csparam vlow=0.2
.csparam vmid={vdd/2}
.csparam vhigh={vdd-0.2}
Vin VINS 0 {vin}
Vfb OUT FB 0
VTS TESTS 0 {vdd}
RTS TESTS TEST 1k
VPR PRES 0 PWL(0 {vdd} {tpre} {vdd} {tpre+1n} 0)
RPR PRES PRE 1k

.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f decide_loop.dat
foreach cmv $&vlow $&vmid $&vhigh
  alterparam vin = $cmv

  * Find the balance: the lowest code whose preset leaves OUT above INP (PRE high holds the loop closed).
  set cup = 99
  foreach c 48 47 46 45 44 43 42 41 40 39 38 37 36 35 34 33 32 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16
    alterparam code = $c
    reset
    op
    let vos = v(out) - v(inp)
    if vos > 0
      set cup = $c
    end
  end
  let cdn_v = $cup - 1
  set cdn = "$&cdn_v"

  * Decide at both codes; the overdrive is OUT - INP at the end of the preset.
  foreach c $cdn $cup
    alterparam code = $c
    reset
    tran 20n $&tstop
    meas tran vout_pre find v(out) at=$&tread
    meas tran vinp_pre find v(inp) at=$&tread
    let cm = v(pre) * 0 + $cmv
    let code = v(pre) * 0 + $c
    let vod = v(pre) * 0 + vout_pre - vinp_pre
    wrdata decide_loop.dat cm code vod v(pre) v(cmp)
  end
end
.endc
.end
