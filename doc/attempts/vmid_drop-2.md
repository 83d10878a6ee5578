# vmid drop, attempt 2: a reference lifted by the threshold current

Rows: vmid_drop (own), vdd - vmid must sit from 0.59 to 0.69 V at tt, ss_hot and ff_cold at -40 and 125 °C and at the four crossings, and vmid_supply_move (own), under 20 mV from 1.14 to 1.26 V at tt at both temperature ends. Attempt 1 showed that every term of the present reference rises at slow silicon, so this attempt looks for a term that falls there.

## Where the spread sits

We placed 346 scratch branches side by side in the bias block, in two runs, and read them in one operating point per judged point, through the vmid_drop deck of kowlane/pump.py with the temperature line of each corner's header replaced (commit 92354f9, schematic bias block and filter). Each branch held one device at a fixed mirror current: PMOS diodes of 1 to 32 µm width and 0.13 to 2 µm length at one to four units, NMOS diodes fed from the PMOS mirrors, and rppd, rhigh and rsil resistors. The table below gives the terms that the chosen form is built from. The unit currents are the beta-multiplier sink (b, 4 µm / 2 µm on vgn) and the threshold sink (t, a copy of xtn1). Resistances are relative to tt at 27 °C.

| Point | b (µA) | t (µA) | rppd | rhigh | rsil | Vsg of a 2 µm / 1 µm diode at b + t (V) | t · rsil, relative |
|---|---|---|---|---|---|---|---|
| tt, -40 °C | 1.63 | 3.92 | 0.991 | 1.164 | 0.794 | 0.603 | 0.825 |
| tt, 27 °C | 2.08 | 3.77 | 1.000 | 1.000 | 1.000 | 0.607 | 1.000 |
| tt, 125 °C | 2.81 | 3.39 | 1.020 | 0.795 | 1.307 | 0.592 | 1.174 |
| ss_hot, -40 °C (ss_cold) | 1.37 | 3.82 | 1.089 | 1.452 | 0.902 | 0.643 | 0.914 |
| ss_hot, 125 °C | 2.41 | 3.44 | 1.121 | 0.992 | 1.485 | 0.635 | 1.353 |
| ff_cold, -40 °C | 1.94 | 4.01 | 0.892 | 0.875 | 0.685 | 0.561 | 0.728 |
| ff_cold, 125 °C | 3.28 | 3.32 | 0.918 | 0.598 | 1.129 | 0.548 | 0.993 |
| ss_rc_fast, 27 °C | 2.30 | 4.87 | 0.900 | 0.752 | 0.864 | 0.685 | 1.114 |
| ff_rc_slow, 27 °C | 1.90 | 2.90 | 1.100 | 1.248 | 1.136 | 0.529 | 0.874 |
| ff_hot_low, 125 °C | 3.16 | 3.29 | 0.918 | 0.598 | 1.129 | 0.544 | 0.984 |

The PMOS diode still carries the process spread (0.53 to 0.69 V). Two resistors help. rhigh falls by a third from -40 to 125 °C while the beta unit rises by 70%, so their product moves little with temperature, and rhigh's ±25% at the resistor corners roughly matches the beta unit's 1/R². A threshold unit in rsil is the threshold voltage times rsil/rppd, so it rises at slow silicon like the diode, and it rises with temperature because rsil does.

From these branches the resistor lengths were fitted by a linear program that minimises the largest distance of the drop from 0.64 V over the nine points, with the move from -40 to 125 °C held within 40 mV at tt, ss_hot and ff_cold. Chains in which every resistor carries its current down from the diode did no better than ±42 mV (85 mV spread). A PMOS diode less an NMOS diode, stacked upwards, cancelled the threshold well (72 to 97 mV over the nine points for a 4 µm / 0.5 µm PMOS less a 4 µm / 1 µm NMOS, each at one beta unit), but its level is only 0.09 V and no term of the block could carry the remaining 0.55 V without its own spread. Subtracting the threshold unit in rsil worked: ±8 mV when the lift may take any size, ±17 mV once the node below the lift is held above 0.2 V.

## The lifted form

The diode and an rhigh carry the diode current down to a node vx, which a sink pulls to vss. A PMOS mirror pushes two threshold units into vref, which sits above vx by the lift of an rsil. So the drop is the diode's Vsg plus the rhigh share less the lift, and the lift falls at slow silicon.

