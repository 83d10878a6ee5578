# phbuf: a converter with a linear input load halves Kvco

We replaced the converter's input pair with AC-coupled self-biased inverters (doc/attempts/supply_sensitivity-2.md), so each ring node saw a MIM capacitor in series with an inverter gate, a load that hardly depends on the ring's level. At tt in band 4 on the extracted ring, df/dvdd at fixed vdd - vctrl fell from -201 to +8 MHz/V as intended, but Kvco at vmid fell from -522 to -267 MHz/V with it. Today's input devices enter triode at the ring's high level, and their capacitance follows the ring's level against vss. The bottom of the ring's swing sits at vctrl, so the same capacitance that makes the ring follow vdd also supplies about half of its gain. With the linear load, band 0 at ss_hot ran at 483, 477 and 474 MHz at vdd - vctrl of 0.44, 0.54 and 0.64 V, the wrong way for the loop, and band 1 fell from 474 to 440 MHz over the first step. The bands then missed the specification's range at ff_cold both without ballast and with the 5.6 µm x 5.6 µm ballast that restores band 4 at tt, and at ss_hot with that ballast as well. A converter for this ring must keep an input load that follows vdd - vctrl.
