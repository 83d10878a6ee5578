# vmid drop, attempt 1: where the drop's spread comes from, and resizing the present reference

Row: vmid_drop (own), vdd - vmid at the bias block's operating point with its loads must sit from 0.59 to 0.69 V, now at -40 and 125 °C at every corner (vmid bench). The crossings must hold it too. vmid_supply_move (own) must stay under 20 mV from 1.14 to 1.26 V at tt.

## Sensitivity of the present reference

The reference is a PMOS diode (xvp, 4 µm / 0.5 µm) and a 27 kΩ rppd (xvr) below vdd, carrying one beta-multiplier unit and one threshold unit (6.2 µA at tt). The table splits its drop into the diode's Vsg (vdd - vp) and the resistor's I·R (vp - vref), at the corner's supply. It comes from scratch operating points of the vmid_drop deck of kowlane/pump.py, schematic bias block and filter, with the temperature line of each corner's header replaced (commit 624f76e, circuits unchanged since 0ac28bb). The buffer adds 0 to 10 mV of offset between vref and vmid (largest at ff).

| Corner | Temperature (°C) | vdd - vmid (V) | Diode Vsg (V) | Resistor I·R (V) | Move from 1.14 to 1.26 V (mV) |
|---|---|---|---|---|---|
| tt | -40 | 0.657 | 0.499 | 0.155 | 8.0 |
| tt | 27 | 0.649 | 0.481 | 0.164 | 8.4 |
| tt | 125 | 0.617 | 0.434 | 0.177 | 9.1 |
| ss_hot (ss, wcs, 1.14 V) | -40 | 0.697 | 0.540 | 0.158 | 11.2 |
| ss_hot | 27 | 0.692 | 0.523 | 0.169 | 10.6 |
| ss_hot | 125 | 0.662 | 0.478 | 0.183 | 10.1 |
| ff_cold (ff, bcs, 1.26 V) | -40 | 0.611 | 0.456 | 0.149 | 7.2 |
| ff_cold | 27 | 0.603 | 0.437 | 0.158 | 7.8 |
| ff_cold | 125 | 0.568 | 0.389 | 0.169 | 8.5 |
| ss_rc_fast (ss, bcs, 1.2 V) | 27 | 0.725 | 0.544 | 0.180 | 14.1 |
| ff_rc_slow (ff, wcs, 1.2 V) | 27 | 0.572 | 0.417 | 0.148 | 7.3 |
| ff_hot_low (ff, bcs, 1.14 V) | 125 | 0.559 | 0.387 | 0.166 | 8.5 |

The diode carries most of the spread. Its Vsg spans 0.39 to 0.54 V over the points that the rows judge, while the resistor's share spans only 0.15 to 0.18 V. Over temperature the diode falls by 65 mV at tt and the resistor's share rises by 22 mV, which gives the drop's -40 mV from -40 to 125 °C.

A second scratch run held the devices at fixed currents to split the diode's spread into threshold and current. A 4 µm / 0.5 µm PMOS diode at a fixed 6 µA read 0.484 V at tt and 27 °C, 0.551 and 0.482 V at ss (wcs) at -40 and 125 °C, and 0.457 and 0.382 V at ff (bcs) at the same ends. So the PMOS threshold alone moves the diode by about ±47 mV between ss and ff, and by -72 mV over temperature at a fixed current. The NMOS of the threshold reference (2 µm / 2 µm at 4 µA) moves by about ±43 mV with process, in the same direction. An rppd moves by -10% at bcs and +9% at wcs, and by +3% over temperature.

The rest of the diode's spread comes from its current, which rises where the drop is already high. At ss the beta-multiplier unit rises as 1/(µR²), and at the bcs resistor corner both units rise, so ss_rc_fast adds 33 mV on top of ss_hot at 27 °C (0.725 against 0.692 V), and ff_rc_slow takes 31 mV off ff_cold. In I·R the beta unit gives 1/(µR), which moves the same way again. Every term of the present reference therefore moves up at slow silicon and down at fast silicon, and no term takes the threshold's ±47 mV back.

## Resizing within the present form

A scratch netlist placed 77 copies of the reference branch in the bias block, each a PMOS diode, an rppd of 56 µm and a cascoded sink, with diodes of 1, 2, 4, 8 and 16 µm at 0.5 µm and 4 µm at 0.13 and 1 µm, and 0 to 3 beta units with 0 to 2 threshold units. From each branch's Vsg and I·R at the nine judged points (tt, ss_hot and ff_cold at -40 and 125 °C, and the four crossings) plus the buffer's offset there, the resistor length that gives the least spread was found.

| Diode, beta and threshold units | Best rppd length (µm) | Spread over the nine points (mV) | Range (V) | Move from -40 to 125 °C at tt (mV) |
|---|---|---|---|---|
| 16 µm / 0.5 µm, 1, 0 | 200 | 93.2 | 0.525 to 0.619 | +28.7 |
| 16 µm / 0.5 µm, 2, 0 | 105 | 94.1 | 0.564 to 0.658 | +51.4 |
| 8 µm / 0.5 µm, 1, 0 | 200 | 94.3 | 0.549 to 0.643 | +45.1 |
| 4 µm / 0.5 µm, 2, 0 | 75 | 100.5 | 0.567 to 0.668 | +55.2 |
| 2 µm / 0.5 µm, 3, 0 | 31 | 104.9 | 0.592 to 0.697 | +67.5 |
| 4 µm / 0.5 µm, 1, 1 (present form) | 56 | 166 | 0.559 to 0.725 | -40.0 |

Every branch with a threshold unit spread wider than those without. The best spread, 93 mV, leaves about 3 mV either side of the 100 mV band and sits below its centre, and it gets there only because a large resistor share turns the drop's temperature coefficient positive (+29 to +55 mV from -40 to 125 °C at tt against -40 mV today). That would move where the band search picks at each temperature end, and the temperature hold was not run on it.

## Result

Not met. The present form, diode plus resistor fed by beta-multiplier and threshold units, cannot hold the band at every judged point, because the PMOS threshold moves ±47 mV with process and every current available in the bias block rises at slow silicon. The circuit was left unchanged. The next attempt needs a term that falls at slow silicon, or a threshold term whose process shift is taken back by a term of the opposite sign, for example a PMOS diode's Vsg less an NMOS Vgs with the resistor share carrying the level. Each such form must then be checked against the temperature hold, because the drop's temperature coefficient will change.
