* rrbuf_env -- supply, buffer, source and load shared by the benches
.include $ROOT/cells/rrbuf.spice
.param vin=0.9 rload=10k vdd_t0={vdd} t_ramp=1n

* supply: an ideal source behind 0.5 Ohm of supply routing
Vdd VDDS 0 PWL(0 {vdd_t0} {t_ramp} {vdd})
Rdd VDDS VDD 0.5

* the buffer
XDUT VDD 0 INP FB OUT TEST PRE DN5 DN4 DN3 DN2 DN1 DN0 DP5 DP4 DP3 DP2 DP1 DP0 CMP rrbuf

* signal source impedance: 1 kOhm, a DAC or reference output; 0.2 pF of input route
Rsrc VINS INP 1k
Csrc INP 0 0.2p

* full load: 5 pF in parallel with 10 kOhm to VSS (rload sets the resistor; 1e12 is unloaded)
RL OUT 0 {rload}
CL OUT 0 5p
