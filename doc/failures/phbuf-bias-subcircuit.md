# phbuf: a bias subcircuit beside phbuf never reached the benches

The converter's tail bias first lived in a subcircuit of its own, phbias, in circuits/phbuf.spice, with one instance beside the twelve converters. Runs by hand read every subcircuit of the file, but signoff hands a command bench only the subcircuit named after each listed cell, so the blocks bench at ss_hot stopped at its first ngspice run with "unknown subckt: xphbias". Each converter now carries its own share of the branch (a 1 µm / 1 µm copy of the ring's ibias diode and a 1 µm / 2 µm diode on the common nbias net). The twelve copies in parallel are the same branch, so their offsets still move every tail alike, and the cell list keeps one entry a file.
