# Adjacent phase error, attempt 7: where the spacing's variance sits

Row: adjacent_phase_error, at most 8 ps over 30 fixed-seed samples at tt (phases bench, merged extraction of the ring).

Before: 12 of 30 over 8 ps, worst 12.15 ps (sample 13, CI run at b5c75c4). Attempts 5 and 6 resized the converter's input pair and the lengths behind it and read little change. This attempt changes no circuit. It measures how the spacing's variance divides between the blocks and between the devices of the converter (circuits/phbuf.spice) and the ring, so the next converter can be sized from the figures.

## The measurement

`make contributions` runs tools/contributions.py on the merged extraction of the ring (build/ring-merged/ring.spice) with every other block as its schematic. It has two parts.

The block split runs the phases bench (kowlane/phases.py, the same deck, preset and edge measurement as benches/phases.py) at seeds 1 to 8 in four configurations. In each, the kit's mismatch stays on in the named blocks, and every other kit device line of the netlist gets mm_ok=0. The figure of a configuration is the rms of its 64 mean spacing errors (8 spacings of 8 samples, before the worst is taken), which measure.spacing_errors gives. Switching instances off changes which draws fall on the remaining devices, so only the variances over the samples are compared, never one sample with another. The decks' own capacitor on vctrl keeps its draw in every configuration, and it sets no spacing because vctrl is held by a DC source.

The device split runs with the mismatch off everywhere (the plain corner header), at the band and vctrl that the phases preset picks for the plain corner. Each of the eight phase outputs gets its own flat copy of phbuf (phbuf_ph0 to phbuf_ph7, read from the subcircuit itself), where every MOS gate sits behind its own DC source and every resistor behind its own series resistor. A run moves one device in each of the eight copies by one sigma of one kit draw, a different device in each copy:

| Draw | One sigma | Runs |
|---|---|---|
| Threshold | a gate source of delvto_mm / sqrt(m·w·l), from the kit's sg13g2_moslv_mismatch.lib | 2 (16 MOS devices) |
| Length | l + 2 nm | 2 |
| Resistance, capacitance | from 200 copies of each size drawn by the kit's own models at seed 1 | 1 (xra, xrb, xctail) |

dt is the change of a converter's delay, from the zero crossing of its differential input to the rising edge at the far sampler, against a nominal run with every source at zero. A spacing is the difference of two edges and the device sits in every converter, so a device adds 2·(dt_threshold² + dt_length²) to the variance of a spacing. The ring gets one run a device, one sigma on one device of the p1 half (the tail of stage 1), and the change of all eight spacings is read. A role that sits N times in the ring adds N times the summed squares of that change, over eight. We ran one ring device a run, not one a ring half, because the p and n halves of a stage move the same two crossings and a single run cannot tell them apart.

The tool prints the table and writes it to build/contributions/table.md, with each sample's spacings in build/contributions/results.json. Every run has its own folder under build/contributions/.

## What was run

`make contributions` (CORNER=tt, SEEDS=1 to 8) at commit 2a7815a, in a tree with no uncommitted changes, on an 8-core Intel Xeon at 2.0 GHz shared with other work. 49 jobs ran, up to 4 ngspice processes at once and one thread each, and took 4,420 s of ngspice CPU and 1,223 s of wall time. A block-split sample took 87 to 130 s of CPU, a device-split transient 36 to 65 s, and the plain corner's preset 54 s. Every figure below comes from this run (contributions run at 2a7815a), on the merged extraction of the ring with the other blocks as schematics.

The all-on configuration is the phases bench itself. Its sample 3 read 10.053 ps, as did benches/phases.py at seed 3 before and after its measurement moved into kowlane/phases.py.

## Block split

| Mismatch on in | Kit device lines on, off | Rms spacing error (ps) | Worst of 8 samples (ps) | Share of the all-on variance |
|---|---|---|---|---|
| Every instance | 203, 0 | 3.89 | 11.64 | 1.00 |
| The ring only (extracted) | 120, 83 | 1.38 | 3.59 | 0.13 |
| The converters only (phbuf) | 19, 184 | 3.98 | 9.95 | 1.05 |
| Bias and lane loads only | 64, 139 | 0.17 | 0.45 | 0.00 |

