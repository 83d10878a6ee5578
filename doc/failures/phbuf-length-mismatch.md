# phbuf: the minimum-length output inverter spreads the edges

We first sized the converter against threshold mismatch alone, and the device sensitivities predicted about 2.0 ps rms on each converter edge. The two worst samples of the phases bench (seeds 7 and 16 at tt) were then split at the ring's own crossings, and the converters alone spread their edges by 3.1 and 4.0 ps rms, while the ring's spacings stayed within 3 ps. The kit also varies each device's length by 2 nm (one sigma, whatever its size), and a 2 nm longer xi2p (8 µm / 0.13 µm, the PMOS that drives the lane load on the timed edge) delays its edge by 1.4 ps. The second-stage devices xsb and xmb add about 0.6 ps each in the same way. The output inverter now runs at 0.2 µm with its width raised in proportion.
