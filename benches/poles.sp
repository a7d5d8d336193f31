* poles -- non-dominant pole estimates at mid-supply
.include $ROOT/benches/include/rrbuf_env.sp
.include $ROOT/benches/include/pins.sp
.param vin={vdd/2}
Vin VINS 0 {vin}
Lb OUT FB 1G
Cb FB ACIN 1
Vac ACIN 0 DC 0 AC 1
.control
op
let pi2 = 2 * 3.14159265

* output node
let gmo = @m.xdut.xout.xmop.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xout.xmon.msky130_fd_pr__nfet_01v8_lvt[gm]
let co = 5p + 20f + @m.xdut.xout.xmop.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xdut.xout.xmop.msky130_fd_pr__pfet_01v8_lvt[capbd] + @m.xdut.xout.xmon.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdut.xout.xmon.msky130_fd_pr__nfet_01v8_lvt[capbd]
let p_out = gmo / (pi2 * co) / 1e6

* NDB: PMOS cascode source, top source drain, N pair drain, the two DACs' NDB-side steering drains, 15 fF of route
let gc = @m.xdut.xsum.xmcb.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.xsum.xmcb.msky130_fd_pr__pfet_01v8[gmbs]
let cn = 15f + @m.xdut.xsum.xmcb.msky130_fd_pr__pfet_01v8[css] + @m.xdut.xsum.xmcb.msky130_fd_pr__pfet_01v8[capbs]
let cn = cn + @m.xdut.xsum.xmtb.msky130_fd_pr__pfet_01v8[cdd] + @m.xdut.xsum.xmtb.msky130_fd_pr__pfet_01v8[capbd]
let cn = cn + @m.xdut.xin.xmn2.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdut.xin.xmn2.msky130_fd_pr__nfet_01v8_lvt[capbd]
let cn = cn + @m.xdut.xdacp.xqsb.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdut.xdacp.xqsb.msky130_fd_pr__nfet_01v8_lvt[capbd]
let cn = cn + @m.xdut.xdacn.xqib.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdut.xdacn.xqib.msky130_fd_pr__nfet_01v8_lvt[capbd]
let p_ndb = gc / (pi2 * cn) / 1e6

* PDB: NMOS cascode source, bottom sink drain, P pair drain, 15 fF of route
let gc = @m.xdut.xsum.xmncb.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xsum.xmncb.msky130_fd_pr__nfet_01v8[gmbs]
let cp = 15f + @m.xdut.xsum.xmncb.msky130_fd_pr__nfet_01v8[css] + @m.xdut.xsum.xmncb.msky130_fd_pr__nfet_01v8[capbs]
let cp = cp + @m.xdut.xsum.xmbb.msky130_fd_pr__nfet_01v8[cdd] + @m.xdut.xsum.xmbb.msky130_fd_pr__nfet_01v8[capbd]
let cp = cp + @m.xdut.xin.xmp2.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xdut.xin.xmp2.msky130_fd_pr__pfet_01v8_lvt[capbd]
let p_pdb = gc / (pi2 * cp) / 1e6

* XA: both mirror gates, the A-side NMOS cascode's drain, the A-side floating pair, 15 fF of route
let gx = @m.xdut.xsum.xmba.msky130_fd_pr__nfet_01v8[gm]
let cx = 15f + @m.xdut.xsum.xmba.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xsum.xmbb.msky130_fd_pr__nfet_01v8[cgg]
let cx = cx + @m.xdut.xsum.xmnca.msky130_fd_pr__nfet_01v8[cdd] + @m.xdut.xsum.xmnca.msky130_fd_pr__nfet_01v8[capbd]
let cx = cx + @m.xdut.xsum.xmfpa.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xdut.xsum.xmfpa.msky130_fd_pr__pfet_01v8_lvt[capbd]
let cx = cx + @m.xdut.xsum.xmfna.msky130_fd_pr__nfet_01v8_lvt[css] + @m.xdut.xsum.xmfna.msky130_fd_pr__nfet_01v8_lvt[capbs]
let p_mirror = gx / (pi2 * cx) / 1e6

* INN: TG_fb's channel conductance; both pairs' inverting-side gates, TG_cmp and TG_fb junctions, 10 fF of route
let gtg = @m.xdut.xmux.xmfbn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xmux.xmfbp.msky130_fd_pr__pfet_01v8_lvt[gds]
let ci = 10f + @m.xdut.xin.xmp1.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xdut.xin.xmn1.msky130_fd_pr__nfet_01v8_lvt[cgg]
let ci = ci + @m.xdut.xmux.xmfbn.msky130_fd_pr__nfet_01v8_lvt[capbs] + @m.xdut.xmux.xmfbp.msky130_fd_pr__pfet_01v8_lvt[capbs]
let ci = ci + @m.xdut.xmux.xmcmn.msky130_fd_pr__nfet_01v8_lvt[capbs] + @m.xdut.xmux.xmcmp.msky130_fd_pr__pfet_01v8_lvt[capbs]
let p_inn = gtg / (pi2 * ci) / 1e6

* the estimates as control variables: vectors of the op plot vanish with the next analysis
set pout = "$&p_out"
set pndb = "$&p_ndb"
set ppdb = "$&p_pdb"
set pmir = "$&p_mirror"
set pinn = "$&p_inn"
ac dec 40 1k 1G
let tm = mag(-v(out) / v(fb))
meas ac ugb when tm=1 fall=1
let ugbm = ugb / 1e6
let r_out = $pout / ugbm
let r_ndb = $pndb / ugbm
let r_pdb = $ppdb / ugbm
let r_mirror = $pmir / ugbm
let r_inn = $pinn / ugbm
echo ugb_mhz = $&ugbm
echo p_out_mhz = $pout
echo p_ndb_mhz = $pndb
echo p_pdb_mhz = $ppdb
echo p_mirror_mhz = $pmir
echo p_inn_mhz = $pinn
echo r_out = $&r_out
echo r_ndb = $&r_ndb
echo r_pdb = $&r_pdb
echo r_mirror = $&r_mirror
echo r_inn = $&r_inn
.endc
.end
