# Rail rejection lost through the sense sink's gate

The first regulator read only 16 dB of rejection at 1 MHz at tt, although its loop gain there was 33 dB. A node-by-node AC run showed vring at 0.144 of the supply ripple and vsense, the sense string's lower end, at only 0.005. The sinks' bias nb carried 2.7% of vdd's ripple from the beta multiplier's PMOS mirror, and the sense sink turned it into a ripple current across the 8.6 kohm string, which the amplifier cannot tell from a move of vring. The sense sink's gate (and later the amplifier's tail) now sits on nbf, nb through 1 Mohm and 5.4 pF, bypassed during the start pulse. The reference string's sink stays on nb, because its drain carries the full ripple and its overlap would couple it into nbf, and the reference filter removes that ripple anyway.
