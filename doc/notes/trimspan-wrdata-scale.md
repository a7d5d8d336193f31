# trimspan bench: its table could not be read (the op plot's scale repeated)

**What failed.** The first run of the trimspan bench at typical (`signoff sim signoff/rrbuf.toml trimspan`)
printed no figure: its post script stopped with `duplicate column "vdds"` reading trimspan.dat.

**Cause.** The deck wrote one `wrdata` per op without `set wr_singlescale`; ngspice then writes the plot's scale
before every vector, and an op plot's "scale" is some vector of the plot (here vdds), so the header named it twice.
meas::read_table refuses duplicate names, as it should.

**Fix.** `set wr_singlescale` in benches/trimspan.sp, as every other deck had. The rerun printed low_mv -25.05,
high_mv 24.25 and the DNL at the carries.
