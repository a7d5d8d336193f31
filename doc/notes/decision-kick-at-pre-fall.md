# Whole-buffer decisions: a kick on OUT when the loop opens

**What failed.** The comparator alone decides in at most 0.45 us at 0.05 LSB (decide bench, ss_trim and
ff_trim), but the whole buffer took up to 8.1 us at the code next to its balance (decide_loop bench, ff_trim at
VDD - 0.2 V, 0.014 LSB of overdrive).

**Cause.** When TG_fb opens and TG_cmp closes, their charge on INN is integrated by the open-loop amplifier, so
OUT steps by about -1.2 mV in the first 0.2 us (scratch run at typical, code 32, mid-supply). A "1" at a small
overdrive must first win that back at 2 pi UGB times the overdrive.

**Fix.** None in the switches yet. WAIT is set from the whole buffer's decisions, scaled to 0.05 LSB, with a
margin of two (doc/design.md, Test switches and comparator). Matching the two gates' charge is the next step.
