# Model bench: ngspice's convergence notes inside an echoed line

**What failed.** The model bench at fast_hot stopped with `meas::read_echo: sink_32: not a number:
"-1Note: Starting dynamic gmin stepping"`. The operating points at codes 0, 32 and 63 had converged.

**Cause.** ngspice writes its gmin-stepping notes to standard error and the echoed figures to standard output.
With both sent to one file, a note landed inside the line `sink_32 = -1.07E-07`. Only fast_hot needed gmin
stepping at that operating point, so typical and slow_cold had passed.

**Fix.** benches/model.tcl sends standard error to NAME.err beside NAME.log, reads figures from the log alone
and fails on an error line in either file.
