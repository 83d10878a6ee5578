# CI time, attempt 7: saving only ph0 in the open-loop tuning runs, and the two-core estimate

Row: ci_time (own), `taskset -c 0,1 bash .ci/run` within 100 minutes on the 8-core Intel Xeon at 2.0 GHz.

## What was changed

ring_frequencies in kowlane/loop.py runs the open loop (benches/decks/open_loop.sp) once for each (band, vdd - vctrl) point through benches/decks/open_loop_points.sp and reads only v(ph0) of each run. The loop bench's preset, the phases samples' own presets, the margin bench and the blocks bench's tuning all go through it. A `save v(ph0)` line in open_loop_points.sp, before the runs, keeps only that vector of the bias, ring, converters and lane loads.

## What it gave

Sample 16 at tt, run as in attempt 6, at commit 624f76e and with the change, both at the same time.

| Figure | Before | After |
|---|---|---|
| vmid_drop_v | 0.6398 | 0.6398 |
| phases_band | 4 | 4 |
| phases_vctrl_v | 0.5448 | 0.5448 |
| phases_f_mhz | 501.55 | 501.55 |
| adjacent_error_ps | 4.975 | 4.975 |
| phases_cpu_s | 84.3 | 90.1 |

Every figure is identical, and so are the three preset points' waveforms (point0 to point2.txt) and phases.txt byte for byte. The change gave no less CPU. Note that the same sample at commit 624f76e took 137.4 s in attempt 6 and 84.3 s here, twenty minutes later, so a difference of a few percent between two runs on this shared machine tells nothing, and only a cut that removes simulated time or whole runs will show.

Not kept.

## The two-core estimate

No cut was kept, so the estimate is the table of attempt 6. It comes from the CPU figures of the CI run at 7d79f1c and is not a measured two-core run. Two cores need at least half of the 19,870 s of CPU, 9,935 s or 166 minutes, against the bound of 100 minutes. The longest chain of processes in one bench, the loop bench's preset, run (a), trim run and one step run at about 1,310 s of CPU, does not set the time on two cores. To meet the bound the run must lose about 7,900 s of CPU.

The rest of the time is held by the loop bench (7,771 s, of which the two step runs take 3,146 s and run (c) 2,420 s over the three corners), the thirty phases samples (3,756 s), the blocks bench (2,362 s, its tuning and ring noise runs 1,470 s of it) and the temperature bench (1,418 s). Saving fewer vectors does not reduce any of them, because the solution of the whole chip or the ring with its converters costs the CPU and not the storage of the vectors. The loop bench's step runs and run (c), and the number of presets in the phases samples, are where a cut has to come from.

## Not run

Neither a whole CI run nor `taskset -c 0,1 bash .ci/run` was run. The other cuts named for this row, fewer preset points in a phases sample, avoiding operating points that several benches solve the same way, a figure that a bench computes twice, and tests that repeat bench work, were not tried.
