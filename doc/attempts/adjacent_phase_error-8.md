# Adjacent phase error, attempt 8: one converter a ring stage

Row: adjacent_phase_error, at most 8 ps over 30 fixed-seed samples at tt (phases bench, merged extraction of the ring).

Before: 12 of 30 over 8 ps, worst 12.15 ps (CI run at b5c75c4), and 3.89 ps rms over the 64 spacings of seeds 1 to 8 (contributions run at 2a7815a, attempt 7). Attempt 7's table put 43% of the variance in the converter's input pair, 7% in its first-stage tail, 36% in the timed path behind the first stage and 12% in the ring. The same converter also stopped switching in fast silicon when hot (doc/failures/phbuf-fast-hot-threshold.md), so this attempt had to fix both.

## The idea

Phases k and k+4 come from the same ring stage with its inputs swapped, so the old buffers ran two first stages on the same pair of ring nodes, and a third for the divider tap or a dummy. The new converter has one first stage for each ring stage and two second stages behind it, one for phase k and one for phase k+4. The first stage is written as three slices of the old size in parallel (three input pairs, three loads, three tails), so every ring node sees exactly the gate load of the three old first stages and the ring's tuning, gain, supply rejection and temperature hold are those of the old ring. Each slice takes its own draws, so the first stage's offset variance falls by three. The two second stages take the load that three took before, so each can be 1.5 times the old one at the same load on the first stage.

## Forms that were run

Every form was a scratch copy of 0ac28bb, run by the phases bench at tt (`KOWLANE_SEED=N KOWLANE_CORNER=tt KOWLANE_RING=build/ring-merged/ring.spice python3 benches/phases.py`) on the merged extraction of the ring. The rms is over the spacings of the samples run, and with four samples an rms is known to about 13%. Sample numbers draw other devices in each form, so only the spreads compare.

| Form | Samples | Rms (ps) | Worst (ps) | Without mismatch (ps) |
|---|---|---|---|---|
| Today's converter (contributions run at 2a7815a) | 1 to 8 | 3.89 | 11.64 | 0.26 |
| One converter a phase, AC-coupled second stage | 1 to 4 | not computed | 17.67 | not run |
| One converter a stage, AC-coupled second stage | 1 to 4 | not computed | 20.59 | 10.51 |
| One converter a stage, first stage in three slices, second stage 1.5 times, divider tap on mid | 1 to 4 | 2.98 | 8.16 | 1.50 |

The two AC-coupled forms switched everywhere but spread the spacing, because their bias devices set the duty cycle (doc/failures/phbuf-ac-coupled-duty.md). The third form is the one this attempt kept. Its four samples read 8.16, 4.01, 6.42 and 4.16 ps, and without mismatch phase 0 came 1.4 ps early, because the divider tap's inverter hung on phase 0's mid with the divider's wire behind it while the other taps drove nothing.

## Where the fast-hot fix sits

amp bottoms out at the second stage's tail node, which sits near the first stage's high level less the pair's Vgs. In fast silicon at 125 °C that is about 0.45 V, above the old first inverter's threshold, which had been skewed low for speed. The first inverter's threshold now sits near 0.6 V, in the middle of amp's swing. A scratch run of the ring, the bias and every converter with lane loads (band 0 and band 7, at vmid and both window edges) switched in every segment at ff_hot_low, ss_cold, ff_cold and at tt with 1.14 V and 125 °C. In band 0 at the top of the window at ff_hot_low (781 MHz) amp swung from 0.44 to 0.85 V and ph0 from rail to rail.

## Other rows on this form

The ring ran at the same frequencies as with today's converter in every scratch segment at ff_hot_low (626.4, 559.9 and 780.7 MHz in band 0 at vmid, 0.44 and 0.84 V, against 626.4, 560.0 and 780.7 MHz). A hand run of the blocks bench at tt read a range of 345.6 to 754.7 MHz, lock band 4, Kvco -480.4 MHz/V, df/dvdd over abs(Kvco) 0.010, spur -64.7 dBc, margin 63.6° and jitter 6.57 ps, the figures of the CI run at b5c75c4 within their last digit. A hand run of the temperature bench at ss_hot read margins of 80.1 and 163.6 mV at 1.14 V, against 79.2 mV worst in that CI run. Stage 0's converter, with phases 0 and 4 and both lane loads, drew 1.75 mA at tt in that run. One old converter with its lane load drew 0.62 mA in the CI run at b5c75c4, and the new one carries the first stages of three of them.

## Next

The rms fell from 3.89 to about 3.0 ps, as attempt 7's table predicts for a first stage whose draws average three times and a second stage 1.5 times larger. The worst of 30 samples would still sit near 8.9 ps (4.19 sigma of an edge, attempt 6), so the timed path behind the first stage, whose length draws do not shrink with area, and the systematic early phase 0 are next (attempt 9).
