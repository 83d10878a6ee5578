# Loop: figures at ff_cold changed between runs of the same circuits

Two CI runs of the same tree (72ef78c and 93c15ce, which differ only in comments and docs) read a static phase error of 46.8 and 48.1 ps at ff_cold, run (b)'s step 53 and 65.5 ps and the agreement 7.5 and 7.97%, while tt and ss_hot repeated to the last digit. Nothing in the benches depends on time or on the order in which processes finish, so we compared what each run was given.

The ring's netlist was not always the same. Two builds of build/ring-merged/ring.spice from the same layout, made one after the other on this machine, held the same 237 devices in the same order and the same 756 capacitors with the same values, but the capacitors came out in another order (the first difference at line 124). Magic keeps the coupling capacitors in a hash table and writes them in its order. The order of the elements sets ngspice's node numbering and so the order of every sum in the matrix, which moves the results by rounding. Any such change also moves ngspice's time grid, and at ff_cold, where the edges are fastest, edge times read from a 40 ps grid move by picoseconds. The CI run at 6f3347f, whose netlist had its own capacitor order, read 47.03 ps at ff_cold, and the same circuits with the sorted netlist read 48.91 ps.

layout/ring_merge.tcl now sorts the capacitor lines on their two nets and value and renumbers them. The devices keep the order Magic writes, which was the same in every build, because that order deals the mismatch draws of the phases samples. Two builds now give the same file byte for byte, and the loop bench at ff_cold, run twice on two such builds in separate clones, read the same figures to the last digit (doc/attempts/ci_time-4.md).

We did not find what differed between the runs at 72ef78c and 93c15ce themselves. They simulated signoff's own extraction, which two `signoff extract` runs here gave byte for byte the same, and they ran on machines whose CPU times differed by a factor of 1.6. What repeats is therefore shown for runs on one machine. Figures at ff_cold that rest on a few edge times, such as run (b)'s step, should be read to about a picosecond.
