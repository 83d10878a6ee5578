# The ring's regulated rail

circuits/ldo.spice holds vring a fixed drop of about 150 mV below a low-passed copy of vdd, for the ring, its replica amplifier, the pump, the filter's return, the bias block and the converters up to their first inverter. A PMOS pass device of 5 mm sits between vdd and vring, and a single-stage error amplifier drives its gate. The amplifier's output is a PMOS mirror on vdd, so in open loop the pass gate follows vdd (0.999 of the ripple at 1 kHz at tt) and ripple enters the rail only through the pass device's gds, which the loop then divides by its gain of about 40 dB at 1 MHz.

```
.subckt ldo vdd vss en vring rail_ok
```

| Port | Direction | Function |
|---|---|---|
| vdd | supply | Chip supply, 1.14 to 1.26 V |
| vss | supply | Ground |
| en | in | Chip enable, logic level on vdd |
| vring | out | The regulated rail, vdd less about 150 mV |
| rail_ok | out | Logic level on vdd, high once the start pulse has ended and vring is within 20 mV of its target |

## How it works

The target comes from a resistor string on vdd: a drop resistor (rppd) and a shift resistor carry the same sink current, so the string's lower end sits at vdd less the drop less a shift of about 0.45 V. The sense string hangs from vring with the same shift and an identical sink, so the amplifier compares vring - 0.45 V with vdd - 0.15 V - 0.45 V, and its NMOS pair sits low enough for its cascodes to stay saturated at ss_hot and 1.12 V. The shift cancels between the two strings, and only the drop resistor's current sets vdd - vring.

That current is a mix of one unit of a beta multiplier in rppd, whose I·R rises with temperature, and six units of a threshold reference (Vgs/R), whose current falls with it. The sum holds the drop at 143 to 158 mV at tt, ss_hot and ff_cold from -40 to 125 °C. A cascode on the beta multiplier's K device and on both string sinks keeps the current from following vdd, so the dropout row holds with margin.

The reference string's lower end passes through two RC sections (1 Mohm and 5.4 pF each, about 30 kHz) before it reaches the amplifier. One section leaves 30 dB of the ripple at 1 MHz, so a second one follows. The amplifier is an NMOS pair with cascodes and a PMOS mirror (about 350 µA of tail at tt), whose dominant pole is the pass gate. A 10 pF capacitor across the sense string keeps its resistance from adding a pole near the crossover. The decoupling is 1,000 MOS capacitors of 10 by 10 µm (about 1.3 nF at 1 V, 0.1 mm²). Most of it is in series with a 10 ohm rppd, which puts the loop's zero near 17 MHz, and 50 of the capacitors sit straight on vring for the ring's GHz current.

### Why this regulator

We sized from a table of the pass device at ss_hot and 125 °C with vdd at 1.12 V (DC sweeps of a 10 µm unit at L of 0.13 and 0.2 µm and Vds of 100, 130 and 150 mV). At 13 mA the 5 mm device needs a Vsg of about 0.5 V, where gm/gds is 2.9 at 100 mV and 6.4 at 150 mV, against 1.4 and 3.1 for a 2.2 mm device at 0.6 V. L of 0.2 µm was worse at every point. At its operating point on the bench (150 mV across it) the device reads gm of 164 to 217 mS and gds of 24 to 27 mS over the three corners. With gm/gds near 7, the rail needs an amplifier gain of about 7 at 1 MHz for the plan's 34 dB, and the vdd-referenced amplifier gives about 25, so we kept the simpler route. We did not simulate the replica-compensated regulator (Alon, Kim, Pamarti, Chang and Horowitz, "Replica compensated linear regulators for supply-regulated phase-locked loops", IEEE Journal of Solid-State Circuits, February 2006). Its replica would carry a scaled copy of a load that moves from 4 to 13 mA with the band and corner, and the single loop already meets every row with margin.

### Start and power-down

With en low, the pass gate is held at vdd, vring is pulled to vss, the reference string rests at vdd with no current, and rail_ok is low. The block then draws 0.36, 4.37 and 0.09 µA at tt, ss_hot and ff_cold, most of it the pass device's leakage.

On en, the beta multiplier and the threshold reference start with their own kicks, and the string and its filters are held at vss until the sinks' bias runs, so vring rises from below without overshoot. A start pulse of about 0.35 µs, timed from that point by an rppd and a MIM capacitor, bypasses every filter resistor, and rail_ok waits for its end, so it never rises on a reference that is still moving. At tt the pass device then charges the empty decoupling from 10% to 90% of vring in about 90 ns, and vdd supplies up to 42 mA for about 50 ns.

## Bench

benches/rail.py (`make rail`, or `signoff sim signoff/kowlane.toml rail`) runs the block alone on a load built from kit devices: sinks shaped like the ring's tails (w 24 µm, l 0.5 µm) and the converters' tails (l 1.5 µm), the converters' triode tails on en through rppd, and 20 pF of MIM for the blocks' supply capacitance. The sinks are biased through a kit diode from a quiet bench supply, because the real tails are biased from vring and nbias and not from vdd. A DC sweep of that bias sets the load to 13 mA (full) and 4 mA (light) at each corner. The loop gain is read with an AC source in series between vring and the top of the sense string, which leaves the operating point as it is.

## Results

