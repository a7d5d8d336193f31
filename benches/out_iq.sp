* out_iq -- output stage quiescent current
.include $ROOT/cells/rrbuf_bias.spice
.include $ROOT/cells/rrbuf_input.spice
.include $ROOT/cells/rrbuf_sum.spice
.include $ROOT/cells/rrbuf_output.spice
.include $ROOT/cells/rrbuf_trimdac.spice
.include $ROOT/benches/include/code_pins.sp
.param vin={vdd/2}

* supplies: the output stage on a branch of its own
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 0.5
Vddout VDDOUTS 0 {vdd}
Rddout VDDOUTS VDDOUT 0.5

* core, wired as cells/rrbuf.spice
Xbias VDD 0 VBN VBP VCN VCP VSW VAN VAP VBT rrbuf_bias
Xin   VDD 0 INP INN VBN VBP VSW NDA NDB PDA PDB rrbuf_input
Xsum  VDD 0 NDA NDB PDA PDB VBP VBN VCP VCN VAN VAP GP GN rrbuf_sum
Xout  VDDOUT 0 GP GN OUT NDB PDB rrbuf_output
Xdacn VDD 0 DN0 DN1 DN2 DN3 DN4 DN5 TEST VBT INP VSW VDD VDD NDA NDB rrbuf_trimdac
Xdacp VDD 0 DP0 DP1 DP2 DP3 DP4 DP5 TEST VBT INP VSW NDA NDB VDD VDD rrbuf_trimdac

* estimated routes between blocks
Cw_nda NDA 0 15f
Cw_ndb NDB 0 15f
Cw_pda PDA 0 15f
Cw_pdb PDB 0 15f
Cw_gp  GP  0 20f
Cw_gn  GN  0 20f
Cw_inn INN 0 10f
Cw_inp INP 0 10f

* follower feedback
Vfb OUT INN 0

* input and TEST through 1 kOhm
Vin VINS 0 {vin}
Rsrc VINS INP 1k
Csrc INP 0 0.2p
VTS TESTS 0 0
RTS TESTS TEST 1k

* load without the 10 kOhm
CL OUT 0 5p

.control
tran 10n 20u
meas tran iddout_avg avg i(vddout) from=15u to=20u
let iq_out_ua = -iddout_avg * 1e6
echo "iq_out_ua = $&iq_out_ua"
.endc
.end
