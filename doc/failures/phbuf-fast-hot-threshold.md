# Phase buffer: no clock in fast silicon when hot

At ff_hot_low (ff, bcs, 125 °C, 1.14 V) the phases bench stopped with "no rise crossing of 0.57", ph0 sitting at vdd, on the merged extraction of the ring at 0ac28bb. The startup bench stopped the same way, and at tt with 1.14 V and 125 °C band 0 at vmid did not switch either. No corner of CI is fast and hot, and the temperature bench reads the ring's own nodes, so no row saw it.

A scratch run of the ring with every converter and lane load at ff_hot_low, band 0 at vmid (626 MHz), with the converter's nodes saved, showed why. The first-stage tail on nbias falls to about 143 µA there, so the first stage's outputs stay between 0.75 and 1.12 V. The second stage's tail node sits at that high level less the pair's Vgs, 0.38 to 0.47 V, and amp can't fall below it, so amp swung only from 0.41 to 0.84 V. The first inverter was skewed low (xi1p 3 µm / 0.26 µm against xi1n 8 µm / 0.4 µm) to speed the timed edge, its threshold sat below 0.41 V, and mid never rose above 0.11 V.

Fix: the first inverter's threshold sits near the middle of amp's swing (xi1p 8 µm / 0.26 µm, xi1n 4 µm / 0.4 µm), which amp crosses at every process, temperature and supply. In the same scratch run the rebuilt converter switched in all six segments (band 0 and band 7, at vmid and both window edges), with amp from 0.42 to 0.93 V and mid from 0 to 1.0 V in band 0 at vmid. The switching bench and its rows converter_switching and converter_swing (own) now run at -40 and 125 °C and at 1.14 and 1.26 V at every corner.
