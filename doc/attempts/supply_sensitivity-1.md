# Supply sensitivity, attempt 1: where the ring's df/dvdd comes from

Row: supply_sensitivity (pending), df/dvdd at fixed vdd - vctrl under a tenth of abs(Kvco), as the loop budget assumes.

All runs are at tt with the schematic. Each steps vdd by ±30 mV with vdd - vctrl held at 0.64 V, as the blocks bench does, and Kvco is the slope of the tuning points at 0.54 and 0.74 V. They were made from a scratch copy of the ring testbench (kowlane/oscillator.py), not from the blocks bench itself.

## Which devices carry it

With the cells as they stood before adjacent_phase_error-2 (band 4), we moved one group at a time off vdd:

| Scratch change | df/dvdd (MHz/V) | df/dvdd over abs(Kvco) |
|---|---|---|
| none | -220.5 | 0.40 |
| converters and lane loads on a fixed 1.2 V supply | -191.9 | 0.35 |
| replica amplifier and bias block on a fixed supply | -216.3 | 0.39 |
| ring pair junctions removed (as, ad near zero) | -222.5 | 0.40 |
| ring pair bulk tied to its source | -224.7 | 0.40 |
| both rails of every converter and lane load moving with vdd | +45.9 | 0.08 |

The ring's node levels moved less than 4 mV against vdd over the step and its current rose 0.6%, while the frequency fell 2.6%, so the node capacitance grows with vdd. The last row shows that this capacitance is at the converter inputs, whose operating point is set against vss while the ring's levels follow vdd. The first stage of each converter swings 0.68 V, so the input device on the ring's high level sits in deep triode (doc/failures/phbuf-input-triode.md). The ring core itself, with the replica bias, gives +46 MHz/V, inside the tenth.

## The fix tried

A smaller first-stage swing keeps the input devices nearer saturation. We cut the converter's load resistors from rppd 2 µm x 13.6 µm (1.8 kohm) to 2 µm x 8.3 µm (about 1.1 kohm).

| Cells | Band | df/dvdd over abs(Kvco), before | after | f at 0.64 V, before | after |
|---|---|---|---|---|---|
| before adjacent_phase_error-2 | 4 | 0.40 | 0.20 | 504 MHz | 530 MHz |
| after adjacent_phase_error-3, step a | 5 | 0.42 | 0.28 | 486 MHz | 512 MHz |

The same cells run through the blocks bench's own functions (tuning and lock band) gave 0.43 at band 5 after adjacent_phase_error-2, where blocks reported 0.22 to 0.40 over the corners before. ripple_dj_ps was not run. It scales with df/dvdd, so the fix would cut it by about a third at tt.

The fix was not kept. The first stage's gain falls from about 3 to about 1.8, and the converter's second stage and first inverter then reach the output at about twice the sensitivity. Measured with the device sensitivities of adjacent_phase_error-2, on an earlier version of that attempt's converter, each converter edge spreads 2.7 ps rms with the fix against 2.2 ps without, which would undo most of what that attempt gained on the phase spacing. The converter inputs also put about 20 fF less on each ring node, so the ring would run about 5% fast.

## Next

The converter needs an input stage whose operating point follows vdd, or stays in saturation over the ring's whole swing without giving up gain. AC-coupled inputs with a bias of their own would do both, and would also lower the ring's load. A smaller first-stage tail (2 µm / 0.8 µm) instead of the smaller loads gave 0.24 at band 4 with the cells before adjacent_phase_error-2. Its effect on the phase spacing was not measured.

## On the extracted ring

The CI run at commit 1673cc9 (blocks bench, extracted ring, the converter of adjacent_phase_error-3 and the ring's loads widened for the drawn wiring) reads df/dvdd over abs(Kvco) of 0.38, 0.21 and 0.26 at tt, ss_hot and ff_cold, against 0.40, 0.22 and 0.31 on the schematic before this attempt. The model's deterministic jitter for 20 mV at 1 MHz on vdd (ripple_dj_ps) reads 2250, 1225 and 1429 ps peak to peak, against 2382, 1227 and 1665 ps. It scales with df/dvdd, so the kept circuit moved it little, and the fix tried here (0.28 in place of 0.42 at tt) would have cut it by about a third.
