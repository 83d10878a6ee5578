# phbuf: a slow shared tail gate delays the first edges after enable

The first form of the threshold-referenced nbias was 16 µA from the bias block into a 34 kohm rppd, driving the gates of twelve 20 µm / 2 µm tails, about 5 pF. Its time constant of about 0.2 µs held the converters off for the first few hundred nanoseconds after enable. In a hand run of the startup bench at tt on the merged extraction of the ring, the divider's clock first rose 319.5 ns after enable, against 94.3 ns with the mirrored tail, and over the last 128 ns of a run to 428 ns the ring gave 15.333 edges per fb edge, because the converters still dropped edges while nbias rose.

The fix is a larger current into a smaller resistor, 33 µA into 17 kohm, and shorter tails (19 µm / 1.5 µm) with half the gate area. The same hand run then read a divide ratio of 16.000 at 300 ns, with the first edge at 229.6 ns. Those eight copies sat on the threshold reference's diode node and slowed the bias block's start (doc/failures/bias-nbias-copy-on-tc.md), so the 33 µA now comes from a branch of its own into 22 kohm, with 13.2 µm / 1.5 µm tails. With that, a hand run of the startup bench at tt read 16.000 at 300 ns, with the first edge at 216.9 ns. The start-up sequence allows 1.5 µs for START.
