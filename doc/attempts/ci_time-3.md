# CI time, attempt 3: the filter fault on a margin bench of its own

Row: ci_time (own), CI within 45 minutes on 8 cores, and within about 9,000 s of CPU so that a 2-core machine finishes in 120 minutes.

Before: the planted fault c2_from_c1_units (tests/faults/c2_from_c1_units.patch) had to fail spec:phase_margin, which is read from blocks.phase_margin_deg. A [[fault]] reruns its row at every corner, so CI ran the whole blocks bench three more times (1,625 s of CPU at commit 93c15ce) to read one margin.

## What was changed

benches/margin.py is a command bench that measures only what the margin needs at a corner, with the same functions of kowlane/ that the blocks bench calls:

| Step | Function | Gives |
|---|---|---|
| Bias start-up | pump.bias_startup | vdd - vmid |
| Eight bands at that drop | oscillator.tuning | the lock band, nearest 500 MHz |
| Lock band over the window | oscillator.tuning | its tuning curve, hence Kvco at the lock point |
| Pump of the lock band | pump.currents | source and sink current over the window |
| Filter admittance | lpf.filter_parts | R, C1, C2 |

It then runs the margin of model/frequency.py on the lock band alone, through a small stand-in for LoopParams that borrows its drop_for, kvco and icp. The replica-bias pole is left out, because only the blocks bench measures it. It sits 264 to 693 times above the crossover (CI run at 72ef78c), so the margin bench reads 0.08 to 0.22 degrees above the model's full margin. tests/test_margin.py checks the stand-in against a loop with a known margin and against the model on tests/cases/model_tt.json.

The lock band is picked at the measured vmid, as the model picks it, and not at the nominal 0.64 V that the blocks bench uses for its printed lock_band. At ff_cold the two differ (band 7 at vdd - vmid = 0.6765 V, band 6 at 0.64 V), and a first run that picked band 6 read the crossover 7% low (1.234 against 1.323 MHz).

signoff/kowlane.toml has a row of our own, lock_band_margin (margin.phase_margin_deg, at least 55 degrees at every corner), and the fault now names it. The phase_margin row on blocks is unchanged.

## What it gave

We ran `signoff sim signoff/kowlane.toml margin --corner CORNER` at commit 93c15ce with these changes, on the merged extraction of the ring from attempt 2 and the schematics of the other blocks. Margin and crossover are the model's.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vdd - vmid (V) | 0.6438 | 0.6105 | 0.6765 |
| Lock band | 4 | 1 | 7 |
| Kvco at the lock point (MHz/V) | -553.9 | -424.5 | -569.7 |
| Icp at the lock point (µA) | 16.77 | 13.35 | 21.77 |
| Crossover (MHz) | 1.108 | 0.765 | 1.323 |
| Phase margin (degrees) | 64.56 | 66.35 | 63.31 |
| CPU (s) | 48 | 42 | 61 |

At tt the blocks bench on the same netlist reads 64.46 degrees (attempt 2), 0.10 degrees below the margin bench. At commit 4d030fe, where the deck text has moved out of kowlane/, the margin bench at tt reads the same figures with 74 s of CPU on a busier machine. With the fault's patch applied to a copy of that tree, it reads C2 = 26.09 pF and a margin of 27.15 degrees at tt, and the row fails.

The fault should now cost 150 to 220 s of CPU over the three corners against 1,625 s, and the new bench adds as much to the main run. Neither figure comes from a whole CI run yet.

## Next

Attempt 2's merged netlist has not yet been timed in the loop, phases, startup and temperature benches, which hold most of the CPU. A whole CI run on a 2-core machine, with the total that .ci/run now prints, will show what is left.

## The CI run with attempts 2 and 3

`bash .ci/run` at commit 6f3347f, in a clean clone with an empty HOME on an 8-core AMD EPYC machine, exited 0 in 1,296 s (21.6 minutes) with 8,602 s of CPU in all, which .ci/run prints at its end. The filter fault took 183 s of CPU over the three corners and caught its row, and the margin bench 186 s in the main run. On signoff's extraction the same machine had taken 502 s for the blocks bench at tt of commit 93c15ce, against the 580 s of the machine that the 9,000 s budget refers to, so the run scales to about 9,900 s there. The 45-minute bound on 8 cores is met, and the CPU budget is not yet.

| Bench | CPU a corner or sample (s) | Before, on signoff's extraction (s) |
|---|---|---|
| loop | 1,043 to 1,328 | 1,984 to 2,200 |
| phases, 30 samples at tt | 63 to 83 | 145 to 165 |
| blocks | 261 to 368 | 488 to 692 |
| startup | 155 to 252 | about 300 |
| temperature | 80 to 91 | 170 |
| flow, once | 394 | not built |

The loop bench's two whole-chip runs, (b) and (c), still take 810 to 1,139 s of CPU a corner, and they are where the rest of the budget must come from.
