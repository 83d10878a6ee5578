# Band bits carry the ripple past the rail

The whole chip free-running with its pump off and 20 mV at 1 MHz on vdd (benches/ripple.py at tt, branch integrate at ddfc342) read 18.2 ps of phase modulation at the ring against the model's 1.05 ps. Most of that reading was the start: vctrl drifts by about 1.7 mV after the run begins from .ic, and the fit's line and parabola leave part of the drift in the 1 MHz terms. A second run without the tone, subtracted edge by edge, leaves 4.4 ps at the ring and 10.2 ps at the far sampler, and vctrl's 1 MHz part then follows vring.

With the band bits driven from vdd as the logic drives them, the ring moves by 4.3 MHz/V, about 59 ps peak to peak before the loop, because each band capacitor's NMOS switch has the band bit itself on its gate, so its on-resistance follows vdd. The ripple deck held the bits quiet and the model's ring term has no such path, so neither side of the check saw it. Two minimum inverters on vring between each bit and the ring's switches brought it to 0.37 MHz/V in a scratch copy of the deck, at the cost of 0.19% of frequency in band 3. The detector's drives (0.58 MHz/V) and rail_ok as the blocks' enable (0.45 MHz/V) are the next paths. None of these fixes is made yet (doc/rail_integration.md on that branch).
