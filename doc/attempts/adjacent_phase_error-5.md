# Adjacent phase error, attempt 5: a larger converter input pair

Row: adjacent_phase_error, at most 8 ps over 30 fixed-seed samples at tt (phases bench, merged extraction of the ring).

Before: 7 of 30 over 8 ps, worst 10.69 ps (sample 13), in the 30-sample run of attempt 4 at 1fc8d1d. By the threshold study of attempt 2 the converter's input pair had the largest share of each converter edge, so this attempt gave it 2.25 times its gate area at the same current density.

## The change

| Device | Today | Attempt 5 |
|---|---|---|
| Input pair xpa, xpb | 18 µm / 0.34 µm, 6 fingers, 6.1 µm² | 27 µm / 0.51 µm, 9 fingers, 13.8 µm² |

W/L and the 250 µA tail are kept, so the first stage keeps its current density and gain, and the pair's threshold offset and its share of the length and width draws should fall by 1.5. Nothing else changed. The circuit was a scratch copy only, and circuits/phbuf.spice in the repository is unchanged.

## Hand runs

These are hand runs of 9 of the 30 samples at tt. The 30-sample run and the blocks bench were not made for this circuit.

Every run used a copy of the tree at commit e2a7300 with the converter edited, and the copy's benches/decks/phases.sp had one more output line (`wrdata current.txt i(vmp)`) that writes the current of phase 0's converter with its lane load. It changes no node of the circuit. From the copy's root, with N the sample:

```
KOWLANE_CORNER=tt KOWLANE_SEED=N KOWLANE_RING=build/ring-merged/ring.spice KOWLANE_DIR=DIR PYTHONPATH=. build/venv/bin/python benches/phases.py
```

The ring is the merged extraction at e2a7300. Today's converter was run the same way on the same nine samples. Sample 13 of today's converter read 5.67 ps, and so did the same command in an unedited tree at e2a7300, where the run at 1fc8d1d had read 10.69 ps. Between the two commits the bias block gained devices and the bench began to pick its band at the bias block's own vmid, and because the kit's draws follow the instances in order (doc/failures/phases-merged-mismatch.md), a sample number at e2a7300 is not the same sample as at 1fc8d1d. We did not trace the difference further. The nine samples below are therefore no longer the worst ones of a run. Both converters hold the same instances in the same order, so each sample draws the same devices in both columns.

| Sample | Today (ps) | Attempt 5 (ps) |
|---|---|---|
| 13 | 5.67 | 5.27 |
| 5 | 3.38 | 3.77 |
| 6 | 4.06 | 4.09 |
| 14 | 8.39 | 8.39 |
| 16 | 6.95 | 5.51 |
| 11 | 7.56 | 5.45 |
| 19 | 9.40 | 8.72 |
| 1 | 6.72 | 6.74 |
| 7 | 3.62 | 3.74 |
| Samples over 8 ps | 2 | 2 |
| Mean of the nine | 6.19 | 5.74 |
| Rms of the 72 spacings | 3.56 | 3.28 |

The two columns track each other closely. Over the nine samples the spacings of attempt 5 correlate 0.97 with today's and differ by 0.88 ps rms, and their rms fell by 8%. Samples 14 and 19 stay over 8 ps. If nothing else moved, a drop from 3.56 to 3.28 ps for an offset 1.5 times smaller puts the input pair's share at about 1.9 ps rms a spacing (1.3 ps an edge), in line with attempt 2's threshold study, and leaves about 3.0 ps rms a spacing in everything else. The input pair is therefore not where most of the spread sits, and even a pair with no offset would leave the row open (adjacent_phase_error-6.md gives the figures).

## Band plan

The larger pair loads every ring node with three converter inputs. In the preset's open-loop runs at vmid (sample 1), band 0 fell from 634.1 to 495.8 MHz and band 7 from 419.7 to 349.1 MHz. One band unit (the 4.94 µm square capacitor) adds 115 ps to the period, so the pair added about 3.8 units to each node. The ring's 4.4 µm fixed capacitor is 0.8 of a unit, so removing it would give back only a fifth. In every sample the preset picked band 0, the fastest, and the bench ran at 495.1 to 503.3 MHz, so 500 MHz sat at the top of the range at tt. Scaled by the same period ratio, the fastest band at ss_hot (573.2 MHz in the blocks bench at 1fc8d1d) would fall to about 448 MHz, or 469 MHz without the fixed capacitors, against the 550 MHz the range needs. This is an estimate from tt and was not run. The band plan would need the ring to run about 28% faster at the same node, which means about that much more ring current at the same swing, so this pair does not fit today's ring.

## Current and CPU

Phase 0's converter with its lane load drew 0.630 to 0.645 mA, against 0.627 to 0.643 mA for today's, because the tail sets it. A sample took 115 to 141 s of CPU, against 96 to 124 s for today's.

## Next

The input pair is dropped. Attempt 6 tries the lengths behind it.
