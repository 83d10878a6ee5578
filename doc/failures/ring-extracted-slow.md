# Ring: slow once extracted

The drawn ring gives every node a metal3 track across all four stages between two vss shields, so the eight nodes carry the same wire and none couples to another. The extraction puts 64 fF on each node, on top of about 310 fF of devices, and the ring ran at 0.80 of its schematic. With the cells of adjacent_phase_error-2, the band nearest 500 MHz at vmid moved from band 4 to band 2 at tt (blocks bench, extracted ring, tt), which would leave ss_hot at band 0 with vctrl near the fast edge of the window and little room for a temperature drift.

We scaled every load of the ring and of its replica by 1.125 (diode 3.4 um, control device 9 um, rppd 4.5 um wide), which raises the current and the frequency at the same swing. At tt the bands at vmid now run from 605 MHz (band 0) to 432 MHz (band 7), the lock band is 4 again, the ring takes 4.40 mA against 3.95 mA, and the model's crossover reads 1.10 MHz with 64.5 degrees of margin (blocks bench, extracted ring, tt). The fixed capacitor had already gone from 10 um x 10 um to 3 um x 3 um in adjacent_phase_error-2, so the wiring now holds the place of most of it.
