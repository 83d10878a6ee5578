# Loop: figures at ff_cold changed between runs of the same circuits

Two CI runs of the same tree read a static phase error of 46.8 and 48.1 ps at ff_cold, run (b)'s step 53 and 65.5 ps and the agreement 7.5 and 7.97%, while tt and ss_hot repeated to the last digit. Nothing in the benches depends on time or on the order in which processes finish, so we compared what each run was given.

The ring's extracted netlist was not the same. Two builds of build/ring-merged/ring.spice from the same layout, made one after the other on the same machine, held the same 237 devices in the same order and the same 756 capacitors with the same values, but the capacitors came out in another order (the first difference at line 124). Magic keeps the coupling capacitors in a hash table and writes them in its order, and signoff's own extraction, which the earlier runs simulated, is made the same way. The order of the elements sets ngspice's node numbering and so the order of every sum in the matrix, which moves the results by rounding. At tt and ss_hot that stays below the printed digits, while at ff_cold the whole-chip runs carry it into picoseconds.

layout/ring_merge.tcl now sorts the capacitor lines on their two nets and value and renumbers them. The devices keep the order Magic writes, which was the same in every build, because that order deals the mismatch draws of the phases samples. Two builds now give the same file byte for byte, and the loop bench at ff_cold run twice on two such builds in separate clones reads the same figures (doc/attempts/ci_time-4.md).
