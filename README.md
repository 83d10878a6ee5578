# Kowlane

Kowlane is the receive clock of a four-lane serial link on IHP SG13G2 at 1.2 V, built from sg13_lv devices. An integer-N charge-pump PLL multiplies a 31.25 MHz reference by 16 and hands eight phases of 500 MHz, 250 ps apart, to the samplers of four lanes. What sets it apart is its charge pump: a replica branch and an error amplifier keep the up and down currents equal at whatever voltage the loop settles to, and a two-stage unity-gain buffer holds the idle current sources within 0.4 mV of vctrl at every process, both ends of temperature and supply and across the control window (DC operating points of the schematic pump and bias block by hand at ad6020d), so switching them onto vctrl brings almost no charge with it and the reference spur stays small.

```
 ref ──>┌──────┐ up/dn ┌────────────────────┐ vctrl ┌──────────────────────┐ p0..n3 ┌─────────┐ ph0..ph7
31.25MHz│ pfd  │──────>│ cp  replica, error │──┬───>│ ring  4 differential │───────>│ phbuf x4│──> lane loads
 fb ───>│ TSPC │       │ amp, dummy buffer, │  │    │ cells, replica bias, │        └─────────┘
   │    └──────┘       │ band-scaled Icp    │  │    │ band[2:0] capacitors │        │ divclk from phbuf 0's tap
   │        │phase_ok  └────────────────────┘  │    └──────────────────────┘        │
   │        v                lpf: R, C1, C2 to vdd, cal switches to vmid            │
   │   ┌──────────────────────────────────┐                                          │
   ├──>│ logic (ref_clk): sequencer, band │──> en, cal, cp_en, div_rstb, band[2:0]    │
   │   │ search, lock detector, APB regs  │<─> APB, locked                            │
   │   └──────────────────────────────────┘                                          │
   └──────────────────── div16 (four TSPC stages) <─────────────────────────────────┘
 bias: beta multiplier and threshold reference, vmid buffer 0.65 V below vdd
```

The ring slows as vctrl rises, because vctrl sits on part of each cell's PMOS load, so its gain is negative and the pump's up current sinks charge from vctrl. The filter and the control window (vdd - vctrl from 0.44 to 0.84 V) are referenced to vdd. vmid is buffered from a reference that sits a PMOS diode and an rhigh resistor below vdd, less a lift of two threshold units in rsil, so vdd - vmid is a drop of about 0.66 V that holds 0.59 to 0.69 V over process, temperature and the passives' corners, where the old divider gave 8/15 of vdd. Every bench that calibrates (lock band, Kvco, preset, temperature hold, the filter's and pump's operating point) reads that drop from an operating point of its own bias instance and prints it as vmid_drop_v. The pump's current follows the band code as (14 + band) units, in step with the ring's node capacitance, so the loop gain moves little when the band search picks a different band at another corner. Its bias adds a beta-multiplier unit to a threshold reference, whose sum hardly moves with temperature, which holds the open-loop crossover between 0.78 and 1.31 MHz over the corners. The ring is drawn in Magic and every bench simulates its extracted netlist, while the other analog blocks are still schematics.

## Results

Every figure below comes from the CI run at commit cc2bfae, unless its row names another run. That run was `bash .ci/run` with CI=true and an empty HOME in a clean clone, with a copy of the locked limits beside it, on all eight cores of an AMD EPYC with nothing else running. It took 1,672 s of wall time and 11,063 s of CPU and exited 0. Its `signoff run signoff/kowlane.toml` ended SIGNOFF OPEN: 47 of its 48 spec items passed and 5 of 5 planted faults were caught, and the one item left, adjacent_phase_error, is on signoff/pending. Its `signoff run signoff/ring.toml` ended SIGNOFF PASS with the planted layout fault caught. The ring in the kowlane.toml runs is the netlist that layout/ring_merge.tcl extracts from the drawn ring with its parallel fingers merged (capacitance only), in ring.toml it is signoff's own extraction, and every other analog block is its schematic. A figure marked model is an estimate of the loop model, whose parameters the blocks bench measured at the same corner with the extracted ring. Limits are the specification's, except those marked (own), which are rows of our own in signoff/kowlane.toml, and (plan), which are budgets of the design that no row gates. Rows not met yet, and every part not built yet, are listed in signoff/pending, which CI prints.

