# Error amplifier offset from unequal drain voltages

With one drain of the error amplifier's NMOS pair on vdd and the other on the source diode, the pair's DIBL held the replica node 20 mV below vctrl, which gave -1.8% mismatch across the window in the currents bench at tt (cp with the 4u/1u units). A second diode on the other drain, identical to the source diode, puts both drains at the same voltage and cut the offset to a few millivolts.
