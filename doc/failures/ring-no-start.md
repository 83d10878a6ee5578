# ring: stays at its common-mode point after en

The first ring netlist is exactly symmetric, so after en rose at tt (band 3, vdd - vctrl = 0.64 V) every node settled at 0.93 V and the ring never started, because the simulator has no noise to push it off that point. A small capacitor on p0 now returns to a kick node that falls about 5 ns after en, once the replica bias has turned the tails on, and every other node carries a matching capacitor to vss so the running ring stays balanced.
