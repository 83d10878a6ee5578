# Run (b) corrected its phase step the wrong way

Run (b) starts the whole chip on transistors from run (a)'s final vctrl, trims vctrl in its own deck and places the reference 70 ps ahead of the first fb edge. At tt and ff_cold the offsets first grew (77 to 90 ps at tt) before they turned down, so correction_sign read -1. Two things added up. The trim read the ring's frequency from 20 to 40 ns, while the ring and its bias were still settling from the kick, and the ring drifts by about 0.1% over its first 100 ns (500.3 to 499.3 MHz at tt). A residual of 0.05% moves the offset by 16 ps a cycle, which is as much as the loop pulls back from a 70 ps step in one cycle. Once the detector's flops carried keepers, they also came out of the operating point with up held high, and with the reference held off nothing reset them, so the pump pulled vctrl down for the whole trim (533 to 636 MHz in 200 ns).

The loop decks now start both detector flops idle through .ic, and run (b) releases the divider at 200 ns and trims over the settled half of that time. A run of run (b) alone at tt and ff_cold then read correction_sign 1, with the offsets falling from 70 to 13 ps at tt and from 65 to 36 ps at ff_cold over the 16 cycles.
