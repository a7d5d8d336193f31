# rrbuf under mismatch

The locked mismatch rows run in CI on 30 fixed-seed samples at their corners (README's results table). This guide
records the longer runs that CI does not make: 200 trim searches and 200 DAC sweeps at typical, 30 samples of the
supply current, the follower error after trim and the comparator's decisions at each corner, and the trim step
at each corner's own temperature against 27 C. You make them with

    make mismatch

which builds the layouts, extracts them, runs benches/mismatch.toml (the sign-off configuration with per-sample
stretch rows added) and writes build/mismatch/GROUP.txt for each group and the statistics to
build/mismatch/record.txt (scripts/mismatch_record.tcl). The input, summing and output stages are simulated from
their extracted layouts; the bias, the trim DAC and the test switches from their schematics. signoff's own lines
say "on the schematic" for every row here, because a bench still holds blocks that are not drawn.

The figures of the sections up to "Trim step" come from `make mismatch` at commit ab9e60d (28 min 55 s on 8
cores, 222 CPU-minutes with the layouts and extraction), the design with one trim DAC. The statistics were printed
again from the same values.csv files with the per-corner lines of the next commit's scripts/mismatch_record.tcl.
The section on the follower error after trim comes from `make mismatch-pair` on the design with two DACs (below).
Seeds are fixed, so samples 1 to 30 here are the samples of CI's mismatch rows.

## Trim search, 200 samples at typical

The trim bench runs the Verilated trim engine against the transistors at 27 C and 1.8 V, mid-supply common mode,
then measures the offset with the code it found.

| figure | over 200 samples |
|---|---|
| offset before trim (code 32) | 0.011 to 6.17 mV, mean of magnitudes 1.66 mV |
| code found | 23 to 41, no range error |
| offset after trim, magnitude | at most 0.381 mV (sample 11); limit 0.5 mV, met on every sample |
| offset after trim, signed | -381 to +333 uV, mean -20 uV, sigma 205 uV |
| slowest decision of a search | 0.15 to 30.7 us, mean 3.9 us; WAIT is 30 us |

Signed residual after trim (uV, 50 uV bins):

| bin | samples |
|---|---|
| -400 .. -350 | 15 |
| -350 .. -300 | 7 |
| -300 .. -250 | 9 |
| -250 .. -200 | 15 |
| -200 .. -150 | 17 |
| -150 .. -100 | 12 |
| -100 .. -50 | 18 |
| -50 .. 0 | 11 |
| 0 .. 50 | 18 |
| 50 .. 100 | 12 |
| 100 .. 150 | 9 |
| 150 .. 200 | 19 |
| 200 .. 250 | 16 |
| 250 .. 300 | 17 |
| 300 .. 350 | 5 |

No sample lies outside -400 .. +350 uV. The spread is that of rounding: a residual spread evenly over half a step
each way (0.362 mV) has a sigma of 209 uV. Eleven samples lie beyond -362 uV, all on the negative side, the
furthest at -381 uV. Half of a sample's own step reaches 0.378 mV (the largest step of the 200 DAC sweeps below);
this record does not separate a sample's step from its decision band.

Offset before trim, magnitude (mV): 0 to 1: 76, 1 to 2: 55, 2 to 3: 42, 3 to 4: 17, 4 to 5: 5, 5 to 6: 3,
6 to 7: 2.

### Decisions slower than WAIT

One search of the 200 (sample 181) had its comparator's last crossing at 30.7 us after PRE fell, after the engine's
sampling edge at WAIT = 30 clocks (30 us at 1 MHz). Two more were over 20 us (samples 106 and 167, 27.3 and
22.6 us). All three ended with a residual near half a step (-371, +325 and +320 uV), and all met the 0.5 mV row.

A decision is slow only when the comparator's overdrive is tiny. Every trial level of the search, with the half-step
unit on, lies on a boundary between two codes' rounding intervals, so a decision read wrong at an overdrive x
may land on the neighbouring code, but the residual grows by at most |x| beyond half a step. WAIT = 30 covers the
30 samples at each corner (24.2 us at most, at slow_cold); 200 samples at typical show that the tail of the
decision time reaches it. Nothing was changed for this; each clock added to WAIT (`make WAIT=n`) adds 6 clocks
to a search.

## DAC sweeps, 200 samples at typical

The trimspan bench sweeps the DAC at codes 0 to 63 at 27 C and 1.8 V and prints the DNL at the three major carries
in LSB of that sample's own step.

| figure | over 200 samples |
|---|---|
| DNL at 15/16 | -0.062 to +0.044, sigma 0.017 |
| DNL at 31/32 | -0.088 to +0.061, sigma 0.025 |
| DNL at 47/48 | -0.060 to +0.057, sigma 0.017 |
| step (LSB) | 0.695 to 0.756 mV, sigma 0.010 mV |
| span, code 0 against 32 | -24.22 to -22.28 mV |
| span, code 63 against 32 | +21.48 to +23.41 mV |

The sigma at the 31/32 carry, 0.025 LSB, is half of the budget of 0.05 LSB. DNL at 31/32 (LSB, 0.025 bins):
-0.100 .. -0.075: 1, -0.075 .. -0.050: 10, -0.050 .. -0.025: 45, -0.025 .. 0: 67, 0 .. 0.025: 62,
0.025 .. 0.050: 13, 0.050 .. 0.075: 2.

## Thirty samples at each corner

The op bench (unloaded supply current) and the trim bench ran on the same 30 samples at typical, slow_cold and
fast_hot, each at its corner's own temperature and supply. The follower error is the largest |VOUT - VIN| for DC
inputs from 0.1 V to VDD - 0.1 V with the code that the search found.

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| supply current, nominal die | 317.7 uA | 201.2 uA | 479.0 uA |
| supply current, 30 samples | 291.2 to 337.5 uA | 180.6 to 218.3 uA | 446.8 to 502.6 uA |
| its sigma against its mean | 4.6% | 5.7% | 3.6% |
| offset after trim, magnitude | at most 0.381 mV | at most 0.340 mV | at most 0.433 mV |
| follower error after trim | 0.17 to 4.63 mV, mean 1.45 | 0.14 to 4.62 mV, mean 1.36 | 0.39 to 4.66 mV, mean 1.46 |
| slowest decision | 18.4 us | 24.2 us | 13.7 us |

The quiescent current row (at most 550 uA) is held at typical only; every sample meets it there. At fast_hot the
offset after trim reaches 0.433 mV because the step there is 0.855 mV (below); the locked row is held at 27 C.

### The follower error after trim

With two DACs the pair trim searches DAC_P at INP = 0.2 V and DAC_N at VDD - 0.2 V, so each pair's offset is
corrected where that pair carries the tail current alone, and each DAC's current follows its pair's share across
the hand-over. The figures below come from

    make mismatch-pair

started at commit a460dc2 (the cells and benches of run T in doc/design_review.rst), 30 samples at each corner, at
the corner's own temperature and supply (27 C and 1.8 V at typical, -40 C and 1.7 V at slow_cold, 105 C and 1.9 V
at fast_hot). Input, summing and output stages extracted; bias, DACs and test switches schematic.

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| follower error after the pair trim, 0.1 V to VDD - 0.1 V | 0.13 to 0.70 mV, mean 0.36 | 0.10 to 0.65 mV, mean 0.36 | 0.13 to 0.67 mV, mean 0.35 |
| offset after the pair trim at 0.2 V | at most 0.329 mV | at most 0.369 mV | at most 0.397 mV |
| offset after the pair trim at VDD - 0.2 V | at most 0.354 mV | at most 0.351 mV | at most 0.336 mV |
| follower error after the single-point trim at mid-supply | 0.29 to 5.98 mV, mean 1.92 | 0.29 to 5.74 mV, mean 1.79 | 0.29 to 6.27 mV, mean 1.93 |
| signed offset after the single-point trim | -353 to +305 uV | -332 to +336 uV | -371 to +401 uV |
| slowest decision at 0.05 LSB of overdrive or more | 2.50 us | 1.99 us | 2.01 us |
| slowest decision of all | 4.82 us | 3.98 us | 2.01 us |

