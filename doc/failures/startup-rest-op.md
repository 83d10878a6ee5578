# Start-up run: no operating point for the disabled chip at tt

The startup bench enables the whole chip from rest in cal (benches/startup.py, loop.startup). In the CI run at commit 1673cc9, with the ring's extracted netlist, its deck at tt found no operating point: dynamic and true gmin stepping and source stepping all failed, and the transient's first point stopped with "timestep too small" at node ref, with every node voltage NaN. ss_hot and ff_cold read a divide ratio of 16.000.

## What the hand runs showed

Each run below is the operating point (.op) of that CI run's tt deck, by hand, one ngspice thread each.

| Change to the deck | Operating point |
|---|---|
| none (extracted ring) | fails |
| ring schematic (circuits/ring.spice) in place of the extracted ring | fails |
| ring and bias alone, en low | found |
| en high from t = 0 | found |
| schematic ring, phase buffers and lane loads removed | found |
| schematic ring, divider removed | found |
| schematic ring, detector removed | found |
| schematic ring, pump removed | found after gmin stepping failed |
| schematic ring, lane loads removed | fails |
| `.option rshunt=1e12` (extracted ring) | fails |
| `.option rshunt=1e9`, schematic ring | found |
| `.option rshunt=1e9`, extracted ring | fails |
| `.option gmin=1e-10` or `.temp 26` (extracted ring) | fails |
| `.nodeset` on all 404 nodes from the runs without divider and without detector | fails |
| a 100 kohm pull-down on vmid | fails |
| `.option klu` | fails |

So the extraction is not the cause: the schematic ring fails the same way with the sizes of the current cells. The disabled chip's operating point needs the phase buffers, the divider and the detector together, and it fails even from a near solution, which points at a badly conditioned matrix rather than at a missing solution: many nodes of the disabled chip (the divider's and detector's dynamic nodes, vmid and vctrl, the floating ends of disabled devices) are held only by subthreshold leakage. Which node or device first goes to NaN was not found.

## Fix

The start from rest no longer asks ngspice for an operating point. The supply and the static inputs that sit high (cal and the band bits) rise from 0 V over 5 ns, every node starts at 0 V (`.tran ... uic`), and en rises at 10 ns as before (loop.deck with start given, loop.POWER_UP). That is the chip's first power-up, which every part goes through. Run by hand at tt with the extracted ring (`signoff sim signoff/kowlane.toml startup --corner tt`), the chip started and divided by 16.000.

The power-up changes the state the chip is enabled from. The supply step carries vmid and, through the cal switch, vctrl to about 1.1 V (vmid's 4 pF decoupling capacitor goes to vdd, and nothing defines vmid while the buffer is off). After enable the vmid buffer slews C1 back down, so the ring first oscillates 226 ns after enable at tt, against 27 to 105 ns from the leakage-held state that the operating point gave at ff_cold and ss_hot in the earlier run; 440 ns after enable vctrl is 12 mV from vmid and vdd - vmid is 0.619 V against 0.64 V. At ss_hot, run the same way, the ring first oscillated 303 ns after enable and the divide ratio read 16.000, but 440 ns after enable vdd - vmid read 0.568 V, about 40 mV short of where it settles, and vctrl was 29 mV above vmid. START, then 16 cycles (0.5 µs), would have let the band search count its first band on a control voltage still moving, so START after enable is now 48 cycles (1.5 µs) in rtl/kowlane_sequencer.sv; the recentring START of a retry stays 16 cycles. The logic bench's lock time at tt went from 12.4 to 13.4 µs.

## What solves now

Once the phase buffers took en (commit 6de02e6), which gates their tails and holds their outputs high, the disabled chip's operating point solved. In hand runs of the disabled bench's deck at that commit (extracted ring, lane loads, band 4, reference low) it was found at tt, ss_hot and ff_cold after dynamic gmin stepping, with 0.79, 2.24 and 8.13 µA from the supply and vctrl resting at 0.24, 0.27 and 0.58 V on leakage. We did not go back to find which node had stopped the older runs.

The other blocks then got devices that hold their leakage-held nodes while disabled (commit 8ec4e1f):

| Block | Node | Held at | By |
|---|---|---|---|
| div16 | y of each stage | vdd | a PMOS on div_rstb |
| pfd | a of both flops | vss, with the precharge cut | en, through a new en port |
| pfd | y of both lock samplers | vdd | en |
| cp | ebal and bload | vdd | cp_en, the pump's own enable |
| lpf | vctrl and the C1 node | vss | en, through a new en port |

With them the up and dn outputs rest low, phase_ok rests high, and no node that drives a gate is left to leakage in these blocks. Nodes inside a stack of devices that are both off (the divider's and samplers' stack nodes, the flops' m, the pump's tails etail and btail) still rest on leakage, but they drive no gate. ngspice still needs dynamic gmin stepping for the whole chip, and then finds the operating point at every corner. The disabled bench (benches/disabled.py, row disabled_current) checks that, with the reference held low and held high. By hand with `signoff sim signoff/kowlane.toml disabled --corner CORNER` at commit 85fdbb2 the chip drew 0.197, 2.22 and 0.111 µA at tt, ss_hot and ff_cold, the phases were held at vdd, fb at vss and vctrl within 0.4 mV of vss.

The startup bench therefore starts again from the operating point, now of the disabled chip, with en and cal rising together at 10 ns (commit 0708b3e), which is the state a user enables the chip from. The power-up ramp and uic are gone. vctrl and C1 now start at vss instead of near vdd, and the vmid buffer charges them up. Run by hand with `signoff sim signoff/kowlane.toml startup --corner CORNER` on the tree of commit 0708b3e (extracted ring), one corner at a time:

| Corner | Band | First oscillation after enable (ns) | Divide ratio | vdd - vmid 440 ns after enable (V) | vctrl - vmid (mV) | CPU, band search and run (s) |
|---|---|---|---|---|---|---|
| tt | 4 | 48.5 | 16.000 | 0.6724 | -10.43 | 52 + 373 |
| ss_hot | 1 | 93.0 | 16.000 | 0.6498 | -18.44 | 44 + 323 |
| ff_cold | 6 | 6.6 | 16.000 | 0.6900 | -3.98 | 92 + 526 |

The ring now starts within 100 ns of enable instead of 176 to 296 ns, so it runs for most of the 450 ns and the run cost more CPU: 373 s at tt against 280 s for the power-up start of the same circuits on the same machine (tree of commit a1b6c14). The bench therefore first stops at 300 ns (commit 06984a2), and the filter's settling over START, which the 440 ns figures above only sampled, is read by the disabled bench instead. At tt the run to 300 ns read a divide ratio of 16.000 for 65 + 238 s of CPU (`signoff sim signoff/kowlane.toml startup --corner tt`, tree of commit 06984a2), against 59 + 280 s for the power-up start, so the shorter run pays for the disabled bench (about 10 s a corner) and its fault.

The disabled bench also enables the bias, pump and filter in cal from the disabled state and runs to the end of START. By hand at commit 85fdbb2 (`signoff sim signoff/kowlane.toml disabled --corner CORNER`) vctrl and vmid came within 2 mV of their final values 763, 979 and 592 ns after enable at tt, ss_hot and ff_cold, so START's 48 cycles (1.5 µs) still cover the charge from vss.
