# Supply sensitivity, attempt 6: the regulated ring rail placed

Row: ripple_jitter_rail (own, 20 ps peak to peak at a far sampler for 20 mV at 1 MHz on vdd, at tt, ss_hot and ff_cold), with the specification's stretch row ripple_jitter printed beside it. The plan is doc/ring_rail_plan.md, reviewed as S1 to S8 in doc/design_review.rst.

## What was built

The regulator (circuits/ldo.spice, doc/rail.md) meets its own rows alone at every corner and crossing and is on this branch with its bench. The rest of the plan was built on the branch `integrate` (head ddfc342), which is not merged:

| Part | Change | Block figures, by hand |
|---|---|---|
| Top level | The regulator placed, ring, pump, filter, bias block and the converters' first stages on vring, enabled by rail_ok, which the regulator holds until en falls | |
| Pump | 8u/8u sink units, a PMOS and an NMOS pair sharing the error amplifier's tail, a complementary dummy buffer | pump_mismatch 1.43 to 1.58% at the three corners, -3.65% at ff_hot_low |
| Bias block | PMOS-input vmid buffer, the lift returned through sinks of its own, threshold reference resized for 0.99 V | vmid drop 0.596 to 0.685 V at every point, supply move under 20 mV, start 90, 160 and 76 ns |
| Converters | Two supplies, everything up to the first inverters on vring, lane and tap drivers on vdd, a shorter second-stage mirror and 3.9 kohm first-stage loads | switching rows met at all 12 points of the three corners |
| Logic, model, bring-up | START waits for rail_ok, rail_fail after 125 cycles, the model's rail start and ripple path | logic bench 19 of 19 cases, the flow with positive slack |

## What it gave

The blocks bench ran whole at each corner on the branch at ddfc342 (by hand, extracted ring, every other block schematic, model figures from its parameters). The ripple check is benches/ripple.py at tt on the same tree, the whole chip free-running for 1 us with its pump off.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Regulator's abs(vring / vdd) at 1 MHz, stand-in load (dB) | -43.96 | -40.37 | -43.72 | -34 (own) |
| df/dvring at the lock drop (MHz/V) | -13.0 | 145.1 | -80.1 | 40 (plan) |
| df/dvdd with vdd alone (MHz/V) | -6.53 | -3.05 | -4.56 | |
| Lane drivers' delay over vdd (ps/V) | -126.1 | -205.3 | -81.8 | 75 (plan) |
| supply_rejection, df/dvdd over abs(Kvco) | 0.0130 | 0.0138 | 0.0087 | 0.1 (own) |
| Ripple jitter at a far sampler (ps peak to peak, model) | 6.09 | 28.33 | 9.07 | 20 (own) |
| Open-loop crossover (MHz, model) | 0.947 | **0.554** | 1.194 | 0.6 to 1.8 (own) |
| Jitter, 10 kHz to 15 MHz (ps rms, model) | 7.66 | 8.41 | **16.03** | 15 |
| Ring phase noise at 1 MHz (dBc/Hz, model) | -104.3 | | -94.2 | |

The ripple check at tt read 18.2 ps peak to peak at the ring and 12.1 ps at the far sampler, against the model's 1.05 and 6.1 ps, so it missed the 20% agreement by 99%. Most of the ring's reading was the start's drift, which the fit leaves partly in its 1 MHz terms. Read as the difference from the same run without the tone, the ring moved by 4.4 ps and the far sampler by 10.2 ps, still 68% over the model, and vring then carried 44.2 dB less ripple than vdd. Split by part, with each part moved onto a quiet copy of vdd (hand runs on the same branch, 0.55 µs each):

| Path from vdd | Ring (MHz/V) |
|---|---|
| Band bits on the ring's band switches, when driven from vdd as the logic does | 4.33 |
| Detector's drives on the pump's switches and dummies | 0.58 |
| rail_ok as the blocks' enable | 0.45 |
| vring's own ripple through the regulator | 0.14 |
| Converters' vdd part, lane loads, divider, en | 0.03 or less each |

Two inverters on vring between the band bits and the ring brought their term to 0.37 MHz/V in a scratch copy. The far sampler's excess over the ring is the lane drivers' delay read at a fixed 0.6 V threshold (-188 ps/V) against the blocks bench's threshold at half of its own vdd (-126 ps/V).

The loop bench at tt on the same branch (by hand, 1,720 s of CPU) settled run (a) with a static phase error of 13.5 ps, but run (b) lost lock (its run-in drifted to -176 ps within four cycles), and run (c) missed the model's agreement at 29.1% against 20%. The whole chip ran 0.9% faster than the preset's ring at the same vctrl, and the rail's output moves with the ring's current, neither of which run (a)'s fitted ring holds.

The startup bench at tt on the same branch divided by 16.000, with the first oscillation 818 ns after enable, about 150 ns after rail_ok (259 ns without the rail, CI run at 4672907).

## Why it is not met

- At ss_hot the ring on a 0.99 V rail moves by +58 MHz/V at a fixed drop on its own and by 145 MHz/V with the converters' loads, so even 40 dB of rejection leaves 1.4 MHz/V, about 18 ps, before the lane drivers add 8.2 ps.
- The lane drivers' delay over vdd is 82 to 205 ps/V, above the plan's 75 ps/V. The timed edge is the driver's PMOS turning on at vdd - |Vtp|, so this term belongs to any driver on vdd.
- The band bits, the detector's drives and rail_ok reach the ring from vdd around the rail, 4.3, 0.58 and 0.45 MHz/V at tt, and none of them is in the model's ripple term.
- The lower supply cost Kvco at ss_hot (-320 against -407 MHz/V), which pulls the crossover under the loop_gain row, and the ring's phase noise at ff_cold rose by about 6 dB, which puts the jitter row over 15 ps. Both rows are met on the chip without the rail, so the branch is not merged.

## Next

Buffer the band bits and rail_ok on vring and give the pump's switches drives that follow vring, read the ripple check as a difference from a run without the tone, restore the loop gain at ss_hot with the pump's unit current or the filter's resistor, find the ring's noise at ff_cold on the rail, and split the ring's df/dvring at ss_hot by device before any ring change. Find why the whole chip on the rail loses lock in run (b) at tt. The temperature, restart and phases benches have not been run on the branch, nor anything at ss_hot or ff_cold beyond the blocks bench.
