# vmid drop, attempt 3: the lifted reference with a cascode under the lift

Rows: vmid_drop (own), 0.59 to 0.69 V at tt, ss_hot and ff_cold at -40 and 125 °C and at the four crossings, and vmid_supply_move (own), under 20 mV at tt at both temperature ends. Attempt 2 held the drop at every judged point but moved 43 and 36 mV with the supply, because the diode current is the sink at vx less the lift source and grew by 15% from 1.14 to 1.26 V.

## Where the supply move sits

Scratch branches of the lifted form were read at tt at 1.14 and 1.26 V, as in attempt 2 (commit 92354f9, schematic, vmid_drop deck of kowlane/pump.py with the temperature line replaced). A cascoded beta unit alone grows by 5.3% at -40 °C and 4.0% at 125 °C over the supply range, and a threshold unit by 1.5% and 0.9%. The table gives the rise of the diode current for a 2 µm / 1 µm diode at two beta units and one threshold unit, with two threshold units in the lift, for each way of sinking vx. The cascodes' gate is a PMOS threshold unit into a long NMOS diode.

| Sink at vx | Rise at -40 °C (µA) | Rise at 125 °C (µA) | vx - vy at 1.14 V, -40 / 125 °C (V) |
|---|---|---|---|
| plain, on vss | 0.79 of 5.4 | 0.78 of 8.0 | none |
| 20 µm / 0.5 µm cascode, 1 µm / 4 µm diode | 0.31 of 4.5 | 0.53 of 7.9 | 0.18 / 0.03 |
| 40 µm / 0.5 µm cascode, 1 µm / 4 µm diode | 0.32 of 4.8 | 0.64 of 8.0 | 0.12 / 0.02 |
| 20 µm / 0.5 µm cascode, 1 µm / 8 µm diode | 0.34 of 5.1 | 0.74 of 8.0 | 0.06 / 0.01 |
| 20 µm / 0.5 µm cascode, 0.5 µm / 8 µm diode | 0.74 of 5.4 | 0.77 of 8.0 | 0.01 / 0.00 |

About 0.35 µA is the reference currents' own rise and cannot be taken out within the branch. The rest is DIBL of the sinks, and a cascode only helps where vx leaves it some room, so its gate must be low (the 1 µm / 4 µm diode, 0.45 to 0.62 V) and the lift must be short enough to keep vx up. The resistor lengths were fitted again by the linear program of attempt 2, now also holding the linearised supply move within 17 mV at tt at both temperature ends. Plain sinks then did no better than ±55 mV about 0.64 V. The 20 µm / 0.5 µm cascode on the 1 µm / 4 µm diode reached ±35 mV with a 2 µm / 0.5 µm diode at two beta units and one threshold unit, a 10.1 µm rhigh and an 841 µm rsil.

## What was changed

circuits/bias.spice replaces the reference branch. The buffer, the core, nbias and the output sinks are unchanged.

| Device | Size | Role |
|---|---|---|
| xvp | PMOS 2 µm / 0.5 µm | diode, 0.49 to 0.61 V of the drop |
| xvr | rhigh 0.5 µm / 10.1 µm, 33 kΩ | beta share, 0.17 to 0.23 V |
| xvl | rsil 0.5 µm / 841 µm, 12 kΩ | lift from vx to vref, 0.07 to 0.13 V |
| xvs | PMOS 8 µm / 2 µm, m = 2, on tc | two threshold units into the lift |
| xvc | NMOS 20 µm / 0.5 µm, gate vcb | cascode over the sinks |
| xva | NMOS 4 µm / 2 µm, m = 2, on vgn | two beta units |
| xvb | NMOS 2 µm / 2 µm, m = 3, on ta | three threshold units, two of them return the lift |
| xvbp, xvbn | PMOS 8 µm / 2 µm on tc, NMOS 1 µm / 4 µm diode | cascode bias vcb, 0.45 to 0.62 V |

The off state keeps xvoff on vref and xmoff on vmid, and xcoff now parks vy, the node between the cascode and the sinks. xvbn carries no current when tc is pulled to vdd, so vcb sits at vss.

## Figures

The drop at each judged point comes from the vmid_drop deck through kowlane/pump.py vmid_drops with the corner header's temperature line replaced, on commit 2d8b6be (schematic bias block and filter). The split columns are at the corner's supply.

