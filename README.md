# Kowlane

Kowlane is the receive clock of a four-lane serial link on IHP SG13G2 at 1.2 V, built from sg13_lv devices. An integer-N charge-pump PLL multiplies a 31.25 MHz reference by 16 and hands eight phases of 500 MHz, 250 ps apart, to the samplers of four lanes. What sets it apart is its charge pump: a replica branch and an error amplifier keep the up and down currents equal at whatever voltage the loop settles to, and a unity-gain buffer holds the idle current sources at vctrl, so the pump itself adds little to the static phase error and the reference spur stays small.

```
 ref ──>┌──────┐ up/dn ┌────────────────────┐ vctrl ┌──────────────────────┐ p0..n3 ┌─────────┐ ph0..ph7
31.25MHz│ pfd  │──────>│ cp  replica, error │──┬───>│ ring  4 differential │───────>│ phbuf x8│──> lane loads
 fb ───>│ TSPC │       │ amp, dummy buffer, │  │    │ cells, replica bias, │        └─────────┘
   │    └──────┘       │ band-scaled Icp    │  │    │ band[2:0] capacitors │──> phbuf (divider tap)
   │                   └────────────────────┘  │    └──────────────────────┘        │    + 3 dummies
   │                         lpf: R, C1, C2 to vdd, cal switches to vmid            │
   └──────────────────── div16 (four TSPC stages) <─────────────────────────────────┘
 bias: beta multiplier, 10 uA to the pump and the ring, vmid = vdd - 0.64 V buffer
```

The ring slows as vctrl rises, because vctrl sits on part of each cell's PMOS load, so its gain is negative and the pump's up current sinks charge from vctrl. The filter, vmid and the control window (vdd - vctrl from 0.44 to 0.84 V) are all referenced to vdd. The pump's current follows the band code as 1.25 uA x (14 + band), in step with the ring's node capacitance, so the loop gain moves little when the band search picks a different band at another corner.

## Results

Every figure below comes from the schematic netlist (no layout exists yet), from one run of the named bench at that corner on this revision's circuits. Limits are the specification's, except the pump mismatch, df/dvdd and start-up, which are the design's own budgets. Rows of the specification that are not met yet, and every part not built yet, are listed in signoff/pending, which CI prints.

| Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| Locked on transistors | 1 | 1 | 1 | 1 | loop |
| Static phase error, last 16 cycles of 64 (ps) | 24.7 | 56.0 | 9.5 | 60 | loop |
| Change between the last two 16-cycle windows (ps) | 23.3 | 18.8 | 28.7 | 2 to count as settled | loop |
| Power with lane loads (mW) | 13.3 | 9.4 | 18.1 | 25 at tt | loop |
| CPU of the loop run itself (s) | 1110 | 971 | 1239 | | loop |
| Reference spur (dBc) | -67.1 | -68.9 | -61.4 | -35 | blocks |
| Range covered by the bands (MHz) | 352 to 817 | 313 to 681 | 394 to 918 | 450 to 550 | blocks |
| Least overlap of adjacent bands (MHz) | 155 | 100 | 206 | 5 | blocks |
| Band nearest 500 MHz at vmid, and its Kvco (MHz/V) | 4, -536 | 2, -440 | 6, -592 | | blocks |
| Icp (uA), R (kohm), C1 (pF), C2 (pF) | 23.9, 12.4, 70.3, 2.04 | 22.8, 13.8, 77.4, 2.24 | 27.6, 11.0, 63.3, 1.84 | | blocks |
| Crossover estimate Icp R abs(Kvco) / (2 pi 16) (MHz) | 1.58 | 1.38 | 1.79 | | blocks |
| Pump source and sink mismatch, worst over bands and window (%) | 1.25 | 1.22 | 1.27 | 3 | blocks |
| df/dvdd at fixed vdd - vctrl, over abs(Kvco) | 0.40 | 0.21 | 0.31 | 0.1 | blocks |
| Ring, and one phase buffer with its lane load (mA) | 3.87, 0.60 | 3.40, 0.40 | 4.46, 0.82 | | blocks |
| Bias start-up from enable (ns) | 85 | 143 | 43 | 200 | blocks |
| CPU of the whole blocks bench (s) | 629 | 529 | 712 | | blocks |

Over the thirty fixed-seed mismatch samples at tt, the phases bench read 3.5 to 13.8 ps, and ten samples exceed the specification's 8 ps, so that row stays open (doc/attempts has what was tried). With nominal models it reads 0.2 ps at ss_hot and 0.4 ps at ff_cold. The model rows (phase margin, lock time, jitter, ripple jitter, agreement) wait for the loop model, and the logic and flow rows wait for the control logic.

![Tuning of the eight bands at tt, ss_hot and ff_cold (blocks bench, schematic)](doc/tuning.png)

![Phase error of the loop on transistors at tt, reference started 2 ns ahead (loop bench, schematic)](doc/lock.png)

The two plots are drawn by tools/plots.py (`make plots`) from the printed output of the benches.

