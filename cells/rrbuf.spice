* rrbuf buffer top
.subckt rrbuf VDD VSS INP FB OUT TEST PRE DN5 DN4 DN3 DN2 DN1 DN0 DP5 DP4 DP3 DP2 DP1 DP0 CMP
Xbias VDD VSS VBN VBP VCN VCP VSW VAN VAP VBT rrbuf_bias
Xin   VDD VSS INP INN VBN VBP VSW NDA NDB PDA PDB rrbuf_input
Xsum  VDD VSS NDA NDB PDA PDB VBP VBN VCP VCN VAN VAP GP GN rrbuf_sum
Xout  VDD VSS GP GN OUT NDB PDB rrbuf_output
* DAC_N steers through its INP-gated devices, DAC_P through its VSW-gated ones; each dumps the rest to VDD
Xdacn VDD VSS DN0 DN1 DN2 DN3 DN4 DN5 TEST VBT INP VSW VDD VDD NDA NDB rrbuf_trimdac
Xdacp VDD VSS DP0 DP1 DP2 DP3 DP4 DP5 TEST VBT INP VSW NDA NDB VDD VDD rrbuf_trimdac
Xmux  VDD VSS TEST PRE INP FB INN OUT CMP rrbuf_testmux

* estimated routes between blocks
Cw_nda NDA VSS 15f
Cw_ndb NDB VSS 15f
Cw_pda PDA VSS 15f
Cw_pdb PDB VSS 15f
Cw_gp  GP  VSS 20f
Cw_gn  GN  VSS 20f
Cw_inn INN VSS 10f
Cw_inp INP VSS 10f
Cw_vbt VBT VSS 20f
Cw_vsw VSW VSS 20f
.ends rrbuf
