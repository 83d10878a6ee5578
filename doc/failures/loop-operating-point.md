# Whole-loop operating point did not converge

The first closed-loop deck at tt (all blocks on transistors, band 4, vctrl preset) stopped in the operating point with "timestep too small" after gmin and source stepping failed. Swapping the detector and divider for their behavioural stand-ins made it converge, and the cause was the divider: its TSPC stages have no static path that fixes the stored state, so with a still clock the solver has no unique answer. The loop deck now holds div_rstb low through the operating point and releases it 2 ns into the transient, which the logic does in the same way after start-up.
