# CI time, attempt 1: start-up run apart, blocks in parallel

Row: ci_time (own), CI within 45 minutes on 8 cores.

Before: 58 minutes, 27 for the benches and 30 for the planted faults, because the model fault reruns the blocks bench at three corners on two cores and the blocks bench carried the whole-chip start-up run (373 s of CPU a corner).

Change: the start-up run moved to its own bench (benches/startup.py), and the blocks bench runs its independent parts in three worker processes with one ngspice thread each. At tt on the schematic the blocks bench went from 763 to 305 s of wall time with every printed figure unchanged (run by hand in a copy of the project).

What it gave: the saving was outrun by the drawn ring. In the CI run at commit 1673cc9 the loop bench took 2816 to 3044 s of wall time a corner on the extracted ring, and each of the 30 phases samples 200 to 270 s of CPU, about twice the schematic's cost, because the extraction's coupling capacitors enter every whole-chip run.

Next: run (b) of the loop bench is the longest single process (1136 to 1411 s of CPU). Splitting the phases bench's preset search from its transient, or reusing the preset of sample 0 as a start for the others, and a cheaper run (b) are the places to look.
