# Crossings of the specification's ranges

Sign-off holds every row at tt, ss_hot and ff_cold. The specification also asks that each block's shortest bench be run once, outside CI, at the crossings that its ranges allow, before the corners count as closed. These are the four corners below (kowlane/spice.py). Passives against transistors means slow transistors with the fast resistor and capacitor corners, and the reverse, at the nominal supply and temperature.

| Crossing | Transistors | vdd (V) | Temperature (°C) | Resistors and capacitors | HBT |
|---|---|---|---|---|---|
| ss_cold | ss | 1.14 | -40 | wcs | wcs |
| ff_hot_low | ff | 1.14 | 125 | bcs | bcs |
| ss_rc_fast | ss | 1.2 | 27 | bcs | typ |
| ff_rc_slow | ff | 1.2 | 27 | wcs | typ |

## How they are run

`make crossings` runs the blocks, startup and temperature benches at each crossing, one bench at a time. KOWLANE_RING names the ring's merged extraction that `make layout` writes (build/ring-merged/ring.spice), which then stands in for circuits/ring.spice, so the ring is the extracted netlist that CI simulates and every other block is its schematic. Logs and run folders go to build/crossings/. `make crossings CROSSINGS=ss_cold CROSSING_BENCHES=blocks` runs a single case, and the target fails if any bench failed.

The runs recorded here were made with the circuits and layout/ring.tcl of commit 93c15ce, whose circuits have since changed only in their inline comment marker. They simulated signoff's own extraction of the ring (`signoff extract signoff/ring.toml ring`), which CI used until the merged extraction replaced it, and on which the blocks bench at tt read 208 of its 211 figures within 1% or 0.5 ps of the merged one (doc/attempts/ci_time-2.md). The start-up run at ss_cold was made again on the merged extraction at commit 92de076, after the bench was mended (below).

The detector bench was not run on its own, because the blocks bench runs the same detector check and prints every reading of it. The loop and phases benches were not run at the crossings, because neither is a block's shortest bench and the loop bench alone takes over 2,500 s of wall time a corner on the extracted ring. Static phase error, lock on transistors, power, model agreement and adjacent phase error therefore rest on the sign-off corners only.

As a check of the option, note that the temperature bench at ss_cold runs the same decks as at ss_hot, since it sets the temperature of every deck itself. It read 112.1 mV at ss_cold here, and the CI run at commit 72ef78c read 112 mV at ss_hot through signoff.

## Results

Limits are the specification's, except those marked (own), which are rows of our own in signoff/kowlane.toml, and (plan), which are budgets of the design that no row gates. A figure marked model is an estimate of the loop model from parameters that the same blocks run measured.

| Figure | ss_cold | ff_hot_low | ss_rc_fast | ff_rc_slow | Limit | Bench and source |
|---|---|---|---|---|---|---|
| Range covered by the bands (MHz) | 332 to 708 | 400 to 764 | 421 to 794 | 316 to 729 | 450 to 550 | blocks, extracted ring |
| Least overlap of adjacent bands (MHz) | 133 | 158 | 143 | 183 | 5 | blocks, extracted ring |
| Reference spur (dBc) | -64.9 | -56.8 | -62.2 | -62.6 | -35 | blocks, extracted ring |
| Phase margin (°) | 66.1 | 63.6 | 64.3 | 63.5 | 55 | blocks, model |
| Lock from reset, band search included (µs) | 13.4 | 13.4 | 13.4 | 13.4 | 40 | blocks, model with the RTL |
| Jitter, 10 kHz to 15 MHz (ps rms) | 9.81 | 6.49 | 6.34 | 8.12 | 15 | blocks, model |
| Open-loop crossover (MHz) | 0.78 | 1.20 | 0.95 | 1.17 | 0.6 to 1.8 (own) | blocks, model |
| Pump source and sink mismatch, worst over bands and window (%) | 1.43 | 1.17 | 1.30 | 1.20 | ±3 (own) | blocks, schematic |
| phase_ok at feedback leads of 10 and 2 ns, a reference lead of 2 ns, and 0.3 ns | 0, 0, 0, 1 | 0, 0, 0, 1 | 0, 0, 0, 1 | 0, 0, 0, 1 | 0, 0, 0, 1 (own) | blocks (detector check), schematic |
| Whole chip powered up from 0 V, then enabled in cal: divide ratio | 16.000 | 16.000 | 16.000 | 16.000 | 15.9 to 16.1 (own) | startup, extracted ring |
| The same: first oscillation after enable (ns) | 445.9 | 232.0 | 249.7 | 204.4 | | startup, extracted ring |
| The same: vdd - vmid at the end of the run (V), 440 ns after enable unless the divider had not started by then | 0.578, 568 ns after enable | 0.606 | 0.620 | 0.616 | | startup, extracted ring |
| Temperature hold, margin to the window's edge (mV) | 112.1 | 160.6 | 103.5 | 166.8 | 0 or more (own) | temperature, extracted ring |
| Band nearest 500 MHz at vmid, and Kvco at the lock point (MHz/V) | 2, -514 | 6, -548 | 7, -403 | 2, -661 | | blocks, extracted ring |
| Icp (µA), R (kΩ), C1 (pF), C2 (pF) | 11.7, 13.5, 77.3, 2.24 | 21.5, 11.3, 63.3, 1.84 | 21.8, 11.1, 63.3, 1.84 | 13.6, 13.6, 77.4, 2.24 | | blocks, schematic |
| Closed-loop bandwidth (MHz) | 1.17 | 1.94 | 1.46 | 1.94 | | blocks, model |
| Shares: ring, pump, resistor, bias, reference (ps rms) | 3.78, 3.92, 3.15, 7.52, 0.34 | 3.03, 3.31, 3.11, 3.49, 0.41 | 2.61, 3.44, 2.35, 3.99, 0.37 | 2.59, 3.43, 3.90, 5.67, 0.40 | | blocks, model |
| Ring phase noise at 1 MHz, free running (dBc/Hz) | -106.9 | -106.2 | -108.0 | -107.5 | -101 (plan) | blocks, model from the extracted ring's sensitivity and noise |
| Deterministic jitter, 20 mV at 1 MHz on vdd (ps peak to peak) | 3592 | 1401 | 1564 | 2302 | printed only | blocks, model |
| df/dvdd at fixed vdd - vctrl, over abs(Kvco) | 0.54 | 0.27 | 0.32 | 0.34 | 0.1 (plan) | blocks, extracted ring |
| Replica-bias pole over the crossover | 554 | 154 | 397 | 453 | 30 or more (plan) | blocks, extracted ring |
| Ring, and one phase buffer with its lane load (mA) | 3.80, 0.86 | 5.28, 0.95 | 4.56, 0.94 | 4.37, 1.05 | | blocks, extracted ring |
| Bias start-up from enable (ns) | 76 | 106 | 83 | 65 | 200 (plan) | blocks, schematic |
| CPU of the blocks, startup and temperature benches (s) | 564, 206 (merged extraction), 185 | 386, 210, 169 | 435, 328, 199 | 688, 345, 162 | | each bench |

