# Phase buffer: a tail mirrored from the ring's bias makes the ring follow temperature

The rebuilt phase buffer mirrors its 250 µA first-stage tail from the ring's ibias node (doc/attempts/supply_sensitivity-4.md), so the tail no longer follows vdd. The ring's 10 µA comes from the bias block's beta multiplier, whose current rises about 1.7 times from -40 to 125 °C, and the buffers' input capacitance, which carries about half of the ring's gain, grows with the tail current.

In the CI run at fefefe9 the temperature bench read the band kept at -40 °C at tt and 1.14 V (band 5, 503.0 MHz at vmid) at 392.5 MHz at 125 °C, where the old triode tail, whose current fell with temperature, had let the kept band move from 512.6 to 502.6 MHz (CI run at 501e343). temperature_hold read -99.8, -183.2 and -150.7 mV at tt, ss_hot and ff_cold against 171, 114 and 168 mV before. The same spread puts the band nearest 500 MHz at band 0 at ss_hot and band 7 at ff_cold. The runs of the rebuild checked supply rejection, range, spacing, start-up and the loop at tt, and the temperature bench was not among them.

Fix, proposed and not yet in the circuits: a tail current that holds still against vdd and falls with temperature as the triode tail's did, for example the long tail's gate on a voltage that the supply hardly moves, or a mirror of the bias block's threshold reference in place of its beta multiplier. It must be checked on the temperature bench at every corner as well as on supply rejection and range.
