# Phase buffer: an AC-coupled, self-biased second stage spread the spacing

One rebuild of the converter kept the first stage and fed each of its outputs through a 0.15 pF cap_cmim into an inverter biased at its own threshold by an NMOS and PMOS pair in triode (0.15 µm / 2 µm, gates on en and its complement), with cross-coupled keepers between the two inverters' outputs. It switched at ff_hot_low and at tt, because the bias follows the inverter's threshold wherever the first stage's common mode sits. Two forms were run at tt by the phases bench on scratch copies of 0ac28bb (merged extraction of the ring):

| Form | Samples 1 to 4 (ps) | No mismatch (ps) |
|---|---|---|
| One converter a phase, as today | 17.67, 15.86, 11.86, 11.52 | not run |
| One converter a ring stage, phases k and k+4 from the two inverters | 20.59, 13.58, 8.12, 15.12 | 10.51 |

Against 3.89 ps rms for the converter of that time over seeds 1 to 8, both were far worse. The run without mismatch put phases 4 to 7 about 10 ps ahead of phases 0 to 3.

Cause: with AC coupling, the inverter's input settles where the mean current through its bias devices is zero, not at its threshold. The triode pair conducts differently when the output is high and when it is low, so its ratio sets the duty cycle, and a few per cent in that ratio moves each edge by about ten picoseconds. The tiny bias devices carry large width and threshold draws, and the park devices on the two inputs differ (PMOS on one, NMOS on the other), which gave the systematic offset of the second form.

Fix: the timed path stays DC-coupled. The kept converter shares its first stage between phases k and k+4 in three slices and keeps the mirror second stage (doc/attempts/adjacent_phase_error-8.md).
