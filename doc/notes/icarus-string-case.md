# Icarus 13: a case statement on a string, and a string parameter passed on

**What failed.** The first run of the model bench at typical printed a model trim step of 0.69998 mV, a slew
of 7.90 V/us on both edges and an output high level of 1.75 V: the model's placeholder defaults, not the
0.699 mV, 5.81 and 7.06 V/us and 1.763 V that the block runs had just written to model.params. The UGB error came
out at 11.2%. Compiled with the file's reader alone, vvp printed `%cmp/u operand width mismatch` for every line.

**Cause.** Icarus Verilog 13 compiles `case (name)` on a `string` variable with string-literal items but matches
none of them at run time, and only warns while running. A second limit of the same tool showed in the testbench:
`rrbuf_model #(.PARAMS(NAME))`, where NAME is a parameter of the instantiating module, stops elaboration with
`Unable to bind variable`; a string literal binds.

**Fix.** The model reads the names through an if chain (`name == "zt_ohm"`), counts the parameters it sets and
prints `rrbuf_model: N parameters from FILE`. benches/model.tcl fails unless N equals the number of lines it wrote.
The testbenches pass the file name as a literal (`.PARAMS("model.params")`) and run in the folder that holds it.
