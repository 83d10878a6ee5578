# Adjacent phase error, attempt 4: the rebuilt converter

Row: adjacent_phase_error, at most 8 ps over 30 fixed-seed samples at tt (phases bench, merged extraction of the ring).

Before: 8 of 30 over 8 ps, worst 12.3 ps (sample 16, CI run at 6f82756). The converter was rebuilt for the supply row and for its current (doc/attempts/supply_sensitivity-4.md), so this attempt asks whether the new converter holds the spacing, and whether anything behind its input pair buys more.

## Hand runs

We ran benches/phases.py's measurement from a scratch script with the model header of kowlane/spice.py for seeds 1 to 4, on the merged extraction. These seeds do not draw the same devices as signoff's samples of the same number, because signoff lists the cells in another order, so they compare converters with each other and not with the CI run. Besides each sample's worst spacing, the table gives the rms of all eight spacings over the seeds run, which moves less from seed to seed.

| Converter | Worst spacing, seeds 1, 2, 3 (ps) | Spacings, rms (ps) |
|---|---|---|
| Today's, triode tail on en | 5.86, 6.59, 6.23 (7.90 for seed 4) | 3.79 over seeds 1 to 4 |
| Attempt 3, 355 µA mirrored tail | 10.19 (seed 1 only) | 5.95 |
| The same with a 2 µm / 0.5 µm second-stage tail | 8.39 (seed 1 only) | 5.24 |
| 250 µA mirrored tail, 2.9 kohm loads, 2 µm second-stage tail | 10.67, 7.36, 10.65 | 5.56 |
| The same with a 10 µm x 10 µm capacitor on the tail node | 6.62, 6.26, 7.19 | 4.04 |
| The same with a 20 µm x 20 µm capacitor | 8.26, 6.06, 6.16 | 4.12 |
| The change: 10 µm capacitor, bias share in each converter, ring band plan | 5.92, 4.84, 5.69 | 3.51 |

The mirrored tail spread the spacing until its node was held by a capacitor (doc/failures/phbuf-mirrored-tail-spacing.md). With the capacitor the converter reads about as today's does, within what three seeds can tell. The first four rows ran on the ring's extraction at 6de02e6. The two capacitor rows ran on the new band units with a 5 µm fixed capacitor, as did seed 1 of the last row, and its seeds 2 and 3 ran with the 4.4 µm one that was kept.

Attempt 3's length study put the second-stage pair, its mirror and the output inverter at about 1.5 ps rms of each converter edge together, so we tried them 1.5 times longer at the same W/L (pair 24 µm / 0.75 µm, mirror 18 µm / 0.6 µm, output inverter 18 µm and 9 µm at 0.3 µm). With seed 1 the ring did not start in the preset's open-loop runs, so that form was dropped (doc/failures/phbuf-second-stage-start.md).

## What it gave

`PATH=build/venv/bin:$PATH signoff sim signoff/kowlane.toml phases --corner tt --samples 30 -j 1` at commit 1fc8d1d, on the merged extraction of the ring, read 7 of 30 over 8 ps, worst 10.69 ps (sample 13), then 10.28 ps (sample 5), 10.16 ps (sample 6), 9.32 ps (sample 14), 9.25 ps (sample 16), 9.13 ps (sample 11) and 8.01 ps (sample 19). The 30 values run from 3.08 to 10.69 ps with a mean of 6.32 ps, against 8 of 30 and a worst of 12.3 ps before. Samples of the same number do not draw the same devices as before, because the converter holds more instances now. The preset picked band 3 or 4, and each sample took 96 to 127 s of CPU.

The row is still missed. The converter now meets the supply row and draws 0.64 mA in place of 0.99 mA with the spacing a little better than before, so it is kept.

## Next

The converter's input pair is still the largest share by the threshold study of attempt 2, and it is bound by the ring's node capacitance, which now holds 4.4 µm fixed capacitors that could give way to a larger pair. Longer devices behind the input pair would cut the length mismatch, but every such change needs the start check of doc/failures/phbuf-second-stage-start.md. The tail is another candidate, because each converter's tail current sets its share of its ring node's load: a longer tail at the same W/L halves its offset, at the cost of more gate area on nbias.
