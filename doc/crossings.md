# Crossings of the specification's ranges

Sign-off holds every row at tt, ss_hot and ff_cold. The specification also asks that each block's shortest bench be run once, outside CI, at the crossings that its ranges allow, before the corners count as closed. These are the four corners below (kowlane/spice.py). Passives against transistors means slow transistors with the fast resistor and capacitor corners, and the reverse, at the nominal supply and temperature.

| Crossing | Transistors | vdd (V) | Temperature (°C) | Resistors and capacitors | HBT |
|---|---|---|---|---|---|
| ss_cold | ss | 1.14 | -40 | wcs | wcs |
| ff_hot_low | ff | 1.14 | 125 | bcs | bcs |
| ss_rc_fast | ss | 1.2 | 27 | bcs | typ |
| ff_rc_slow | ff | 1.2 | 27 | wcs | typ |

## How they are run

`make crossings` runs the blocks, startup, temperature and switching benches at each crossing, one bench at a time. KOWLANE_RING names the ring's merged extraction that `make layout` writes (build/ring-merged/ring.spice), which then stands in for circuits/ring.spice, so the ring is the extracted netlist that CI simulates and every other block is its schematic. Logs and run folders go to build/crossings/. `make crossings CROSSINGS=ss_cold CROSSING_BENCHES=blocks` runs a single case, and the target fails if any bench failed.

The runs recorded here were made with the circuits of commit 4db5670 (the stage converters), one crossing a process, four at once on an 8-core Intel Xeon at 2.0 GHz shared with other runs, so their CPU figures read high. The circuits have not changed since. The detector bench was not run on its own, because the blocks bench runs the same detector check and prints every reading of it. The loop and phases benches were not run at the crossings, because neither is a block's shortest bench and the loop bench alone takes over 2,000 s of CPU a corner on the extracted ring. Static phase error, lock on transistors, power, model agreement and adjacent phase error therefore rest on the sign-off corners only.

## Results

Limits are the specification's, except those marked (own), which are rows of our own in signoff/kowlane.toml, and (plan), which are budgets of the design that no row gates. A figure marked model is an estimate of the loop model from parameters that the same blocks run measured.