The loop bench presets the band and vctrl, trims vctrl in the loop deck itself so the oscillator starts at 500 MHz, starts the reference 2 ns ahead of the first feedback edge and runs in chunks of eight reference cycles. It stops once the mean offsets of the last two 16-cycle windows agree within 2 ps at two successive chunks, or at its bound of 64 cycles. locked is 1 when every offset of the last 16 cycles is within 200 ps and every oscillator period, averaged over a reference cycle, is within 0.1% of 2 ns. The static phase error is the magnitude of the mean offset over those 16 cycles, and the bench prints whether the run settled.

## Bringing up the loop

We first closed the loop at tt with behavioural stand-ins for every block (benches/standins/), then swapped transistor blocks in one at a time with `make stepwise`. Each row below is one run of 24 reference cycles after the 2 ns start, with the stand-in ring at -400 MHz/V, so only the last row has the real oscillator gain.

| Blocks on transistors | Offsets of the first three cycles (ps) | Most negative offset (ps) | Offset at cycle 24 (ps) | CPU (s) |
|---|---|---|---|---|
| none | 1990, 1730, 1417 | -247 | -212 | 373 (96 cycles) |
| lpf | 1990, 1714, 1377 | -253 | -224 | 122 |
| lpf, cp | 1990, 1681, 1280 | -205 | -162 | 207 |
| lpf, cp, pfd | 1995, 1685, 1298 | -183 | -145 | 367 |
| lpf, cp, pfd, div16 | 2003, 1703, 1298 | -212 | -179 | 214 |
| lpf, cp, pfd, div16, bias | 2003, 1704, 1302 | -213 | -182 | 240 |
| all but the ring | 1999, 1712, 1318 | -213 | -186 | 441 |
| all (loop bench, 64 cycles) | 1996, 1625, 1121 | -115 | -77 | 1110 |

The whole-loop deck first failed in its operating point, and swapping blocks back for stand-ins traced that to the divider (doc/failures/loop-operating-point.md). The first cycles show the correction has the right sign everywhere: the reference leads, up sinks charge from vctrl, and the ring speeds up.

## The loop run and its CPU time

A 100 ns run of the whole loop at tt (about 520 MOSFETs, 40 ps steps, reltol 1e-3) took 82 s of CPU, with 2547 time points and 4.3 Newton iterations a point. The loop bench therefore measures only what its preset needs (the two end bands and three points of the chosen band, on the ring with its buffers), trims vctrl in two short runs of the loop deck itself (41 and 80 ns), and then runs at most 64 reference cycles. At tt the trim and the loop took 1110 s of CPU on a quiet machine, and the whole bench took 1259 s (21 minutes) in a CI run where every bench of the sign-off ran at once on eight cores. That is under the 25 minutes we allow it on one core. That CI run took 29 minutes, and a later one that shared the machine with a leftover simulation took 41 minutes, with 1370 s for this bench.

The 64-cycle bound is set by that budget, and it is too short for the 2 ps settling criterion. After the fast part of the step response (about 10 cycles), the phase error decays with the filter's slow pole, R C1 = 0.87 us or 27 reference cycles, and at the bound the last two windows still differ by about 20 ps. So locked is met by its own definition at every corner, but the static phase error is read from a tail that is still shrinking, and the run reports settled = 0. This is on the pending list as loop_settling.

## Using it

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with the packages in requirements.txt, and `signoff`, the sign-off command installed on this machine. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make loop` | The main job: the whole loop on transistors at tt (CORNER=ss_hot or ff_cold for the others), printing locked, static_phase_error_ps, power_mw and its CPU time |
| `make test` | The tests of the measurement code (pytest) |
| `make blocks`, `make phases` | The other two benches at one corner |
| `make crossings` | The blocks bench at ss_cold, ff_hot_low and the two crossings of passives against transistors, outside CI |
| `make stepwise REAL=n` | The loop with behavioural stand-ins for all but the first n blocks of lpf, cp, pfd, div16, bias, phbuf, ring |
| `make signoff` | `signoff run signoff/kowlane.toml`, every bench at tt, ss_hot and ff_cold |
| `bash .ci/run` | What CI runs: installs the Python packages in a virtual environment, runs the tests and the sign-off, and prints signoff/pending |

## Files

| Path | Contents |
|---|---|
| circuits/ | One block a file (bias, pfd, cp, lpf, ring, div16, phbuf), the top level kowlane.spice and the bench-side lane_load.spice |
| benches/ | The three command benches that signoff runs (blocks, loop, phases), the stepwise loop and the behavioural stand-ins it swaps in |
| kowlane/ | Deck writing, ngspice runs and measurement code shared by the benches |
| tests/ | Tests of the measurement code |
| signoff/ | The configuration, the locked limits (an unchanged copy) and the pending list |
| doc/ | The datasheet, the blocks at the crossings of the ranges (crossings.md), the design review table, one note per design failure met on the way (failures/), the recorded attempts at rows still missed (attempts/), and the plots |
| tools/ | plots.py, which draws the plots from the benches' printed output |
