# Building the d_cosim library with `ngspice vlnggen`

**What failed.** `ngspice vlnggen rtl/rrbuf_trim_cosim.sv rtl/rrbuf_trim.sv` reported success but no
rrbuf_trim_cosim.so appeared; `ngspice vlnggen --top-module rrbuf_trim_cosim ...` printed
"unrecognized option '--top-module'", Verilator then failed, and ngspice still exited 0.

**Cause.** The vlnggen script (ngspice-45) names its output after the first argument ending in ".v"; with .sv
sources there is none, so it wrote a hidden file ".so" and a folder "_obj_dir" in the working directory.
ngspice parses the command line itself, so Verilator options after the script name are taken as ngspice options
unless "--" comes first. The script's failures do not reach ngspice's exit status.

**Fix.** The Makefile runs `ngspice -- vlnggen --top-module rrbuf_trim_cosim --build-jobs 1 -GPRE_CLK=.. -GWAIT=..
SOURCES` in its own folder build/vlnggen/, deletes the old library first, moves build/vlnggen/.so to
build/rrbuf_trim_cosim.so, and fails unless the file exists, exports Cosim_setup, the log has no %Error and no
-march=native (compiler flags from the environment are unset for the build).
