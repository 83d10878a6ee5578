# phbuf: converter mismatch spreads the phase spacings

With the kit's mismatch models at tt (band 3, vdd - vctrl = 0.64 V, seeds 1 to 6), the phases bench read 5.5 to 19.4 ps, while the same runs measured at the ring's own differential crossings gave 0.9 to 3.9 ps, so most of the error came from the converters. The diode-loaded input stage had a gain of about one and the single-ended stage ran on 45 µA, so the offsets of the loads, of the second pair and of the first inverter all reached the output at slopes of 1.7 to 4.5 V/ns. We moved the input pair onto rppd loads for a gain of about 3, lengthened it to 0.34 µm so that the ring period stays (1902.5 ps against 1902.9 ps with nominal models), and enlarged the second stage and the inverter that times the rising edge, and the same six seeds now read 5.7 to 8.4 ps for 0.15 mA more per copy, which still leaves seed 2 above the specification's 8 ps.
