# Trim DAC: DNL at the 31/32 carry, then the simulation time of the units

**What failed.** On the landed cells the DNL at the 31/32 carry reached 0.31 LSB over 30 samples (sigma 0.117
LSB) on the slow process at -40 C, against a budget of 0.05 LSB. The first repair, units of four W = 1.4 um,
L = 20 um devices in series drawn as 64 separate instances, met the DNL budget (sigma 0.024 LSB, `signoff sim
signoff/rrbuf.toml trimspan --corner slow_cold --samples 30 --at temp=27`) but made every bench about three times
slower: one cmsweep run took 40 s instead of 18 s, and the whole specification check grew to 19 minutes on 8
cores (`signoff run signoff/rrbuf.toml` on the working tree before commit 3f0253e).

**Cause.** The DNL at the carry is the unit spread times the square root of 63; units of 28 um2 at 50 nA gave
1.1%. With 256 long-channel devices at 110 nA in the netlist, every operating point fell back to gmin stepping
(and a quarter of them to true gmin stepping): the same op without the DAC converged in a tenth of the time.

**Fix.** A weight of k units is now one stack of four kit devices with m = k and mult = k
(cells/rrbuf_trimdac.spice). The kit divides its threshold spread by the square root of mult, so the stack draws
the spread of k independent units; a check of one device with m = 32 mult = 32 against a single one gave 32 times
the current and 0.171 times the relative spread (40 seeds; 1/sqrt(32) is 0.177). Every weight, the test unit and
the bias cell's forty-unit replica keep the unit's exact geometry, which also removed a systematic trim-step
error between process corners: the replica had been one wide device whose kit threshold shift differs from a
narrow unit's. The trim step is 0.767 / 0.741 / 0.796 mV at 27 C and 1.8 V on the typical, slow and fast process
(`signoff sim signoff/rrbuf.toml trimspan` at the three corners), and the DNL at 31/32 has sigma 0.029 LSB over
30 samples on the slow process. A cmsweep run takes 14 s.