| Figure | tt | ss_hot | ff_cold | Limit | Bench and source |
|---|---|---|---|---|---|
| Locked on transistors, run (b), the worse of its two step runs | 1 | 1 | 1 | 1 | loop, extracted ring |
| Static phase error, run (a) settled (ps) | 0.63 | 2.79 | 23.05 | 60 | loop, extracted ring |
| Static phase error at 125 °C and 1.26 V, the offset at which the loop stores no charge (ps) | | | 26.78 | 60 (own) | balance, oscillator fitted to the extracted ring, other blocks schematic |
| Cycle at which run (a) settled | 168 | 200 | 128 | 400 (bound) | loop, extracted ring |
| Power with lane loads, run (b), the larger of its two step runs (mW) | 14.9 | 10.9 | 18.9 | 25 at tt | loop, extracted ring |
| Divide count, and sign of the correction of the 70 ps steps, run (b), the worse of the two | 16, right | 16, right | 16, right | 16, right (own) | loop, extracted ring |
| Step read a cycle after it is applied, late and early (ps) | 65.8, -65.9 | 66.5, -60.4 | 46.3, -62.7 | | loop, extracted ring |
| Cycles until the offset is within half the step of the settled offset, late and early | 3, 5 | 4, 6 | 2, 4 | 16 (own) | loop, extracted ring |
| Model against transistors after the 2 ns start, run (c) (%) | 1.37 | 6.22 | 10.29 | 20 | loop, model and extracted ring |
| The same with twice and half the true Kvco (%) | 35.0, 30.4 | 39.5, 31.3 | 30.3, 37.6 | 20 or more (own) | loop, model and extracted ring |
| Reference spur (dBc) | -74.6 | -78.3 | -59.8 | -35 | blocks, extracted ring |
| Range covered by the bands (MHz) | 345 to 754 | 296 to 613 | 395 to 886 | 450 to 550 | blocks, extracted ring |
| Least overlap of adjacent bands (MHz) | 145 | 90 | 206 | 5 | blocks, extracted ring |
| Band nearest 500 MHz at vmid, and Kvco at the lock point (MHz/V) | 4, -480 | 1, -418 | 5, -590 | | blocks, extracted ring |
| Icp (µA), R (kΩ), C1 (pF), C2 (pF) | 16.8, 12.4, 70.3, 2.04 | 13.2, 13.8, 77.4, 2.24 | 19.7, 11.0, 63.3, 1.84 | | blocks, schematic |
| Load on vctrl beside C2 (pF) | 0.513 | 0.536 | 0.503 | | blocks, extracted ring and pump schematic |
| Open-loop crossover (MHz) | 0.96 | 0.71 | 1.25 | 0.6 to 1.8 (own) | blocks, model |
| Phase margin (°) | 63.2 | 64.5 | 61.3 | 55 | blocks, model |
| The same from the filter, pump and lock band alone (°) | 65.2 | 66.4 | 63.6 | 55 (own) | margin, model |
| Closed-loop bandwidth (MHz) | 1.54 | 1.10 | 2.10 | | blocks, model |
| Lock from reset, band search included (µs) | 13.4 | 14.6 | 13.4 | 40 | blocks, model with the RTL |
| Jitter, 10 kHz to 15 MHz (ps rms) | 6.59 | 7.40 | 6.89 | 15 | blocks, model |
| Shares: ring, pump, resistor, bias, reference (ps rms) | 2.95, 3.33, 2.97, 3.84, 0.37 | 3.80, 3.58, 3.44, 3.95, 0.33 | 3.14, 2.93, 2.69, 4.65, 0.42 | | blocks, model |
| Ring phase noise at 1 MHz, free running (dBc/Hz) | -107.7 | -106.3 | -107.0 | -101 (plan) | blocks, model from the extracted ring's sensitivity and noise |
| df/dvdd at fixed vdd - vctrl, over abs(Kvco) | 0.005 | 0.082 | 0.052 | 0.1 (own) | blocks, extracted ring |
| Deterministic jitter, 20 mV at 1 MHz on vdd (ps peak to peak) | 31 | 463 | 325 | printed only | blocks, model |
| Worst adjacent phase error, 30 mismatch samples (ps) | 9.24, not met | | | 8 | phases, extracted ring (tt only) |
| Pump source and sink mismatch, worst over bands and window (%) | 1.28 | 1.29 | 1.28 | ±3 (own) | blocks, schematic |
| Replica-bias pole over the crossover | 572 | 270 | 583 | 30 or more (plan) | blocks, extracted ring and model |
| Ring, and stage 0's converter with the lane loads of phases 0 and 4 (mA) | 4.43, 1.81 | 3.91, 1.32 | 5.12, 2.45 | | blocks, extracted ring |
| vdd - vmid at the bias block's operating point at -40 and 125 °C (V) | 0.638, 0.659 | 0.645, 0.677 | 0.609, 0.620 | 0.59 to 0.69 (own) | vmid, schematic |
| Move of vdd - vmid from 1.14 to 1.26 V at -40 and 125 °C (mV) | 19.2, 17.8 | 24.7, 24.6 | 15.3, 14.1 | 20 at tt (own) | vmid, schematic |
| Ring rail's rejection of vdd at 1 MHz, 13 mA load of kit sinks (dB) | 43.96 | 40.37 | 43.72 | 34 or more (own) | rail, schematic regulator alone |
| Ring rail's dropout, change of vdd - vring from 1.26 to 1.12 V (mV) | 5.30 | 6.55 | 4.89 | 10 (own) | rail, schematic regulator alone |
| From en to rail_ok, rail empty at the start (ns) | 664 | 723 | 561 | 1,000 (own) | rail, schematic regulator alone |
| Restart of a whole-chip run from its node voltages, worst shift of the next ring and divider-clock edges (ps) | 0.059 | | | 0.1 at tt (own) | restart, extracted ring |
| Bias start-up from enable (ns) | 186 | 274 | 139 | 200 (plan) | blocks, schematic |
| Whole chip enabled in cal from its disabled operating point: divide ratio, first oscillation after enable (ns) | 16.000, 260 | 16.000, 353 | 16.000, 209 | 15.9 to 16.1 (own) | startup, extracted ring |
| Supply current with en low (µA), and vctrl and vmid settled after enable (ns) | 0.22, 693 | 2.73, 792 | 0.10, 591 | 50 (own), START 1,536 ns | disabled, extracted ring |
| Temperature hold, margin to the window's edge, worst of both supply ends (mV) | 173.9 | 119.5 | 134.4 | 0 or more (own) | temperature, extracted ring |
| Divider tap edges missed in the temperature runs, both ends and both supplies | 0 | 0 | 0 | 0 (own) | temperature, extracted ring |
| Edges missed at the divider tap and a far sampler, bands 0 and 7 at vmid and both window edges, worst of -40 and 125 °C and 1.14 and 1.26 V | 0 | 0 | 0 | 0 (own) | switching, extracted ring |
| Least swing of those outputs over vdd, and the slowest 20 to 80% rise at the far sampler (ps), worst of the same four | 1.007, 124.8 | 1.014, 137.4 | 1.001, 122.9 | 0.9 (own) | switching, extracted ring |
| phase_ok at feedback leads of 10 and 2 ns, a reference lead of 2 ns, and 0.3 ns | 0, 0, 0, 1 | 0, 0, 0, 1 | 0, 0, 0, 1 | 0, 0, 0, 1 (own) | blocks, schematic |
| CPU of the blocks, margin, startup, loop, temperature and disabled benches (s) | 439, 65, 228, 1565, 210, 7 | 412, 60, 193, 1514, 193, 6 | 477, 75, 186, 1531, 226, 6 | | each bench |
| CPU of the switching bench at -40 °C and 1.14 V, -40 °C and 1.26 V, 125 °C and 1.14 V, 125 °C and 1.26 V (s) | 33.9, 39.1, 34.8, 27.9 | 32.5, 29.8, 32.7, 27.9 | 46.4, 37.8, 34.1, 41.8 | | switching |
| CPU of the balance bench at 125 °C and 1.26 V (s) | | | 158 | | balance |

