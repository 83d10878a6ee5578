# Temperature hold, attempt 2: a tail gate that falls with temperature and does not follow vdd

Row: temperature_hold (own), a band kept at one end of -40 to 125 °C must reach 500 MHz inside vdd - vctrl of 0.44 to 0.84 V at the other end, in both directions and at both supply ends (temperature bench, merged extraction of the ring).

Before: the CI run at fefefe9 read -99.8, -183.2 and -150.7 mV at tt, ss_hot and ff_cold, with the converter's tail mirrored from the ring's bias (attempt 1). Attempt 1 concluded that the tail current must fall by about half from -40 to 125 °C, as the old triode tail's did, and still not follow vdd.

## Choosing the tail gate

A scratch operating point of the bias block, with 50 µm / 2 µm tails at a fixed drain of 0.35 V, compared gate voltages that are multiples k of Vgs(xtn1), the threshold reference's own drop. At tt, k = 1 gave -32% from -40 to 125 °C and k = 1.5 gave -58%, with the three process corners within 10% of each other at 27 °C, because xtn1 follows the tails' threshold. The circuit in the bias block copies xtp2's current into a resistor of the same kind as xtr, so the resistor's process spread cancels, and the copy's drain moves with xtp2's as vdd moves. In the same scratch setup the tail current then moved 3.6% from 1.14 to 1.26 V at tt, against 8% for the mirrored tail of the CI run.

## Variants

Each hold figure is the smaller margin of the two directions, from a scratch script that calls temperature.hold of kowlane/temperature.py at one supply end, on the merged extraction of the ring (build/ring-merged/ring.spice) and the circuits of the working tree based on 54be05f. The supply figures are df/dvdd over abs(Kvco): "blocks" are hand runs of benches/blocks.py, and "lock band" are scratch runs of the lock band's first five segments (32 ns at vmid, vdd 30 mV either side with vdd - vctrl held, vctrl 20 mV either side), in the lock band of the blocks bench (4, 1 and 5 at tt, ss_hot and ff_cold).

| Variant | Tail at tt | Loads | Hold at tt, ss_hot, ff_cold (mV) | Supply at tt, ss_hot, ff_cold | What failed |
|---|---|---|---|---|---|
| A: k = 1.5, 16 µA into 34 kohm, 20 µm / 2 µm tails, xi1p 2 µm | 250 µA | rppd 2.9 kohm | 105.1, 34.8, 28.6 | 0.025, 0.093, 0.022 (blocks) | no fb edge from the buffered divider at ss_hot; startup divide 15.333 at tt |
| B: 33 µA into 17 kohm, 19 µm / 1.5 µm tails, xi1p 3 µm | 300 µA | rppd 3.5 kohm | 145.9, 162.1, 100.2 | 0.049, 0.048, 0.133 (blocks) | supply at ff_cold |
| C: B with rsil loads | 300 µA | rsil 2.9 kohm | 64.4, 4.8, 37.6 | 0.022, 0.041, 0.065 (lock band) | hold at ss_hot nearly gone |
| D: 16 µm / 1.5 µm tails, xi1p 4 µm | 250 µA | rppd 2.9 kohm | not run | 0.003, 0.067, 0.066 (lock band) | not taken, hold expected near A's |
| E: B with the threshold reference's PMOS devices 16 µm / 2 µm | 300 µA | rppd 3.5 kohm | not run | 0.027, 0.056, 0.086 (lock band) | |
| F: E with 3.2 kohm loads | 300 µA | rppd 3.2 kohm | 111.4, 87.6, 79.5 | 0.022, 0.057, not read (blocks) | bias start-up 749 ns at tt and 895 ns at ss_hot |
| G: nbias from a branch of its own (two copies of xtn1 under a cascode, PMOS mirror into 19 kohm), 3.1 kohm loads | 300 µA | rppd 3.1 kohm | 84.2, 6.4, 70.2 | not read | hold at ss_hot |
| H: G with nbias at about 1.75 Vgs(xtn1) and 13.2 µm / 1.5 µm tails | 300 µA | rppd 3.1 kohm | 101.9, 77.2, 95.2 | see below | |

A showed that a smaller current at the hot corner needs a stronger converter (doc/failures/phbuf-ctat-tail-ss-hot.md) and a faster nbias (doc/failures/phbuf-nbias-settling.md). B showed that the first stage's swing follows its current, so at ff_cold, where the tail carries about 420 µA, the outputs fell below the tail node (doc/failures/phbuf-rppd-load-swing.md). C held the swing at every corner with loads that rise 3,100 ppm/K, but the hold then lost most of its margin. The ring's load therefore falls at hot through the first stage's swing as much as through its current, so a flat swing is not the aim. E took the other part of the supply error away: the copies of the threshold reference pulled from vdd through their 1 µm length, and so did xtp2, so the reference's own drop moved with vdd. Twice the length cut the error at ff_cold from 0.121 to 0.086 in the same run. F's eight copies on the reference's diode node slowed the bias block's start several times over (doc/failures/bias-nbias-copy-on-tc.md), so G takes nbias from a branch of its own. Its cascoded copies of xtn1 run at a lower drain voltage than xtn1 itself, and their current fell only 45% from -40 to 125 °C at the ss process in a scratch operating point, against 56% for F's copy, which cost the hold at ss_hot. H puts the tails' gate higher on smaller tails, which brought the fall back to 52 to 58% across the corners in the same scratch operating point, and the hold with it.

## The change

| Cell | Part | Before | After |
|---|---|---|---|
| bias | phase buffer tail gate | none | xnb1, two copies of xtn1 under the cascode xnb2 on tb, into the PMOS mirror xnb3 and xnb4 (33 µA), into xtrt, 22 kohm rppd, as the output nbias; pn and nc parked while en is low |
| bias | xtp1, xtp2 | 8 µm / 1 µm | 8 µm / 2 µm |
| phbuf | first-stage tail | 50 µm / 2 µm mirror of the ring's ibias | 13.2 µm / 1.5 µm on nbias |
| phbuf | bias share | PMOS copy of ibias and a diode on nbias in each converter | none; the port ibias is gone |
| phbuf | first-stage loads | rppd 2 µm x 21.8 µm | rppd 2 µm x 23 µm |
| phbuf | xi1p | 2 µm / 0.26 µm | 3 µm / 0.26 µm |

H ran in CI at ad1e775 and met every row there (README). Its bias block started in 132, 211 and 94 ns at tt, ss_hot and ff_cold, over the design's 200 ns budget at ss_hot, because xtp1 and xtp2 at 16 µm / 2 µm put four times their old gate area on tc. In a scratch operating point at 1.14 and 1.26 V, nbias moved 11.4 mV at tt with them at 16 µm / 2 µm, 11.2 mV at 8 µm / 2 µm and 15.0 mV at 8 µm / 1 µm, so the length, not the width, takes the pull from vdd away. The bias start-up deck read 84.4, 152.6 and 53.4 ns at 8 µm / 2 µm, which the bias block keeps (commit 30ac4bc).
