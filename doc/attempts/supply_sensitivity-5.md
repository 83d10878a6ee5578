# Supply sensitivity, attempt 5: df/dvdd split by source

Row: ripple_dj_ps (stretch), the deterministic jitter from 20 mV of ripple at 1 MHz on vdd. No circuit changed here.

Before: the CI run at 7d79f1c (blocks bench, extracted ring) read df/dvdd of -3.8, +26.2 and -27.8 MHz/V at tt, ss_hot and ff_cold, 0.008, 0.064 and 0.051 of abs(Kvco), and the model gave 48, 359 and 289 ps of ripple jitter. For 20 ps the ring may move about 1.5 MHz/V at its lock point.

## How we measured

Each run is a shortened copy of the blocks bench's lock-band deck (benches/decks/ring_lock_band.sp), written from that CI run's own filled deck at each corner, so the model header and the cells are the ones the bench used. The ring runs 32 ns in the CI run's lock band (4, 1 and 6), then vdd steps 30 mV below and above the corner's supply for 10 ns each, with vdd - vctrl held. df/dvdd is the difference of the two segments' frequencies over 60 mV, read from the p0 - n0 crossings after 3 ns of settling, as the bench reads it. The split runs sit at the CI run's lock drop (0.6829, 0.6522 and 0.6314 V), while the bench takes df/dvdd at vmid (0.6491, 0.6623 and 0.6112 V), so the all-on runs were made at both.

A second source, vddq, holds the corner's supply while vdd steps, and each part is wired to one or the other:

| Part | What moves with it |
|---|---|
| (a) ring loads | every load diode, vctrl-driven load and rppd of the four stages, with the enable and kick inverters (the tails sit on vss and follow vbn) |
| (b) replica-bias amplifier | the ring's ibias diode, the amplifier's tail and the replica half cell |
| (c) bias block | its supply and the pump-side sink's pin, so ibias and nbias with it |
| (d) phase converters | all four converters with their input capacitance, and the eight lane loads |
| (e) filter return | the reference of vctrl (the drop source sits on vdd or on vddq) |

The merged extraction (build/ring-merged/ring.spice) has one supply pin, so the split runs use the schematic ring (circuits/ring.spice) with its vdd split into two pins for (a) and (b). Every other block is the CI run's schematic. Each part was run alone on vdd with the rest on vddq, and again with only that part on vddq. A part's figure is its alone run less the all-quiet run, because the all-quiet run still reads a slow drift of the ring between the two segments. The complementary runs agree with it within 5.0 MHz/V everywhere.

## What it gave

The jitter column scales each figure by the model's relation at that corner (ripple_dj_ps is linear in abs(df/dvdd)), which is 12.4, 13.7 and 10.4 ps for each MHz/V at tt, ss_hot and ff_cold with the CI run's loop parameters. abs(Kvco) is the lock band's gain at vmid that the bench divides by (486.7, 407.1 and 550.7 MHz/V).