The figure of merit at tt, 10·log10((jitter / 1 s)² · power / 1 mW) with the blocks bench's 6.59 ps and the loop bench's 14.94 mW of that CI run, is -211.9 dB, against -209.7 dB with 7.34 ps and 19.9 mW in the CI run at 501e343.

The control logic's rows are met. The logic bench ran 17 cases with no failures and no unknown outputs after reset, and the flow routed the logic with no violation and positive setup and hold slack at the slow and fast corners (below).

Over the thirty fixed-seed mismatch samples at tt, the phases bench read 1.23 to 9.24 ps at the band and vctrl that give 500 MHz, mean 5.24 ps, and three samples (19, 4 and 16, at 9.24, 9.10 and 9.04 ps) are over the specification's 8 ps, so adjacent_phase_error is on signoff/pending. In the CI run at 914dcde, with the vmid reference before the lift, the same seeds read 2.43 to 7.87 ps, mean 5.21 ps, with every sample under 8 ps. The lifted reference added instances to the bias block, which comes first in the netlist, so every sample draws other devices, while nothing on the timed path changed. In the CI run at b5c75c4, 12 of 30 samples were over 8 ps and the worst read 12.15 ps. The spread the row comes from is about 2.75 ps rms a spacing, which puts the worst of thirty samples at 8.1 ps on a median draw and between 7.1 and 9.6 ps on eight draws of ten (doc/attempts/adjacent_phase_error-9.md), so the row sits at its limit on any draw. Sample numbers draw other devices whenever the netlist's instances change, so no sample is the same sample as in earlier runs. `make contributions` splits the spacing's variance by block over mismatch samples and by device at one sigma of the kit's threshold and length draws (tools/contributions.py). On the old converters it put 88% of the variance in the converters and 12% in the ring, with the converter's input pair and its timed path behind the first stage about equal (doc/attempts/adjacent_phase_error-7.md). The stage converters (below) share one first stage between phases k and k+4 in three slices, which averages the input pair's draws three times at the same load on the ring, and build the timed path from separate devices, which averages the kit's one length draw a device. On the kept design the table reads 6.06 ps² in the converter and 1.85 ps² in the ring (doc/attempts/adjacent_phase_error-9.md). The samples took 61 to 90 s of CPU each in that run on this machine, and 106 to 165 s in the CI run at 7d79f1c on the Xeon, against 84 to 121 s at b5c75c4, because the four converters hold 300 devices against 228.

The phase buffers were rebuilt so that the ring's frequency no longer follows vdd at fixed vdd - vctrl. Their input devices' capacitance carries about half of the ring's gain, and the old first-stage tail had its gate at vdd, so the ring followed the supply by 0.38, 0.21 and 0.26 of abs(Kvco) at tt, ss_hot and ff_cold (CI run at 501e343), and 20 mV of ripple at 1 MHz gave 2,314, 1,258 and 1,459 ps of deterministic jitter. A first rebuild mirrored the tail from the ring's bias current, which met the supply figure but rises with temperature, so the ring slowed by 22% from -40 to 125 °C in a fixed band and the temperature hold failed at every corner (CI run at fefefe9, doc/failures/phbuf-tail-temperature.md). The tail now sits on nbias, a gate voltage of about 1.75 threshold-reference drops that the bias block makes above vss, so its current does not follow vdd and falls by about half from -40 to 125 °C, as the old triode tail's did. In the CI run at b5c75c4, df/dvdd over abs(Kvco) read 0.009, 0.060 and 0.049 at tt, ss_hot and ff_cold, 20 mV of ripple gave 54, 335 and 292 ps, and the temperature hold's margins were 103.3, 79.2 and 91.1 mV (doc/attempts/temperature_hold-2.md). nbias still moves about 11 mV from 1.14 to 1.26 V, because the threshold reference's drop follows vdd a little, which is why the ripple figures are above the mirrored tail's. The ring's band units grew by 22% in the first rebuild to keep the range.

