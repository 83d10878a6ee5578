# Phase buffer: a larger output inverter behind the same xi1p never switched

In attempt 6 on the phase spacing (doc/attempts/adjacent_phase_error-6.md) the output inverter went to 18 µm and 9 µm at 0.3 µm, with xi1p left at 2 µm / 0.26 µm. In hand runs of the phases bench at tt on a scratch copy of e2a7300, ph0 never crossed vdd/2 in band 0 of the preset's open-loop runs, for samples 1 and 13.

With the converter's nodes saved, the ring ran (p0 and n0 from 0.61 to 1.15 V) and amp swung from 0.18 to 1.15 V, but mid rose only to 0.49 V, so out never fell. xi1p only restores mid and is sized for today's output inverter, and it could not charge a gate 2.25 times larger within half a period of band 0, about 630 MHz there.

Fix: xi1p grows with the gate it drives (4.5 µm / 0.26 µm in that form). The form was not kept for its spacing, so circuits/phbuf.spice is unchanged. The larger form of attempt 4 (doc/failures/phbuf-second-stage-start.md) had its output inverter at 0.3 µm behind the same xi1p and may have failed the same way, which was not rerun.
