# Blocks at the corners and the crossings of the ranges

The blocks bench was run once at each corner of the sign-off and at each crossing that the specification's ranges allow, by hand and outside CI (`KOWLANE_CORNER=<corner> python3 benches/blocks.py`, one run a column, on this revision's schematic). Passives against transistors means slow transistors with the fast resistor and capacitor corners, and the reverse, at 1.2 V and 27 °C. The ss_cold run used a copy of the netlist in which the detector's flops carry a weak keeper on qb, because without it the whole-chip start-up run stops in its operating point there (doc/failures/loop-startup-ss-cold.md). That keeper is now part of circuits/pfd.spice, and the other columns were run just before it went in. The detector check alone, rerun with it at tt, ss_hot, ff_cold and ss_cold, gave the same phase_ok readings and 13 to 21 ps of skew between up and upb. Every column predates the drawn ring and the resized converter, so they describe the ring's schematic with its estimated wire loads. The start-up run has since moved to a bench of its own, and `make crossings` now runs benches/startup.py beside benches/blocks.py.

| Figure | tt | ss_hot | ff_cold | ss_cold (1.14 V, -40 °C) | ff_hot_low (1.14 V, 125 °C) | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|---|---|
| Range covered by the bands (MHz) | 353 to 817 | 311 to 681 | 394 to 918 | 313 to 706 | 425 to 923 | 427 to 891 | 300 to 761 |
| Least band overlap (MHz) | 155 | 98 | 206 | 110 | 170 | 131 | 172 |
| Band nearest 500 MHz at vmid | 4 | 2 | 6 | 2 | 7 | 7 | 2 |
| Kvco at vmid in that band (MHz/V) | -537 | -440 | -591 | -464 | -543 | -380 | -658 |
| Icp at vmid in that band (µA) | 16.9 | 14.2 | 20.9 | 11.7 | 22.6 | 21.8 | 13.6 |
| R (kΩ) | 12.4 | 13.8 | 11.0 | 13.5 | 11.3 | 11.1 | 13.6 |
| Crossover estimate Icp R abs(Kvco) / (2π 16) (MHz) | 1.11 | 0.86 | 1.36 | 0.73 | 1.38 | 0.92 | 1.21 |
| Model crossover (MHz) and phase margin (°) | 1.10, 64.5 | 0.86, 65.8 | 1.45, 62.5 | 0.67, 66.2 | 1.40, 62.5 | 0.92, 64.2 | 1.19, 63.4 |
| Pump mismatch, worst over bands and window (%) | 1.28 | 1.28 | 1.28 | 1.43 | 1.17 | 1.30 | 1.20 |
| df/dvdd over abs(Kvco) | 0.40 | 0.22 | 0.31 | 0.48 | 0.28 | 0.24 | 0.35 |
| Ring, and one phase buffer with its lane load (mA) | 3.86, 0.60 | 3.38, 0.40 | 4.45, 0.82 | 3.29, 0.54 | 4.62, 0.51 | 3.94, 0.53 | 3.82, 0.64 |
| Bias start-up (ns) | 67 | 126 | 42 | 76 | 106 | 83 | 65 |
| Whole chip from rest: first oscillation (ns), then divide ratio | 43, 16 | 72, 16 | 28, 16 | 50, 16 | 102, 16 | 231, 16 | 37, 16 |
| Reference spur (dBc) | -65.6 | -72.9 | -56.4 | -65.7 | -58.4 | -75.6 | -60.8 |

The range rows hold everywhere (cover_low at most 450 MHz, cover_high at least 550 MHz, overlap at least 5 MHz), and so does the spur. The tuning did not change with this revision, so ff_cold still reaches down only to 394 MHz, 12% below 450 MHz rather than the 15% the band plan asks for.

## Loop gain

The crossover estimate now runs from 0.73 MHz (ss_cold) to 1.38 MHz (ff_hot_low), 1.9 to 1, with tt at 1.11 MHz. Before this revision it ran from 0.78 to 2.57 MHz with tt at 1.58 MHz. The oscillator was not the cause, since Kvco at vmid in the kept band stays between -380 and -658 MHz/V and did not change. The pump's bias came from the beta multiplier alone and rose with temperature as 1/µ, from 6.1 µA at ss_cold to 15.1 µA at ff_hot_low. The pump now takes its bias from one unit of the beta multiplier and a threshold reference (Vgs/R) that falls slightly with temperature, 6.8 µA at tt, 5.6 µA at ss_cold and 7.7 µA at ff_hot_low (doc/failures/bias-loop-gain-temperature.md).

| Crossover estimate (MHz) | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|---|---|
| Before | 1.58 | 1.38 | 1.79 | 0.78 | 2.57 | 1.18 | 1.88 |
| Now | 1.11 | 0.86 | 1.36 | 0.73 | 1.38 | 0.92 | 1.21 |

## Temperature hold

benches/temperature.py keeps the band nearest 500 MHz at vmid at one end of the temperature range, from a tuning run of the ring with its phase buffers and lane loads, and then measures that band at the other end at the window's edges and at vmid. Each row below is one run of it (`KOWLANE_CORNER=<corner> python3 benches/temperature.py`). It prints the smallest distance between the drop needed for 500 MHz and the nearer window edge, over both directions. The corner's own temperature is replaced in every deck, and the frequencies it prints at both ends show the change took effect.

| Process corner | Band kept at -40 °C, its drop for 500 MHz at 125 °C (V) | Band kept at 125 °C, its drop for 500 MHz at -40 °C (V) | temperature_hold_margin_mv | CPU (s) |
|---|---|---|---|---|
| tt | 3, 0.567 | 4, 0.668 | 127 | 132 |
| ss_hot (ss, 1.14 V) | 2, 0.650 | 2, 0.649 | 190 | 129 |
| ff_cold (ff, 1.26 V) | 6, 0.583 | 7, 0.674 | 143 | 135 |
| ff_hot_low (ff, 1.14 V) | 7, 0.596 | 7, 0.637 | 156 | 125 |
| ss_rc_fast | 7, 0.678 | 6, 0.589 | 150 | 131 |
| ff_rc_slow | 1, 0.557 | 2, 0.672 | 117 | 116 |

One band holds 500 MHz over the whole range at every corner with at least 117 mV to spare, so no re-search is needed when the die warms or cools. ss_cold runs the same decks as ss_hot here, because only the temperature differs. The CPU times were taken while other simulations shared the machine. Each run is three ring transients at 40 ps steps, about 250 ns in all, because the search at the second end starts with the two bands either side of the first end's band and widens only when the nearest lies at the edge of that set.
