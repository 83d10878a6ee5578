# Rail drop moving with vdd

The change of vdd - vring between 1.26 and 1.12 V read 13 to 15 mV, over the 10 mV row. The loop tracked its reference within 1 mV, and the drop current itself moved: the beta multiplier's current rose 6.2% over the range, because the drain of its K device follows vdd and DIBL moved its threshold, and the string's sink added 3% of its own as its drain followed vdd. Longer PMOS mirrors (4 um) took the move only to 12 mV and slowed the core's start past the start pulse. A cascode on the K device, biased from two diodes fed by 60 kohm, and cascodes on both string sinks brought the dropout to 4 to 7 mV over the corners and crossings. The sense sink's cascode gate is filtered, because the diode stack carries about a fifth of vdd's ripple.
