# CI time, attempt 8: ending the free runs and run (c) at the last crossing they read

Row: ci_time (own), `taskset -c 0,1 bash .ci/run` within 100 minutes on the 8-core Intel Xeon at 2.0 GHz.

Attempts 6 and 7 showed that only simulated time, and not the vectors kept, costs CPU. Here we looked for simulated time that no printed figure reads, and cut it only where every figure stays exactly as it is.

## What was measured

Every run below was made at tt at commit 92354f9 on the merged extraction of the ring (build/ring-merged/ring.spice) and the schematics of the other blocks, by hand through the functions that the benches call, one ngspice process at a time for each bench. The phases bench ran sample 16 (KOWLANE_SEED=16). The loop bench was not run whole, because run (c) goes beside the two step runs of run (b) as a third ngspice process. Its preset, replica lag and run (c) with its free run ran as the bench runs them, and the trim run of run (b) from the preset's vctrl with the C1 node at vctrl, since run (a), which gives the settled vctrl, was not run. The trim run's length and the instant it last reads do not depend on that start.

"Read" is the span from the first to the last point that any printed figure of the run uses, the point after the last crossing included. A saving is the tail's share of the run's CPU.

| Run | Simulated (ns) | Read (ns) | CPU (s) | CPU a cut could save (s) |
|---|---|---|---|---|
| phases, preset at bands 0 and 7 (two runs) | 18 each | to 17.04 and 16.25 | 14.6 | 0 |
| phases, preset at three drops in band 4 (three runs) | 18 each | to 17.61, 16.09 and 16.56 | 23.9 | 0 |
| phases deck | 43.6 | 21.75 to 41.69 | 29.7 | 0 |
| blocks, tuning (8 bands at 5 drops after a 32 ns start) | 432.0 | 35.0 to 429.8 | 144.6 | 0 |
| blocks, lock band (supply, Kvco, vbn, 20 kicks) | 316.0 | 35.0 to 315.7 | 104.5 | 0 |
| blocks, ring node noise (.noise at 16 bias points) | none | none | 21.8 | 0 |
| temperature, cold search at 1.14 and 1.26 V | 118 each | to 112.6 and 111.5 | 50.5, 45.3 | 2.3, 2.5, not taken |
| temperature, hot search | 112 each | to 106.3 and 106.5 | 32.1, 34.5 | 1.6, 1.7, not taken |
| temperature, the other hot bands (1.14 V only) | 68 | to 63.2 | 20.5 | 1.4, not taken |
| temperature, cold check | 62 each | to 57.2 and 56.1 | 21.8, 25.0 | 1.7, 2.4, not taken |
| loop, preset at bands 0 and 7 | 30 each | to 28.59 and 28.50 | 25.7 | 0 |
| loop, preset at three drops in band 4 | 30 each | to 29.52, 28.84 and 29.95 | 34.1 | 0 |
| loop, replica lag | 44 | to 43.18 | 29.2 | 0 |
| loop, free run before run (c) | 46 | 20.0 to 42.36 | 29.7 | 2.4 |
| loop, trim run of run (b) | 206 | 100.0 to 202.28 | 113.5 | 2.0 |
| loop, run (c), 24 cycles from the 2 ns start | 779.2 | to 769.28 | 360.5 | 4.2 |

The ring runs that give a frequency (the presets, the replica lag, the phases deck and the tuning segments) read the last edges before their stop or segment end. The few hundred picoseconds to 2 ns after the last edge are what tell the run that no later edge comes, so a shorter run would read other edges. Their starts, the 15 ns before the phases deck reads, the 32 ns start segment of every ring run and the stretch before the free runs read their frequency, set the state that the read part starts from, so a shorter start moves the figures in their last digits. The lock band's kick train is read to its last edge by the fit of its common period. None of these was cut.

The free runs stop 6 ns after the divider's release, while their last figure, fb's rise time, is read at fb's rise through 90% of vdd, 2.3 ns after the release at tt. Run (c) stops 10 ns after its last reference edge, while it reads only the fb edge nearest that edge.

The temperature bench's ring runs carry a 6 ns tail so that the divider tap's copy of the last segment's edges lands inside the data. At tt the copy window closes 4.8 to 6.5 ns before the end, which is 5.9% of the bench (13.6 of 231.5 s). That window closes up to one and a half ring periods after the last segment, depending on the divider tap's lag, so a fixed shorter tail could fail at a corner with a slower last band, and an end set from the lag needs the run to stop at the segment's end and go on. Such a pause moved the solution after it by about 0.1 nV in the free run (below), and a stop on time puts a breakpoint into the run. Neither would move the edge counts, but both change the points that the run reads, so this cut was left for now. The switching bench shares the same runs.

## What was changed

- The free runs (kowlane/loop.py, free_run) end at the first point after the release at which fb is above 90% of vdd. The release is told by div_rstb above half of vdd and not by time, in one stop with both conditions (`stop when v(div_rstb) > 0.6 when v(fb) > 1.08` at tt). Should fb never get there, the run goes on to its stop as before. batch takes the stop condition as `until`.
- Run (c) (StepRun) ends at the first point with fb above half of vdd from 1 ns after its last reference edge on. loop_batch.sp takes the lines that run the transient, so run (b)'s step runs still just `run`.

Our first form of the free run's end paused at the release and then waited for fb. The pause and resume moved the points after it, at the first of them by 4e-15 V on ref and 1e-10 V on divclk. The printed figures did not move, but the kept form leaves every point before the end exactly as it was. A stop on time adds a breakpoint at that time, as run (c)'s stop does 1 ns after its last reference edge. Run (c) reads nothing after that time unless fb is more than 1 ns late at its 25th reference edge, in which case only that edge's crossing moves.

