# CI time, attempt 4: the second step run paid for, and what did not work

Row: ci_time (own), CI within 30 minutes on 8 cores, and within about 9,000 s of CPU on the machine where the blocks bench at tt of commit 93c15ce takes 580 s, scaled by that bench's time on another.

Before: the CI run at 6f3347f took 21.6 minutes and 8,602 s of CPU on this 8-core AMD EPYC machine, where that blocks bench took 502 s, so about 9,900 s on the reference machine. Run (b) then gained a second whole-chip step run (the step either side of the settled offset), about 400 s of CPU a corner, so the cuts below first had to pay for that.

## What was tried

| Change | Run that measured it | Result | Kept |
|---|---|---|---|
| ngspice's KLU solver in every run (`option klu` in the benches' .spiceinit) | a 60 ns whole-chip transient at tt, and the phases deck of sample 16 | 14% and 8% less CPU, the same spacing to 1e-8 ps, but KLU reported a singular matrix at the operating point of the lock-band deck (blocks at tt) and of the whole chip with the detector's flops set, and the whole-chip transient at ff_cold then stopped with too many iterations | no |
| Run (b)'s two steps carried on from one snapshot of the trimmed deck just before the first reference edge (`snsave`, `snload`, the reference altered) | the loop bench at ff_cold, and a 40 ns whole-chip check against an uninterrupted run | at tt the continuation matched the uninterrupted run within 0.1 ps, but at ff_cold every resume moved vctrl by 3.4 mV and the oscillator's next edge by 120 to 128 ps, so both steps landed 240 ps late | no |
| Two whole step runs side by side, each from 0 s, after the one trim run | loop bench at ff_cold, run twice | run (b) 846 s of CPU against 582 s for one step at 6f3347f | replaced by the next row |
| The step runs, and run (c), started from every node voltage of their free run just before the divider's release, as operating-point constraints (`.ic`), so that neither repeats the 199 ns (run b) or 39 ns (run c) before it | a 40 ns whole-chip check at ff_cold against an uninterrupted run, then the loop bench at ff_cold | the next six oscillator edges within 2 ps and the first fb edge within 0.1 ps of the uninterrupted run; each step run 515 ns against 713 ns; the trim run saving every node costs 1.3 s of CPU more (96.5 against 95.2 s, run alone) | yes |
| The phases bench's start-up before its 20 measured cycles cut from 40 to 15 ns | the six samples over 8 ps, 16, 7, 10, 19, 2 and 28, on the same netlist | the same spacing within 0.01 ps (12.304, 10.183, 10.119, 8.747, 8.685, 8.437 ps), 49.5 to 61.9 s of CPU a sample against 63.9 to 78.8 | yes |
| The phases bench's main run at 40 ps steps | sample 16 | 12.818 against 12.304 ps | no |
| The flow on one thread (NUM_CORES = 1) | `bash flow/run.sh` | the same slacks, cells, areas and route violations to the last digit, 315 s of CPU against 394 and 312 s of wall time against 300 | yes |

The phases figures are from runs at tt with KOWLANE_SEED set, on build/ring-merged/ring.spice, whose devices are in the order of the CI run at 6f3347f, against that CI run's figures (phases bench, extracted ring). The loop figures are from `signoff sim signoff/kowlane.toml loop --corner ff_cold`.

## What it gave

The phases and flow cuts take about 450 and 80 s off. The second step run, started from the trim run's state, adds about 515 ns of whole-chip simulation a corner, and the state start takes 39 ns off run (c). The whole CI run below gives the total.

The first whole CI run with these changes, at 998ee2e, took 1,541 s (25.7 minutes) on 8 cores and 9,738 s of CPU, and failed at ss_hot, where the state start had lost run (b)'s trim (doc/failures/loop-state-start-trim.md). In that run every bench took 10 to 25% more CPU than in the hand runs above and in the CI run at 6f3347f, the flow for instance 406 s against 315 s alone and the detector bench 26 to 29 s against 22 s, so this machine's CPU time is not steady from hour to hour, and a figure scaled from one baseline run carries that error.

With the state start mended, CI at 6f82756 passed in 1,858 s (31.0 minutes) with 11,825 s of CPU. Its loop bench read the same figures, to the last digit, as hand runs of the same tree in three other folders at tt, ss_hot and ff_cold. Its benches took 1.3 to 1.8 times the CPU they take alone, and more than an hour earlier in the run at 998ee2e: the blocks bench at tt took 469 s against 348 s there and 257 s alone, and the flow 478 s against 406 s and 315 s alone. The blocks bench at tt of 93c15ce took 526 s alone in the hour before the run, against 502 s in the session of attempt 3. Scaled by that baseline the run is about 13,000 s, and scaled by its own blocks bench against the same bench alone it is about 7,100 s, so on this machine one CI run can't show whether the budget holds, and the row stays open.

| Bench | CPU a corner or sample at 6f82756 (s) | At 998ee2e (s) | At 6f3347f (s) |
|---|---|---|---|
| loop (two step runs) | 1,530 to 1,957 | 1,468 to 1,637, ss_hot failed | 1,043 to 1,328 (one step) |
| phases, 30 samples | 2,379 in all | 1,926 in all | 2,119 in all |
| blocks | 414 to 558 | 306 to 412 | 261 to 368 |
| startup, band search included | 197 to 320 | 188 to 277 | 155 to 252 |
| temperature | 114 to 118 | 101 to 111 | 80 to 91 |
| flow, once | 478 | 406 | 394 |

The last CI run, at 501e343, where the loop bench also measures the load on vctrl for run (c)'s model, passed in 1,872 s (31.2 minutes) with 12,337 s of CPU. Every figure but the agreement rows, which the load moves, read as at 6f82756, and the benches took about as long again (loop 1,619 to 2,077 s a corner, phases 2,649 s in all, flow 486 s). Scaled by the baseline of 526 s it is about 13,600 s.

## Where the rest is

The whole chip on transistors costs about 0.46 s of CPU a nanosecond at 40 ps steps at ff_cold (the trim run alone, 206 ns in 95 s). Per corner the loop bench simulates 206 ns of trim, two 515 ns step runs and about 830 ns of run (c), and the startup bench 450 ns, which is most of the budget over three corners. The phase buffers' rebuild is the next lever, because the twelve converters are 144 of the 522 MOS instances of a whole-chip run with its lane loads.
