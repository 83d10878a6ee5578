# CI time, attempt 2: the ring extracted with merged fingers

Row: ci_time (own), CI within 45 minutes on 8 cores, and within about 9,000 s of CPU so that a 2-core machine finishes in 120 minutes.

Before: CI at commit 93c15ce took 52 to 86 minutes on 8 cores and about 15,800 s of CPU. Most of it goes to benches that simulate the extracted ring (loop 1,984 to 2,200 s a corner, 30 phases samples of 145 to 165 s, blocks 488 to 692 s a corner). signoff extracts the ring with one MOS instance for each finger, 305 against 68 in the schematic.

## What was changed

layout/ring_merge.tcl flattens the drawn ring into one cell and extracts it with capacitance only, as signoff does, and ext2spice then merges parallel fingers (`merge aggressive`, `cthresh 0`). `make layout` runs it after the ring's own script and writes build/ring-merged/ring.spice. The ring's [[cell]] in signoff/kowlane.toml names that file as `extracted`, so every bench of that configuration simulates it. signoff/ring.toml still uses signoff's own extraction.

Two things had to be added to the netlist, as signoff does in its own extraction:
- `pre_layout=0` on every MOS. Without it the kit's models add their pre-layout overlap estimate on top of the extracted wiring, and the first blocks run read band 0 at the fast edge of the window at 714.9 MHz against 757.2 MHz.
- A 1e15 ohm tie to vss on the ten ppolyres pieces that connect to nothing (README, The drawn ring). Left floating, ngspice found no operating point and the benches stopped on its singular-matrix warning.

`signoff extract signoff/kowlane.toml ring` matches the merged netlist to the schematic (netgen: circuits match uniquely) and accepts its capacitance.

| Netlist | MOS instances | cap_cmim, rppd | Wiring capacitors | Wiring capacitance (fF) | On each ring node (fF) |
|---|---|---|---|---|---|
| signoff's extraction | 305 | 42, 10 | 686 | 1,229 | 64.6 to 64.9 |
| Merged | 68 | 42, 10 | 756 | 1,234 | 65.2 to 65.5 |

## What it gave

We ran `signoff sim signoff/kowlane.toml blocks --corner tt` at commit 93c15ce with the merged netlist, and compared it with a baseline run of the same bench on signoff's extraction at the same commit. Every other block is its schematic in both runs.

| Part of the blocks bench | CPU on signoff's extraction (s) | CPU on the merged netlist (s) |
|---|---|---|
| tuning (ring) | 235 | 138 |
| ring, lock band | 158 | 86 |
| noise (ring nodes, pump, filter) | 9 | 4 |
| divider | 47 | 60 |
| detector | 22 | 23 |
| spur | 19 | 19 |
| pump, filter, bias, model | 13 | 14 |
| Whole bench (blocks_cpu_s) | 502 | 345 |

The parts that do not simulate the ring moved by up to 13 s between the two runs, on a machine shared with other jobs. The merged run took 236 s of wall time.

Of the 211 figures that the bench prints, other than CPU, 208 agree within 1% or 0.5 ps. Some of them:

| Figure | signoff's extraction | Merged |
|---|---|---|
| Range covered by the bands (MHz) | 360.1 to 757.2 | 359.6 to 756.9 |
| Kvco at the lock point (MHz/V) | -547.3 | -546.8 |
| Phase margin (degrees, model) | 64.46 | 64.46 |
| Crossover (MHz, model) | 1.101 | 1.101 |
| Reference spur (dBc) | -63.5 | -63.5 |
| Ring phase noise at 1 MHz (dBc/Hz, model) | -108.66 | -108.65 |
| Jitter (ps rms, model) | 7.242 | 7.267 |
| Ring current (mA) | 4.403 | 4.407 |

The three that do not agree come from the kicks of the impulse-sensitivity run:

| Figure | signoff's extraction | Merged |
|---|---|---|
| isf_node_ff | 410 | 403.2 |
| isf_dc | -0.003 | 0.0334 |
| ring_flicker_corner_hz | 10 | 57,118 |

isf_dc is a mean close to zero and the flicker corner follows its square, which is why the ring's phase noise at 1 MHz still agrees. To see whether the netlist or the measurement moves them, we ran the lock band's run of the blocks bench (oscillator.lock_band, band 4 at tt) by hand on both netlists, at the merged run's drop and vbn, with the bench's 40 ps step limit and with 10 ps:

| Netlist, drop, step limit | isf_dc | isf_rms | isf_node_ff | CPU (s) |
|---|---|---|---|---|
| signoff's extraction, 0.6638 V, 40 ps (baseline blocks run) | -0.003 | 0.290 | 410 | 158 |
| signoff's extraction, 0.6643 V, 40 ps | 0.023 | 0.305 | 408.5 | 236 |
| Merged, 0.6643 V, 40 ps (merged blocks run) | 0.033 | 0.287 | 403.2 | 86 |
| signoff's extraction, 0.6643 V, 10 ps | -0.005 | 0.326 | 416.0 | 595 |
| Merged, 0.6643 V, 10 ps | -0.026 | 0.328 | 416.8 | 203 |

At 40 ps the kick figures of one netlist move by several percent for a 0.5 mV change of the drop. At 10 ps the two netlists agree within 1% on isf_rms and isf_node_ff, and isf_dc stays within 0.03 of zero in every run. The disagreement therefore comes from the step limit of the kick run and not from the merged netlist. Note that isf_rms at 10 ps is 13% above the bench's reading, so the ring's share of the noise is step-limited too. The CPU of these runs depends on the load of the shared machine, which gave 236 s against the baseline's 158 s for nearly the same run.

## Next

The loop, phases, startup and temperature benches hold most of the CPU and have not been run on the merged netlist yet. The runs of the blocks bench that simulate the ring took 41 to 56% less CPU, and a similar saving can be expected there, but only a whole CI run will show it.
