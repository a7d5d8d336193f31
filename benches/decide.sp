* decide -- comparator decision time at 0.05 LSB of overdrive
.include $ROOT/benches/include/rrbuf_env.sp
.include $ROOT/benches/include/pins.sp

* the follower's loop, broken at FB, for the UGB at this input level (as in loop1)
* The break is closed again for the transient (lbreak, cbreak): the broken loop at 0.2 V slows the transient a
* hundredfold, and the buffer only has to sit still beside the comparator.
.param lbreak=1G cbreak=1
Vin VINS 0 {vin}
Lb OUT FB {lbreak}
Cb FB ACIN {cbreak}
Vac ACIN 0 DC 0 AC 1

* the comparator on its own, in test mode
* COUT ramps as the open-loop buffer's output does: 2 pi UGB times the overdrive, up in the first window and down
* in the second, from the level that the preset left. The ramp source stands for the buffer's output, behind 500
* Ohm into the 5 pF load; INN carries the input stage's gates.
.param lsb=0.7m slope=0 tpre=5u twait=30u
.csparam vod={0.05*lsb}
.csparam tstop={2*tpre+2*twait}
.csparam vlow=0.2
.csparam vmid={vdd/2}
.csparam vhigh={vdd-0.2}
XCMP VDD 0 CTEST CPRE CINP COUT CINN COUT CCMP rrbuf_testmux
VCT CTESTS 0 {vdd}
RCT CTESTS CTEST 1k
VCP CPRES 0 PWL(0 {vdd} {tpre} {vdd} {tpre+1n} 0 {tpre+twait} 0 {tpre+twait+1n} {vdd}
+ {2*tpre+twait} {vdd} {2*tpre+twait+1n} 0)
RCP CPRES CPRE 1k
VCI CINPS 0 {vin}
RCI CINPS CINP 1k
CCI CINP 0 0.2p
CCN CINN 0 0.5p
VCO COUTS 0 PWL(0 {vin} {tpre} {vin} {tpre+twait} {vin+slope*twait} {tpre+twait+1u} {vin}
+ {2*tpre+twait} {vin} {2*tpre+2*twait} {vin-slope*twait})
RCO COUTS COUT 500
CCO COUT 0 5p
* the trim engine's synchroniser input, with its wire
CCC CCMP 0 10f

.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f decide.dat
foreach cmv $&vlow $&vmid $&vhigh
  alterparam vin = $cmv
  alterparam slope = 0
  alterparam lbreak = 1G
  alterparam cbreak = 1
  reset
  ac dec 40 10 1G
  let t = -v(out) / v(fb)
  let tmag = mag(t)
  meas ac ugb when tmag=1 fall=1
  let slope_v = 2 * pi * ugb * vod
  set ugb_hz = "$&ugb"
  set slope_vps = "$&slope_v"
  alterparam slope = $slope_vps
  alterparam lbreak = 1n
  alterparam cbreak = 1f
  reset
  tran 20n $&tstop
  let cm = v(cpre) * 0 + $cmv
  let ugb_hz = v(cpre) * 0 + $ugb_hz
  let slope_vps = v(cpre) * 0 + $slope_vps
  wrdata decide.dat cm ugb_hz slope_vps v(cpre) v(ccmp) v(cout)
end
.endc
.end