The small df/dvdd is a cancellation of large terms. In hand runs at 624f76e, with one part at a time on the stepped supply and the rest on a quiet copy (schematic ring, lock band and drop of the CI run at 7d79f1c), the ring's loads, its replica-bias amplifier and the filter's return each moved the ring by 36 to 672 MHz/V but together by -103, -49 and -210 MHz/V at tt, ss_hot and ff_cold, the converters by +112, +82 and +189 MHz/V the other way, and the bias block alone by 6 to 14 MHz/V, which by itself is above the 1.5 MHz/V that 20 ps of ripple jitter allows (doc/attempts/supply_sensitivity-5.md). A regulated rail for the ring would have to carry the converters too, and at 1.14 V its dropout comes out of the 0.3 V that the pump's sink keeps at the fast end of the window.

The phase buffers are now one converter for each ring stage (circuits/phbuf.spice). Phases k and k+4 come from the same ring stage with its inputs swapped, so one first stage serves both, written as three slices of the old first stage so every ring node keeps the load that the ring's band plan, gain, supply rejection and temperature hold were tuned with. Behind it each phase has its own mirror second stage and two inverters, and stage 0's converter also drives the divider's clock through two small inverters of its own from its second stage, with a dummy pair on the other side, so the divider's load stays off the phase's own inverters. The old converters stopped switching in fast silicon when hot, because the tail on nbias falls to about 143 µA there and the second stage's output then never fell below the first inverter's threshold, which had been skewed low for speed (doc/failures/phbuf-fast-hot-threshold.md). The first inverter's threshold now sits near the middle of that swing. The switching bench runs the ring with every converter and lane load in bands 0 and 7, at vmid and at both window edges, counts the edges at the divider tap and at a far sampler and reads their swing, at -40 and 125 °C and 1.14 and 1.26 V at every corner (rows converter_switching and converter_swing, own), and the temperature bench counts the divider tap's edges at both ends (temperature_divider_edges, own).

## The ring's rail

20 mV of ripple at 1 MHz on vdd still moves the lanes' clock by 31 to 463 ps peak to peak (CI run at cc2bfae), because the ring, its bias and the converters' first stages all run from vdd and their large supply terms cancel only in part. The plan in doc/ring_rail_plan.md moves everything that sets the ring's frequency onto vring, a rail regulated a fixed 150 mV below a low-passed copy of vdd. It was reviewed before any design (S1 to S8 in doc/design_review.rst).

The regulator is built and measured on its own (circuits/ldo.spice, doc/rail.md, `make rail`). A 5 mm PMOS pass device is driven by an error amplifier whose output mirror sits on vdd, so its gate follows the ripple, and the loop's gain of about 40 dB at 1 MHz divides what the device's gds lets through. The drop comes from a resistor string whose current mixes a beta-multiplier unit and threshold-reference units, which holds it at 143 to 158 mV over the corners and temperature. Its bench loads it with kit sinks shaped like the ring's and converters' tails, and its rows (rail_rejection, rail_dropout and rail_start, own) are met at tt, ss_hot and ff_cold and at the four crossings by hand. It is not placed in the chip yet, so none of the chip's figures above include it.

