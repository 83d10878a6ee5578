# Phase buffer: a tail current that rises with temperature slows the ring at hot

With the rebuilt converter (doc/attempts/supply_sensitivity-4.md) the temperature hold failed at every corner, at -99.8 mV at tt and -183 mV at ss_hot in the CI run at fefefe9, against 171 and 114 mV in the CI run at 501e343. The same spread puts the band nearest 500 MHz at band 0 at ss_hot and band 7 at ff_cold. The runs of the rebuild checked supply rejection, range, spacing, start-up and the loop at tt, and the temperature bench was not among them. At tt and 1.14 V, band 5 kept at -40 °C ran 503.0 MHz at vmid there and 392.5 MHz at 125 °C (-22%), where the old converter's kept band moved about 2%.

The first-stage tail copies the ring's ibias, and that 10 µA comes from the beta multiplier. A scratch operating point at tt and 1.14 V put the tail at 184, 227 and 295 µA at -40, 27 and 125 °C. The input devices' capacitance carries about half of the ring's gain and grows with the tail current, so the ring slows at hot. The old triode tail on en ran 512, 365 and 235 µA, and its falling current had cancelled most of the ring's own slowdown. In hand runs of the hold at tt and 1.14 V, the old tail brought the kept band's move back to -5.2%, an ideal 250 µA sink to -16.8%, and a tail fed by the threshold reference alone (-10% over the range) to -14.2%. With that last tail the temperature bench at tt read 18.8 mV on scratch edits of 54da7e6, while a hand run at ss_hot still read -64.5 mV (against -183 mV).

Fix: the tails now sit on nbias, a gate voltage of about 1.75 times Vgs(xtn1) that the bias block makes from two copies of xtn1 under a cascode, mirrored into a resistor of the same kind as xtr. It is referenced to vss, so it does not follow vdd, and at a fixed gate the tail current falls by 52 to 58% from -40 to 125 °C over the corners (scratch operating point), about as the old triode tail's did. The loads, the tail size and the bias block's PMOS were then set against the switching at ss_hot, the settling of nbias, the swing at ff_cold and the bias block's start, each with a failure note of its own (phbuf-ctat-tail-ss-hot.md, phbuf-nbias-settling.md, phbuf-rppd-load-swing.md, bias-nbias-copy-on-tc.md). The runs are in doc/attempts/temperature_hold-2.md, and the CI run at b5c75c4 read margins of 103.3, 79.2 and 91.1 mV at tt, ss_hot and ff_cold.
