# Supply sensitivity, attempt 3: a first-stage tail that does not follow vdd

Row: supply_sensitivity (pending), df/dvdd at fixed vdd - vctrl under a tenth of abs(Kvco), as the loop budget assumes.

Before: today's converter reads 0.386, 0.212 and 0.262 at tt, ss_hot and ff_cold by the hand method of attempt 2 (extracted ring, schematic converters), and every figure here was measured the same way.

## Why the tail

Attempt 2 showed that the converter's input capacitance carries about half of Kvco, so it has to stay, and only its dependence on vdd should go. The input devices hang from rppd loads to vdd and their gates follow the ring's levels, which follow vdd. The one part of the first stage set against vss is its tail, a triode NMOS with its gate on vdd. At tt (band 4, vdd - vctrl = 0.64 V, 30 ns runs) its mean current rose from 410 to 456 µA as vdd went from 1.17 to 1.23 V. In a scratch run with an ideal 378 µA source in its place, df/dvdd over abs(Kvco) read 0.079 at tt and Kvco stayed at -520 MHz/V.

## The change

The tail becomes a saturated NMOS that mirrors a current the ring's bias already makes. The converter gets a sixth port, nbias, and one shared branch copies the ring's bias diode (the ring's ibias node, which sinks the bias block's 10 µA) for all twelve converters. The second stage, the inverters and the loads are unchanged.

| Device | Size | Notes |
|---|---|---|
| Shared PMOS from vdd, gate on the ring's ibias | 8 µm / 1 µm | Four times the ring's own 2 µm / 1 µm diode |
| Shared NMOS diode on nbias | 8 µm / 2 µm | |
| xtail, in each converter | 80 µm / 2 µm, 40 fingers | Ten times the diode, about 355 µA at tt |
| xlp, xln, in each converter | cap_cmim 2.6 µm x 2.6 µm to vss | Holds band 4 at tt at 484 MHz, against 486 MHz today |

We reached this form in steps at tt:

| Tail | df/dvdd over abs(Kvco) at tt | Mean tail current, vdd 1.17 to 1.23 V (µA) |
|---|---|---|
| Today's triode tail, 8 µm / 2 µm with its gate on vdd | 0.386 | 410 to 456 |
| Ideal 378 µA source (scratch) | 0.079 | 378 |
| Mirror in each converter, tail 40 µm / 0.5 µm | 0.197 | 367 to 391 |
| The same, 40 µm / 1 µm | 0.095 | 357 to 379 |
| The same, 80 µm / 2 µm | 0.013 | not probed |
| Shared diode, 80 µm / 2 µm, with ballast (the change) | 0.010 | 344 to 365 |

Every mirrored tail still lets its mean current rise by about 6% over the 60 mV, because the ring's bias current rises with vdd too (nbias rose 6 mV in the 1 µm version), yet the longer tails cut the ratio by a factor of 20. We read this as the tail's output resistance mattering more than its mean current, since the tail node follows the ring's common mode through the cycle (0.38 to 0.49 V at tt), but we did not take it further.

A mirror inside each converter, with its own PMOS and diode, spread the spacing badly (doc/failures/phbuf-tail-mirror-mismatch.md), so the diode is shared.

## What it gave

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band nearest 500 MHz at vmid | 4 | 0 | 7 |
| Frequency there (MHz) | 484 | 471 | 533 |
| df/dvdd (MHz/V) | -4.7 | +1.9 | -15.4 |
| Kvco at vmid (MHz/V) | -472 | -431 | -557 |
| df/dvdd over abs(Kvco) | 0.010 | 0.004 | 0.028 |
| The same, today's converter | 0.386 | 0.212 | 0.262 |
| Converter with its lane load (mA) | 1.00 | 0.76 | 1.43 |
| The same, today's converter (mA) | 0.98 | 0.74 | 1.31 |
| Fastest band at the top of the window (MHz) | 728 | 553 | 889 |
| The same, today's converter (MHz) | 758 | 633 | 832 |
| Range covered by the bands (MHz) | not run | 289 to 552 | 434 to 888 |

| Sample | Today's converter (ps) | Attempt 3 (ps) |
|---|---|---|
| 1 | 4.31 | 9.55 |
| 7 | 7.18 | 4.95 |
| 10 | 10.12 | 7.12 |
| 13 | 10.64 | 5.63 |
| 16 | 6.46 | 7.31 |
| 19 | 9.50 | 8.74 |

The row is met at all three corners with a wide margin, and Kvco stays within 10% of today's at every corner. Over the six samples the worst spacing falls from 10.64 to 9.55 ps, and two samples are over 8 ps against three. Sample 1 more than doubles, though, and samples 7 and 16 were preset to band 3 where today's converter gave band 4, so six samples can't tell whether the 30-sample row improves. The 30-sample run was not made.

The range is what it costs. At ss_hot the fastest band tops out at 552 MHz, 2 MHz above the specification's 550 MHz, and band 0 reaches 500 MHz only at vdd - vctrl of about 0.70 V. The triode tail's current follows vdd and the process across the corners as well as within one. In the same 30 ns runs it drew 252 µA at ss_hot and 650 µA at ff_cold, so its capacitance slowed the ring at ff_cold and sped it up at ss_hot, which narrowed the ring's spread over the corners. The mirrored tail draws 372 µA at both, and the spread widens again. A smaller ballast can only share out the loss. With a 2 µm x 2 µm ballast the bands covered 294 to 568 MHz at ss_hot and 442 to 912 MHz at ff_cold, which leaves 18 and 8 MHz at the two ends where the CI run leaves 82 and 48 MHz (632 and 402 MHz). Without ballast, in the version with a mirror in each converter, the bands bottomed at 456 MHz at ff_cold and missed 450 MHz.

The converter current rises 2% at tt, 3% at ss_hot and 9% at ff_cold, and the shared branch adds about 36 µA, a tenth of one tail. At ff_cold the converter draws more although its tail draws less, and band 7 runs there at 533 MHz at vmid where today's band 6 runs at 496 MHz. We did not trace where the extra current goes.

## Next

Keeping this change needs the nbias port and its shared branch in circuits/kowlane.spice, benches/tuning.sp, kowlane/oscillator.py, kowlane/loop.py and the phbuf stand-in, and a look at start-up, because nbias carries the gates of twelve 160 µm² tails. The range points at a tail whose current tracks process and temperature as the triode tail did, while holding still against vdd, for example the same long tail with its gate on a fixed reference rather than on a mirrored current. The spacing needs its 30-sample run with whichever tail is kept.
