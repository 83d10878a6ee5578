# Run (b)'s early step at ss_hot stalls once restarts keep every node

Once restarts kept the merged ring's dotted nodes (restart-dotted-ring-nodes.md), the CI run at 92354f9 read step_correction_sign -1 at ss_hot. The early step's offsets read -47.7, -35.6, -36.8, -37.1, -36.2 and -32.8 ps over its first six cycles, against a settled offset of 20.45 ps, so the trend over cycles 1 to 4 points away from the settled offset by 0.3 ps a cycle. The loop then takes the step back, within half of it after 9 cycles. With the old restart (CI run at 7d79f1c) the same run read -49.2, -44.2, -43.6, -41.9 and -39.3 ps and a sign of 1, so the old start, with 36 ring nodes at their DC values, had hidden the stall.

Cause: the start, not the loop's answer to the step. The two runs of run (b) share their start and differ only in the reference's first edge, so half their difference is the step's own response and half their sum, less the settled offset, is what the start does alone. The loop bench at ss_hot by hand at 92354f9 (same figures as CI) gives:

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 15 |
|---|---|---|---|---|---|---|---|---|---|
| Step response (ps) | 69.8 | 67.4 | 56.6 | 50.4 | 37.2 | 32.8 | 22.2 | 12.6 | -4.8 |
| Start alone (ps) | 1.7 | 11.4 | -0.6 | -7.2 | -19.5 | -20.4 | -26.1 | -28.7 | -33.1 |

The step response falls steadily from its read at cycle 1 and its sign is 1. The start alone rises by 11 ps in the first cycle and then settles about 28 ps below run (a)'s settled offset, so the transistor loop holds its lock about 28 ps earlier than the settling run with its fitted ring says. The early step is judged against run (a)'s offset, so it starts only about 40 ps from the transistors' own lock, and the start's first-cycle rise cancels its correction over cycles 1 to 4. Run (b)'s start therefore is not in lock at ss_hot. Why the transistor loop and run (a) disagree by 28 ps has not been traced. Both offsets are within the static phase error's 60 ps.

Fix: not made. The row keeps its reading from the two runs as they are, so it stays on signoff/pending. The loop bench now prints the two halves (step_response_ps, step_common_ps, step_response_sign and step_common_read_ps), which no row reads. A start at the transistors' own lock would need that lock point first, which takes a longer transistor run.
