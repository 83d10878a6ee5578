# Restarts dropped the merged ring's dotted nodes

Runs (b) and (c) of the loop bench start from the node voltages of a paused free run, held by an operating point at the rest. The saved nodes were kept only when the instance before the last dot was one of the deck's own subcircuits. The merged extraction (build/ring-merged/ring.spice) names 36 ring nodes after a device and its terminal, such as sg13_lv_nmos_NP9FEQ_6.D, the bottom plate of a band capacitor, and the stage tails and the inner nodes of the replica and the kick are named the same way. Those nodes failed the test, so every restart put them back at their DC values.

In an emulation the ring's crossings moved by -4.5 ps in the first cycle at tt and by -10.9 ps after seven cycles at ss_hot, against -0.05 ps with the nodes kept. The 70 ps steps of run (b) therefore started 8 to 16% off, and run (c)'s start 0.3 to 0.5% off.

kowlane/loop.py now follows a node's name down the deck's own instances and keeps the rest of the name as the node, dots included. Nodes inside the kit's subcircuits and the PSP transistors' inner nodes (under n.<instance>) are still left out. On the listing of the CI run at 7d79f1c the new filter keeps the same 271 nodes as before and the 36 dotted ring nodes besides. tests/test_loop.py checks the filter on dotted names.
