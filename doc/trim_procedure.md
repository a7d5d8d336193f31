# rrbuf production trim

rrbuf trims its own offset in test mode. With TEST high the buffer becomes a comparator between OUT and INP, the
trim engine (rtl/rrbuf_trim.sv) searches the 6-bit code that brings OUT to INP, and presents the fuse word on its
pins. You blow that word into the chip's fuses, and in normal mode the fuses feed the code back through trim_in.
This guide gives the tester's sequence, its timing and what to do when a part fails.

## Pins the tester uses

| pin | direction | use in the trim |
|---|---|---|
| VDD, VSS | supply | 1.8 V at 27 C, the condition the trim step is specified at |
| INP | input | held at VDD/2 (0.9 V) from a source of 1 kOhm or less |
| OUT, FB | output, input | FB tied to OUT at the load, as in normal use, with the normal load on OUT |
| TEST | input | high for the search; a floating TEST pin is held low by the buffer's pull-down |
| clk | input | tester clock, 100 kHz to 1 MHz |
| rst_n | input | engine reset, active low, asynchronous assert |
| done | output | high when the search has ended; fuse[5:0] and range_err are valid while it is high |
| fuse[5:0] | output | the word to blow (search code XOR 32) |
| range_err | output | high when the search ended at code 0 or 63 |
| trim_in[5:0] | input | the fuse block's read-out in normal mode; an unblown word (all zero) is mid-scale code 32 |

## Sequence

1. **Supply.** Ramp VDD to 1.8 V with TEST low and INP at VDD/2. Wait at least 25 us after VDD is within 1% of
   its level. The buffer starts within 10 us, and the trim units' gate VBT settles to 0.1% within 14 us at the
   slowest corner. A search started earlier sees a trim step that is still moving.
2. **Clock.** Start the tester clock at 1 MHz or slower.
3. **Reset.** Hold rst_n low for at least two clock periods, then release it. Every engine output is known
   while rst_n is low and after it rises (the Icarus reset test).
4. **TEST.** Raise TEST at least two clock periods after rst_n rises. The engine sees TEST through a two-flop
   synchroniser and starts on its rising edge.
5. **Wait for DONE.** The search takes 3 + 6 (PRE_CLK + WAIT + 2) = 225 clock periods with the built engine
   (PRE_CLK = 5, WAIT = 30), 225 us at 1 MHz. Allow 250 periods, and treat a part whose done is still low then
   as a failure.
6. **Read.** With TEST still high, read fuse[5:0] and range_err. They hold until TEST falls.
7. **Judge the range.** If range_err is high, reject the part (see below) and blow nothing.
8. **Blow.** Lower TEST, then blow each fuse whose bit of fuse[5:0] is 1.
9. **Verify in normal mode.** With TEST low, rst_n in any state and the fuses read into trim_in, wait 10 us and
   measure OUT - INP at INP = VDD/2. The trimmed offset must be within ±0.5 mV less your tester's guard band.
   In normal mode the code is trim_in XOR 32, combinational from the TEST pin, so no clock is needed.

## Timing at 1 MHz

| interval | value |
|---|---|
| VDD settled to TEST high | 25 us or more |
| rst_n low | 2 clock periods or more |
| rst_n high to TEST high | 2 clock periods or more |
| search, TEST rising to done rising | 225 clock periods (224.5 us from TEST to DONE at their mid-swing in the trim bench, `make signoff` at commit 5b855b3) |
| one decision (preset, wait, sample) | PRE_CLK + WAIT + 2 = 37 clock periods |
| TEST falling to done low and code = trim_in XOR 32 | code at once, done within 3 clock periods |
| TEST low to the verify measurement | 10 us |

Each decision gives the comparator WAIT = 30 clock periods (30 us at 1 MHz) after the preset. Over 200 mismatch
samples at typical the slowest decision took 30.7 us, one sample past the sampling edge, and its trimmed offset was
still -371 uV (`make mismatch` at commit ab9e60d, core blocks extracted, doc/notes/decision-past-wait.md). A slower
clock gives every decision more time at the cost of a longer search (2.25 ms at 100 kHz). The engine's timing
closure is at a 100 ns clock with a 5% derate (doc/flow.md), far above the tester's clock.

## What a range error means

The search ends at code 0 or 63 when the offset before trim lies at or beyond the trim span (about ±22 mV at
27 C, -22.7 / +21.9 mV on the slow process in `make signoff` at commit b1105cd), or when CMP never changes (OUT
stuck at a rail, an open loop or a dead comparator path). In both cases the fused part would keep an offset above
the limit, so it is rejected. Over 200 mismatch samples at typical the offset before trim had a mean magnitude of
1.66 mV and reached 6.17 mV at most (doc/mismatch.md), so a range error points to a defect rather than to the
process spread.

## Retest

A part that fails the verify step can be measured once more, because a single reading near the limit can be
tester noise. If it fails again, the part is rejected, because a blown fuse can't be cleared. To learn why it
failed, raise TEST and run the search a second time (steps 3 to 6) and compare the new fuse word with the blown
one.

| second search | what it tells you |
|---|---|
| same word | the search and the fuses agree; the offset moved after the trim, or the tester's INP source or load differs between search and verify |
| one code apart | the offset lies near a rounding boundary of the search; a good part meets the limit with either code, so suspect the step size |
| more than one code apart | the fuse read-out or the comparator path is faulty |
| range_err high | the part changed state or CMP is stuck |