| Figure | ss_cold | ff_hot_low | ss_rc_fast | ff_rc_slow | Limit | Bench and source |
|---|---|---|---|---|---|---|
| Range covered by the bands (MHz) | 301.9 to 672.5 | 392.9 to 779.0 | 384.0 to 756.5 | 317.6 to 763.3 | 450 to 550 | blocks, extracted ring |
| Least overlap of adjacent bands (MHz) | 115.0 | 143.6 | 125.5 | 164.4 | 5 | blocks, extracted ring |
| Reference spur (dBc) | -65.4 | -55.9 | -65.0 | -60.8 | -35 | blocks, extracted ring |
| Phase margin (°) | 64.8 | 62.8 | 62.8 | 63.6 | 55 | blocks, model |
| Lock from reset, band search included (µs) | 13.4 | 13.4 | 13.4 | 13.4 | 40 | blocks, model with the RTL |
| Jitter, 10 kHz to 15 MHz (ps rms) | 11.92 | 6.81 | 5.64 | 7.49 | 15 | blocks, model |
| Open-loop crossover (MHz) | 0.76 | 1.03 | 0.88 | 0.96 | 0.6 to 1.8 (own) | blocks, model |
| Pump source and sink mismatch, worst over bands and window (%) | 1.43 | 1.17 | 1.30 | 1.20 | ±3 (own) | blocks, schematic |
| phase_ok at feedback leads of 10 and 2 ns, a reference lead of 2 ns, and 0.3 ns | 0, 0, 0, 1 | 0, 0, 0, 1 | 0, 0, 0, 1 | 0, 0, 0, 1 | 0, 0, 0, 1 (own) | blocks (detector check), schematic |
| df/dvdd at fixed vdd - vctrl, over abs(Kvco) | 0.049 | 0.020 | 0.068 | 0.022 | 0.1 (own) | blocks, extracted ring |
| vdd - vmid (V), and its move from 1.14 to 1.26 V (mV), reference before commit 2d8b6be | 0.697, 11.2 | 0.559, 8.5 | 0.725, 14.1 | 0.572, 7.3 | 0.59 to 0.69 (own) | blocks, schematic |
| The same with the lifted reference of commit 2d8b6be | 0.645, 24.7 | 0.606, 14.1 | 0.675, 21.2 | 0.637, 16.3 | 0.59 to 0.69 (own) | vmid, schematic |
| Whole chip enabled in cal from its disabled operating point: divide ratio | 16.000 | 16.000 | 16.000 | 16.000 | 15.9 to 16.1 (own) | startup, extracted ring |
| The same: first oscillation after enable (ns) | 165.2 | 200.0 | 153.3 | 181.9 | | startup, extracted ring |
| Temperature hold, margin to the window's edge, worst of both supply ends (mV) | 79.3 | 90.6 | 15.9 | 99.0 | 0 or more (own) | temperature, extracted ring |
| Divider tap edges missed in the temperature runs | 0 | 0 | 0 | 0 | 0 (own) | temperature, extracted ring |
| Edges missed at the divider tap and a far sampler, bands 0 and 7 at vmid and both window edges | 0 | 0 | 0 | 0 | 0 (own) | switching, extracted ring |
| Least swing of those outputs over vdd, and the slowest 20 to 80% rise at the far sampler (ps) | 1.035, 106.5 | 1.003, 122.8 | 1.030, 99.4 | 1.012, 93.0 | 0.9 (own) | switching, extracted ring |
| Band nearest 500 MHz at vmid, and Kvco at the lock point (MHz/V) | 2, -503 | 4, -461 | 6, -400 | 2, -547 | | blocks, extracted ring |
| Icp (µA), R (kΩ), C1 (pF), C2 (pF) | 11.5, 13.5, 77.3, 2.24 | 19.6, 11.3, 63.3, 1.84 | 20.4, 11.1, 63.3, 1.84 | 13.8, 13.6, 77.4, 2.24 | | blocks, schematic |
| Closed-loop bandwidth (MHz) | 1.16 | 1.64 | 1.37 | 1.57 | | blocks, model |
| Shares: ring, pump, resistor, bias, reference (ps rms) | 9.03, 3.88, 3.13, 5.97, 0.33 | 3.70, 3.10, 3.14, 3.63, 0.38 | 2.49, 3.36, 2.40, 2.92, 0.36 | 3.36, 3.15, 3.48, 4.76, 0.37 | | blocks, model |
| Ring phase noise at 1 MHz, free running (dBc/Hz) | -100.1 | -104.9 | -109.0 | -106.0 | -101 (plan) | blocks, model from the extracted ring's sensitivity and noise |
| Deterministic jitter, 20 mV at 1 MHz on vdd (ps peak to peak) | 329 | 116 | 339 | 146 | printed only | blocks, model |
| Replica-bias pole over the crossover | 621 | 293 | 404 | 680 | 30 or more (plan) | blocks, extracted ring and model |
| Ring, and stage 0's converter with the lane loads of phases 0 and 4 (mA) | 4.77, 1.76 | 4.08, 1.63 | 5.64, 1.81 | 3.34, 1.88 | | blocks, extracted ring |
| Bias start-up from enable (ns) | 80 | 143 | 97 | 84 | 200 (plan) | blocks, schematic |
| CPU of the blocks, startup, temperature and switching benches (s) | 769, 270, 360, 47 | 684, 204, 448, 45 | 756, 259, 404, 44 | 733, 263, 358, 46 | | each bench |

Every row of the specification holds at all four crossings. Of our own rows, every one held except vmid_drop, whose band (0.59 to 0.69 V) the old reference's drop left at each crossing, because the beta-multiplier unit in a resistor goes as 1/(µR) and separates where transistors and passives sit at opposite corners. The lifted reference holds it at all four (vmid bench below). That drop is also what left the temperature hold only 15.9 mV at ss_rc_fast, and with the lifted reference the hold there reads 94.0 mV (below). There the band kept at -40 °C is band 6, picked at that high drop, and at 125 °C it needs 0.824 V for 500 MHz from 1.14 V. The converter of commit 0ac28bb gave the same there, a margin of 15.4 mV with 0.825 V (temperature bench at ss_rc_fast by hand, merged extraction), so the stage converters did not cause it.

The converters switch at every crossing, in bands 0 and 7 at vmid and at both window edges, which the converter of commit 0ac28bb did not do at ff_hot_low (doc/failures/phbuf-fast-hot-threshold.md). The ring's phase noise at ss_cold (-100.1 dBc/Hz) misses the plan's -101 dBc/Hz, and the ring's share of the jitter is largest there, but the jitter row holds with 3.1 ps to spare. The converter of commit 0ac28bb read -99.6 dBc/Hz and 12.00 ps there (blocks bench at ss_cold by hand, merged extraction), so this too predates the stage converters.

## vmid bench

