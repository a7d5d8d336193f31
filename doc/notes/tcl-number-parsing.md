# Tcl's own number checks accept what a table must refuse

What failed: a first read_table check with `string is double` (probed in tclsh 8.6.16 before the
parser was written) accepts "nan", "Inf", "0x10" and " 1" (blanks), so a failed ngspice run's nan or
a garbled field would have passed as a number; `expr {double("010")}` reads 010 as octal (8).

Cause: Tcl's number syntax is wider than the decimal floats that wrdata writes.

Fix: meas::_num accepts only `[+-]digits[.digits][e[+-]digits]`, converts with `scan %g` (decimal),
and refuses nan/inf by name and any value beyond the double range (1e999 scans to Inf). Tests in
tests/meas/run.tcl (read_table group) feed each of these and expect an error.
