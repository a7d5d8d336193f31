* wrdata_probe.sp - what ngspice's wrdata writes with wr_singlescale, wr_vecnames and appendwrite.
* A kit-free RC low-pass (R1 = 1 kOhm, C1 = 1 nF: tau = 1 us, pole 159.155 kHz). Run in this folder:
*   ngspice -b wrdata_probe.sp
* Writes (committed, small; read by tests/meas/run.tcl):
*   append_ac.dat  two ac runs appended (R1 = 1k, then 2k): frequency mag_db phase_deg, two blocks
*   tran.dat       a 0 -> 1 V step at 1 us, to 8 us: time vin vout, one block
*   op.dat         three op runs appended (V1 = 0, 1, 2 V): one block of one row each
*   noss.dat       tran without wr_singlescale: the scale repeated before each vector
*   cplx.dat       a complex vector: two columns under one name
*   cm.dat         a length-1 vector (let cm = 0.9) beside mag_db: repeated on every row
V1 in 0 DC 0 AC 1 PULSE(0 1 1u 1n 1n 20u 40u)
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f append_ac.dat cm.dat tran.dat op.dat noss.dat cplx.dat
ac dec 3 1k 1meg
let mag_db = db(v(out))
let phase_deg = 180/pi*cph(v(out))
wrdata append_ac.dat mag_db phase_deg
let cm = 0.9
wrdata cm.dat cm mag_db
alter R1 2k
ac dec 3 1k 1meg
let mag_db = db(v(out))
let phase_deg = 180/pi*cph(v(out))
wrdata append_ac.dat mag_db phase_deg
wrdata cplx.dat v(out)
alter R1 1k
tran 100n 8u
let vin = v(in)
let vout = v(out)
wrdata tran.dat vin vout
* a vector made by let lives in the plot that was current: after the next analysis it is gone,
* so the loop counter is a shell variable
foreach k 0 1 2
  alter V1 dc = $k
  op
  let code = $k
  let vos_mv = v(out)*1000
  wrdata op.dat code vos_mv
end
unset wr_singlescale
tran 1u 3u
wrdata noss.dat v(in) v(out)
.endc
.end