The rest of the plan (the regulator placed, the pump, bias block and converters rebuilt for a 0.96 V rail, the logic waiting for rail_ok with a rail_fail status bit, and the model's rail terms) is built on the branch `integrate` and not merged. There the blocks bench, run by hand at ddfc342 on the extracted ring, reads 6.1, 28.3 and 9.1 ps of ripple jitter at tt, ss_hot and ff_cold (model), but the loop's crossover at ss_hot falls to 0.554 MHz under the loop_gain row, the jitter at ff_cold rises to 16.0 ps over the specification's 15 ps, a transistor run of the whole chip at tt with ripple on vdd (benches/ripple.py at ddfc342, schematic blocks and extracted ring) shows the band bits reaching the ring's switches from vdd around the rail at 4.3 MHz/V, and the whole chip on the rail loses lock in the loop bench's run (b) at tt (doc/attempts/supply_sensitivity-6.md, doc/failures/rail-integration-*.md). The own row of 20 ps at a far sampler is on signoff/pending with those figures.

## The drawn ring

layout/ring.tcl draws the ring in Magic from the kit's device generators, and `make layout` writes build/layout/ring.mag (the GDS is built, never committed). The bias section sits at the left with the replica half cell beside stage 0, and the four stages follow in a row. Each stage mirrors its p half onto its n half about the shared tail, so both halves see the same wiring. A node's band capacitors stack in a column over its loads with the load resistor on top, and its band switches sit in a row of their own under the vss rail. Every ring node runs on its own metal3 track over the full width of the four stages, between two vss shields, so the eight nodes carry the same wire and none couples straight to another.

| Figure | Value | Source |
|---|---|---|
| Size | 241 µm by 98 µm, 23,742 µm² | signoff/ring.toml, lvs (ring.area_um2), CI run at 501e343 |
| Wiring capacitance, all nets | 1,229 fF | signoff/ring.toml, pex (ring.wiring_fF), CI run at 501e343 |
| Wiring on each ring node | 64 fF, no two nodes sharing more than 3 fF | extraction read by hand (build/extracted/ring.spice) |
| DRC in the kit's KLayout deck, LVS | no violation; 120 devices and 16 ports match | signoff/ring.toml |

The wiring made the extracted ring run at 0.80 of its schematic, so every load of the ring and its replica was widened by 1.125 to bring 500 MHz back to band 4 at tt (doc/failures/ring-extracted-slow.md). The planted fault band_node_twice (tests/faults/band_node_twice.patch) gives the n half of every stage its x2 band node twice in the layout script, and LVS must fail on it.

The extracted netlist also holds ten nodes that connect to nothing, which the extraction ties to ground through 1e15 ohm. Asked at their coordinates, Magic reports rppd poly (ppolyres) at each: one beside each of the eight ring load resistors and two in the bias section. Each has 2.8 to 6.5 fF to vss and less than 0.5 fF to any other net (extraction of commit 1673cc9, read by hand); why the extraction splits them off the resistors was not traced.

![The ring's floorplan from its GDS (tools/ring_layout.py)](doc/ring_layout.png)

![Tuning of the eight bands at tt, ss_hot and ff_cold (blocks bench, extracted ring)](doc/tuning.png)

![The loop after a 2 ns start at tt: the whole chip on transistors (run c), the model, and the settling run (a) (loop bench, extracted ring and model)](doc/lock.png)

![Phase noise of the locked loop by source at tt (model, with parameters from the blocks bench on the extracted ring)](doc/phase_noise.png)

With en low every block is off. The divider, detector, pump and filter hold the nodes that would otherwise rest on leakage, and vctrl and the filter's C1 node sit at vss. The disabled bench solves the whole chip's operating point in that state, with the reference held low and then high, and prints the supply current (row disabled_current) and the levels the outputs are held at. It then enables the bias, pump and filter in cal from that state and reads when vctrl and vmid settle. By hand (`signoff sim signoff/kowlane.toml disabled --corner CORNER` at commit 85fdbb2, extracted ring) the disabled chip drew 0.197, 2.22 and 0.111 µA at tt, ss_hot and ff_cold, and vctrl and vmid came within 2 mV of their final values 763, 979 and 592 ns after enable, inside START's 1.5 µs.

The startup bench enables the whole chip from the disabled chip's operating point, with en and cal rising together as the sequencer enters START (doc/failures/startup-rest-op.md). The startup rows in the table above come from the CI run before that change, when the bench powered the chip up from 0 V and the filter started near vdd. From the disabled state the ring first ran 48.5, 93.0 and 6.6 ns after enable at tt, ss_hot and ff_cold, and the divide ratio read 16.000 at each (`signoff sim signoff/kowlane.toml startup --corner CORNER` at commit 0708b3e, extracted ring). Because the ring now starts early, the run first stops at 300 ns, which read 16.000 at tt for 238 s of CPU against 280 s for the old start (commit 06984a2). Where the divider has not given three edges by then, the run goes on in steps of 128 ns up to the end of START, as it did at ss_cold in that CI run (doc/crossings.md).

signoff extracts the ring with one MOS instance a finger, 305 against 68 in the schematic, and a whole-chip run on that netlist costs about twice one on the schematic. layout/ring_merge.tcl therefore flattens the drawn ring and extracts it with Magic's parallel devices merged, which gives 68 instances and keeps every capacitor (1,234 fF of wiring against signoff's 1,229 fF), and the ring's `extracted` key in signoff/kowlane.toml makes every bench simulate it. signoff matches it against the schematic before it is used. On the blocks bench at tt, 208 of its 211 figures agreed within 1% or 0.5 ps with signoff's own extraction, and the three that did not come from the impulse-sensitivity kicks, which move by several percent with the bench's 40 ps step limit on either netlist (doc/attempts/ci_time-2.md). In the CI run at 6f3347f the loop bench took 876 to 1020 s of wall time a corner on the merged netlist, against 2498 to 2764 s on signoff's in the CI run at 72ef78c. The CI run's own time is tracked as ci_time in signoff/pending.

tools/plots.py draws the tuning, lock and noise plots from the printed output of the benches of the CI run at cc2bfae and the blocks bench's loop_params.json at tt (`make plots-signoff` in the CI run's clone), and tools/ring_layout.py the floorplan (`make ring-plot`). Note that `make blocks`, `make loop` and the other bench targets simulate the ring's schematic, and `PATH=build/venv/bin:$PATH signoff sim signoff/kowlane.toml BENCH --corner tt` runs a bench on the extracted ring as CI does.

## The loop bench

A whole-chip reference cycle on transistors costs about 17 s of CPU, and the filter's slow pole (R C1, 27 reference cycles) needs well over 100 cycles to settle a 2 ns start to 2 ps, so the loop bench uses the specification's two runs for the settled figures, and each figure names its run.

