# phbuf: unequal input loading skews phases 4 and 0

The first converter was a five-transistor amplifier with a mirror load, whose output-side input sees a larger Miller capacitance than the diode-side input. Each ring node carries three converters, so every p node had two diode-side inputs and every n node two output-side inputs, and the phases bench at tt (nominal models, band 3, vdd - vctrl = 0.64 V) read 12.1 ps, all of it in the spacings from phase 3 to 4 and from 7 to 0. We replaced the input stage with a diode-loaded pair that swings both drains equally, followed by the single-ended stage, and the same run reads 0.06 ps.
