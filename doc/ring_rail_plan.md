# Ring rail plan

The ring, its replica-bias amplifier, the pump, the loop filter's return, the bias block and the phase converters up to their first inverter move from vdd onto vring, a rail regulated a fixed drop below a low-passed copy of vdd. The lanes share vdd with their own logic, so 20 mV of ripple at 1 MHz is what a serial-link user meets first, and today it gives 48, 359 and 289 ps of deterministic jitter at tt, ss_hot and ff_cold (CI run at 7d79f1c, blocks bench, model with the measured df/dvdd). For 20 ps the ring may follow vdd by no more than about 1.46 MHz/V at its lock point at ss_hot, where the model gives 13.7 ps for each MHz/V.

This plan was reviewed before any design (doc/design_review.rst, S1 to S8), and the text below carries the fixes.

## Why a rail

doc/attempts/supply_sensitivity-5.md split df/dvdd at fixed vdd - vctrl by source, with one part at a time on the stepped supply (hand runs at 624f76e, schematic ring).

| Source | tt (MHz/V) | ss_hot (MHz/V) | ff_cold (MHz/V) |
|---|---|---|---|
| Ring loads, replica-bias amplifier and filter return together | -102.7 | -49.1 | -210.3 |
| Phase converters with their input capacitance | +111.6 | +81.7 | +189.2 |
| Bias block, ibias and nbias | -5.6 | -5.9 | -14.4 |
| All on vdd | +3.9 | +26.5 | -31.1 |

The small totals are a cancellation of terms a hundred times larger, and the sign of the residue changes between ss_hot and ff_cold, so no fixed ratio of the terms can null it at every corner. The bias block alone is above the budget. Everything that sets the ring's frequency must therefore sit on one quiet rail.

## Blocks

```
 vdd --+------------------------------------------------------------+--- detector, divider, logic,
       |                                                            |    the converters' lane drivers
  +----v------+ vring_ref +-------------+ gate +------+ vring        |    (second inverter), lane loads
  | DROP + LPF|---------->| REGULATOR   |----->| pass |-----+--------+--> RING, replica amplifier, PUMP,
  | on vdd,   |           | replica-    |<-----| PMOS |     |            filter (C1, C2, cal switches),
  | bypassed  |           | compensated |  fb  +------+   Cdec           BIAS block, vmid reference and
  | in START  |           +-------------+                  |            buffer, converters up to their
  +-----------+              rail_ok --> sequencer        vss           first inverter
```