| Run | What runs | Gives |
|---|---|---|
| preset | The ring with its buffers and lane loads, two end bands and three points of the band nearest 500 MHz | band, vctrl, Kvco, the replica-bias lag |
| (a) settling | Detector, pump, filter and bias on transistors, and the ring and divider as one phase integrator fitted to the preset (XSPICE oscillator and divider, with the measured divider delay and replica lag). From the 2 ns start until the mean offsets of two successive 16-cycle windows agree within 2 ps, at most 400 cycles | static_phase_error_ps, settled |
| (b) locked | The whole chip on transistors from (a)'s final vctrl and C1, with the divider released at 200 ns, in a trim run that finds the ring's error from 500 MHz. From the trim run's node voltages 1 ns before the release, with vctrl and C1 moved by the trim, the chip runs locked for 6 reference cycles from (a)'s settled offset. Two runs then go side by side from that run-in's node voltages 3 ns before its next reference edge, with that edge moved so that fb comes 70 ps later and 70 ps earlier than the offset the run-in held, for 16 reference cycles each | locked, power_mw, divide_count, correction_sign, step_halved, each the worse of the two runs |
| (c) agreement | The whole chip on transistors from the preset with the 2 ns start for 24 cycles, from its free run's node voltages 1 ns before the release, as an ngspice process beside (a) and (b), against the time-domain model started from the free-running frequency of the same deck with the pump idle | agreement_pct, and the same against models with twice and half the true Kvco |

A 100 ns run of run (a) is made first and its cost a cycle printed (1.09 to 1.96 s of CPU in the CI run at cc2bfae). Run (a) settled at a signed offset (settled_offset_ps) of -0.63, -2.79 and 23.05 ps at tt, ss_hot and ff_cold. In run (b) the trimmed chip then ran locked on transistors for six reference cycles from that offset and held -12.4, -34.4 and 9.4 ps at its last edge (run_in_held_offset_ps), and both steps are read from there. At ss_hot the transistor loop holds its lock about 30 ps earlier than run (a) says, which the fitted ring does not see, and at tt and ff_cold the run-in was still moving by about 18 and 8 ps a cycle at its last edge. The two step runs start from the run-in's node voltages 3 ns before its next reference edge, with that edge moved 70 ps either way, and each step is read a cycle after it is applied. In the CI run the late steps read 65.8, 66.5 and 46.3 ps and the early steps -65.9, -60.4 and -62.7 ps. Every step run came within half the step by the second to sixth reference cycle, and over its last 4 cycles it had taken back 83 to 99% of the applied 70 ps. Half the difference of the two runs is the step's own response and half their sum what the start does alone, and the bench prints both (step_response_ps, step_common_ps), which no row reads. Before the run-in, run (b) started from run (a)'s offset, and once restarts kept every node of the merged ring its early step at ss_hot stalled for four cycles against the start's own drift and read a correction sign of -1 (CI run at 92354f9, doc/failures/loop-step-sign-ss-hot.md). With the restarts of 7d79f1c, which put 36 ring nodes back at their DC values, the late and early steps had read 67.4 and -49.6, 57.1 and -64.6, and 84.0 and -31.4 ps at the three corners. Runs (b) and (c) start from the node voltages of a paused run, and the restart bench pauses a whole-chip run on the merged extraction at 20 ns, restarts it from its node voltages and reads 0.059 ps between the next ring and divider-clock edges of the two runs at tt (restart_error, own, 0.1 ps). Figures at ff_cold had moved between builds because Magic wrote the merged ring's capacitors in another order each time, which layout/ring_merge.tcl now sorts (doc/failures/loop-ff-cold-repeat.md). locked is 1 when, over 16 reference cycles, every oscillator period is within 0.1% of 2 ns and every reference-to-feedback offset is within 200 ps. The static phase error is the magnitude of the mean offset over the last 16 cycles of run (a). `make loop64` keeps the first loop's run, the whole chip on transistors alone for up to 64 cycles.

CI's fast corner is cold, so the balance bench (benches/balance.py, `make balance CORNER=ff_hot_high`) reads the static phase error at ff with 125 °C and 1.26 V and the passives at bcs, where the row static_phase_error_fast_hot (own) holds it to the specification's 60 ps. It closes the loop on the detector, pump, filter, bias block and the top level's divider, all on transistors, around an XSPICE oscillator fitted to the extracted ring's tuning at that point, which clocks the divider through a kit buffer (sg13g2_buf_2). The reference comes through 200 Ω with 100 ps edges, as in run (a). With the real divider a cycle costs about 6 s of CPU, so the bench does not wait for the R·C1 tail. It runs 16 cycles from fb 250 ps late and reads the offset at which the charge stored on C1 and C2 over a cycle is zero, from a straight line through (offset, stored charge) whose slope is about the pump current, and it fails when that zero lies outside the offsets of the run. The CI run at cc2bfae reads 26.78 ps for 158 s of CPU, and the settled loop by hand 26.57 ps after 128 cycles (circuits of 5a75ace, extracted ring in the preset). By hand on the same circuits the bench read -7.79, -13.54 and 23.00 ps at tt, ss_hot and ff_cold, where run (a) of the CI run settles at -0.63, -2.79 and 23.05 ps, so the two loops differ by up to about 11 ps. They differ in the divider (real here, fitted in run (a)), in the replica-bias lag (left out here) and in how the offset is read, and which of these makes the difference was not traced.

## Bringing up the control logic

The logic in rtl/ runs on the reference clock. After enable it holds the bias and ring on with cal high for 48 cycles (1.5 µs), so vctrl and the filter's C1 node come up to vmid from vss, where the disabled chip holds them, then runs a three-step binary search over the band code. Each step waits 4 cycles and counts fb over 32 reference cycles, and the band kept is whichever of the two measured bands beside the boundary counted nearer 32. CHECK counts the kept band over 128 cycles and must read 128 within CHECKWIN (12 counts after reset). ACQUIRE then closes the loop, and locked is set after 64 successive phase_ok cycles together with a 128-cycle count of 128 ± 1. In LOCKED, four successive cycles without phase_ok or a running count error beyond ±2 cycles set lost_lock and send the logic back to ACQUIRE in the same band. After 16 windows without lock the other neighbouring band is tried once, and then cal_fail is set.

