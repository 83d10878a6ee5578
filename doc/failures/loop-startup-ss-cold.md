# Whole-chip start-up stopped in its operating point at ss_cold

The blocks bench enables the whole chip from rest, and at ss_cold (1.14 V, -40 °C) every operating-point method failed and ngspice stopped with "timestep too small" at the first time point. The main cause is the detector. Each of its edge flops leaves qb with no path to either rail while its clock is low, and qb sits inside the reset loop (qb, up, the reset NAND and delay chain, node a), which has five inversions, so the solver finds only the loop's mid-level point (qb near 0.6 V) and gmin stepping fails. With the detector's behavioural stand-in, gmin stepping converged at once, and no other single stand-in helped. The disabled pump also left dummy and replica held only by subthreshold leakage, which is tiny at ss and -40 °C, and they are now tied to vctrl by small transmission gates while en is low, as are the inner nodes of the disabled vmid buffer. These alone did not get the start-up run through. A weak keeper on each flop's qb (0.15 µm / 1 µm NMOS and PMOS, driven from the complement path's first inverter) did, and with it the chip started and divided by 16 at ss_cold. The keeper now sits in pfd_drive. It moves the skew between up and upb (and dn and dnb) to 13 to 21 ps at tt, ss_hot, ff_cold and ss_cold in the detector check, and the phase_ok readings are unchanged.
