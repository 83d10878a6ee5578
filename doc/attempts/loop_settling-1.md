# Loop settling within the CPU budget, attempt 1: looser simulator tolerances

Aim: let the whole-loop run at tt reach the 2 ps settling criterion (two successive 16-cycle windows) within 25 minutes of CPU.

The run with 40 ps steps and reltol 1e-3 costs about 17 s a reference cycle, and the filter's slow pole (27 cycles) needs well over 100 cycles to bring two windows within 2 ps. We tried reltol 2e-3 with 60 ps steps (about 30% faster) and trtol 2. Both moved the settled phase error by tens of picoseconds against runs with 20 and 30 ps steps, mostly through a 0.1% shift of the ring frequency and the divider edge being crossed in one or two steps (doc/failures/loop-time-step.md). The faster settings were dropped.
