# Loop settling within the CPU budget, attempt 3: the settling run with a behavioural ring and divider

Aim: a settled static phase error at every corner, from the specification's settling run, while the whole-chip run on transistors keeps the lock, count, sign and power figures.

## What was changed

The loop bench now has three runs. Run a keeps the detector, pump, filter and bias on transistors and puts one behavioural phase integrator in place of the ring, the phase buffers and the divider (kowlane/settle.py). The integrator is an XSPICE d_osc whose frequency follows the parabola through the preset's three tuning points, a d_fdiv by 16 with the divider delay that this bench measures, and a dac_bridge with 1 kohm behind it for fb. Its edge is set so that fb at the detector input rises as fast as the divider's own fb (108 ps, 10 to 90%, at tt). vctrl reaches it through one pole for the ring's replica-bias lag, which the bench measures as the phase the open ring loses after a 30 mV step of vctrl (381 ps at tt). The ring's own diode loads the bias block's ibias_ring.

The event models place breakpoints at their own edges, so the step grows to 0.5 ns between detector events. A first version integrated the phase in a B-source and lost its edges (doc/failures/loop-integrator-edges.md). Run a starts 2 ns behind the reference and stops once two successive checks, eight cycles apart, find the mean offsets of the last two 16-cycle windows within 2 ps, with a bound of 400 cycles.

Run b starts the whole chip on transistors from run a's final vctrl and C1 node, trims vctrl in its own deck, steps the reference 70 ps ahead of the first fb edge and runs 16 cycles. Run c, the whole chip from the preset with the 2 ns start for 24 cycles, runs beside them as a second ngspice process and gives the model comparison.

## What it gave

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Run a settled at cycle | 144 | 184 | 128 |
| Run a static phase error (ps) | 9.0 | 2.9 | 33.0 |
| Run a CPU per reference cycle, from its first 100 ns (s) | 2.8 | 2.7 | 3.3 |
| Run a CPU (s) | 250 | 301 | 240 |
| Run b locked, divide count | 1, 16 | 1, 16 | 1, 16 |
| Run b correction sign | -1 | 1 | -1 |
| Run c agreement with the model (%) | 5.4 | 5.2 | 6.5 |
| Whole bench CPU (s) | 1804 | 1626 | 1923 |

The time step and tolerances were checked at tt over 64 cycles of run a. A step limit of 0.25 ns instead of 0.5 ns moved single offsets by up to 3 ps and the mean of the last window by 0.07 ps. reltol 1e-4 instead of 1e-3 moved single offsets by up to 4.5 ps and the mean of the last window by 1.3 ps, at 1.8 times the CPU, so reltol 1e-3 does not yet meet the 1 ps we want from it on a tail that is still moving. A settled comparison was not run.

Run a does not reproduce the transistor loop. In run c the first cycle corrects 239 ps of the 2 ns start where run a corrects 285 ps, and the undershoot reaches -104 ps against -194 ps. In run b at tt the offsets grow from 77 to 90 ps over five cycles after the step before they turn (at ff_cold from 110 to 120 ps), so the transistor loop does not hold what run a settles to, and its first correction has the wrong sign by our definition. The first fb edge after the divider's reset comes about 8 ps early, because its stages start from their reset state, so run b reads its correction from the second edge on.

## Next

The ring's input capacitance on vctrl (about 0.4 pF with the pump's, against C2 of 2 pF) is missing from run a and slows the transistor loop's first cycles. It can be measured with a short AC run and added to the integrator. Run b also starts only 42 ns after the ring's kick, and in the open ring the period still creeps up by a few tenths of a picosecond a period at 20 to 30 ns, so part of the drift after the step may be the ring and bias still settling. A later divider release would show it, at about 60 ns more of whole-chip run in each deck. The larger gap, the equilibrium of the whole chip tens of picoseconds above run a's, needs a run of the whole chip long enough to settle, or run a with the real ring and divider swapped back in one at a time, to find which block moves it.
