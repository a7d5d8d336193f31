# rrbuf production trim

rrbuf trims its own offset in test mode. With TEST high the buffer becomes a comparator between OUT and INP, and
the trim engine (rtl/rrbuf_trim.sv) searches the code that brings OUT to INP. The buffer has two trim DACs, one per
input pair: DAC_P corrects the P pair, which carries the input stage's current alone near the bottom rail, and
DAC_N corrects the N pair, which carries it alone near the top rail. Each DAC's current follows its own pair's
share of the tail current, so a code found where one pair works alone corrects that pair over the whole input
range. You choose one of two procedures:

| procedure | tsel | INP during the search | use it for |
|---|---|---|---|
| pair trim | 01, then 10 | 0.2 V, then VDD - 0.2 V | a buffer whose input sweeps the range (a DAC output) |
| single-point trim | 00 | the common mode the buffer serves | a reference buffer that sits at one voltage |

Both procedures blow one 12-bit fuse word. The engine presents it on fuse[11:0], and in normal mode the fuse block
feeds it back through trim_in[11:0]. Bits 11 to 6 are DAC_N's, bits 5 to 0 DAC_P's, and an unblown half (all zero)
reads as mid-scale code 32.

## Pins the tester uses

| pin | direction | use in the trim |
|---|---|---|
| VDD, VSS | supply | 1.8 V at 27 C, the condition the trim step is specified at |
| INP | input | the search level (table above) from a source of 1 kOhm or less |
| OUT, FB | output, input | FB tied to OUT at the load, as in normal use, with the normal load on OUT |
| TEST | input | high for the search; a floating TEST pin is held low by the buffer's pull-down |
| clk | input | tester clock, 100 kHz to 1 MHz |
| rst_n | input | engine reset, active low, asynchronous assert |
| tsel[1:0] | input | the search's mode, taken when the search starts: 00 both DACs with one code, 01 DAC_P, 10 DAC_N; 11 is refused |
| done | output | high when the search has ended; fuse[11:0] and range_err are valid while it is high |
| fuse[11:0] | output | the word to blow: the searched half (both halves in mode 00) from the search, the other half as trim_in gave it |
| range_err | output | high when the searched code ended at 0 or 63, or tsel was 11 |
| trim_in[11:0] | input | the fuse block's read-out, or the tester's word through the fuse block's override before blowing |

## Pair trim

1. **Supply.** Ramp VDD to 1.8 V with TEST low. Wait at least 200 us after VDD is within 1% of its level, so that
   each DAC's gate line has settled.
2. **Clock and reset.** Start the tester clock at 1 MHz or slower. Hold rst_n low for at least two clock periods,
   then release it.
3. **Search DAC_P.** Set INP to 0.2 V, tsel to 01 and trim_in to zero. Raise TEST at least two clock periods after
   rst_n rises, wait for done, read fuse[5:0] and range_err, and lower TEST.
4. **Search DAC_N.** Set INP to VDD - 0.2 V, tsel to 10, and trim_in[5:0] to the fuse[5:0] just read. Raise TEST,
   wait for done, read fuse[11:0] and range_err, and lower TEST. fuse[5:0] repeats DAC_P's half.
5. **Verify before blowing.** With TEST low, drive trim_in[11:0] with the word from step 4 through the fuse block's
   override, wait 10 us, and measure OUT - INP at INP = 0.2 V and at INP = VDD - 0.2 V. Both must be within the
   limit less your tester's guard band (below).
6. **Blow** each fuse whose bit of the word is 1, then repeat the measurement of step 5 with the fuses read.

## Single-point trim

Set INP to the common mode at which the buffer will work, tsel to 00 and trim_in to zero, and run steps 1 to 3
with that INP. Both halves of fuse[11:0] carry the same code. Verify at that INP (step 5) and blow (step 6). The
offset is then held at that common mode only. Away from it the pair that the search did not see shows its own
offset.

## Timing at 1 MHz

| interval | value |
|---|---|
| VDD settled to TEST high | 200 us or more: the trim step is within 0.1% of its final value 142 us (typical) and 161 us (slow_cold) after VDD reaches 90% (run PU) |
| rst_n low | 2 clock periods or more |
| rst_n high to TEST high | 2 clock periods or more |
| search, TEST rising to done rising | 3 + 6 (PRE_CLK + WAIT + 2) clock periods: 93 clock periods at the built PRE_CLK = 5 and WAIT = 8 (92.5 us from TEST to done at their mid-swing in the trim bench, run S below) |
| one decision (preset, wait, sample) | PRE_CLK + WAIT + 2 = 15 clock periods |
| TEST falling to done low and code = trim_in XOR 32 | code at once, done within 3 clock periods |
| TEST low to the verify measurement | 10 us |

Each decision gives the comparator WAIT = 8 clock periods (8 us at 1 MHz) after the preset. The comparator is
auto-zeroed at OUT's preset level, so a decision takes the time OUT needs to move past its resolution at the open
loop's rate, which grows with the overdrive. Over the three searches of 30 mismatch samples at typical the slowest
decision at an overdrive of 0.05 LSB or more took 2.50 us, and the slowest of all 540 decisions 4.82 us, none past
WAIT (run S). A decision at an overdrive below 0.05 LSB may read either way, and either answer lands within half a
step plus that overdrive. A slower clock gives every decision more time at the cost of a longer search (0.93 ms at
100 kHz).

## Tester accuracy

The search leaves a residual of at most (1/2 + DNL + 0.05) LSB, with an LSB of 0.75 mV to 0.82 mV at the ends of
the input range and at mid-supply (27 C, 1.8 V). Over 30 mismatch samples at typical the largest residual was
0.353 mV after a single-point search at mid-supply, and 0.329 mV at 0.2 V and 0.354 mV at VDD - 0.2 V after the
pair searches (run S). Your verify step accepts a part when |OUT - INP| is at most 0.5 mV less your tester's
measurement error, so a tester accurate to 0.1 mV (accepting at most 0.4 mV) passes every one of those samples,
and one accurate to 0.15 mV is at the limit. Because the verify comes before the fuses are blown, a part that
fails it can be searched again at no cost.

The trim bench (benches/trim.tcl) runs these steps against the transistors with the co-simulated engine: the
verify through the engine in normal mode, with the found word on trim_in and TEST low, agreed with the offset
measured on static code pins within 1.1 uV on every sample (run S).

| run | what |
|---|---|
| S | `make signoff` at commit 2bf75a0: 30 fixed-seed mismatch samples at typical, 27 C and 1.8 V; input, summing and output stages extracted, bias, DACs and test switches schematic |
| PU | the start-up deck (benches/startup.sp) at commit f20100e with both codes at 63 and its transient run to 400 us, `signoff sim` at typical and slow_cold, nominal die; input, summing and output stages extracted, bias, DACs and test switches schematic; the time from VDD at 90% until OUT - INP stays within 0.1% of its value at 400 us (meas::settle) |

## What a range error means

A search ends at code 0 or 63 when the offset it corrects lies at or beyond its DAC's span (about ±22 mV at 27 C),
or when CMP never changes (OUT stuck at a rail, an open loop or a dead comparator path). In both cases the part
would keep an offset above the limit, so reject it and blow nothing. A range error with tsel = 11 means the tester
set a mode the engine does not have.

## Retest

Because nothing is blown before the verify step, a part that fails it can be searched again from step 2. If it
fails a second time, reject it. After the fuses are blown, a part that fails the measurement of step 6 is rejected,
because a blown fuse can't be cleared.
