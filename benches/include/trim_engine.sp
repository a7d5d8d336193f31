* rrbuf_trim_dig -- the trim engine with analog pins
.subckt rrbuf_trim_dig CLK RSTN TEST CMP TI0 TI1 TI2 TI3 TI4 TI5
+ D0 D1 D2 D3 D4 D5 PRE DONE RERR F0 F1 F2 F3 F4 F5

* Input loads (estimates: one standard-cell input, about 2 fF, plus its wire).
Cw_clk  CLK  0 5f
Cw_rstn RSTN 0 5f
Cw_test TEST 0 5f
Cw_cmp  CMP  0 5f
Cw_ti0  TI0  0 5f
Cw_ti1  TI1  0 5f
Cw_ti2  TI2  0 5f
Cw_ti3  TI3  0 5f
Cw_ti4  TI4  0 5f
Cw_ti5  TI5  0 5f

* Output re-synchronisation at the start of each run (not a pin of the engine): 0 -> 1 -> 0 -> 1 by 15 ns.
Varm arm 0 PWL(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd})

* Analog to digital: one threshold at vdd/2 (no band of unknown), 1 ns input-buffer delay.
ain [arm TI5 TI4 TI3 TI2 TI1 TI0 CMP TEST RSTN CLK] [i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0] trim_adc
.model trim_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-9 fall_delay=1e-9)

* The engine. Instantiate this subcircuit once a run: the vlnggen shim keeps its output history in static storage
* of the shared library, which a second instance would share. Both vectors are listed MSB first; read no output
* before 20 ns, while arm re-synchronises them.
atrim [i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0] [o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] null trim_sar
.model trim_sar d_cosim(simulation="$ROOT/build/rrbuf_trim_cosim" delay=1e-9)

* Digital to analog: 0 / vdd with 1 ns edges.
aout [o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0]
+ [rerr_i done_i f5_i f4_i f3_i f2_i f1_i f0_i pre_i d5_i d4_i d3_i d2_i d1_i d0_i] trim_dac
.model trim_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-12 t_rise=1e-9 t_fall=1e-9)

* Source resistance of each output (a small logic driver, about 1 kOhm).
Ro_d0   d0_i   D0   1k
Ro_d1   d1_i   D1   1k
Ro_d2   d2_i   D2   1k
Ro_d3   d3_i   D3   1k
Ro_d4   d4_i   D4   1k
Ro_d5   d5_i   D5   1k
Ro_pre  pre_i  PRE  1k
Ro_done done_i DONE 1k
Ro_rerr rerr_i RERR 1k
Ro_f0   f0_i   F0   1k
Ro_f1   f1_i   F1   1k
Ro_f2   f2_i   F2   1k
Ro_f3   f3_i   F3   1k
Ro_f4   f4_i   F4   1k
Ro_f5   f5_i   F5   1k
.ends rrbuf_trim_dig
