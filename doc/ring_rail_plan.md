# Ring rail plan

The ring, its replica-bias amplifier, the loop filter's return, vmid and the first stage of each phase converter move from vdd onto vring, a rail regulated at least 80 mV below the lowest supply. The lanes share vdd with their own logic, so 20 mV of ripple at 1 MHz is what a serial-link user meets first, and today it gives 48, 359 and 289 ps of deterministic jitter at tt, ss_hot and ff_cold (CI run at 7d79f1c, blocks bench, model with the measured df/dvdd). For 20 ps the ring may follow vdd by no more than about 1.5 MHz/V at its lock point.

## Why a rail

doc/attempts/supply_sensitivity-5.md split df/dvdd at fixed vdd - vctrl by source, with one part at a time on the stepped supply (hand runs at 624f76e, schematic ring).

| Source | tt (MHz/V) | ss_hot (MHz/V) | ff_cold (MHz/V) |
|---|---|---|---|
| Ring loads, replica-bias amplifier and filter return together | -102.7 | -49.1 | -210.3 |
| Phase converters with their input capacitance | +111.6 | +81.7 | +189.2 |
| Bias block, ibias and nbias | -5.6 | -5.9 | -14.4 |
| All on vdd | +3.9 | +26.5 | -31.1 |

The small totals are a cancellation of terms a hundred times larger, and the sign of the residue changes between ss_hot and ff_cold, so no fixed ratio of the terms can null it at every corner. The bias block alone is above the 1.5 MHz/V budget. A ring that follows its own rail by up to about 36 MHz/V needs that rail quiet to about 30 dB at 1 MHz, and the bias outputs that reach the ring need the same.

## Blocks

```
 vdd --+--------------------------------------------------------------+---- pump, detector, divider,
       |                                                              |     converter second stages,
  +----v-----+  vring_ref  +-----------+ gate  +-------+ vring        |     inverters, lane loads
  | BIAS     |------------>| RAIL EA   |------>| pass  |------+-------+---> RING, replica amplifier,
  | (on vdd) |  ibias,     | (on vdd)  |<------| PMOS  |      |            filter return (C1, C2),
  +----------+  nbias RC   +-----------+  fb   +-------+    Cdec           vmid reference and buffer,
                filtered                                     |            converter first stages
                                                            vss
```

| Block | Ports | Function and budget |
|---|---|---|
| Rail reference | vring_ref out, en | 1.02 V, a threshold-reference drop scaled up in the bias block, then an RC low-pass at 30 kHz (rppd and a MOS capacitor), so ripple at 1 MHz on its source is 30 dB down before the amplifier sees it. It may spread ±20 mV over corners, because the loop needs vring quiet, not exact, and the window below is set for both ends of that spread |
| Rail error amplifier | vring_ref, vring in, gate out, en | Two-stage OTA on vdd, loop unity gain about 20 MHz with the output capacitor as the dominant pole, 200 µA at tt. Loop gain at 1 MHz of 26 dB or more at every corner |
| Pass device | vdd, gate, vring | PMOS, sized for 80 mV source to drain at 7 mA at ss_hot, 125 °C, in saturation |
| Decoupling | vring to vss | 150 pF of thin-oxide MOS capacitance, with the ring's own node capacitance. It carries the ring's current steps (about 0.5 mA at 2 GHz edges) within 5 mV |
| Ring, replica amplifier, filter | vring as their supply | Unchanged circuits, with vdd replaced by vring. vctrl and vmid are drops below vring |
| Converter first stages | vring as their supply and load reference | The stage that loads the ring moves with it, so its input capacitance follows vring, not vdd. The mirror second stage stays on vdd and takes the first stage's output as a current, so no level shifter is added |
| nbias and ibias_ring | RC-filtered at 30 kHz | The bias block stays on vdd. Its two outputs that reach the ring are filtered like vring_ref |

## Voltages at the lowest supply

The supply's lowest point is 1.14 V less the ripple's 20 mV amplitude, 1.12 V. vring is 1.02 V nominal and 1.04 V at the top of its spread, so the pass device has at least 80 mV at that point with the ring's full current. The pump stays on vdd, since its source and sink must see vctrl from outside the rail to push and pull it.

