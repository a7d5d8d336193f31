* wire_budget -- wiring budgets as capacitors
.param wire_budget=0
* output branch: 12 fF inside the summing stage and 12 fF inside the output stage
Cbud_gp xdut.gp 0 {wire_budget*24f}
Cbud_gn xdut.gn 0 {wire_budget*24f}
* folding nodes: 20 fF inside the input stage and 20 fF inside the summing stage; NDB and PDB also carry CCP, CCN
Cbud_nda xdut.nda 0 {wire_budget*40f}
Cbud_ndb xdut.ndb 0 {wire_budget*50f}
Cbud_pda xdut.pda 0 {wire_budget*40f}
Cbud_pdb xdut.pdb 0 {wire_budget*50f}
* inputs: 30 fF each inside the input stage
Cbud_inn xdut.inn 0 {wire_budget*30f}
Cbud_inp INP 0 {wire_budget*30f}
* the MIM bottom plates' capacitance to the substrate, about 4% of 4.5 pF
Cbud_out OUT 0 {wire_budget*180f}
