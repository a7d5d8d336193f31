# Comparator: the auto-zero switch's charge moved the trip point by 1.6 mV

**What failed.** With a minimum transmission gate as the auto-zero switch, X stepped by -1.6 mV when AZ fell
(a scratch transient of the comparator alone at typical, preset at 0.9 V). Referred to OUT that is about 2 mV,
so a "1" at 0.05 LSB of overdrive (2.4 mV/us of ramp) took 1.1 us longer than a "0".

**Cause.** X rests at INV1's trip point, about 0.71 V at typical. There the PMOS half of the gate barely
conducts, so the NMOS half's channel charge is not cancelled and goes onto X.

**Fix.** The NMOS half doubled to W = 0.84 with a half-size dummy NMOS on X (drain and source on X, gate AZB),
which takes half of the channel charge back. X now steps by +0.43 mV at typical (testmux bench, az_step_mv).
