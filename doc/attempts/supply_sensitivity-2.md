# Supply sensitivity, attempt 2: AC-coupled self-biased converter inputs

Row: supply_sensitivity (pending), df/dvdd at fixed vdd - vctrl under a tenth of abs(Kvco), as the loop budget assumes.

Before: the CI run at commit 72ef78c read 0.38, 0.21 and 0.26 at tt, ss_hot and ff_cold (blocks bench, extracted ring). Attempt 1 traced it to the converters' input devices, which sit in deep triode at the ring's high level while their operating point is set against vss.

## How we measured

Every run here and in attempt 3 was made by hand, outside signoff, on the ring's extracted netlist (`signoff extract signoff/ring.toml ring` at commit 93c15ce) with the schematics of bias and phbuf. A scratch script called the segment runs of kowlane/oscillator.py with the blocks bench's method: the ring with its twelve converters and eight lane loads in the band nearest 500 MHz at vmid, vdd stepped 30 mV either side with vdd - vctrl held at 0.64 V, and Kvco from the points at 0.54 and 0.74 V. The converter current is the blocks bench's phbuf_with_lane_ma (phase 0's converter with its lane load, at vmid), the range comes from the blocks bench's tuning function, and the fastest band at the top of the window is band 0 at vdd - vctrl = 0.84 V in the same run as the supply steps.

The spacing comes from benches/phases.py on the same netlist with the model header that kowlane/spice.py writes for a fixed seed. We ran samples 10, 13 and 19, which are over 8 ps in the CI run, and samples 1, 7 and 16, which were among the worst on the schematic in adjacent_phase_error-3. Today's converter read 10.64 ps for sample 13 this way, where the CI run read 10.6 ps. By the supply method it read 0.386, 0.212 and 0.262 and drew 0.98, 0.74 and 1.31 mA, where the CI run read 0.38, 0.21 and 0.26 and 0.99, 0.74 and 1.31 mA.

## The change

The first stage and the second stage of the converter were replaced. Each ring node now drives a MIM capacitor into the gate of an inverter whose output is fed back to its gate through a transmission gate. At rest this holds each inverter at its own switching threshold, and its operating point follows vdd rather than the ring's level.

| Part | Devices |
|---|---|
| Input coupling, each side | cap_cmim 8 µm x 8 µm (about 100 fF) |
| Self-biased inverter, each side | PMOS 8 µm / 0.2 µm, NMOS 4 µm / 0.2 µm |
| Feedback, each side | NMOS and PMOS 0.15 µm / 1 µm, gates on vdd and vss |
| Cross-coupled inverters between the two sides | PMOS 2 µm / 0.2 µm, NMOS 1 µm / 0.2 µm |
| Output inverters | 8 µm and 4 µm at 0.2 µm, then 12 µm and 6 µm at 0.2 µm, with a copy of the first on the other side |
| Ballast, each input | cap_cmim 5.6 µm x 5.6 µm to vss |

Two earlier forms were dropped after short tt runs. With 0.15 µm / 8 µm feedback devices, the two gates were still drifting apart at the end of a 30 ns run (their means 54 mV apart). When the mirror-loaded second stage was kept, its diode side and its output side loaded the two inverters unequally, which is the skew of doc/failures/phbuf-input-asymmetry.md, so the cross-coupled pair took its place. Without ballast the ring ran at about 590 MHz in band 4 at tt, against 486 MHz with today's converter, and the ballast brings it back to 492 MHz, so the band code keeps the node capacitance that the pump's scaling assumes.

## What it gave

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band nearest 500 MHz at vmid | 4 | 0 | 7 |
| df/dvdd (MHz/V) | +7.6 | +24.3 | -64.8 |
| Kvco at vmid (MHz/V) | -267 | -195 | -407 |
| df/dvdd over abs(Kvco) | 0.029 | 0.125 | 0.159 |
| The same, today's converter | 0.386 | 0.212 | 0.262 |
| Converter with its lane load (mA) | 0.32 | 0.26 | 0.46 |
| The same, today's converter (mA) | 0.98 | 0.74 | 1.31 |
| Range covered by the bands (MHz) | not run | 315 to 533 | 498 to 846 |

The row is met at tt only, and the range misses the specification's 450 to 550 MHz at both ss_hot and ff_cold. The cause is Kvco, which halves at tt (-267 against -522 MHz/V with today's converter). The input capacitance of today's converter follows the ring's level against vss, and the ring's low level sits at vctrl, so the same capacitance that makes the ring follow vdd also supplies about half of its gain. Without it the ring keeps only its own gain, and at ss_hot band 0 even falls from 483 to 474 MHz as vdd - vctrl goes from 0.44 to 0.64 V (doc/failures/phbuf-linear-input-kvco.md). The ballast can't rescue the range. Without it the bands covered 424 to 748 MHz at ss_hot and 657 to 1140 MHz at ff_cold.

| Sample | Today's converter (ps) | Attempt 2 (ps) |
|---|---|---|
| 1 | 4.31 | 5.90 |
| 7 | 7.18 | 12.47 |
| 10 | 10.12 | 9.26 |
| 13 | 10.64 | 9.80 |
| 16 | 6.46 | 13.56 |
| 19 | 9.50 | 12.67 |

The spacing is worse in four of the six samples. The inverters swing from rail to rail (0.03 to 1.19 V at tt), so the feedback settles each gate where the output's mean equals the gate's level, not at the threshold, and a threshold offset still moves the edge. We did not split the spread by device. The converter takes a third of today's current.

## Next

The converter's voltage-dependent input capacitance can't simply be removed, because it carries half of the ring's gain. What has to change is what it depends on. If the input devices' operating point followed vdd, the capacitance would follow vdd - vctrl, and the ring would keep its gain while losing the supply term. Attempt 3 does this with a first-stage tail current that does not follow vdd.
