# rrbuf at the crossings

The locked rows run at three corners (typical, slow_cold, fast_hot). You can also run the buffer where process,
supply, temperature and the passives cross differently from those three, with `make crossings`. It is not part
of CI. It uses benches/crossings.toml, which adds the corners below to the sign-off configuration and simulates
the input, summing and output stages from their extracted layouts (the bias, the trim DAC and the test switches
are schematics). Nothing is sampled: every figure here is for the nominal die.

Every figure in this guide comes from `make crossings` at commit b1105cd, results in build/crossings/ (the blocks,
the hand-over and the trim groups), unless a section names another run.

## Corners

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_1v7_hot | ss | 1.7 V | 105 C | high |
| ff_1v7_hot | ff | 1.7 V | 105 C | low |
| ff_1v9_cold | ff | 1.9 V | -40 C | low |
| sf_1v7, sf_1v9 | sf | 1.7 V, 1.9 V | 27 C | typical |
| fs_1v7, fs_1v9 | fs | 1.7 V, 1.9 V | 27 C | typical |
| tt_rc_high, tt_rc_low | tt | 1.8 V | 27 C | high, low |
| ss_rc_low | ss | 1.7 V | -40 C | low |
| ff_rc_high | ff | 1.9 V | 105 C | high |
| ss_trim, ff_trim | ss, ff | 1.8 V | 27 C | high, low |

The sf and fs corners test the N/P balance of the constant-gm hand-over. The rc corners set the passives
against the transistors (the beta multiplier's resistor and the Miller capacitors move against the devices).
The trimspan bench always runs at 27 C and 1.8 V on the corner's process, because production trims there.

## Every block at every crossing

Each block's shortest bench ran at the eleven crossing corners. Every locked row that these benches print was
met at every crossing. Worst figures and where they occur:

| figure | limit | worst | at |
|---|---|---|---|
| DC loop gain | at least 74 dB | 80.9 dB | ff_1v7_hot |
| unity-gain bandwidth, mid-supply | at least 6 MHz | 8.65 MHz | tt_rc_high |
| lowest phase margin over the input range | at least 55 deg | 72.5 deg | ss_rc_low |
| UGB deviation over the input range | at most 25% | 17.6% | ss_1v7_hot |
| settling of the 0.2 to 1.6 V step to 0.1% | at most 1 us | 0.354 us | ff_rc_high |
| follower error, mid-scale trim | at most 5 mV | 0.537 mV | ss_1v7_hot |
| start-up time | at most 10 us | 0 us (already within 1%) | every corner |
| trim span, low end | at most -20 mV | -22.65 mV | ss process |
| trim span, high end | at least 20 mV | +21.92 mV | ss process |

Quiescent current is limited at typical only (550 uA). At the crossings it ran from 261.6 uA (ss_rc_low) to
452.5 uA (ff_1v7_hot). The class-AB current rises with temperature on the fast process.

The two cases seen on the first cut are repaired. ss_1v7_hot had ugb_cm 24.6% and now has 17.6%, with its
deviation at the top of the range (1.6 V). ff_1v7_hot had a DC gain of 74.03 dB and now has 80.9 dB.

The slowest rising slew was 4.59 V/us (tt_rc_high), and the slowest falling slew 5.42 V/us (also tt_rc_high).

The trim DAC's step ran from 0.708 mV (ss) to 0.744 mV (ff) at 27 C, with DNL at the three carries within
0.016 LSB at every process.

The test switches kept TG_fb's on-resistance at most 1219 Ohm (ss_rc_low, the same devices and temperature as
slow_cold) and its pole with the input capacitance at 261 MHz or more. In compare mode at ff and 105 C the open
TG_fb leaks 1.25 uA (ff_1v7_hot) and 1.39 uA (ff_rc_high). The trim runs at 27 C, where the leak is at most
0.15 uA (fs_1v9). A floating TEST pin stayed at VSS at every crossing.

## The pairs' hand-over

The loop was swept in 10 mV steps from 0.50 V to 1.50 V input at slow_cold and at the four sf and fs corners
(benches/loop1.sp, one mid-supply loop analysis per input level, 101 levels per corner).

| corner | UGB at mid-supply | lowest UGB (input) | highest UGB (input) | largest change between two 10 mV steps | lowest phase margin |
|---|---|---|---|---|---|
| slow_cold | 8.21 MHz | 7.97 MHz (0.70 V) | 8.76 MHz (0.96 V) | 0.8% | 82.8 deg |
| sf_1v7 | 11.22 MHz | 10.72 MHz (1.03 V) | 11.68 MHz (0.95 V) | 3.0% | 80.7 deg |
| sf_1v9 | 11.30 MHz | 10.65 MHz (1.19 V) | 12.15 MHz (1.13 V) | 7.6% | 81.7 deg |
| fs_1v7 | 10.72 MHz | 10.71 MHz (0.94 V) | 12.15 MHz (1.26 V) | 0.9% | 80.2 deg |
| fs_1v9 | 11.06 MHz | 11.03 MHz (1.14 V) | 12.62 MHz (1.44 V) | 0.9% | 82.4 deg |

At slow_cold the UGB changed smoothly through the hand-over. On the sf process (slow NMOS, fast PMOS) the
hand-over shows a narrow notch where the switch takes the last of the P pair's tail before the N pair has its
full current. At 1.9 V it is 60 mV wide. A 1 mV sweep from 1.170 to 1.210 V at sf_1v9
(`signoff sim benches/crossings.toml loop1 --corner sf_1v9 --at vin=1.170,...,1.210`, same commit) found its
bottom at 10.44 MHz at 1.194 V, 7.7% under the mid-supply UGB and 14% under the peak at 1.13 V. The phase margin
rises in the notch, to 85.1 deg. No row is near its limit there, so nothing was changed.

## Trim on a slow and a fast die

The trim search ran once, without mismatch, at 27 C and 1.8 V on the ss and ff processes (ss_trim, ff_trim).

| corner | offset before | code found | offset after | slowest decision after PRE falls | WAIT |
|---|---|---|---|---|---|
| ss_trim | 0.395 mV | 31 | 0.304 mV | 1.6 us | 30 us |
| ff_trim | 0.336 mV | 32 | 0.336 mV | 20.2 us | 30 us |

Both searches ended without a range error within the half-LSB band. The ff die's offset sits close to half an
LSB (0.372 mV at ff), so one bit was decided with a small overdrive and took 20.2 us, inside the 30 us that WAIT
gives at a 1 MHz clock.
