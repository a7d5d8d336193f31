# Output stage current at slow_cold too close to its minimum

**What failed.** With the floating PMOS bodies back at VDD (commit 23f7a47), the output stage's quiescent current
at slow_cold was 52.2 uA against the block row's minimum of 50 uA (`signoff sim signoff/rrbuf_output.toml out_iq`
at commit caf6567, extracted layout: 101.3 / 52.2 / 172.0 uA at typical / slow_cold / fast_hot). Mismatch and a
small shift of the replica stack would have taken it under.

**Cause.** The class-AB loops hold each output device's gate-source voltage to its replica stack's, less the
floating device's. With the bodies at VDD, the floating PMOS (MFPA, MFPB) and its replica MRP2 sit at different
source voltages and so see different body effect, and at 1.7 V and -40 C the output current was half its
typical value. How much of the drop each effect gives was not separated.

**Fix.** The replica stacks run at 36 uA instead of 32 uA (MRPS and MRNS in cells/rrbuf_bias.spice, widened
in step so that they keep their density). `make signoff` at commit b1105cd gave 120.8 / 62.5 / 203.0 uA from
the extracted layout, every corner inside 50 to 250 uA. The whole buffer's quiescent current at typical rose
to 317.7 uA (limit 550 uA).
