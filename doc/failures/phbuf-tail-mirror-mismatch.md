# phbuf: a bias mirror in every converter spreads the phases

In attempt 3 on the supply sensitivity, the converter's first-stage tail first took its current from a mirror of its own: a 2 µm / 1 µm PMOS on the ring's ibias node into a 2 µm / 2 µm NMOS diode, and an 80 µm / 2 µm tail forty times that diode. At tt on the extracted ring the phases bench then read 10.3 to 33.3 ps over samples 1, 7, 10, 13, 16 and 19, against 4.3 to 10.6 ps with today's converter. The two small devices set each converter's tail current on their own, so their offsets gave every converter its own current and its own delay. With one shared diode branch (8 µm / 1 µm PMOS, 8 µm / 2 µm diode) feeding every tail, the same six samples read 4.95 to 9.55 ps, and the converters differ in tail current only by the tails' own offsets, over 160 µm² each.
