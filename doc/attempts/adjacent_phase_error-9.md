# Adjacent phase error, attempt 9: an averaging network, the divider tap, and the timed path in separate instances

Row: adjacent_phase_error, at most 8 ps over 30 fixed-seed samples at tt (phases bench, merged extraction of the ring).

Before: attempt 8's stage converter, about 3.0 ps rms over four samples, with phase 0 about 1.4 ps early when nothing is mismatched. Attempt 7's table put the first stage's draws and the timed path behind it at about equal shares. In the timed path the kit's length draw, one a device whatever its size, carried 2.84 of 4.8 ps² (xi2p alone 1.26 ps², from its 1% draw at 0.2 µm), and area does not shrink it.

## Forms that were run

Every form was a scratch copy of attempt 8's converter, run by the phases bench at tt as in attempt 8, on the merged extraction of the ring. With four to eight samples an rms is known to about 10 to 13%, and sample numbers draw other devices in each form, so only the spreads compare.

| Form | Samples | Rms (ps) | Worst (ps) | Without mismatch (ps) |
|---|---|---|---|---|
| Attempt 8, divider tap on mid | 1 to 4 | 2.98 | 8.16 | 1.50 |
| Attempt 8 with an averaging network of 2.1 kohm (half the first stage's load conductance) | 1 to 4 | 2.49 | 6.74 | 1.50 |
| The same, divider tap from amp on two inverters of its own | 1 to 8 | 3.18 | 7.88 | 0.16 |
| The same with 1.03 kohm (the load's own conductance) | 1 to 4 | 3.06 | 8.55 | not run |
| Attempt 8, divider tap from amp, no network | 1 to 6 | 3.44 | 9.92 | not run |
| Attempt 8, divider tap from amp, timed path in separate instances (kept) | 1 to 8 | 2.74 | 7.84 | 0.13 |

### The averaging network

The eight first-stage outputs of the four converters run through the eight phases in order (op of stages 0 to 3, then on of stages 0 to 3), so a ring of rppd resistors between neighbours averages each output with the two beside it. A linear reading of an eight-node ring puts the first stage's share of a spacing's variance at 0.32 of its own with the resistors at half the load conductance, and 0.22 at the full conductance. The same network takes the first stage's gain at the crossing down to 0.77 and 0.63 of its own, so everything behind the first stage counts 1.7 and 2.5 times more. The runs did not tell the forms apart beyond their sampling error, the ring's tuning moved by under 0.6% (vctrl for 500 MHz at 0.5167 V against 0.5138 V), and the network ties the four converters together, so one converter's device can no longer be read alone. It was not kept.

### The divider tap

With the tap's inverter on mid, the divider's wire hung on phase 0 alone, and phase 0 came 1.4 ps early without mismatch. The tap now takes amp through two inverters of its own, a sixth of the phase inverter, with a dummy pair on ampb. Without mismatch the worst spacing read 0.16 and 0.13 ps in the two forms run that way, against 0.26 ps for the old converters.

### The timed path in separate instances

The second-stage pair and mirror are three instances each, the first inverter two and the output inverter three, at the same total sizes, as separate devices. Each instance takes its own length draw, so their share of the variance falls by the number of instances. At ff_hot_low, in a scratch run of the ring with every converter and lane load, the kept form switched in all six segments of band 0 and band 7, with amp from 0.44 to 0.73 V in band 0 at the top of the window (781 MHz). A sample took 135 to 142 s of CPU on a machine shared with other runs, against 105 to 109 s for attempt 8's form, because the four converters hold 300 devices against 172 (the old twelve converters held 228).

## The table on the kept form

`tools/contributions.py --parts devices` (the device split of `make contributions`) ran on the kept form at commit 434d83e, tt, on the merged extraction of the ring with the other blocks as schematics, in 3,118 s of ngspice CPU. A converter now drives two phases, so a run moves one device in each of the four stage converters and reads both of its edges, and a device adds dt_k² + dt_k+4² over its draws to the mean variance of a spacing. The same tool at commit d4fa42d ran attempt 8's form (seeds 1 to 8 for the block split), which is the column before.

| Role | Attempt 8's form (ps²) | Kept form (ps²) |
|---|---|---|
| Input pair, xpa and xpb (three slices each) | 1.82 | 1.86 |
| Mirror output, xmb and xmd | 1.35 | 1.16 |
| First inverter's NMOS, xi1n and xj1n | 0.99 | 0.80 |
| Second-stage pair, xsb and xsd | 0.90 | 0.71 |
| Output inverter's PMOS, xi2p and xj2p | 1.45 | 0.56 |
| First-stage tail, xtail | 0.42 | 0.31 |
| Second-stage pair, xsa and xsc | 0.34 | 0.25 |
| Every other device | 0.41 | 0.42 |
| Converter in all | 7.68 | 6.06 |
| Ring (device split) | 1.85 | 1.85 (not rerun, the ring is unchanged) |

The block split of attempt 8's form read 3.32 ps rms with every draw on, 3.10 ps with the converters' draws alone and 1.44 ps with the ring's alone, over seeds 1 to 8 (commit d4fa42d). For the kept form the device split predicts sqrt(6.06 + 1.85) = 2.81 ps, against 2.74 ps from its eight hand-run samples.

## Where it stands

The spacing rms fell from 3.89 ps (attempt 7) to about 2.75 ps. By attempt 6's Monte Carlo the worst of 30 samples then sits near 4.19 sigma of an edge, 8.1 ps, with 7.1 to 9.6 ps between the 10th and 90th percentiles, so the row sits at its limit. The 2.3 ps rms that nine draws in ten meet needs another 2.6 ps² off. The input pair (1.86 ps²) can only shrink with more area on the ring's nodes, which slows the ring and moves its band plan, and the ring's own 1.85 ps² is untouched. The mirror output, the first inverter's NMOS and the second-stage pair carry 2.67 ps² between them, mostly threshold draws, and each is already 1.5 times its old area behind a first stage whose load limits it. The 30 samples of the CI run are the figure that counts. In the CI run at 914dcde they read 2.43 to 7.87 ps, mean 5.21 ps, with three samples over 7 ps and none over 8 ps (worst sample 3), so the row is met, by 0.13 ps. The kept form's device table is the place to start if a later change moves the spread.
