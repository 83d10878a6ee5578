# Start-up: a rise with the supply read as the first oscillation

In the CI run at commit 2513dae the startup bench printed a first oscillation of -4.7 ns at ff_cold. The bench took the divider clock's first rising crossing as the ring's first edge, but at ff_cold the divider's phase buffer rose with the supply at 5.3 ns, while the chip was still disabled (both its inputs at vdd), and stayed high until the ring started at 186 ns. Fix: loop.first_rise_after takes the first rise after enable and fails if there is none; the rerun by hand read 176.4 ns, and the CI run at 72ef78c read the same.
