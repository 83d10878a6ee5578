# phbuf: flat load resistors let the first stage swing into triode at ff_cold

With the threshold-referenced tail at 300 µA at tt, the tail carries about 420 µA at ff_cold and 200 µA at ss_hot, because it falls with temperature by design. The rppd loads hardly move with temperature (170 ppm/K), so the first stage's swing followed the current. With 3.5 kohm rppd loads, a trace of the buffered divider deck at ff_cold showed outn falling to 0.46 V with the tail node at 0.49 V, so the input devices went into triode on every cycle. In a hand run of the blocks bench at ff_cold on the merged extraction of the ring, df/dvdd over abs(Kvco) read 0.133, over the tenth of supply_rejection, against 0.049 at tt and 0.048 at ss_hot.

Loads of rsil, whose resistance rises 3,100 ppm/K, held the swing at 0.565, 0.599 and 0.594 V at ss_hot, tt and ff_cold in the same deck, and a scratch run of the lock band's supply step then read 0.022, 0.041 and 0.065 at tt, ss_hot and ff_cold. The temperature hold at ss_hot then fell to 4.8 mV, because part of the ring's fall in load at hot came from the first stage's swing falling with its current, so the rsil loads were not kept.

Two changes together took the error at ff_cold back under the tenth with the rppd loads kept (doc/attempts/temperature_hold-2.md). The threshold reference's PMOS devices are 2 µm long instead of 1 µm, because their pull from vdd moved the reference's drop and so the tails' current with vdd. The tails' gate sits higher, about 1.75 times Vgs(xtn1), on a smaller tail, so a given move of nbias moves the current less. The loads are 3.1 kohm.