A small counter clocked by fb passes its value to the reference domain as Gray code through two flops. A watchdog in the fb domain watches a Gray count of reference cycles, and when it stops for three fb cycles it drops cp_en and locked at once. Until then the detector sees fb edges and no reference, so dn stays high and the pump raises vctrl, and the ring holds a frequency a few percent slow on C1 while the reference is away. In the logic bench's reference_loss case at tt (model, on tests/cases/model_tt.json from the extracted ring), the ring held 3.77% below 500 MHz (held_frequency_error_tt_pct, CI run named under Results) until the reference returned. The register map is described once in rdl/kowlane.rdl, and `make regs` generates the C header sw/kowlane_regs.h and the table doc/registers.md from it with PeakRDL. The register block itself, rtl/kowlane_regs.sv, is written by hand, because PeakRDL's own SystemVerilog does not compile in Icarus 13, and tests/test_registers.py checks it against the SystemRDL as systemrdl-compiler elaborates it (addresses, reset values, access types, write-1-to-clear).

sw/bringup.c is the sequence a chip's firmware runs: enable, wait for cal_done or cal_fail, read band, status and count, then clear and log the sticky bits. It restarts the search only on cal_fail, or when locked stays low past the ACQUIRE time-out, because the logic relocks in the same band within a few microseconds and a restart would hold the lanes' clock off for another 12 to 16 µs. The time-out covers both of the logic's attempts of 16 windows of 128 cycles, the 16-cycle recentring between them and one window more (135.7 µs in all, sw/bringup.h), so the code never restarts the search while the logic is still trying the other band. The logic bench's case bringup_other_band runs the code where only that other band can lock. Register access goes through read and write callbacks, so the same code runs on a chip and in the logic bench, where cocotb's bridge and resume let the C call, made through ctypes, drive APB transactions on the RTL.

## The logic's place and route

flow/run.sh (`make flow`) takes the control logic through the kit's stock OpenROAD flow in $FLOW_HOME, in build/flow, with our own flow/config.mk and flow/kowlane_ctrl.sdc. The SystemVerilog is read through slang, and the flow repairs and times the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) libraries of the platform together. ref_clk is timed at 32 ns and fb at 18 ns, which covers the fastest band at ff_cold (about 52 MHz), with a derate of 0.95 early and 1.05 late on every cell and net. The two Gray-code crossings, ref_lost and the asynchronous inputs (rst_n, phase_ok) each land on a two-flop synchroniser, so they are bounded at 5 ns with set_max_delay -ignore_clock_latency and their hold checks dropped. The stock repair after the clock tree is skipped and flow/post_cts.tcl repairs timing instead, once the SDC is read again with the tree built, because the port budgets count from the mean clock arrival at the registers. The seed and the flow's thread count (1) are fixed, so every run routes the same.

With two corners in one session, the flow's final report and metrics give only the worst slack over both corners, so flow/corners.tcl, run by the flow's final stage, writes the worst setup and hold slack of each corner from the same session and parasitics. benches/flow.py reads that report and the flow's own metrics, requires the lower of each pair to equal the flow's worst slack within 0.1 ps, and fails on any missing or unreadable figure.

| Figure | Value | Source |
|---|---|---|
| Setup slack, slow and fast (ns) | 0.375, 0.749 | flow, routed with the flow's extraction |
| Hold slack, slow and fast (ns) | 0.313, 0.105 | flow, routed with the flow's extraction |
| Detailed-route violations | 0 | flow |
| Cells, of which flip-flops and clock buffers | 1321, 161 and 46 (2270 fill cells besides) | flow |
| Core and die (µm) | 166.08 × 166.32 (27,622 µm²) and 206.4 × 211.68 (43,691 µm²), 72% placed | flow |
| Wall time and CPU of the flow (s) | 615, 486 | flow bench |

These come from the CI run at commit 501e343, and `signoff sim signoff/kowlane.toml flow` at commit e0a4a99 gave the same slacks, cells and areas. The worst setup path runs from ref_lost in the fb domain to the locked port at the slow corner, and its slack is set by the 5 ns bound of the crossing against the 4 ns output budget, not by the logic's speed (the flow reports an fmax of 297 MHz for fb and 63 MHz for ref_clk).

## The loop model

model/ is a Python package that reads like the loop's equations. model/params.py holds the parameters that the blocks bench measures (tuning of every band over the window, pump source and sink currents, R, C1, C2, the rest of the load on vctrl (vctrl_load_f), the divider delay, the detector's reset pulse and sample delay, vmid's drive and the cal switches, the replica-bias pole, df/dvdd and the noise sources). model/timedomain.py steps from edge to edge, integrates the pump charge into R, C1 and C2 with vctrl's other load exactly between edges, and derives phase_ok from the same two samplers as the detector. model/frequency.py gives the phase margin, with the sampling delay ωc·Tref/2 and the replica pole, and model/noise.py the jitter from 10 kHz to 15 MHz, each source shaped by its own closed-loop transfer. Past the window's edges the model holds the edge's frequency and the filter nodes stop at the rails, because the ring is characterised only inside the window. A parameter file without vctrl_load_f fails to load. The logic bench reads tests/cases/model_{tt,ss_hot,ff_cold}.json, which `make model-cases` writes from `signoff sim` of the blocks bench at each corner on the extracted ring. Each file is stamped with a hash of circuits/ and the two layout scripts, and tests/test_model_cases.py fails when the stamp differs from the tree.

