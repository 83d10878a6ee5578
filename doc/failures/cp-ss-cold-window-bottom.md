# Pump mismatch at the bottom of the window at ss_cold

The crossing run of the currents bench at ss_cold (ss, 1.14 V, -40 °C) gave -11.5% mismatch at vdd - vctrl = 0.84 V (vctrl = 0.30 V) in bands 0, 3 and 7, and stayed within 1% from 0.74 V up. The NMOS pair of the error amplifier needs more gate voltage at -40 °C, so its tail runs out of headroom when vctrl is 0.30 V, the pair's current falls below what the source diode needs, and the source collapses. A finer sweep of the same circuits shows how close the edge was: -1.98% at 0.84 V, -12.5% at 0.86 V and -90% at 0.90 V, so a few tens of millivolts of supply, threshold or bias decided the figure. We widened the pair from 20 µm to 60 µm (L = 0.5 µm), which lowers its gate-source voltage in weak inversion and moves the edge to about 0.90 V. The worst mismatch at ss_cold is now -0.17% at 0.84 V and 1.43% over the window, with -0.9% at 0.88 V. The bias no longer collapses either: the pump's bias is 5.6 uA at ss_cold against 6.8 uA at tt (it was 6.1 against 9.9 uA), see bias-loop-gain-temperature.md.
