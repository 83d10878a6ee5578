# Loop settled to a different point for each time step

To bring the whole-loop run at tt under its CPU budget we tried looser tolerances (reltol 2e-3, 60 ps steps). The loop then stalled with the feedback 110 ps late, where the same deck with 40 ps steps and reltol 1e-3 overshot to -50 ps and settled near -45 ps, and a run with 20 ps steps overshot to -146 ps. Two things were behind it. The ring runs about 0.1% faster with coarse steps, and a 0.1% frequency error left at the preset is worth about 110 ps of phase error at a 1.4 MHz crossover, which then decays only with the filter's slow pole. The coarse steps also jumped across the divider's 40 ps output edge in one or two steps, which put up to 50 ps of noise on single cycles. The loop run now uses 40 ps steps and reltol 1e-3, and it trims the preset vctrl in the loop deck itself, with the divider still in reset, so the oscillator starts within 0.01% of 500 MHz in the same simulation that closes the loop.
