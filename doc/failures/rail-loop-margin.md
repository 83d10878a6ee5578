# Rail loop margin lost to the sense string's pole

The first loop-gain runs opened the loop at the amplifier's sense input and read phases that rose with frequency, which no physical loop does; that break left the sense string unloaded. Opened instead between vring and the top of the sense string (kilohms against the rail's ohm), the loop showed 14 degrees of margin at a 46 MHz crossover, and the supply rejection peaked above 0 dB near 40 MHz. The sense string's 3.6 kohm against the pair's input capacitance put a pole near 15 MHz. A 10 pF MIM capacitor across the string removes it, and the margin is now 49 to 56 degrees at 4 and 13 mA over every corner and crossing.
