# Adjacent phase error, attempt 3: the converter's tail and inverters

Row: adjacent_phase_error, at most 8 ps over 30 fixed-seed samples at tt (phases bench, schematic).

Before: attempt 2, 8 of 30 over 8 ps, worst 13.9 ps (sample 7). The ring stays as attempt 2 left it, and only circuits/phbuf.spice changed here.

## Step a: tail and first inverter

The device sensitivities of attempt 2 left two cheap items outside the input pair. The first-stage tail went from 4 µm / 1 µm to 8 µm / 2 µm, which keeps its current and halves its offset, and the first inverter's NMOS (xi1n) from 6 µm / 0.4 µm to 8 µm / 0.4 µm. The sensitivity study put each converter edge at 2.0 ps rms against 2.1 ps.

`signoff sim signoff/kowlane.toml phases --corner tt --samples 30 -j 2` (schematic) read 6 of 30 over 8 ps, worst 13.7 ps (sample 7), then 11.6 ps (sample 16), 10.2 ps (sample 8), 9.6 ps (sample 1), 8.3 ps (sample 30) and 8.2 ps (sample 10). The mean fell from 7.0 to 6.8 ps, and 21 of the 30 samples read lower than in attempt 2.

## Where the worst samples spread

We ran seeds 7 and 16 again by hand, with the ring's nodes saved, and split each spacing into the part between the ring's own differential crossings and the part the converters and lane loads add:

| Seed | Worst spacing at the samplers | Ring's part | Converters' part | Converter edges, rms |
|---|---|---|---|---|
| 7 | 13.7 ps (phase 2 to 3) | 2.9 ps | 10.8 ps | 3.1 ps |
| 16 | 11.6 ps (phase 5 to 6) | -1.3 ps | 12.9 ps | 4.0 ps |

The converters spread their edges about twice as much as the threshold study predicted. The kit also draws each device's length with 2 nm one sigma, whatever the device's size, so we added a 2 nm longer channel to one device at a time:

| Device | Edge shift for 2 nm more length |
|---|---|
| xi2p, 8 µm / 0.13 µm (output PMOS, timed edge) | 1.44 ps |
| xmb, 12 µm / 0.4 µm | 0.64 ps |
| xsb, 16 µm / 0.5 µm | 0.56 ps |
| xi1n, 8 µm / 0.4 µm | 0.27 ps |
| first-stage tail, 8 µm / 2 µm | 0.18 ps |
| input device xpa, 18 µm / 0.34 µm | 0.14 ps |
| xi2n, 4 µm / 0.13 µm | 0.10 ps |

## Step b: output inverter above minimum length

The output inverter went from 8 µm / 0.13 µm and 4 µm / 0.13 µm to 12 µm / 0.2 µm and 6 µm / 0.2 µm. A 30-sample run of the same command was started with it (build/ckt/phases4), but the ring's extracted layout had entered the configuration by then, so that run used the extracted ring and does not compare with step a. It was stopped after 16 samples, which read 3.7 to 11.1 ps with 3 over 8 ps. Its samples took 157 to 256 s of CPU, against 86 to 128 s in step a. The same fixed-band run of the schematic ring and converters took 79 s of CPU with step a and 76 s with step b, side by side, so the rise is not the converter's.

To compare with step a on the same schematic ring, we reran by hand the eight samples that were over 8 ps in either run (benches/phases.py with KOWLANE_SEED, which reproduces the signoff sample of the same number, 13.685 ps for seed 7 with step a):

| Sample | Step a (ps) | Step b (ps) |
|---|---|---|
| 1 | 9.62 | 7.36 |
| 7 | 13.69 | 13.04 |
| 8 | 10.16 | 7.96 |
| 10 | 8.19 | 6.72 |
| 12 | 4.71 | 3.48 |
| 13 | 6.01 | 5.13 |
| 16 | 11.63 | 10.26 |
| 30 | 8.34 | 6.82 |

Every one of them reads lower, and samples 7 and 16 stay over 8 ps. The other 22 samples were not rerun, so step b's figure on the schematic is at least 2 of 30 over, worst 13.0 ps (sample 7). In sample 7 the converters still put 10.1 ps on the worst spacing, and the threshold and length studies together still account for less than their spread.

## Next

Step b still needs its own 30-sample figure, on the extracted ring now that the configuration holds it. Beyond that, the converter's input pair remains the largest share by the threshold study, and attempt 2's notes on the ring's node capacitance still apply.

## The 30 samples on the extracted ring

The CI run at commit 1673cc9 ran the phases bench with step b's converter, the ring's loads widened for the drawn wiring and the ring's extracted netlist. It read 6 of 30 over 8 ps, worst 10.6 ps (sample 13), then 10.1 ps (sample 10) and 9.5 ps (sample 19), with the 30 values from 3.6 to 10.6 ps. Each sample took about 200 to 270 s of CPU, about twice the schematic's, because the extracted ring adds its coupling capacitors to every run.