| Item | Today | With the rail |
|---|---|---|
| Ring supply at vdd = 1.14 V | 1.14 V | 1.00 to 1.04 V |
| Control window, drop below the ring's supply | 0.44 to 0.84 V | 0.44 to 0.70 V |
| Lowest vctrl, at the window's fast end | 0.30 V | 0.30 V (1.00 - 0.70) |
| Pump sink headroom at the fast end | 0.30 V | 0.30 V |
| Pump source headroom at the slow end (vdd - vctrl) | 0.44 V | 0.52 V at the ripple's trough (1.12 - (1.04 - 0.44)) |
| vmid, drop below the ring's supply | 0.59 to 0.69 V | 0.52 to 0.62 V, around the new window's middle |

The window loses 0.14 V at its fast end. A band covers about 140 to 250 MHz over the old window, and the least overlap of adjacent bands is 89 MHz at ss_hot, so a band over the new window still overlaps its neighbour, but the range at ss_hot must be checked at the fastest band against 550 MHz. If it does not reach, the ring's band units shrink, not the window.

## References

The filter's C1 and C2 and the calibration switch return to vring, so vctrl is held as a drop below vring, as it is below vdd today. The replica-bias amplifier compares the replica's swing with vctrl on vring. The vmid reference and its buffer move onto vring, so vmid stays a drop below the ring's own supply. The pump, detector, divider and logic stay on vdd.

## Supply rejection, measured

Once the filter returns to vring, a drop held from vdd no longer describes the chip. The row supply_rejection keeps its name and limit and reads df/dvdd over abs(Kvco) with the filter's capacitors in place and vctrl started at the lock drop below vring, so the charge on C1 and C2 holds vctrl against vring as the chip does. vdd carries a 1 MHz sine of 20 mV, and the figure is the peak ring frequency deviation over the amplitude. This includes the rail's rejection at 1 MHz and every path that stays on vdd, so it is at least as strict as today's step at fixed vdd - vctrl, which sees no rail. A second row of our own reads the rail's rejection at 1 MHz (vring over vdd, 30 dB or more) and one its dropout (vring within 10 mV of its value at 1.26 V when vdd is 1.12 V, at ss_hot with the ring in its fastest band).

## Budgets

| Item | Budget | Basis |
|---|---|---|
| Ring's df/dvring at the lock point | 40 MHz/V or less | The all-on figures of the table above, up to 31 MHz/V |
| Rail rejection at 1 MHz | 30 dB or more | 40 MHz/V at 30 dB is 1.26 MHz/V |
| Bias outputs through their filters | 0.2 MHz/V | 14.4 MHz/V at ff_cold, 30 dB down at 1 MHz from a 30 kHz pole |
| Ripple jitter, 20 mV at 1 MHz | 20 ps peak to peak at every corner (own row) | 1.5 MHz/V at 13.7 ps per MHz/V at ss_hot |
| Rail noise share of the jitter | 0.5 ps rms | OTA noise of 30 nV/√Hz on 40 MHz/V gives a phase noise 20 dB below the ring's own at 1 MHz |
| Added power | 0.25 mW at tt | OTA 200 µA at 1.2 V. The ring's current already flows from vdd |
| Added area | about 20,000 µm² | Mostly the 150 pF decoupling |
| Rail start-up from en | 300 ns | Inside START (1,536 ns) with vctrl and vmid, which settle in under 900 ns today |

## Loop

The rail is not in the PLL's forward path. vring follows vring_ref, not vctrl, so vctrl reaches the ring only through vring - vctrl, as it does through vdd - vctrl today. A change of vctrl moves the ring's current by about 12 mA/V, and the rail's output impedance of about 1 Ω at 1 MHz turns that into a move of vring of about 1.2% of the vctrl change, which adds a parallel path of that size with the rail's pole. The replica-bias amplifier's pole is unchanged. The model keeps df/dvdd as the ring's supply term and gains the rail's rejection as a first-order low-pass, so ripple_dj_ps reads the rail.

## Start-up and power-down

With en low, the amplifier is off, the pass gate is pulled to vdd and vring is discharged to vss through a switch, so the ring, the replica amplifier and the first stages draw nothing, as today. On en the reference starts with the bias block, the rail follows it with its own slew (about 100 ns into 150 pF), and cal then brings vctrl and C1 to vmid below vring. The startup bench's whole chip from rest covers it at the three corners.

## Tests

The new rows, each at tt, ss_hot and ff_cold: the ripple's deterministic jitter at 20 ps or less (model with the measured df/dvdd and rail rejection), the rail's rejection at 1 MHz, and its dropout. A transistor check at tt runs the ring with its converters free at a fixed drop below vring with 20 mV at 1 MHz on vdd for a few microseconds and compares the phase modulation with the model's figure within 20%. Every row met today must hold, with the temperature hold at 60 mV or more.
