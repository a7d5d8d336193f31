* rrbuf buffer top
.subckt rrbuf VDD VSS INP FB OUT TEST PRE D5 D4 D3 D2 D1 D0 CMP
Xbias VDD VSS VBN VBP VCN VCP VSW VAN VAP VBT rrbuf_bias
Xin   VDD VSS INP INN VBN VBP VSW NDA NDB PDA PDB rrbuf_input
Xsum  VDD VSS NDA NDB PDA PDB VBP VBN VCP VCN VAN VAP GP GN rrbuf_sum
Xout  VDD VSS GP GN OUT NDB PDB rrbuf_output
Xdac  VDD VSS D0 D1 D2 D3 D4 D5 TEST VBT NDA NDB rrbuf_trimdac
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
.ends rrbuf