| Block | Ports | Function and budget |
|---|---|---|
| Rail reference | vring_ref out, en, start | vdd less a fixed drop of 150 mV (a beta-multiplier unit of its own in rppd, on vdd), then an RC low-pass at 30 kHz, so ripple at 1 MHz is 30 dB down before the regulator sees it. The drop is the pass device's headroom and moves only with the resistor's spread (±20%), so the dropout is the same at every process, temperature and crossing. While start is high the filter's resistor is bypassed, so vring_ref follows vdd less the drop at once |
| Regulator | vring_ref, vring in, gate out, rail_ok out, en | Replica-compensated, as in Alon, Kim, Pamarti, Chang and Horowitz (JSSC, February 2006): a scaled replica of the pass device and of the rail's load sets the pass gate so that it follows vdd, and a slow loop trims the replica. Rejection at 1 MHz of 34 dB or more at every corner with the rail's full current and 130 mV across the pass device. rail_ok rises when vring is within 20 mV of vring_ref |
| Pass device | vdd, gate, vring | PMOS for 8.5 mA at ss_hot, 125 °C (ring 3.9 to 5.1 mA, the converters' first stages 3.6 mA, the replica amplifier, the pump and the bias block) with 130 mV at the ripple's trough |
| Decoupling | vring to vss | 1 nF of thin-oxide MOS capacitance, about 0.11 mm², so the rail's own impedance at 1 MHz stays near 2 Ω against the ring's 12 mS of load |
| Ring, replica amplifier, pump, filter, bias block | vring as their supply | The circuits of today with vdd replaced by vring. vctrl and vmid are drops below vring. The pump's sink is rebuilt to work down to 0.15 V (below) |
| Converters | vring up to the first inverter, vdd for the lane driver | Everything that loads the ring or times its edge follows vring. The second inverter drives the lane loads from vdd, so the lanes see full-swing edges |

## Voltages at the lowest supply

The supply's lowest point is 1.14 V less the ripple's 20 mV amplitude, 1.12 V. vring is 1.14 - 0.15 = 0.99 V there (0.96 to 1.02 V with the drop's spread), so the pass device keeps at least 100 mV through the trough. The control window keeps its width, because the temperature hold needs about 0.42 V between vmid's spread, the travel of a kept band over temperature (up to 0.10 V each way) and 60 mV of margin at each edge.

| Item | Today | With the rail |
|---|---|---|
| Ring supply at vdd = 1.14 V | 1.14 V | 0.96 to 1.02 V |
| Control window, drop below the ring's supply | 0.44 to 0.84 V | 0.44 to 0.84 V |
| Lowest vctrl, at the window's fast end | 0.30 V | 0.12 to 0.18 V |
| Pump sink headroom at the fast end | 0.30 V | 0.12 V or more |
| Pump source headroom at the slow end (supply - vctrl) | 0.44 V | 0.44 V, both on vring |
| vmid, drop below the ring's supply | 0.59 to 0.69 V | 0.59 to 0.69 V, as today |

The pump's sink is rebuilt for 0.12 V: a wide NMOS in moderate inversion without a cascode, its matching to the source held by the replica amplifier, whose input pair becomes PMOS so it senses vctrl down to 0.1 V. The pump's mismatch row (±3%, own) runs over the whole window. The vmid buffer's input pair also becomes PMOS, because vmid sits 0.27 to 0.43 V above vss. The band plan and the ring's range stay as they are, and the ring's bands and Kvco are measured again on the rail, because the ring's tails and the converters' first-stage tails have 0.15 V less headroom (their current falls 6 to 11% in a first reading).

## References

The filter's C1 and C2 and the calibration switches return to vring, so vctrl is held as a drop below vring, as it is below vdd today. The replica-bias amplifier compares the replica's swing with vctrl on vring. The bias block runs from vring, so nbias and the ring's bias current see vdd only through the regulator. The pump is on vring, so its wells and gate-drain capacitances follow vring. Only the detector's up and dn drives reach it from vdd.

## Start-up and power-down

With en low, the regulator is off, the pass gate is held at vdd, vring is discharged to vss through a switch, and every block on it draws nothing, as today. On en, start is high for 1 µs, so vring_ref is at its final value within 100 ns, and the regulator charges the 1 nF decoupling with its slew current. The sequencer waits in START for rail_ok before it counts cal's 48 cycles, and a rail that does not come up within 4 µs sets cal_fail and a status bit, rail_fail, which the bring-up code reads. The bias block starts on vring once the rail is up, and the ring's kick is timed from rail_ok. The model starts the rail with its measured delay, so the lock-time row sees it, and the startup bench runs the whole chip from rest through SEARCH and CHECK.

## Supply rejection, measured

Once the filter returns to vring, a drop held from vdd no longer describes the chip. The row supply_rejection keeps its name and limit and reads df/dvdd over abs(Kvco) with the filter's capacitors in place and vctrl started at the lock drop below vring, so the charge on C1 and C2 holds vctrl against vring as the chip does. vdd carries a 1 MHz sine of 20 mV, and the figure is the peak deviation of the ring's frequency over the amplitude. It includes the regulator's rejection at 1 MHz and every path from vdd into vctrl, so it is at least as strict as today's step at fixed vdd - vctrl. The ripple row reads the phase at a far sampler, not the ring, so the lane drivers' delay on vdd is in it. Rows of our own read the regulator's rejection at 1 MHz (34 dB or more) and its dropout (vring within 10 mV of its value at 1.26 V when vdd is 1.12 V) at tt, ss_hot and ff_cold and, by hand, at the four crossings.

## Budgets

The ripple budget adds the magnitudes of its terms, since their phases at 1 MHz are not known yet.

| Item | Budget | Basis |
|---|---|---|
| Ring's df/dvring at the lock point | 40 MHz/V or less | The all-on figures of the table above reach 31 MHz/V, and the converters' first stages add their share |
| Regulator rejection at 1 MHz | 34 dB (0.020) or more | 32.6 MHz/V at ss_hot gives 0.65 MHz/V, 8.9 ps |
| Bias block through the regulator | 0.29 MHz/V | 14.4 MHz/V at ff_cold, 34 dB down |
| vdd into vctrl through the detector's drives | 0.1 MHz/V, under 5 fF | An AC run of the pump and filter with only the drives on vdd |
| Lane drivers' delay on vdd | 3 ps peak to peak | About 75 ps/V for one inverter with its lane load (about 90 ps of delay, falling by 0.8 of itself a volt) over the ripple's 40 mV peak to peak, to be measured |
| Ripple jitter, 20 mV at 1 MHz | 20 ps peak to peak at every corner (own row) | 8.9 + 4.0 + 1.4 + 3 = 17.3 ps at ss_hot |
| Rail noise share of the jitter | 0.5 ps rms | Regulator noise of 30 nV/√Hz on 40 MHz/V gives a phase noise 20 dB below the ring's own at 1 MHz |
| Added power | 1.5 mW at tt | The regulator's replica branch and amplifier. The ring's current already flows from vdd. Power at tt about 16.4 mW against 25 mW |
| Added area | about 0.13 mm² | 1 nF of decoupling, the pass device and the three filters |
| Rail start-up from en | 1 µs to rail_ok | Inside START (1,536 ns), which now waits for rail_ok |

## Loop

The rail is not in the PLL's forward path. vring follows vring_ref, not vctrl, so vctrl reaches the ring only through vring - vctrl, as it does through vdd - vctrl today. A change of vctrl moves the ring's current by about 12 mA/V, and the rail's impedance of about 2 Ω at 1 MHz turns that into a move of vring of about 2.4% of the vctrl change, a parallel path of that size with the rail's own pole, which the tuning runs measure because they run the ring on the rail. The model keeps df/dvdd as the ring's supply term, gains the regulator's rejection as a first-order low-pass and the lane drivers' delay as a direct term, so ripple_dj_ps reads the rail.

## Tests

The new rows, each at tt, ss_hot and ff_cold: the ripple's deterministic jitter at 20 ps or less at a far sampler (model with the measured terms), the regulator's rejection at 1 MHz, its dropout and rail_ok within 1 µs of en. The logic bench gains a case with a rail that never comes up. A transistor check at tt runs the ring with its converters free at a fixed drop below vring with 20 mV at 1 MHz on vdd for a few microseconds and compares the far sampler's phase modulation with the model's figure within 20%. Every row met today must hold, with the temperature hold at 60 mV or more, and the crossings are run again by hand.
