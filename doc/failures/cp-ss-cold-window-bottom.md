# Pump mismatch at the bottom of the window at ss_cold

The crossing run of the currents bench at ss_cold (ss, 1.14 V, -40 °C, circuits/cp.spice and circuits/bias.spice as they stand) gives -11.5% mismatch at vdd - vctrl = 0.84 V (vctrl = 0.30 V) in bands 0, 3 and 7, and stays within 1% from 0.74 V up. The NMOS pair of the error amplifier needs more gate voltage at -40 °C, so its tail runs out of headroom when vctrl is 0.30 V. The bias current also falls to 6.2 uA there, so Icp at band 3 is 12.4 uA. Neither is fixed yet. A PMOS pair beside the NMOS pair, or a lower threshold for the tail, would be the next thing to try.