| Device | Size | Role |
|---|---|---|
| xvp | PMOS 2 µm / 1 µm | diode, Vsg 0.57 to 0.69 V |
| xvr | rhigh 0.5 µm / 8.3 µm, 27 kΩ | diode current share, about 0.19 V |
| xvl | rsil 0.5 µm / 1383 µm, 19 kΩ | lift from vx up to vref, 0.11 to 0.21 V |
| xvs | PMOS 8 µm / 2 µm, m = 2, on tc | two threshold units into vref |
| xva | NMOS 4 µm / 2 µm, m = 2, on vgn | two beta units out of vx |
| xvb | NMOS 2 µm / 2 µm, m = 3, on ta | three threshold units out of vx, two of them return the lift |

The off state kept xvoff and xmoff; xvc and xcoff were removed with the cascode.

## Figures

Scratch operating points of the vmid_drop deck through kowlane/pump.py vmid_drops, with the candidate in place of the reference branch (commit 92354f9 plus the candidate, schematic, temperature line of each corner's header replaced). The last four columns split the drop at the corner's supply, and the buffer column is vref - vmid.

| Point | vdd - vmid (V) | Move from 1.14 to 1.26 V (mV) | Diode Vsg (V) | rhigh share (V) | Lift (V) | Buffer (mV) | vx (V) |
|---|---|---|---|---|---|---|---|
| tt, -40 °C | 0.672 | 43.3 | 0.612 | 0.189 | 0.133 | 2.7 | 0.398 |
| tt, 27 °C | 0.670 | 40.1 | 0.633 | 0.191 | 0.157 | 3.3 | 0.377 |
| tt, 125 °C | 0.663 | 36.0 | 0.652 | 0.186 | 0.178 | 4.1 | 0.362 |
| ss_hot, -40 °C (ss_cold) | 0.653 | 49.6 | 0.627 | 0.177 | 0.152 | 0.8 | 0.336 |
| ss_hot, 125 °C | 0.647 | 40.3 | 0.666 | 0.188 | 0.209 | 1.7 | 0.286 |
| ff_cold, -40 °C | 0.669 | 37.4 | 0.594 | 0.184 | 0.114 | 4.9 | 0.482 |
| ff_cold, 125 °C | 0.663 | 31.5 | 0.635 | 0.170 | 0.148 | 6.6 | 0.455 |
| ss_rc_fast, 27 °C | 0.672 | 42.1 | 0.693 | 0.153 | 0.176 | 1.6 | 0.354 |
| ff_rc_slow, 27 °C | 0.664 | 38.9 | 0.571 | 0.223 | 0.136 | 5.0 | 0.405 |
| ff_hot_low, 125 °C | 0.632 | 31.5 | 0.618 | 0.157 | 0.147 | 4.4 | 0.365 |

The drop sits from 0.632 to 0.672 V over the nine judged points, a 40 mV spread against attempt 1's best of 93 mV, and moves -8.1, -6.5 and -5.4 mV from -40 to 125 °C at tt, ss_hot and ff_cold (today's reference moves -40, -35 and -43 mV). At tt and 27 °C it reads 0.670 V, 21 mV above today's 0.649 V, because the fit placed the points' centre at 0.652 V and the full circuit reads 15 mV higher than the fit.

The move with the supply is 43.3 and 36.0 mV at tt at -40 and 125 °C, against 20 mV. At tt and -40 °C the diode gives 16.5 mV of it, the rhigh share 25.8 mV and the lift 0.6 mV. The diode current is what moves. It is the sink at vx less the lift source, so every change in the sink lands in it: from 1.14 to 1.26 V it grows by 0.79 µA on 5.4 µA at -40 °C and by 0.78 µA on 8.0 µA at 125 °C. About 0.35 µA of that is the reference currents themselves (a cascoded beta unit grows by 5% and a threshold unit by 1.5% over the range), and the rest is the sinks' DIBL at vx, which follows vdd and sits at only 0.29 to 0.48 V.

## Result

Not met. The lifted form holds vmid_drop at every judged point with a small temperature coefficient, but fails vmid_supply_move by a factor of two, so it was not committed. Attempt 3 starts from the supply split above.
