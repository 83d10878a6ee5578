# Crossings of the specification's ranges

Sign-off holds every row at tt, ss_hot and ff_cold. The specification also asks that each block's shortest bench be run once, outside CI, at the crossings that its ranges allow, before the corners count as closed. These are the four corners below (kowlane/spice.py), and ff_hot_high for the static phase error. Passives against transistors means slow transistors with the fast resistor and capacitor corners, and the reverse, at the nominal supply and temperature.

| Crossing | Transistors | vdd (V) | Temperature (°C) | Resistors and capacitors | HBT |
|---|---|---|---|---|---|
| ss_cold | ss | 1.14 | -40 | wcs | wcs |
| ff_hot_low | ff | 1.14 | 125 | bcs | bcs |
| ss_rc_fast | ss | 1.2 | 27 | bcs | typ |
| ff_rc_slow | ff | 1.2 | 27 | wcs | typ |
| ff_hot_high | ff | 1.26 | 125 | bcs | bcs |

## How they are run

`make crossings` runs the blocks, startup, temperature and switching benches at each crossing, one bench at a time. KOWLANE_RING names the ring's merged extraction that `make layout` writes (build/ring-merged/ring.spice), which then stands in for circuits/ring.spice, so the ring is the extracted netlist that CI simulates and every other block is its schematic. Logs and run folders go to build/crossings/. `make crossings CROSSINGS=ss_cold CROSSING_BENCHES=blocks` runs a single case, and the target fails if any bench failed.

The blocks and startup figures below come from `make crossings CROSSING_BENCHES="blocks startup"` on the circuits of commit 5a75ace (the two-stage dummy buffer in the pump), one crossing a process, two crossings at once on the 8-core AMD EPYC that the work is done on. The run was made before a comment in circuits/cp.spice was reworded, so the netlist is the same. The temperature and switching figures come from the runs at commit 4db5670 on an 8-core Intel Xeon at 2.0 GHz, whose CPU figures read high, and were not run again, because neither bench holds the pump and neither has run at the crossings since the lifted vmid reference, except the temperature bench at two crossings (below). The detector bench was not run on its own, because the blocks bench runs the same detector check and prints every reading of it. The loop and phases benches were not run at the crossings, because neither is a block's shortest bench and the loop bench alone takes over 1,200 s of CPU a corner. Lock on transistors, power, model agreement and adjacent phase error therefore rest on the sign-off corners only. The static phase error was read at every crossing by the balance bench (`make balance CORNER=...` at commit 5a75ace, extracted ring in the preset, fitted oscillator with the real divider in the loop, about 140 to 175 s of CPU each).

## Results

Limits are the specification's, except those marked (own), which are rows of our own in signoff/kowlane.toml, and (plan), which are budgets of the design that no row gates. A figure marked model is an estimate of the loop model from parameters that the same blocks run measured.

