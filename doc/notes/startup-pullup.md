# rrbuf_bias start-up: the sense device lost to the pull-up

**What failed.** In the first start-up circuit, a sense nfet MS1 of W=1 L=1 on VBN had to pull the start-up
node SU low against a pull-up of W=0.42 L=20. Once the beta multiplier ran, MS1 (sized like a 0.2 uA device)
could not overcome the pull-up at ff, SU stayed high, and the injector MS3 kept pulling VBP down: the bias
ran at a wrong, higher current.

**Cause.** The pull-up was stronger than intended: a longer channel to weaken it was not available (the kit's
pfet_01v8 models end at L=20; an L=40 device has no model bin).

**Fix.** Two W=0.42 L=20 pull-up devices in series (MSPA/MSPB, an effective L of 40 um, at most about 0.2 uA)
and MS1 at W=10 L=1, the density of MN1, able to sink about 2 uA: it wins by ten times once VBN is up.
Checked by the startup bench (t_on_us = 0 at typical: the buffer follows before VDD reaches 90%).
