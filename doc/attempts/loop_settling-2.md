# Loop settling within the CPU budget, attempt 2: fit the slow tail

Aim: as in attempt 1, a settled static phase error from the whole-loop run within its CPU budget.

We fitted the offsets of the last 32 cycles to a constant plus one exponential and took the constant as the static phase error once it stopped moving. On the 64-cycle run at tt the free fit ran its time constant to the edge of the allowed range, and with the time constant fixed anywhere from 20 to 30 cycles (R C1 is 27) the constant ranged from -9 to +9 ps with 5 to 6 ps rms left over, so the tail is not one clean exponential at this scatter. The fit was taken out. The loop bench now reads the static phase error from the last 16 of 64 cycles and reports settled = 0 with the change between the last two windows.

Next: a filter with its zero higher (C1 near 50 pF, with C2 trimmed to keep the phase margin) would shorten the tail by a third, and a faster run (fewer devices in the phase buffers and the detector's lock samplers) would allow more cycles.