Every row of the specification holds at all four crossings, and so does every row of our own. The start-up divide ratio at ss_cold holds only since the startup bench was mended (below). The range is tightest at ss_rc_fast, where the bands reach down to 421 MHz and the search keeps the top band (7), and the spur is highest at ff_hot_low. The supply sensitivity stays over the plan's tenth at every crossing and is worst at ss_cold (0.54, against 0.38 at tt), which adds to the supply_sensitivity row in signoff/pending.

## Temperature hold

The temperature bench keeps the band nearest 500 MHz at vmid at one end of the range (-40 or 125 °C) and finds the drop (vdd - vctrl) that the same band needs for 500 MHz at the other end. Its margin is the least distance from those drops to the nearer edge of the window (0.44 to 0.84 V).

| Crossing | Band kept at -40 °C, its drop for 500 MHz at 125 °C (V) | Band kept at 125 °C, its drop for 500 MHz at -40 °C (V) |
|---|---|---|
| ss_cold | 2, 0.694 | 1, 0.552 |
| ff_hot_low | 7, 0.658 | 6, 0.601 |
| ss_rc_fast | 7, 0.737 | 5, 0.556 |
| ff_rc_slow | 1, 0.607 | 2, 0.663 |

One band holds 500 MHz over the whole temperature range at every crossing. The least margin is at ss_rc_fast, where the band kept at -40 °C is the top one and needs 0.737 V at 125 °C.

## Start-up at ss_cold

At first the startup bench failed at ss_cold. Its run ended 440 ns after enable, the divider's output never rose, so the bench printed no divide ratio. The band search kept band 2, as the blocks bench did. The saved waveforms of that run show why. Power-up leaves vmid and vctrl near vdd, and cal pulls them down only slowly. By the end of the run vdd - vctrl had reached 0.469 V, and vmid was still 60 mV short of the vdd - 0.610 V at which it settles at this crossing (blocks bench). vctrl was therefore already 29 mV inside the window, but the ring had not started. At ss_hot the CI run read vdd - vmid of 0.568 V at the same time, and the ring there had started 303 ns after enable.

From 100 to 400 ns after power-up, vdd - vmid grew by 1.22 mV/ns. The vmid buffer's 87 µA sink at ss_cold (blocks bench) into C1 and C2 (79.6 pF) gives 1.09 mV/ns, so we think the buffer's sink current sets how long the ring waits. No run probed the buffer's current to confirm it.

The sequencer holds cal for 48 reference cycles (1.5 µs) before the band search starts, so the chip had time to start and the bench's fixed 450 ns run was too short. The run now goes on past 450 ns in steps of 128 ns while the divider has given fewer than three edges in the last 128 ns, up to the end of START, and prints where it ended (startup_run_ns). At tt, ss_hot and ff_cold the divider runs by 450 ns, so those runs end there as before, and the startup bench at tt read the same figures as before the change (`signoff sim signoff/kowlane.toml startup --corner tt` at commit 92de076, 141 s of CPU). At ss_cold the mended bench ran to 578 ns, 568 ns after enable. The ring first ran 445.9 ns after enable, and over the last 128 ns it gave 16.000 oscillator edges a feedback period at 440.2 MHz, with vdd - vmid at 0.578 V and vctrl 61 mV above vmid (KOWLANE_CORNER=ss_cold, merged extraction, commit 92de076, 206 s of CPU). An earlier hand run of the old bench's deck to 1 µs, outside the bench, had seen the ring start at the same 445.9 ns.
