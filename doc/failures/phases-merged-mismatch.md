# Phases: the merged extraction draws one mismatch for sixteen fingers

Once the benches simulated the ring's merged extraction, the phases bench read 1.96 to 12.30 ps over its 30 samples at tt, with 8 samples over 8 ps, against 3.6 to 10.6 ps with 6 over on signoff's own extraction (CI runs at 6f3347f and 72ef78c). The kit's mismatch models draw a device's length and width deviation once an instance (2 nm and 4 nm one sigma, whatever its size), and only the threshold and mobility terms shrink with the instance's area and multiplier. signoff's extraction holds one instance a finger, so the sixteen fingers of a ring pair average sixteen length draws, while the merged extraction, like the schematic, holds one instance with M=16 that takes a single draw. Because the draws follow the instances in order, each sample's draws also fall on other devices once the instance count changes, so a sample of one run is not the same sample in the other. Hand runs of six samples on signoff's extraction, with the converters unchanged, had read 4.3 to 10.6 ps (doc/attempts/supply_sensitivity-2.md).

We kept the merged extraction, because it halves the cost of every bench that simulates the ring, and for the nominal benches it reads the same figures. For the spacing row it is the more pessimistic of the two, and the row stays open with its figure from this netlist. Splitting the eight ring pairs back into fingers in the merged netlist would restore signoff's treatment of them and bring back 120 of the 237 instances that the merge removed, which is one way forward if the row comes within reach.
