# Adjacent phase error, attempt 6: longer devices behind the input pair

Row: adjacent_phase_error, at most 8 ps over 30 fixed-seed samples at tt (phases bench, merged extraction of the ring).

Before: 7 of 30 over 8 ps, worst 10.69 ps (sample 13), in the 30-sample run of attempt 4 at 1fc8d1d. Attempt 3's length study put the second-stage pair, the mirror and the output inverter next after the input pair, because the kit draws one 2 nm length deviation an instance whatever its size. This attempt lengthened them at the same W/L in three forms that were dropped and a fourth that was run on nine samples.

## Forms that were dropped

Every form here was a scratch copy of the tree at e2a7300, run by the command of attempt 5 (adjacent_phase_error-5.md) on the merged extraction.

| Form | Sample 1 |
|---|---|
| Mirror 18 µm / 0.6 µm, xi1n 12 µm / 0.6 µm, output inverter 18 µm and 9 µm at 0.3 µm | ph0 never crossed vdd/2 in band 0 of the preset's open-loop runs, band 7 ran at 419.2 MHz |
| The same with today's mirror | the same in samples 1 and 13 |
| Second-stage pair 24 µm / 0.75 µm and mirror 18 µm / 0.6 µm, the rest as today | 10.58 ps, against 6.72 ps today |

We reran band 0 of sample 1's open-loop run (vctrl 0.556 V) for the second form with the converter's nodes saved. The ring ran, with p0 and n0 swinging from 0.61 to 1.15 V, and amp swung from 0.18 to 1.15 V, but mid rose only to 0.49 V and out never fell. xi1p (2 µm / 0.26 µm) only restores mid, and it could not charge the output inverter's 2.25 times larger gate within half a period of band 0, which runs at about 630 MHz with today's converter. The larger form of attempt 4 also had its output inverter at 0.3 µm behind the same xi1p, so it may have failed this way and not by a ring that did not start, but it was not rerun.

The third form started, but sample 1's worst spacing (phase 5 to 6) grew from 6.72 to 10.58 ps. The larger pair loads the first stage, as in doc/failures/phbuf-second-stage-size.md, so it was dropped after one sample.

## The change

| Device | Today | Attempt 6 |
|---|---|---|
| xi1n | 8 µm / 0.4 µm | 12 µm / 0.6 µm |
| xi2p | 12 µm / 0.2 µm | 18 µm / 0.3 µm |
| xi2n | 6 µm / 0.2 µm | 9 µm / 0.3 µm |
| xi1p | 2 µm / 0.26 µm | 4.5 µm / 0.26 µm, 2 fingers |

xi1p grows with the gate it drives, so mid rises as before. The second stage, its tail and the mirror are today's, so the second stage keeps its current and strength. The ring's node load is unchanged (band 0 at vmid ran at 631.6 MHz in sample 1, against 634.1 MHz today).

## Hand runs

These are hand runs of 9 of the 30 samples at tt, by the command of attempt 5 on a copy of the tree at e2a7300. The 30-sample run and the blocks bench were not made for this circuit, and it was not run at any other corner, where the fastest bands of ff_cold ask more of mid's rise. The column for today's converter is the same as in attempt 5, and as explained there, sample numbers at e2a7300 do not draw the same devices as at 1fc8d1d.

| Sample | Today (ps) | Attempt 5 (ps) | Attempt 6 (ps) |
|---|---|---|---|
| 13 | 5.67 | 5.27 | 6.31 |
| 5 | 3.38 | 3.77 | 3.71 |
| 6 | 4.06 | 4.09 | 4.17 |
| 14 | 8.39 | 8.39 | 9.16 |
| 16 | 6.95 | 5.51 | 7.41 |
| 11 | 7.56 | 5.45 | 8.19 |
| 19 | 9.40 | 8.72 | 9.45 |
| 1 | 6.72 | 6.74 | 6.70 |
| 7 | 3.62 | 3.74 | 4.45 |
| Samples over 8 ps | 2 | 2 | 3 |
| Rms of the 72 spacings | 3.56 | 3.28 | 3.80 |

Attempt 6 reads higher than today's converter in eight of the nine samples. Its spacings correlate 0.99 with today's and differ by 0.64 ps rms, so the lengths behind the first stage were not where most of the spread sits either. Phase 0's converter with its lane load drew 0.683 to 0.701 mA, against 0.627 to 0.643 mA today, and a sample took 94 to 131 s of CPU.

## Next

Attempts 5 and 6 cut the offset of the input pair and the length draws of xi1n and the output inverter by 1.5, and the spacings of each sample hardly moved (they correlate 0.97 and 0.99 with today's). Most of the spread of these samples sits in devices that attempts 4 to 6 left alone: the ring's own pairs and loads, the converter's first-stage loads, second-stage pair, mirror and second-stage tail, and the lane loads.

We take each sample's spacing errors as the differences of eight independent edge errors of equal sigma. By a Monte Carlo of that picture (200,000 samples), the worst of a sample's eight spacings averages 2.41 sigma, and the worst of 30 samples has a median of 4.19 sigma (3.63 to 4.95 sigma from the 10th to the 90th percentile). The figures in ps follow.

| Case | Rms a spacing (ps) | Rms an edge (ps) | Expected worst of 30 samples (ps) |
|---|---|---|---|
| 30-sample run at 1fc8d1d (mean 6.32 ps) | 3.71 | 2.62 | 11.0 (9.5 to 13.0) |
| Today's converter, nine hand-run samples at e2a7300 | 3.56 | 2.52 | 10.5 (9.1 to 12.4) |
| Attempt 5, the same samples | 3.28 | 2.32 | 9.7 (8.4 to 11.5) |
| Attempt 6, the same samples | 3.80 | 2.69 | 11.2 (9.7 to 13.3) |
| Input pair with no offset, from attempt 5's drop | 3.04 | 2.15 | 9.0 |
| Row met in half the draws | 2.70 | 1.91 | 8.0 |
| Row met in nine draws of ten | 2.29 | 1.62 | 6.8 |

The first row predicts 6.0 of 30 samples over 8 ps, against the 7 that the run read. Nine samples give the rms only to about 10%. The row needs the spacing rms of today's nine samples cut by 24% to 36%, and a converter input pair with no offset at all would cut it by about 16%, so the row is out of reach of the converter's input pair and of the lengths behind it.

The specification asks for the figure with no trim, so a trim is not open. Before any more sizing, the next step is to split the spacing of a few samples by block, with the mismatch models on in one block at a time (ring, converters, lane loads), to find the devices that carry it. If it is the ring's pairs, part of it is the merged netlist's single length draw for sixteen fingers (doc/failures/phases-merged-mismatch.md), which splitting those pairs back into fingers would restore to signoff's treatment. Beyond that, a ring redesign would give its pairs more area and the ring more current. A larger converter input pair, as in attempt 5, would need about 28% more speed from the ring to keep the band plan, for an 8% lower spacing rms.