## What it gave

The runs before (commit 92354f9) and after the change ran at the same time at tt, with two ngspice processes of ours on a machine that other jobs were loading to 6 to 8 busy cores. The files that the free runs write (free.txt, trim.txt) are exact line-for-line prefixes of the ones before, and each ends at the point after the last crossing it reads.

| Figure | Before | After |
|---|---|---|
| vmid_drop_v | 0.6491 | 0.6491 |
| preset_band | 4 | 4 |
| preset_vctrl_v | 0.5146 | 0.5146 |
| preset_kvco_mhz_per_v | -484.5 | -484.5 |
| replica_lag_ps | 258.8 | 258.8 |
| free_f_mhz | 500.306 | 500.306 |
| divider_delay_ps | 565.1 | 565.1 |
| fb_rise_ps | 104.5 | 104.5 |
| first fb edge of the free run (ns) | 42.2837 | 42.2837 |
| trim0_f_mhz (trim run from the preset) | 500.230 | 500.230 |
| first fb edge of the trim run (ns) | 202.2100 | 202.2100 |
| node voltages of both states (checksums) | f77c454d891b, 545bc50564ea | f77c454d891b, 545bc50564ea |
| free run, simulated (ns) | 46.00 | 42.36 |
| trim run, simulated (ns) | 206.00 | 202.28 |
| free run, CPU (s) | 22.4 | 22.0 |
| trim run, CPU (s) | 101.1 | 103.6 |

Run (c) ran from the same free run, started at vctrl = 0.5146 V as printed, before and after at the same time.

| Figure | Before | After |
|---|---|---|
| free_f_mhz | 500.324 | 500.324 |
| model_divider_delay_ps | 577.3 | 577.3 |
| transistor_offsets_ps | 2008.7 1753.9 1417.8 1086.7 782.3 542.1 356.6 212.9 83.8 -10.9 -72.9 -141.5 -183.2 -222.0 -252.6 -263.2 -268.0 -285.2 -291.5 -290.0 -280.9 -270.4 -266.2 -264.3 -262.2 | the same, all 25 to full precision |
| run (c), simulated (ns) | 779.23 | 770.23 |
| run (c), CPU (s) | 367.2 | 401.8 |

agree.txt is the same up to 770.214 ns, 0.9 ns past the last crossing read (the reference edge at 769.28 ns), and only its last two points, at and after the stop's breakpoint, differ.

The CPU of one run moves by more than the cut between two runs on this machine, as attempt 7 found, so the saving is taken from the simulated time. At tt it is 3.64 ns of 46 ns in run (c)'s free run, 3.72 ns of 206 ns in the trim run and 9.0 ns of 779.2 ns in run (c), about 8.6 s of CPU in the hand runs above.

Kept.

## The two-core estimate

Scaled to the CI run at 7d79f1c, the only one whose loop bench was split by run (trim run 363 s, run (c) with its free run 782 s at tt), the cuts take 7.9% off a free run of about 60 s (from the ratio of the two runs here), 1.8% off the trim run and 1.2% off run (c), about 19 s a corner, or about 60 s over the three corners and 65 s when scaled to the last CI run. That gives (21,822 - 65) / 2 = 10,879 s, 181 minutes on two cores, against 182 minutes before and the bound of 100 minutes. This is an estimate and not a measured run.

The rest of the time is where attempt 7 found it. In the CI run at 7d79f1c the loop bench took 7,771 s, of which the two step runs 3,146 s and run (c) 2,420 s over the three corners, the thirty phases samples 3,756 s, the blocks bench 2,362 s and the temperature bench 1,418 s. Every run measured here reads its simulated time up to a period or less of its end, except for the temperature bench's tails above, and run (b)'s step runs, not run here, stop 1.05 ns after the reference edge they read last, so the remaining cuts must come from simulating less (fewer or shorter runs), and not from ending runs earlier.

## Not run

Neither a whole CI run nor `taskset -c 0,1 bash .ci/run` was run, and the loop bench did not run whole, for the reason above. Nothing was run at ss_hot or ff_cold. The temperature bench's tails were measured at tt and not cut, and the switching bench, which shares its ring runs, was not run.

## The two-core run

After this attempt, `taskset -c 0,1 bash .ci/run` was run once in a clean clone of commit b93cd59 (before the change above was merged) with an empty HOME, on the 8-core AMD EPYC that the work is done on, while other runs used the remaining six cores. It was green (SIGNOFF OPEN for kowlane.toml with the rows of signoff/pending, SIGNOFF PASS for ring.toml) and took 4,947 s of wall time and 10,420 s of CPU. Its blocks bench took 375 s of CPU at tt against 771 s in the CI run at 7d79f1c on the Intel Xeon, so the bound on this machine is 100 minutes times 375/771, 48.6 minutes, and the run took 82.5.

| Bench | CPU in the two-core run (s) |
|---|---|
| loop, three corners | 4,466 |
| phases, thirty samples | 1,964 |
| blocks, three corners | 1,221 |
| temperature | 581 |
| startup | 416 |
| switching, twelve points | 374 |
| planted faults | 341 |
| flow | 334 |
| margin | 181 |
| detector, restart, logic, disabled and vmid | 174 |

The loop bench's whole-chip runs and the phases samples hold two thirds of it. The bound needs the run about 41% shorter, which cutting only what no figure reads cannot give.
