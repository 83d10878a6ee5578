# CI time, attempt 5: the phase buffers' rebuild, and what the new benches cost

Row: ci_time (own), CI within 30 minutes on 8 cores, and within about 9,000 s of CPU on the machine where the blocks bench at tt of commit 93c15ce takes 580 s, scaled by that bench's time on another.

Before: the CI run at 501e343 took 1,872 s and 12,337 s of CPU on an 8-core AMD EPYC machine, about 13,600 s when scaled by the 93c15ce baseline (doc/attempts/ci_time-4.md).

## What changed

| Change | Run that measured it | Result |
|---|---|---|
| The phases bench measures 10 cycles after its 15 ns start-up in place of 20 | samples 7, 13 and 16 by hand (benches/phases.py with KOWLANE_SEED, the merged extraction, converter of 1fc8d1d) | the same spacing within 0.011 ps (3.135, 10.699 and 9.237 ps against 3.139, 10.691 and 9.248), 91 to 94 s of CPU a sample against 104 to 113 s |
| The startup bench starts from the disabled chip's operating point and first stops at 300 ns | `signoff sim ... startup --corner tt` by hand at 06984a2 | 303 s against 339 s for the power-up from 0 V |
| The temperature bench runs at both supply ends | `signoff sim ... temperature --corner tt` by hand at 8fa8b67 | 344 s against about 120 s, with other runs on the machine |
| The disabled bench and its planted fault | the CI run below | 10 to 13 s a corner, and the same for the fault |
| The rebuilt phase buffer, 22 devices a buffer in place of 16 (the share of the tail bias and the tail capacitor) | a like-for-like ring run by hand (doc/attempts/supply_sensitivity-4.md) | 50 and 58 s against 49 s |

The phases cut pays for most of the temperature bench's second supply end, and the startup cut for the disabled bench. Nothing here pays for the rebuilt phase buffer's share of every whole-chip run.

## What it gave

The CI run at fefefe9 took 2,877 s (48 minutes) and 17,238 s of CPU, and failed (README, Results). It ran on another machine, an 8-core Intel Xeon at 2.0 GHz, where the detector bench, whose circuit hardly changed, took 47 to 48 s against 27 to 29 s at 501e343. Scaled by that ratio the run is about 9,850 s, and it lacks most of the loop bench at ss_hot, which stopped in its preset and would have added about 1,700 s at that scale. The 93c15ce baseline was not run on this machine, so the row's own scaling could not be made.

| Bench | CPU at fefefe9 (s) |
|---|---|
| blocks, tt, ss_hot, ff_cold | 794, 722, 881 |
| loop, tt and ff_cold (ss_hot stopped in its preset) | 2,873, 3,021 |
| phases, 30 samples | 3,871 (119 to 134 a sample) |
| startup | 278, 231, 336 |
| temperature | 468, 458, 440 |
| margin | 136, 101, 120 |
| detector | 47, 48, 47 |
| disabled | 13, 11, 10 |
| flow, logic | 696, 53 |
| the five planted faults | about 465 |

The row stays open. The loop bench's runs (b) and (c) remain the largest share, and the phases bench's thirty presets the next.
