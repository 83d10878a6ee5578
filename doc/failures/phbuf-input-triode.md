# phbuf: converter inputs make the ring follow vdd

At tt, band 4 and vdd - vctrl = 0.64 V, the ring's df/dvdd at fixed vdd - vctrl read -220 MHz/V, 0.40 of abs(Kvco) against the tenth the loop budget assumes. The ring's node levels and its current hardly moved with vdd (within 4 mV of vdd and 0.6%), so the loss came from capacitance, and a scratch run with both rails of every converter and lane load moving with vdd turned df/dvdd into +46 MHz/V. The converter's first stage pulls its output 0.68 V below vdd when fully switched, so the input device on the ring's high level (vdd - 0.06 V) sits in deep triode with its drain near 0.52 V. That drain stays put against vss while the gate follows vdd, and the triode tail's current grows about 10% for 60 mV of vdd, so the input devices spend more of each cycle in triode, and the ring slows, as vdd rises. A cascode with its gate at vdd did not help, because its source sits near 0.7 V and leaves the input device in triode. A smaller first-stage swing does help (doc/attempts/supply_sensitivity-1.md), but it costs the converter gain that the phase spacing needs.
