# Supply sensitivity, attempt 4: a rebuilt converter with a mirrored, held tail and a new band plan

Row: supply_sensitivity (pending), df/dvdd at fixed vdd - vctrl under a tenth of abs(Kvco), as the loop budget assumes.

Before: the CI run at 1673cc9 read 0.38, 0.21 and 0.26 at tt, ss_hot and ff_cold (blocks bench, extracted ring). Attempt 3 met the tenth with a tail mirrored from the ring's bias, but the fastest band at ss_hot reached only 552 MHz. By the hand method of attempt 2, on the merged extraction of the ring at 6de02e6, today's converter read 0.197 at tt in band 4 and 0.203 in band 3, which is lower than the CI figure, and attempt 3's converter read 0.013 at tt and 0.004 at ss_hot, as its record gives.

## Hand runs

Every hand run here used a scratch script that calls the segment runs of kowlane/oscillator.py on the ring's merged extraction: 32 ns at vmid, then vdd stepped 30 mV either side with vdd - vctrl held at 0.64 V, Kvco from 0.54 and 0.74 V, and band 0 at 0.84 V and band 7 at 0.44 V for the two ends of the range. The current is phase 0's converter with its lane load, as in the blocks bench.

| Converter | tt, df/dvdd over abs(Kvco) | Current at tt (mA) | Fastest band at ss_hot (MHz) | Slowest band at ff_cold (MHz) |
|---|---|---|---|---|
| Today's, triode tail on en | 0.197 | 0.99 | not run | not run |
| Attempt 3, 355 µA mirrored tail, 6 µm triode second-stage tail | 0.013 | 1.01 | 552 | not run |
| The same with a 2 µm / 0.5 µm second-stage tail | 0.024 | 0.74 | not run | not run |
| 250 µA mirrored tail, 2.9 kohm loads, 2 µm second-stage tail, attempt 3's ballast | 0.001 | 0.63 | 574 | 451 |
| The same without ballast, with a larger fixed capacitor and band units in the ring | not run | not run | 582 | 433 |
| The same with a capacitor on the tail node (the change) | 0.000 to 0.003 | 0.62 to 0.63 | 562, then 573 with the smaller fixed capacitor | 419, then 424 |

The second-stage tail drew about 0.5 mA of today's 1 mA. Most of the current saving comes from it, and the rest from the 250 µA first stage. The smaller first-stage current also lightens the input devices' load on the ring, which moved the fastest band at ss_hot from 552 to 574 MHz, but the slowest band at ff_cold then stayed above 450 MHz. The ring's band plan takes that up.

## The change

| Cell | Part | Before | After |
|---|---|---|---|
| phbuf | first-stage tail | 8 µm / 2 µm, gate on en, triode | 50 µm / 2 µm, gate on nbias, 250 µA |
| phbuf | tail-node capacitor | none | cap_cmim 10 µm x 10 µm |
| phbuf | first-stage loads | rppd 2 µm x 13.6 µm | rppd 2 µm x 21.8 µm |
| phbuf | second-stage tail | 6 µm / 0.5 µm, gate on en | 2 µm / 0.5 µm, gate on en |
| phbuf | bias share | none | 1 µm / 1 µm PMOS on the ring's ibias, 1 µm / 2 µm diode on nbias, nbias pulled to vss while en is low |
| ring | fixed capacitors xcf | cap_cmim 3 µm x 3 µm | 4.4 µm x 4.4 µm |
| ring | band units | 4.47, 6.32 and 8.94 µm square | 4.94, 6.98 and 9.87 µm square |

The converter takes two new ports, ibias (the ring's bias diode) and nbias (common to all twelve). The tail-node capacitor came from the phase spacing (doc/failures/phbuf-mirrored-tail-spacing.md). The ring's capacitors changed the same way in circuits/ring.spice and layout/ring.tcl.

## What it gave

`PATH=build/venv/bin:$PATH signoff sim signoff/kowlane.toml blocks --corner CORNER` at commit 1fc8d1d, on the merged extraction of the drawn ring with the new capacitors, read:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Lock band | 3 | 0 | 7 |
| df/dvdd (MHz/V) | -1.3 | +9.9 | -15.7 |
| Kvco in the lock band (MHz/V) | -466.7 | -468.2 | -508.3 |
| df/dvdd over abs(Kvco) | 0.003 | 0.024 | 0.030 |
| The same, CI run at 1673cc9 | 0.38 | 0.21 | 0.26 |
| Range covered by the bands (MHz) | 349.8 to 754.5 | 273.7 to 573.2 | 424.4 to 921.1 |
| Least overlap of adjacent bands (MHz) | 140.5 | 86.1 | 192.2 |
| Converter with its lane load (mA) | 0.638 | 0.522 | 0.831 |
| The same, CI run at 501e343 | 0.99 | 0.74 | 1.31 |
| Deterministic jitter for 20 mV at 1 MHz on vdd, model (ps peak to peak) | 16.3 | 136.3 | 174.5 |
| The same, CI run at 501e343 | 2314 | 1258 | 1459 |
| CPU of the bench (s) | 535 | 536 | 641 |

A hand run at tt in band 3 at vmid, with an ammeter on each branch of phase 0's converter, put its 640 µA as follows: 244 µA in the first stage, 271 µA in the second, 35 µA in the first inverter, 86 µA in the output inverter with the lane load, and 4.7 µA in its share of the tail bias. A hand run at ss_cold (band 4, vmid) read 0.069, against 0.54 in doc/crossings.md before.

The row is met at all three corners, and the range keeps 23.2 MHz above 550 MHz at ss_hot and 25.6 MHz below 450 MHz at ff_cold. Every other row of the blocks bench holds at every corner (spur, range, overlap, phase margin, lock time, jitter, pump matching, loop gain). The tenth is now a row of our own, supply_rejection, in signoff/kowlane.toml.

The loop bench at tt (`signoff sim signoff/kowlane.toml loop --corner tt` at 1fc8d1d, extracted ring) locked in band 3 and read 14.07 mW with the lane loads, against 19.9 mW in the CI run at 501e343, a static phase error of 49.87 ps, against 28.3 ps, and 6.83% between the model and the transistors after the 2 ns step, against 7.14%. Every row of that bench held. The static phase error comes from the settling run with the behavioural oscillator, whose tuning and pump tables the new band plan and lock band moved, and we did not trace its rise further. The loop bench took 2,152 s of CPU.

`signoff run signoff/ring.toml` at 70c6ee5 passed with the new capacitors: DRC, LVS, the planted layout fault, and the fastest band at the top of the window at 575.0 MHz at ss_hot (575.0 to 927.2 MHz over the three corners). The drawn ring grew to 24,577 µm².

The converter adds CPU to every bench that simulates it. The same 92 ns scratch run of the ring with twelve converters took 50 and 58 s with it, against 49 s twice with the old converter. The new converter holds six more devices, and this change does not pay that back elsewhere.

## Next

The crossings of doc/crossings.md were not rerun with this converter through their own target, so ss_cold stands on the one hand run above. The tail now depends on the ring's bias diode, so a start from rest waits for the bias and for nbias, which carries the gates of twelve 100 µm² tails. The startup bench (`signoff sim signoff/kowlane.toml startup --corner CORNER` at 889112f) still read a divide ratio of 16 at tt, ss_hot and ff_cold, with the ring's first oscillation 228.7, 297.1 and 177.5 ns after enable, against 226, 296 and 176 ns in the CI run at 501e343. It was not run at ss_cold, where the ring first ran 446 ns after enable before.
