# Blocks at the crossings of the ranges

The blocks bench was run once at each crossing that the specification's ranges allow, outside CI, with `make crossings` (the runs below were made on this revision's schematic, one blocks bench a crossing). Passives against transistors means slow transistors with the fast resistor and capacitor corners, and the reverse, at 1.2 V and 27 °C.

| Figure | ss_cold (1.14 V, -40 °C) | ff_hot_low (1.14 V, 125 °C) | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|
| Range covered by the bands (MHz) | 314 to 705 | 425 to 923 | 427 to 891 | 300 to 761 |
| Least band overlap (MHz) | 110 | 171 | 131 | 173 |
| Band nearest 500 MHz at vmid | 2 | 7 | 7 | 2 |
| Icp (uA) | 12.7 | 42.3 | 28.1 | 21.2 |
| R (kohm) | 13.5 | 11.3 | 11.1 | 13.6 |
| Crossover estimate (MHz) | 0.78 | 2.57 | 1.18 | 1.88 |
| Pump mismatch, worst (%) | -1.98 | 1.11 | 1.26 | 1.19 |
| df/dvdd over abs(Kvco) | 0.48 | 0.27 | 0.24 | 0.35 |
| Bias start-up (ns) | 47 | 124 | 94 | 66 |
| Reference spur (dBc) | not reached | -58.1 | -66.2 | -63.1 |
| Whole chip enabled from rest | ngspice stopped | ring at 198 ns, divides by 16 | ring at 204 ns, divides by 16 | ring at 159 ns, divides by 16 |

Two cases miss, and both are on the pending list. At ss_cold the start-up run of the whole chip from rest stopped with "timestep too small" at its first time point, so the bench ended there and the detector, divider and spur checks did not run at that crossing. The loop gain also spreads too far. The crossover estimate runs from 0.78 MHz at ss_cold to 2.57 MHz at ff_hot_low, which is 0.49 to 1.63 times its tt value of 1.58 MHz, against the 0.6 to 1.6 that the phase margin and jitter budgets allow. The cause is the beta multiplier. The pump current follows its output, 12.7 uA at ss_cold and 42.3 uA at ff_hot_low against 23.9 uA at tt, and the band scaling of the pump only takes out the part of the spread that the band search sees.
