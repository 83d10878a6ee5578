# Dummy-node follower off vctrl in fast silicon when hot

At ff, 125 °C and 1.26 V, with the passives at bcs, the loop with the real divider settled with fb 79.7 ps late after 136 cycles, and the balance bench read 83.72 ps, against the specification's 60 ps. No CI corner reached that point, because CI's fast corner is cold.

The follower that holds the pump's dummy node was a single stage with its output on one input drain. That input device ran with Vds equal to its Vgs, 0.178 V there and only 9 mV above its saturation voltage, while its partner's drain sat on the mirror diode at 0.417 V. At equal gate voltages the two drew currents 12.9% apart, and the mirror's two Vsd (0.355 and 0.595 V) added more, so the dummy sat 10.5 mV above vctrl. Of that, 7.75 mV came from the pair, 2.16 mV from the mirror and about 0.2 mV from the idle legs' current (DC operating points of the pump and its bias block, band 5, vctrl at the lock point). The idle source and sink nodes rest at the dummy, so at every pulse they shared the offset with vctrl, and the loop paid for that charge with a longer up pulse. The offset grew with vdd - vctrl by about 35 mV/V, which is why the static phase error had grown with the lock point at every corner. As a diagnostic, an ideal follower in place of the buffer took the balance bench to 27.17 ps.

The buffer now has a second stage, a PMOS of two load units at the whole tail current, so the first stage's output rests at the mirror diode's level and both input drains and both mirror drains match whatever vctrl is. A 1 pF Miller capacitor with about 20 kΩ of rppd in series keeps 76 to 94 degrees of loop margin over the corners, the crossings and the control window. Over tt, ss and ff at -40 and 125 °C and 1.14 and 1.26 V, in bands 0 and 7 at drops of 0.44, 0.64 and 0.84 V, the dummy sits 0.36 mV or less from vctrl and the margin is 76 to 97 degrees (DC and AC runs of the pump with its bias block by hand at ad6020d), and the balance bench reads 26.78 ps at the failing point, where the same loop run to the settling criterion by hand settled at 26.57 ps.