Contributions run at 2a7815a, merged extraction of the ring, other blocks as schematics, seeds 1 to 8 at tt. The device lines count those of the bias, ring, phbuf and lane_load subcircuits.

The three blocks add to 1.17 of the all-on variance. With 8 samples an rms is known to about 10%, so the converters' 1.05 and the sum's 1.17 are within that of the all-on figure. The bias and lane loads read 0.17 ps, about the 0.13 ps rms that the nominal run reads with no mismatch at all, so their draws add almost nothing. The spread sits in the converters, and the ring holds about an eighth of it.

## Device split, converter

Band 4 and vdd - vctrl of 0.6861 V, from the preset of the plain corner. The nominal run's worst spacing error is 0.26 ps.

| Device | Size (W / L) | Threshold sigma (mV) | dt threshold (ps) | dt length (ps) | Variance of a spacing (ps²) | Share of the converter sum |
|---|---|---|---|---|---|---|
| xpa, input pair | 18 µm / 0.34 µm | 1.58 | -1.287 | 0.046 | 3.316 | 0.250 |
| xpb, input pair | 18 µm / 0.34 µm | 1.58 | 1.097 | 0.110 | 2.432 | 0.183 |
| xsb, second stage | 16 µm / 0.5 µm | 1.38 | 0.727 | 0.553 | 1.669 | 0.126 |
| xmb, mirror output | 12 µm / 0.4 µm | 1.00 | 0.671 | 0.614 | 1.654 | 0.125 |
| xi2p, output inverter | 12 µm / 0.2 µm | 1.42 | 0.217 | 0.795 | 1.357 | 0.102 |
| xtail, first-stage tail | 13.2 µm / 1.5 µm | 0.88 | -0.663 | 0.158 | 0.929 | 0.070 |
| xi1n, first inverter | 8 µm / 0.4 µm | 2.18 | -0.563 | 0.322 | 0.841 | 0.063 |
| xsa, second stage | 16 µm / 0.5 µm | 1.38 | -0.432 | 0.286 | 0.537 | 0.040 |
| xma, mirror diode | 12 µm / 0.4 µm | 1.00 | -0.229 | -0.154 | 0.152 | 0.011 |
| xi2n, output inverter | 6 µm / 0.2 µm | 3.56 | 0.034 | 0.162 | 0.055 | 0.004 |
| xi1p, first inverter | 3 µm / 0.26 µm | 2.49 | -0.070 | 0.116 | 0.037 | 0.003 |
| xtail2, second-stage tail | 2 µm / 0.5 µm | 3.90 | 0.095 | -0.062 | 0.026 | 0.002 |
| xpark, xoff, xenn, xenp | enable logic | | below 0.001 | below 0.001 | 0.000 | 0.000 |
| Sum of the MOS devices | | | | | 13.005 | 0.980 |

| Passive | Size (W / L) | One sigma | dt (ps) | Variance of a spacing (ps²) | Share of the converter sum |
|---|---|---|---|---|---|
| xra, first-stage load | 2 µm / 23 µm | 0.25% of 3,012 Ω | -0.309 | 0.191 | 0.014 |
| xrb, first-stage load | 2 µm / 23 µm | 0.25% of 3,012 Ω | 0.197 | 0.077 | 0.006 |
| xctail, tail capacitor | 10 µm / 10 µm | 0.11% | -0.029 | 0.002 | 0.000 |

Contributions run at 2a7815a, merged extraction of the ring, other blocks as schematics, mismatch off, one sigma a device.

The converter's draws add to 13.28 ps², or 3.64 ps rms a spacing, against the block split's 3.98 ps with only the converters' mismatch on. The block split also holds the width and mobility draws, which the device split leaves out, and the draws of the divider tap's and the three dummies' converters, which load the ring's nodes. Each run's spacing change was also compared with what its eight converter delays predict. The part that moved through the ring's nodes instead was at most 0.037 ps rms, against a change of 0.23 to 1.31 ps rms, so the converters' delays carry nearly all of it.

## Device split, ring

