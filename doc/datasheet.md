# Kowlane datasheet

Kowlane multiplies a 31.25 MHz reference by 16 and delivers eight phases of 500 MHz, spaced 250 ps, to the samplers of four receive lanes. It runs from one 1.2 V supply (1.14 to 1.26 V) from -40 to 125 °C on IHP SG13G2 sg13_lv devices. Measured figures are in the results table of the README, each with the bench and corner that made it. Everything here is the schematic, and no layout exists yet.

## Top-level ports

The top level is circuits/kowlane.spice.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V and ground |
| ref | in | 31.25 MHz reference, CMOS levels |
| en | in | Enables the bias, the ring and the buffers |
| cal | in | Ties vctrl and the filter's C1 node to vmid |
| cp_en | in | Enables the charge pump |
| div_rstb | in | Holds the divider in reset while low (fb low) |
| band0, band1, band2 | in | Band code of the ring, band 0 the fastest |
| ph0 to ph7 | out | Eight phases, phase k lagging phase 0 by k × 250 ps, each driving one lane load |
| fb | out | Divided clock, 31.25 MHz when locked |
| phase_ok | out | High when both lock samplers saw up and dn low, one sampling after each reference edge and one after each feedback edge (1.5 ns later at tt, 1.2 to 2.0 ns over corners) |
| vctrl, vmid | analog | Control voltage and the vdd - 0.64 V reference, brought out for test |

## Blocks

| Block | What it does |
|---|---|
| bias | Beta multiplier on rppd with a start-up kick. It sinks 10 uA from the pump's and the ring's bias diodes and drives vmid through a follower with 60 uA of drive |
| pfd | Matched input buffers, two TSPC flops, a NAND with a delay in the reset path (minimum up and dn pulse of 250 to 480 ps over the three corners, blocks bench) and the two lock samplers for phase_ok |
| cp | Replica-matched charge pump. Current steering into vctrl or a dummy node held at vctrl by a follower, a replica branch whose error amplifier sets the source current equal to the sink at the present vctrl, and legs scaled by the band code as 1.25 uA × (14 + band). up sinks charge from vctrl |
| lpf | R (rppd, 12.4 kohm at tt) in series with C1 (70 pF of cap_cmim), and C2 (2 pF), all returned to vdd, with transmission gates for cal |
| ring | Four differential cells with symmetric PMOS loads, part of each load at vctrl and a fixed rppd part, NMOS tails from a replica-bias amplifier, and 30, 60 and 120 fF of switched cap_cmim on every node |
| div16 | Four TSPC divide-by-two stages with a static reset |
| phbuf | Differential-to-CMOS converter with resistor loads and a 16 um / 0.34 um input pair, a second stage and two inverters. Twelve copies load the ring alike: eight phases, one divider tap and three dummies |
| lane_load | Bench-side model of one phase's load: 400 um of 0.5 um Metal3 as four pi sections with a sampler's clock gates at the end of each |

## Operation

With cal high the filter sits at vmid, so a band search can count the divided clock against the reference at a known control voltage. Once a band is chosen, cal falls and cp_en rises, and the loop pulls vctrl to where the ring runs at 500 MHz. The ring slows as vctrl rises, so a reference that leads makes the pump pull vctrl down. The control window is vdd - vctrl from 0.44 to 0.84 V, and every band reaches well past half a band step either side of its frequency at vmid.

The control logic that runs this sequence, the loop model, the layout and the flow are not built yet. The supply sensitivity of the ring is above the tenth of its gain that the plan budgets, the phase spacing under mismatch misses its row, and one frozen band does not yet hold lock over the whole temperature range. The rule for that last part is that a band chosen at either end of the range must still reach 500 MHz inside the control window at the other end, or the logic must search again when lock is lost. signoff/pending lists each of these.