Every figure is from benches/rail.py at commit f1df0db on the schematic of circuits/ldo.spice (the block has no layout), with the full load of 13 mA unless its row says otherwise. tt, ss_hot and ff_cold are the corners of signoff/kowlane.limits.toml, and the other four are crossings run by hand (ss_cold: ss, 1.14 V, -40 °C; ff_hot_low: ff, 1.14 V, 125 °C; ss_rc_fast and ff_rc_slow: ss or ff transistors against the opposite passives at 1.2 V and 27 °C). `signoff sim` gave the same figures at tt, ss_hot and ff_cold.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_rc_fast | ff_rc_slow | Limit |
|---|---|---|---|---|---|---|---|---|
| Rejection at 1 MHz, AC (dB) | 43.96 | 40.37 | 43.72 | 45.50 | 41.47 | 43.61 | 42.00 | 34 (own) |
| Rejection at 1 MHz, 4 mA (dB) | 45.60 | 43.50 | 44.43 | 46.75 | 44.44 | 44.26 | 44.13 | |
| Rejection, transient of 20 mV at 1 MHz (dB) | 43.90 | | | | | | | |
| Dropout, change of vdd - vring from 1.26 to 1.12 V (mV) | 5.30 | 6.55 | 4.89 | 5.70 | 6.07 | 7.25 | 4.42 | 10 (own) |
| en to rail_ok (ns) | 664.1 | 723.0 | 560.8 | 828.1 | 451.0 | 615.3 | 723.4 | 1,000 (own) |
| vring at rail_ok less vring at 2.5 µs (mV) | 0.91 | -1.52 | 1.51 | -0.07 | -7.70 | 0.46 | 1.34 | |
| vdd - vring at the corner's supply (mV) | 150.5 | 157.5 | 144.2 | 152.7 | 150.5 | 166.3 | 136.4 | |
| vring at vdd of 1.14 and 1.26 V (V) | 0.9918, 1.1074 | 0.9825, 1.0970 | 1.0000, 1.1158 | 0.9873, 1.1025 | 0.9895, 1.1043 | 0.9769, 1.0908 | 1.0055, 1.1217 | |
| vring at vdd of 1.12 V (V) | 0.9727 | 0.9635 | 0.9807 | 0.9682 | 0.9704 | 0.9581 | 0.9862 | |
| Own current (mA) | 0.699 | 0.650 | 0.785 | 0.611 | 0.824 | 0.820 | 0.641 | 1.25 at tt (plan) |
| Phase margin, worse of 4 and 13 mA (°) | 52.6 | 53.9 | 51.3 | 49.1 | 54.7 | 51.9 | 53.8 | 45 (plan) |
| Crossover at 13 and 4 mA (MHz) | 58.8, 41.2 | 43.5, 30.3 | 72.4, 51.0 | 73.1, 54.0 | 40.5, 27.0 | 64.5, 44.7 | 52.6, 37.6 | |
| Loop gain at 1 MHz (dB) | 42.1 | 39.0 | 44.0 | 43.7 | 38.6 | 43.3 | 40.6 | |
| Output impedance at 1 MHz (ohm) | 0.101 | 0.161 | 0.078 | 0.073 | 0.179 | 0.094 | 0.112 | |
| Highest output impedance from 0.6 to 1.8 MHz (ohm) | 0.152 | 0.244 | 0.112 | 0.115 | 0.251 | 0.138 | 0.173 | |
| Highest output impedance at any frequency (ohm) | 7.3 | 8.0 | 6.6 | 7.5 | 7.0 | 7.0 | 7.4 | |
| Output noise at 1 MHz (nV/√Hz) | 19.8 | 21.6 | 18.7 | 19.3 | 21.0 | 20.9 | 19.2 | 30 (plan) |
| Load step 4 to 13 mA and back in 10 ns, peak move (mV) | 21.6 | 31.7 | 15.9 | 16.5 | 31.0 | 18.9 | 24.6 | |
| Settling of the step to 1 mV (ns) | 22.3 | 41.8 | 19.3 | 19.3 | 46.2 | 20.7 | 23.7 | |
| Supply current with en low (µA) | 0.36 | 4.37 | 0.09 | 0.00 | 81.7 | 0.06 | 2.21 | 5 (plan) |
| CPU of the bench (s) | 33.3 | 24.3 | 23.3 | 24.4 | 27.1 | 31.4 | 23.3 | |

The rejection is lowest near the loop's crossover, where it falls to 2.1 to 3.3 dB at tt, ss_hot and ff_cold (rail_rejection_worst_db). The peak output impedance of 6.6 to 8 ohm sits there too, between 20 and 60 MHz. At the PLL's crossover (0.6 to 1.8 MHz) the rail shows 0.25 ohm or less, so the ring's 12 mA/V against vctrl moves vring by at most 0.3% of a vctrl change.

The block has no layout. From its devices it takes about 0.11 mm²: 0.100 mm² of MOS decoupling, about 0.023 mm² of MIM capacitors (the two filters, the cascode and sink-bias filters, the start pulse and the sense string's bypass), which can sit above the MOS array, and under 0.01 mm² for the pass device and the rest.

## Placing it in the chip

- vring runs 0.958 to 0.986 V at vdd of 1.12 V and 0.977 to 1.006 V at 1.14 V over the corners and crossings above, a little below the plan's 0.96 to 1.02 V at the crossing of ss transistors against fast passives.
- The MOS decoupling leaks 7 to 30 µA of gate current at 1 V (the bench counts it in the block's own current).
- With en low, the block draws 81.7 µA at ff_hot_low, 65 µA of it the pass device's leakage at 125 °C, which the bench's load and the discharge switch carry to vss. The whole chip's disabled_current row (50 µA) runs at tt, ss_hot and ff_cold only, where the block draws 4.4 µA or less, but the crossing is over that row's limit on its own.
- At enable, vdd supplies up to 42 mA for about 50 ns at tt while the decoupling charges.
- rail_ok is a static CMOS output on vdd with a 20 fF wire estimate, and it stays low while en is low.