| Point | vdd - vmid (V) | Move from 1.14 to 1.26 V (mV) | Diode Vsg (V) | rhigh share (V) | Lift (V) | Buffer (mV) | vx (V) | vy (V) |
|---|---|---|---|---|---|---|---|---|
| tt, -40 °C | 0.638 | 19.2 | 0.536 | 0.180 | 0.081 | 3.5 | 0.485 | 0.217 |
| tt, 27 °C | 0.660 | 17.9 | 0.547 | 0.205 | 0.095 | 3.6 | 0.449 | 0.257 |
| tt, 125 °C | 0.659 | 17.8 | 0.546 | 0.218 | 0.108 | 4.2 | 0.437 | 0.312 |
| ss_hot, -40 °C (ss_cold) | 0.645 | 24.7 | 0.562 | 0.174 | 0.092 | 1.0 | 0.404 | 0.215 |
| ss_hot, 125 °C | 0.677 | 24.6 | 0.574 | 0.230 | 0.128 | 0.7 | 0.337 | 0.292 |
| ff_cold, -40 °C | 0.609 | 15.3 | 0.504 | 0.168 | 0.069 | 6.3 | 0.588 | 0.220 |
| ff_cold, 125 °C | 0.620 | 14.1 | 0.512 | 0.190 | 0.090 | 7.9 | 0.558 | 0.312 |
| ss_rc_fast, 27 °C | 0.675 | 21.2 | 0.607 | 0.173 | 0.107 | 1.5 | 0.420 | 0.284 |
| ff_rc_slow, 27 °C | 0.637 | 16.3 | 0.485 | 0.229 | 0.083 | 5.7 | 0.486 | 0.233 |
| ff_hot_low, 125 °C | 0.606 | 14.1 | 0.507 | 0.183 | 0.090 | 5.2 | 0.449 | 0.305 |

The vmid bench (benches/vmid.py, same commit, schematic) reads 0.6595, 0.6766, 0.6088, 0.6450, 0.6062, 0.6749 and 0.6370 V at tt, ss_hot, ff_cold, ss_cold, ff_hot_low, ss_rc_fast and ff_rc_slow at their own temperatures, and a supply move of 17.89 mV at tt. Over the nine judged points the drop spans 0.606 to 0.677 V (70 mV), with 16 mV to the bottom of the band at ff_hot_low and 13 mV to the top at ss_hot and 125 °C. It moves +21.1, +31.5 and +11.6 mV from -40 to 125 °C at tt, ss_hot and ff_cold, where the old reference moved -40.4, -34.8 and -43.4 mV. At tt and 27 °C it reads 0.660 V, 10 mV above the old 0.649 V. The supply move at tt is 19.2 mV at -40 °C and 17.8 mV at 125 °C, so the row holds with little margin at the cold end. At ss_hot and 125 °C the cascode has only 45 mV across it, and the move there is 24.6 mV, where the row only prints it.

The temperature bench at tt (benches/temperature.py, extracted ring, commit 92354f9 before and 2d8b6be after) moved as follows.

| Figure | Before | After |
|---|---|---|
| temperature_hold_margin_mv | 103.6 | 173.9 |
| vdd114_cold_to_hot_margin_mv | 103.6 | 191.6 |
| vdd114_hot_to_cold_margin_mv | 120.9 | 173.9 |
| vdd126_cold_to_hot_margin_mv | 191.3 | 192.0 |
| vdd126_hot_to_cold_margin_mv | 138.0 | 192.5 |
| vmid drop kept cold / hot at 1.14 V (V) | 0.6528 / 0.6119 | 0.6280 / 0.6496 |
| vmid drop kept cold / hot at 1.26 V (V) | 0.6608 / 0.6210 | 0.6472 / 0.6674 |
| bands kept cold / hot at 1.14 V | 4 / 2 | 3 / 3 |
| bands kept cold / hot at 1.26 V | 3 / 2 | 3 / 3 |
| temperature_divider_missed_edges | 0 | 0 |

The drop now rises a little with temperature, so the same band serves both ends and the hold margin grows. The disabled bench at tt (benches/disabled.py, extracted ring) read 0.200 µA of supply current before and 0.226 µA after, against 50 µA, with every phase output, vctrl and vmid unchanged. disabled_cal_settle_ns went from 709 to 677 ns, and the drop at the end of its start run from 0.6491 to 0.6595 V.

## Result

Met on the schematic at every judged point, for both rows. By its units the branch now draws about 20 µA at tt (two beta and three threshold units in the sinks and one threshold unit for the cascode bias), against 6.2 µA before. The calibrating benches run at the new drop, 10 mV above the old one at tt, and the model cases in tests/cases must be written again by make model-cases, because their stamp no longer matches circuits/.