No decision of the 270 searches was slower than WAIT = 8 us, and no search lost a trial bit
(cosim_reruns = 0 on every run). The largest follower error after the pair trim lies in the pairs' hand-over, near
1.2 V at typical, where each DAC's two output lines split their mid-scale current by their own steering replicas
(doc/design.md). The single-point trim leaves the pair it did not see with its own offset, as before: use it only
at the common mode it is made at.

## Trim step at 27 C and at each corner's own temperature

The trimspan bench on the nominal die, at each corner's process:

| corner | step at 27 C, 1.8 V | step at the corner's own temperature and supply |
|---|---|---|
| typical | 0.724 mV | 0.724 mV (27 C, 1.8 V) |
| slow_cold | 0.708 mV | 0.615 mV (-40 C, 1.7 V) |
| fast_hot | 0.744 mV | 0.855 mV (105 C, 1.9 V) |

The step falls 13.1% from 27 C to -40 C on the slow process and rises 14.9% from 27 C to 105 C on the fast
process, about 1900 to 2000 ppm/C, against 3300 ppm/C for a step proportional to absolute temperature. That is
why the drift after trim is missed: doc/notes/drift-budget.md. Over the 200 trim samples the drift after trim was
0.20 to 17.9 uV/C, 64 samples over the 5 uV/C stretch row.

## What this record does not cover

The trim search ran at mid-supply common mode only, as production trims. The DAC sweeps ran at typical only. No
sample here draws the layout's own mismatch (gradients, wiring); the samples are the kit's device mismatch on the
extracted netlists.
