# Run (b)'s early step at ss_hot stalls once restarts keep every node

Once restarts kept the merged ring's dotted nodes (restart-dotted-ring-nodes.md), the CI run at 92354f9 read step_correction_sign -1 at ss_hot. The early step's offsets read -47.7, -35.6, -36.8, -37.1, -36.2 and -32.8 ps over its first six cycles, against a settled offset of 20.45 ps, so the trend over cycles 1 to 4 points away from the settled offset by 0.3 ps a cycle. The loop then takes the step back, within half of it after 9 cycles. With the old restart (CI run at 7d79f1c) the same run read -49.2, -44.2, -43.6, -41.9 and -39.3 ps and a sign of 1, so the old start, with 36 ring nodes at their DC values, had hidden the stall.

Cause: the start, not the loop's answer to the step. The two runs of run (b) share their start and differ only in the reference's first edge, so half their difference is the step's own response and half their sum, less the settled offset, is what the start does alone. The loop bench at ss_hot by hand at 92354f9 (same figures as CI) gives:

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 15 |
|---|---|---|---|---|---|---|---|---|---|
| Step response (ps) | 69.8 | 67.4 | 56.6 | 50.4 | 37.2 | 32.8 | 22.2 | 12.6 | -4.8 |
| Start alone (ps) | 1.7 | 11.4 | -0.6 | -7.2 | -19.5 | -20.4 | -26.1 | -28.7 | -33.1 |

The step response falls steadily from its read at cycle 1 and its sign is 1. The start alone rises by 11 ps in the first cycle and then settles about 28 ps below run (a)'s settled offset, so the transistor loop holds its lock about 28 ps earlier than the settling run with its fitted ring says. The early step is judged against run (a)'s offset, so it starts only about 40 ps from the transistors' own lock, and the start's first-cycle rise cancels its correction over cycles 1 to 4. Run (b)'s start therefore is not in lock at ss_hot. Why the transistor loop and run (a) disagree by 28 ps has not been traced. Both offsets are within the static phase error's 60 ps.

Fix: run (b) now starts in lock on transistors. From the trim run's state, with vctrl and C1 moved by the trim, the chip runs locked for six reference cycles from run (a)'s settled offset, and the two step runs start from that run-in's node voltages 3 ns before its next reference edge, with that edge moved 70 ps either way. The steps are read from the offset the run-in holds at its last edge, so run (a)'s settled offset no longer enters run (b). The loop bench at ss_hot by hand, before (92354f9) and after the change:

| Figure at ss_hot | Before | After |
|---|---|---|
| Offset the steps are read from (ps) | 20.45, run (a) | -1.05, the run-in's last edge |
| Run-in offsets (ps) | none | 20.9, 34.5, 27.4, 7.6, 0.7, -1.1 |
| Late step read a cycle after it is applied (ps) | 78.9 | 56.2 |
| Early step read a cycle after it is applied (ps) | -56.1 | -75.1 |
| Correction sign, late and early | 1, -1 | 1, 1 |
| Cycles to within half the step, late and early | 4, 9 | 4, 7 |
| Share of the step taken back by the end, late and early | 0.539, 0.585 | 0.841, 0.891 |
| Start alone at cycle 1 (ps) | 11.4 | -9.4 |
| CPU of run (b) (s) | 719 | 741 |

The step runs now start 3 ns before a reference edge rather than 1 ns before the divider's release, so together they took 459 s of CPU against 529 s, which pays back most of the run-in's cost (run (b) took 741 s against 719 s). The start alone still moves by about 10 ps over the step runs, because the filter's slow pole is not settled after six cycles, and the step's own response is ten times larger over cycles 1 to 4.

By hand at tt and ff_cold with the change, the run-in held 4.3 ps and 0.2 ps from run (a)'s settled offset, both steps read a correction sign of 1 at all three corners, and every step came within half of itself by the seventh cycle.