## Using it

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 (the Makefile makes build/venv from requirements.txt on first use), Icarus Verilog, Verilator, Yosys, gcc, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, and `signoff`, the sign-off command installed on this machine. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make loop` | The main job: the loop bench at tt (CORNER=ss_hot or ff_cold for the others), printing the preset, run (a), run (b), the agreement and the CPU time of each part |
| `make test` | The tests of the measurement code, the model, the registers and the logic's build (pytest) |
| `make blocks`, `make startup`, `make phases`, `make detector`, `make disabled`, `make temperature`, `make switching` | The other analog benches at one corner, on the schematics |
| `make vmid` | vdd - vmid of the bias block with its loads at the corner's supply and at 1.14 and 1.26 V, about a second of CPU, the bench of the vmid_drop and vmid_supply_move rows at -40 and 125 °C |
| `make rail` | The ring rail's regulator alone on a load of kit sinks: rejection at 1 MHz, dropout, start from en, loop margin, output impedance and noise, about 30 s of CPU, the bench of the rail_rejection, rail_dropout and rail_start rows |
| `make restart` | A whole-chip run on the extracted ring paused at 20 ns and restarted from its node voltages, against the same run carried on, about a minute of CPU, the bench of the restart_error row at tt |
| `make layout` | Draws the ring in Magic from layout/ring.tcl into build/layout/ring.mag, and extracts it flat with its fingers merged into build/ring-merged/ring.spice (layout/ring_merge.tcl), the netlist that the benches simulate |
| `make ring-plot` | Extracts the drawn ring with signoff and redraws doc/ring_layout.png |
| `make logic` | The logic bench: cocotb cases around the model, the C bring-up and the reset test |
| `make regs` | Regenerates sw/kowlane_regs.h, doc/registers.md and the datasheet's register table from rdl/kowlane.rdl |
| `make flow` | The control logic through the stock OpenROAD flow into build/flow |
| `make model-cases` | Runs the blocks bench through signoff at tt, ss_hot and ff_cold on the extracted ring and writes the stamped model parameters to tests/cases |
| `make loop64` | The whole chip on transistors alone for up to 64 cycles |
| `make contributions` | Splits the phase spacing's variance by block over mismatch samples (SEEDS, 1 to 8 by default) and by converter and ring device, on the extracted ring, into build/contributions/table.md |
| `make crossings` | The crossings benches at ss_cold, ff_hot_low and the two crossings of passives against transistors, on the extracted ring, outside CI |
| `make stepwise REAL=n` | The loop with behavioural stand-ins for all but the first n blocks of lpf, cp, pfd, div16, bias, phbuf, ring |
| `make signoff` | `signoff run signoff/kowlane.toml`, every bench at tt, ss_hot and ff_cold, the flow and the four planted faults (after `make layout`) |
| `make plots-signoff` | Redraws the tuning, lock and noise plots from the logs of the last `make signoff` or CI run |
| `bash .ci/run` | What CI runs: makes the virtual environment, runs `make test`, draws the ring, signs off signoff/kowlane.toml and signoff/ring.toml, and prints signoff/pending |

Every deck that a bench runs is a plain ngspice file in benches/decks/ (or benches/tuning.sp), with a title line, the devices and sources and one analysis. The bench fills its <<name>> fields (the corner's model header, the netlist, the supply, a preset, and the lines of a sweep or a PWL source) and writes the filled deck into its run folder as NAME.sp, where it can be run by hand with the kit's .spiceinit beside it.

## Files

| Path | Contents |
|---|---|
| circuits/ | One block a file (bias, pfd, cp, lpf, ring, div16, phbuf), the top level kowlane.spice and the bench-side lane_load.spice |
| layout/ | ring.tcl, the Magic script that draws the ring, and ring_merge.tcl, which extracts it with merged fingers |
| flow/ | The stock OpenROAD flow's configuration for the control logic, its SDC, hooks and run script |
| rtl/, rdl/ | The control logic in SystemVerilog and its registers in SystemRDL |
| sw/ | The C bring-up code and the generated register header |
| model/ | The loop model |
| benches/ | The command benches that signoff runs (blocks, margin, startup, disabled, vmid, loop, restart, phases, detector, temperature, switching, logic, flow), their plain ngspice decks in benches/decks/, the drawn ring's deck tuning.sp, the stepwise loop and its behavioural stand-ins |
| kowlane/ | Filling in the decks, ngspice runs, the measurement code shared by the benches and the flow report reader |
| cosim/ | The cocotb harness that closes the loop around the model with the RTL in Icarus, its cases and runner |
| tests/ | pytest tests, test inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | The configurations (kowlane.toml for the whole design, ring.toml for the drawn ring), the locked limits (unchanged copies) and the pending list |
| doc/ | The datasheet, the register table, the crossings, the design review table, one note per design failure met on the way (failures/), the recorded attempts at rows still missed (attempts/), and the plots |
| tools/ | plots.py, which draws the plots, ring_layout.py, which draws the ring's floorplan, register_summary.py, which writes the datasheet's register table, and contributions.py, which splits the phase spacing's variance by block and device |