| Figure | ss_cold | ff_hot_low | ss_rc_fast | ff_rc_slow | Limit | Bench and source |
|---|---|---|---|---|---|---|
| Static phase error, the offset at which the loop stores no charge (ps) | 8.08 | 19.14 | 11.62 | 0.22 | 60 | balance, fitted oscillator, other blocks schematic |
| The same, signed (fb late is positive) (ps) | 8.08 | 19.14 | 11.62 | -0.22 | | balance |
| Range covered by the bands (MHz) | 302.0 to 672.6 | 393.4 to 779.0 | 383.6 to 756.7 | 318.3 to 763.4 | 450 to 550 | blocks, extracted ring |
| Least overlap of adjacent bands (MHz) | 115.0 | 143.6 | 125.5 | 164.3 | 5 | blocks, extracted ring |
| Reference spur (dBc) | -66.4 | -66.5 | -66.3 | -90.8 | -35 | blocks, extracted ring |
| Phase margin (°) | 64.6 | 62.1 | 62.5 | 62.6 | 55 | blocks, model |
| Lock from reset, band search included (µs) | 13.4 | 13.4 | 13.4 | 13.4 | 40 | blocks, model with the RTL |
| Jitter, 10 kHz to 15 MHz (ps rms) | 14.56 | 6.30 | 6.68 | 6.74 | 15 | blocks, model |
| Open-loop crossover (MHz) | 0.73 | 1.06 | 0.87 | 1.01 | 0.6 to 1.8 (own) | blocks, model |
| Pump source and sink mismatch, worst over bands and window (%) | 1.43 | 1.19 | 1.30 | 1.21 | ±3 (own) | blocks, schematic |
| phase_ok at feedback leads of 10 and 2 ns, a reference lead of 2 ns, and 0.3 ns | 0, 0, 0, 1 | 0, 0, 0, 1 | 0, 0, 0, 1 | 0, 0, 0, 1 | 0, 0, 0, 1 (own) | blocks (detector check), schematic |
| df/dvdd at fixed vdd - vctrl, over abs(Kvco) | 0.117, not met | 0.041 | 0.030 | 0.018 | 0.1 (own) | blocks, extracted ring |
| vdd - vmid (V) | 0.645 | 0.606 | 0.675 | 0.637 | 0.59 to 0.69 (own) | blocks, schematic |
| vdd - vmid (V), and its move from 1.14 to 1.26 V (mV), reference before commit 2d8b6be | 0.697, 11.2 | 0.559, 8.5 | 0.725, 14.1 | 0.572, 7.3 | 0.59 to 0.69 (own) | blocks at 4db5670, schematic |
| Whole chip enabled in cal from its disabled operating point: divide ratio | 16.000 | 16.000 | 16.000 | 16.000 | 15.9 to 16.1 (own) | startup, extracted ring |
| The same: first oscillation after enable (ns) | 273.9 | 296.6 | 260.8 | 265.5 | | startup, extracted ring |
| Temperature hold, margin to the window's edge, worst of both supply ends (mV), at 4db5670 | 79.3 | 90.6 | 15.9 | 99.0 | 0 or more (own) | temperature, extracted ring |
| Divider tap edges missed in the temperature runs, at 4db5670 | 0 | 0 | 0 | 0 | 0 (own) | temperature, extracted ring |
| Edges missed at the divider tap and a far sampler, bands 0 and 7 at vmid and both window edges, at 4db5670 | 0 | 0 | 0 | 0 | 0 (own) | switching, extracted ring |
| Least swing of those outputs over vdd, and the slowest 20 to 80% rise at the far sampler (ps), at 4db5670 | 1.035, 106.5 | 1.003, 122.8 | 1.030, 99.4 | 1.012, 93.0 | 0.9 (own) | switching, extracted ring |
| Band nearest 500 MHz at vmid, and Kvco at the lock point (MHz/V) | 1, -516 | 5, -481 | 5, -399 | 3, -548 | | blocks, extracted ring |
| Icp (µA), R (kΩ), C1 (pF), C2 (pF) | 11.1, 13.5, 77.3, 2.24 | 20.3, 11.3, 63.3, 1.84 | 19.8, 11.1, 63.3, 1.84 | 14.3, 13.6, 77.4, 2.24 | | blocks, schematic |
| Closed-loop bandwidth (MHz) | 1.12 | 1.74 | 1.35 | 1.67 | | blocks, model |
| Shares: ring, pump, resistor, bias, reference (ps rms) | 10.72, 3.82, 3.21, 8.50, 0.33 | 3.27, 3.16, 3.08, 3.05, 0.39 | 3.01, 3.33, 2.47, 4.28, 0.36 | 2.78, 3.23, 3.41, 3.93, 0.37 | | blocks, model |
| Ring phase noise at 1 MHz, free running (dBc/Hz) | -98.5 | -106.2 | -107.3 | -107.8 | -101 (plan) | blocks, model from the extracted ring's sensitivity and noise |
| Deterministic jitter, 20 mV at 1 MHz on vdd (ps peak to peak) | 871 | 226 | 162 | 114 | printed only | blocks, model |
| Replica-bias pole over the crossover | 590 | 242 | 429 | 715 | 30 or more (plan) | blocks, extracted ring and model |
| Ring, and stage 0's converter with the lane loads of phases 0 and 4 (mA) | 3.79, 1.76 | 5.33, 1.65 | 4.55, 1.80 | 4.40, 1.91 | | blocks, extracted ring |
| Bias start-up from enable (ns) | 241 | 251 | 197 | 180 | 200 (plan) | blocks, schematic |
| CPU of the blocks and startup benches (s) | 377, 213 | 320, 183 | 357, 205 | 332, 208 | | each bench |

Every row of the specification holds at all four crossings, and so does the static phase error at ff_hot_high, where the balance bench reads 26.78 ps (the row static_phase_error_fast_hot, own, which CI runs at ff_cold's corners with 125 °C and 1.26 V). Of our own rows, supply_rejection misses at ss_cold, where df/dvdd over abs(Kvco) reads 0.117 against 0.1, and it is listed in signoff/pending. Its run holds the ring and bias block and no pump, and at commit 4db5670, before the lifted vmid reference, it read 0.049 there in band 2, where the search now keeps band 1. The jitter at ss_cold reads 14.56 ps against 15 ps, up from 11.92 ps at 4db5670, in the ring's and the bias block's shares, while the pump's share stays at 3.8 ps. Bias start-up misses the plan's 200 ns at ss_cold and ff_hot_low, as it does at ss_hot (doc/failures/bias-start-tc-load.md). The ring's phase noise at ss_cold (-98.5 dBc/Hz) misses the plan's -101 dBc/Hz.

The converters switched at every crossing in the runs at 4db5670, in bands 0 and 7 at vmid and at both window edges, which the converter of commit 0ac28bb did not do at ff_hot_low (doc/failures/phbuf-fast-hot-threshold.md). The startup bench now enables the chip from its disabled operating point, so its first oscillation comes later than in the runs at 4db5670, which powered the chip up from 0 V.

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
