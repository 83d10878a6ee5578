# Ring: the merged extraction ran 5% slow

Our own flat extraction of the drawn ring (layout/ring_merge.tcl, fingers merged) first read band 0 at the fast edge of the window at 714.9 MHz against 757.2 MHz on signoff's extraction (blocks bench, tt). The kit's MOS models add a pre-layout estimate of the junction and overlap wiring unless pre_layout=0 is given, and on an extracted netlist that estimate comes on top of the wiring the extraction already holds. signoff sets pre_layout=0 on its own extraction, and it matched our netlist against the schematic without it, because the match compares devices and nets, not instance parameters.

The script now appends pre_layout=0 to every MOS line, and ties the ten rppd pieces that connect to nothing to vss through 1e15 ohm, because left floating they gave ngspice no operating point. The blocks bench at tt then read 208 of its 211 figures within 1% or 0.5 ps of signoff's extraction (doc/attempts/ci_time-2.md).
