# Start-up run: no operating point with the extracted ring at tt

The startup bench enables the whole chip from rest in cal (benches/startup.py, loop.startup). In the CI run at commit 1673cc9, with the ring's extracted netlist, its deck at tt found no operating point: dynamic and true gmin stepping and source stepping all failed, and the transient's first point stopped with "timestep too small" at node ref. The same run on the ring's schematic had passed at tt, ss_hot and ff_cold inside the blocks bench, and the loop bench's runs, which start from preset voltages, run on the extracted ring at every corner.

The cause is not found yet. The next step is to run the deck by hand with the extracted ring and give the operating point a start (an .ic or .nodeset on the ring's nodes and on the detector's flops, as the detector keepers did for ss_cold in loop-startup-ss-cold.md), then see whether the ref source's own edge at t = 0 is what the solver cannot take.

Run by hand from that CI run's deck with a 0.2 ns stop, the operating point fails the same way, and `.option rshunt=1e12` does not help, so the ten pieces of floating metal that the extraction ties to ground through 1e15 ohm (eight at one height across the stages, two in the bias section; what they belong to was not traced) are not the cause on their own. Those pieces are unused metal that layout/ring.tcl should not draw in any case.
