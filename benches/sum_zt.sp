* sum_zt -- summing-stage transimpedance, NDB to GP
.include $ROOT/cells/rrbuf_bias.spice
.include $ROOT/cells/rrbuf_input.spice
.include $ROOT/cells/rrbuf_output.spice
.include $ROOT/cells/rrbuf_trimdac.spice
.include $ROOT/benches/include/code_pins.sp

* supply
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 0.5

* buffer core without the test mux: INN is the feedback input
Xbias VDD 0 VBN VBP VCN VCP VSW VAN VAP VBT rrbuf_bias
Xin   VDD 0 INP INN VBN VBP VSW NDA NDB PDA PDB rrbuf_input
Xsum  VDD 0 NDA NDB PDA PDB VBP VBN VCP VCN VAN VAP GP GN rrbuf_sum
Xout  VDD 0 GP GN OUT NDB PDB rrbuf_output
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

* test mode off
VTS TESTS 0 0
RTS TESTS TEST 1k

* input at mid-supply
Vin VINS 0 {vdd/2}
Rsrc VINS INP 1k
Csrc INP 0 0.2p

* follower at DC, INN at AC ground
Lb OUT INN 1G
Cb INN 0 1

* full load
RL OUT 0 10k
CL OUT 0 5p

* test current into the folding node
Itest 0 NDB DC 0 AC 1

.control
ac lin 1 10 10
let zt_mohm = mag(v(gp)) / 1e6
echo "zt_mohm = $&zt_mohm"
.endc
.end