The vmid bench was run by hand at the four crossings on the schematic bias block and filter. With the reference of commit 624f76e, which is the one of the table above, its drop at the crossing's own supply and the move from 1.14 to 1.26 V read 0.697 V and 11.2 mV at ss_cold, 0.559 V and 8.5 mV at ff_hot_low, 0.725 V and 14.1 mV at ss_rc_fast, and 0.572 V and 7.3 mV at ff_rc_slow, so the drop left its band at every crossing (doc/attempts/vmid_drop-1.md).

The reference was then rebuilt as a PMOS diode and an rhigh resistor less a lift of two threshold units in rsil (doc/attempts/vmid_drop-3.md). With it, at commit 2d8b6be, the drop reads 0.645 V at ss_cold, 0.606 V at ff_hot_low, 0.675 V at ss_rc_fast and 0.637 V at ff_rc_slow, each inside 0.59 to 0.69 V, and it moves 24.7, 14.1, 21.2 and 16.3 mV from 1.14 to 1.26 V there. The supply move is held at tt only. With the new reference the temperature bench was run again at two crossings (by hand at 4672907, merged extraction, one core each). At ss_rc_fast the band kept at -40 °C from 1.14 V is band 5, picked at a drop of 0.638 V, and the hold's margin is 94.0 mV against 15.9 mV with the old reference. At ff_hot_low it is 134.4 mV against 90.6 mV. The divider tap missed no edge in either. The blocks, startup and switching benches, and the temperature bench at ss_cold and ff_rc_slow, were not run again with the new reference, so the other figures of the table above are those of the old one.

## Temperature hold

The temperature bench keeps the band nearest 500 MHz at vmid at one end of the range (-40 or 125 °C) and finds the drop (vdd - vctrl) that the same band needs for 500 MHz at the other end. Its margin is the least distance from those drops to the nearer edge of the window (0.44 to 0.84 V). The table gives the 1.14 V supply end, and the margin above takes both ends.

| Crossing | Band kept at -40 °C, its drop for 500 MHz at 125 °C (V) | Band kept at 125 °C, its drop for 500 MHz at -40 °C (V) |
|---|---|---|
| ss_cold | 2, 0.761 | 1, 0.604 |
| ff_hot_low | 6, 0.663 | 4, 0.531 |
| ss_rc_fast | 6, 0.824 | 4, 0.584 |
| ff_rc_slow | 2, 0.618 | 1, 0.539 |

One band holds 500 MHz over the whole temperature range at every crossing.

## Start-up at ss_cold

This section records a run at commit 92de076, before the vmid drop and the disabled start. At first the startup bench failed at ss_cold. Its run ended 440 ns after enable, the divider's output never rose, so the bench printed no divide ratio. The band search kept band 2, as the blocks bench did. The saved waveforms of that run show why. Power-up leaves vmid and vctrl near vdd, and cal pulls them down only slowly. By the end of the run vdd - vctrl had reached 0.469 V, and vmid was still 60 mV short of the vdd - 0.610 V at which it settles at this crossing (blocks bench). vctrl was therefore already 29 mV inside the window, but the ring had not started. At ss_hot the CI run read vdd - vmid of 0.568 V at the same time, and the ring there had started 303 ns after enable.

From 100 to 400 ns after power-up, vdd - vmid grew by 1.22 mV/ns. The vmid buffer's 87 µA sink at ss_cold (blocks bench) into C1 and C2 (79.6 pF) gives 1.09 mV/ns, so we think the buffer's sink current sets how long the ring waits. No run probed the buffer's current to confirm it.

The sequencer holds cal for 48 reference cycles (1.5 µs) before the band search starts, so the chip had time to start and the bench's fixed 450 ns run was too short. The run now goes on past 450 ns in steps of 128 ns while the divider has given fewer than three edges in the last 128 ns, up to the end of START, and prints where it ended (startup_run_ns). At tt, ss_hot and ff_cold the divider runs by 450 ns, so those runs end there as before, and the startup bench at tt read the same figures as before the change (`signoff sim signoff/kowlane.toml startup --corner tt` at commit 92de076, 141 s of CPU). At ss_cold the mended bench ran to 578 ns, 568 ns after enable. The ring first ran 445.9 ns after enable, and over the last 128 ns it gave 16.000 oscillator edges a feedback period at 440.2 MHz, with vdd - vmid at 0.578 V and vctrl 61 mV above vmid (KOWLANE_CORNER=ss_cold, merged extraction, commit 92de076, 206 s of CPU). An earlier hand run of the old bench's deck to 1 µs, outside the bench, had seen the ring start at the same 445.9 ns.
