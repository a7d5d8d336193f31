* rrbuf_trim_dig -- the trim engine with analog pins
.subckt rrbuf_trim_dig CLK RSTN TEST CMP TSEL0 TSEL1 TI0 TI1 TI2 TI3 TI4 TI5
+ TI6 TI7 TI8 TI9 TI10 TI11 DP0 DP1 DP2 DP3 DP4 DP5
+ DN0 DN1 DN2 DN3 DN4 DN5 PRE DONE RERR F0 F1 F2 F3 F4 F5
+ F6 F7 F8 F9 F10 F11

* Input loads (estimates: one standard-cell input, about 2 fF, plus its wire).
Cw_clk   CLK   0 5f
Cw_rstn  RSTN  0 5f
Cw_test  TEST  0 5f
Cw_cmp   CMP   0 5f
Cw_tsel0 TSEL0 0 5f
Cw_tsel1 TSEL1 0 5f
Cw_ti0   TI0   0 5f
Cw_ti1   TI1   0 5f
Cw_ti2   TI2   0 5f
Cw_ti3   TI3   0 5f
Cw_ti4   TI4   0 5f
Cw_ti5   TI5   0 5f
Cw_ti6   TI6   0 5f
Cw_ti7   TI7   0 5f
Cw_ti8   TI8   0 5f
Cw_ti9   TI9   0 5f
Cw_ti10  TI10  0 5f
Cw_ti11  TI11  0 5f

* Output re-synchronisation at the start of each run (not a pin of the engine): 0 -> 1 -> 0 -> 1 by 15 ns.
Varm arm 0 PWL(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd})

* Analog to digital: one threshold at vdd/2 (no band of unknown), 1 ns input-buffer delay.
ain [arm TI11 TI10 TI9 TI8 TI7 TI6 TI5 TI4 TI3
+ TI2 TI1 TI0 TSEL1 TSEL0 CMP TEST RSTN CLK]
+ [i18 i17 i16 i15 i14 i13 i12 i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0] trim_adc
.model trim_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-9 fall_delay=1e-9)

* The engine. Instantiate this subcircuit once a run: the vlnggen shim keeps its output history in static storage
* of the shared library, which a second instance would share. Both vectors are listed MSB first; read no output
* before 20 ns, while arm re-synchronises them.
atrim [i18 i17 i16 i15 i14 i13 i12 i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0]
+ [o26 o25 o24 o23 o22 o21 o20 o19 o18 o17 o16 o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] null trim_sar
.model trim_sar d_cosim(simulation="$ROOT/build/rrbuf_trim_cosim" delay=1e-9)

* Digital to analog: 0 / vdd with 1 ns edges.
aout [o26 o25 o24 o23 o22 o21 o20 o19 o18 o17 o16 o15 o14 o13
+ o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0]
+ [rerr_i done_i f11_i f10_i f9_i f8_i f7_i f6_i f5_i f4_i f3_i f2_i f1_i f0_i
+ pre_i dn5_i dn4_i dn3_i dn2_i dn1_i dn0_i dp5_i dp4_i dp3_i dp2_i dp1_i dp0_i] trim_dac
.model trim_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-12 t_rise=1e-9 t_fall=1e-9)

* Source resistance of each output (a small logic driver, about 1 kOhm).
Ro_dp0   dp0_i   DP0   1k
Ro_dp1   dp1_i   DP1   1k
Ro_dp2   dp2_i   DP2   1k
Ro_dp3   dp3_i   DP3   1k
Ro_dp4   dp4_i   DP4   1k
Ro_dp5   dp5_i   DP5   1k
Ro_dn0   dn0_i   DN0   1k
Ro_dn1   dn1_i   DN1   1k
Ro_dn2   dn2_i   DN2   1k
Ro_dn3   dn3_i   DN3   1k
Ro_dn4   dn4_i   DN4   1k
Ro_dn5   dn5_i   DN5   1k
Ro_pre   pre_i   PRE   1k
Ro_done  done_i  DONE  1k
Ro_rerr  rerr_i  RERR  1k
Ro_f0    f0_i    F0    1k
Ro_f1    f1_i    F1    1k
Ro_f2    f2_i    F2    1k
Ro_f3    f3_i    F3    1k
Ro_f4    f4_i    F4    1k
Ro_f5    f5_i    F5    1k
Ro_f6    f6_i    F6    1k
Ro_f7    f7_i    F7    1k
Ro_f8    f8_i    F8    1k
Ro_f9    f9_i    F9    1k
Ro_f10   f10_i   F10   1k
Ro_f11   f11_i   F11   1k
.ends rrbuf_trim_dig