| Role | Device in the extraction | Size (W / L, m) | Devices in the ring | Draw | Spacing change, rms (ps) | Variance of a spacing (ps²) |
|---|---|---|---|---|---|---|
| Input pair | X11 | 2 µm / 0.52 µm, 16 | 8 | threshold 0.96 mV | 0.374 | 1.120 |
| | | | | length 2 nm | 0.103 | 0.085 |
| vctrl load | X13 | 2.25 µm / 0.26 µm, 4 | 8 | threshold 1.44 mV | 0.160 | 0.205 |
| | | | | length 2 nm | 0.094 | 0.071 |
| Load resistor | X74 | 4.5 µm / 12 µm | 8 | 0.21% of 708 Ω | 0.163 | 0.213 |
| Tail | X6 | 2 µm / 0.5 µm, 12 | 4 | threshold 1.13 mV | 0.209 | 0.175 |
| | | | | length 2 nm | 0.071 | 0.020 |
| Diode load | X21 | 3.4 µm / 0.26 µm | 8 | threshold and length | 0.019, 0.007 | 0.003 |
| Sum | | | | | | 1.893 |

Contributions run at 2a7815a, merged extraction of the ring, other blocks as schematics, mismatch off, one sigma on one device of the p1 half.

The ring's draws add to 1.89 ps², or 1.38 ps rms a spacing, the same as the block split's ring-only figure. The band capacitors and switches, the kick capacitor and the replica bias, which is shared by every stage, were not run. Converter and ring together predict 15.17 ps², or 3.89 ps rms, the all-on figure of the block split.

## What the table says

The spacing's variance is 15.2 ps², and the converters carry 13.3 ps² of it. By the Monte Carlo of attempt 6, the row is met in half the draws at 2.70 ps rms a spacing (7.3 ps²) and in nine of ten at 2.29 ps (5.2 ps²). With the ring's 1.9 ps² as it is, the converter must fall from 13.3 ps² to 5.4 ps² or 3.4 ps², by 2.5 to 4 times. No single device carries that much. The converter's variance falls into three groups:

| Group | Devices | Variance of a spacing (ps²) | Share of the total |
|---|---|---|---|
| Input pair thresholds | xpa, xpb | 5.72 | 0.38 |
| The timed path behind the first stage | xsb, xmb, xi1n, xi2p | 5.52 | 0.36 |
| Everything else in the converter | xtail, xsa, xma, loads and the rest | 2.04 | 0.13 |
| Ring | | 1.89 | 0.12 |

An input pair with no threshold draw at all would leave 9.4 ps² (3.07 ps), and a timed path with no draws 9.6 ps² (3.11 ps), so both have to come down together.

The input pair's dt per mV (0.82 ps for xpa) is about the inverse of the ring's differential slope at the crossing, 1.2 mV/ps. More gate area cuts its threshold sigma, but attempt 5's 2.25 times larger pair needed about 28% more ring speed to keep the band plan. A steeper ring crossing would shorten the time of every input-referred millivolt at once, at the cost of ring current.

The second stage's pair moves the edge by 0.53 and 0.31 ps per mV at its gates (xsb, xsa), against 0.82 and 0.70 ps per mV for the input pair. The first stage therefore gains less than a factor of three at the crossing, and the second stage's offsets reach the edge only a little divided. More first-stage gain at the crossing would shrink every term behind it (xsb, xsa, xmb, xma, xi1n, xi2p).

The length draws of the timed path add 2.84 ps² (xi2p 1.26, xmb 0.75, xsb 0.61, xi1n 0.21). The kit draws 2 nm an instance whatever its width, so only a longer device shrinks them. By this table, attempt 6's longer xi1n and output inverter would have removed about 1.2 ps² if nothing else had moved, a fall of 4% in the rms, but its nine hand-run samples read 7% more. One likely reason, which was not checked, is that the larger devices load amp and mid, so those nodes slow down and every offset on them turns into more time. The table holds for today's sizes only, and each candidate converter must be run through `make contributions` again.

Area in the bias block and the lane loads buys nothing. In the ring the input pairs' thresholds are the largest term (1.12 ps²), but even a ring with no mismatch would leave the converter's 3.64 ps.

## Next

The next converter is sized from these figures: a first stage with more gain at the crossing, a timed path with longer or fewer devices, and a ring crossing at least as steep as today's at the converter's input, each candidate checked by `make contributions` before the 30-sample run.