| Source | tt (MHz/V) | over abs(Kvco) | jitter (ps) | ss_hot (MHz/V) | over abs(Kvco) | jitter (ps) | ff_cold (MHz/V) | over abs(Kvco) | jitter (ps) |
|---|---|---|---|---|---|---|---|---|---|
| (a) ring loads | +187.6 | 0.386 | 2,325 | +264.3 | 0.649 | 3,632 | +35.6 | 0.065 | 370 |
| (b) replica-bias amplifier | +269.6 | 0.554 | 3,341 | +202.3 | 0.497 | 2,780 | +425.4 | 0.772 | 4,417 |
| (c) bias block and nbias | -5.6 | 0.011 | 69 | -5.9 | 0.014 | 81 | -14.4 | 0.026 | 150 |
| (d) phase converters | +111.6 | 0.229 | 1,383 | +81.7 | 0.201 | 1,122 | +189.2 | 0.344 | 1,964 |
| (e) filter return | -559.1 | 1.149 | 6,928 | -513.7 | 1.262 | 7,061 | -671.7 | 1.220 | 6,975 |
| (a), (b) and (e) together | -102.7 | 0.211 | 1,273 | -49.1 | 0.121 | 675 | -210.3 | 0.382 | 2,184 |
| Sum of (a) to (e) | +4.2 | | | +28.6 | | | -36.0 | | |
| All on, schematic ring | +3.9 | 0.008 | 48 | +26.5 | 0.065 | 364 | -31.1 | 0.056 | 323 |
| All quiet, schematic ring | +0.9 | 0.002 | 11 | -1.3 | 0.003 | 17 | +4.7 | 0.008 | 49 |
| All on, extracted ring | +2.7 | 0.006 | 34 | +20.0 | 0.049 | 275 | -27.5 | 0.050 | 286 |
| All on at vmid, extracted ring | -3.9 | 0.008 | 48 | +26.1 | 0.064 | 359 | -27.8 | 0.050 | 288 |
| All on at vmid, schematic ring | -1.1 | 0.002 | 14 | +31.7 | 0.078 | 436 | -32.1 | 0.058 | 334 |

The row (a), (b) and (e) together is one run with those three on vdd, and the sum of their own figures comes within 2 MHz/V of it. The all-on run at vmid on the extracted ring repeats the CI run's figure at every corner. The schematic ring runs 85, 109 and 69 MHz faster than the extracted one in the same band, because it has no wiring, and its all-on figure sits within 1.2 to 6.5 MHz/V of the extracted ring's at each point.

The parts do add up. The sum of (a) to (e) plus the all-quiet drift comes within 1.2 MHz/V of the all-on run at every corner. The ring's own loads, its replica amplifier and the filter's return each move the ring by 36 to 672 MHz/V, but they cancel to -103, -49 and -210 MHz/V, because the ring only sees vdd - vctrl once all three follow the same rail. The converters then pull +112, +82 and +189 MHz/V the other way, and what is left is the bench's figure. The bias block is the one small part, at 6 to 14 MHz/V, and that alone is above the 1.5 MHz/V that 20 ps allows at every corner.

## A regulated ring rail at 1.14 V

The window is 0.44 to 0.84 V below the ring's rail, and the pump needs 0.3 V across each current source. On today's vdd at 1.14 V, vctrl spans 0.30 to 0.70 V, so the sink has exactly its 0.3 V at the fast end of the window and the source has 0.44 V at the slow end. If the ring, its replica amplifier and the filter's return move to a rail a dropout below vdd while the pump stays on vdd, the source gains the dropout and the sink loses it:

| Dropout (mV) | Rail at vdd = 1.14 V | Lowest vctrl, sink headroom (V) | Window below the rail that keeps 0.3 V on the sink (V) |
|---|---|---|---|
| 0 | 1.14 | 0.30 | 0.44 to 0.84 |
| 50 | 1.09 | 0.25 | 0.44 to 0.79 |
| 100 | 1.04 | 0.20 | 0.44 to 0.74 |
| 150 | 0.99 | 0.15 | 0.44 to 0.69 |

The rail must also hold through the ripple's trough. The model's 20 mV is an amplitude, so vdd dips to 1.12 V and every row above loses another 20 mV. No dropout fits with the sink at 0.3 V and the whole window, so a rail costs either sink headroom or the top of the window, which is the fast end that ss_hot's fastest band leans on. Note also that the split says the rail must carry (a), (b) and (e) together and the converters as well. With only the ring and its filter return on it, the converters alone would move it by 82 to 189 MHz/V, more than today's total, and the bias block's 6 to 14 MHz/V stays either way.

## Runs

Every run is a hand run at commit 624f76e (the circuits of 7d79f1c), in its own folder, ngspice in batch with one thread. There were 48 runs of 52 ns at 40 ps steps, two at a time, which took 1,780 s of CPU in all, 25 to 50 s each. No mismatch sample, crossing corner or run of the loop was made.
