# Kowlane

Kowlane is the receive clock of a four-lane serial link on IHP SG13G2 at 1.2 V, built from sg13_lv devices. An integer-N charge-pump PLL multiplies a 31.25 MHz reference by 16 and hands eight phases of 500 MHz, 250 ps apart, to the samplers of four lanes. What sets it apart is its charge pump: a replica branch and an error amplifier keep the up and down currents equal at whatever voltage the loop settles to, and a unity-gain buffer holds the idle current sources at vctrl, so the pump itself adds little to the static phase error and the reference spur stays small.

```
 ref ──>┌──────┐ up/dn ┌────────────────────┐ vctrl ┌──────────────────────┐ p0..n3 ┌─────────┐ ph0..ph7
31.25MHz│ pfd  │──────>│ cp  replica, error │──┬───>│ ring  4 differential │───────>│ phbuf x8│──> lane loads
 fb ───>│ TSPC │       │ amp, dummy buffer, │  │    │ cells, replica bias, │        └─────────┘
   │    └──────┘       │ band-scaled Icp    │  │    │ band[2:0] capacitors │──> phbuf (divider tap)
   │        │phase_ok  └────────────────────┘  │    └──────────────────────┘        │    + 3 dummies
   │        v                lpf: R, C1, C2 to vdd, cal switches to vmid            │
   │   ┌──────────────────────────────────┐                                          │
   ├──>│ logic (ref_clk): sequencer, band │──> en, cal, cp_en, div_rstb, band[2:0]    │
   │   │ search, lock detector, APB regs  │<─> APB, locked                            │
   │   └──────────────────────────────────┘                                          │
   └──────────────────── div16 (four TSPC stages) <─────────────────────────────────┘
 bias: beta multiplier and threshold reference, vmid = vdd - 0.64 V buffer
```

The ring slows as vctrl rises, because vctrl sits on part of each cell's PMOS load, so its gain is negative and the pump's up current sinks charge from vctrl. The filter, vmid and the control window (vdd - vctrl from 0.44 to 0.84 V) are all referenced to vdd. The pump's current follows the band code as (14 + band) units, in step with the ring's node capacitance, so the loop gain moves little when the band search picks a different band at another corner. Its bias adds a beta-multiplier unit to a threshold reference, whose sum hardly moves with temperature, which holds the open-loop crossover between 0.67 and 1.45 MHz over the corners and crossings.

## Results

Every figure below comes from one CI run (`bash .ci/run` in a clean clone with an empty HOME, which ran `signoff run signoff/kowlane.toml` with every bench at tt, ss_hot and ff_cold and 30 mismatch samples of phases at tt) on the schematic netlist, because no block is drawn yet. Later commits changed only documents, plots, a project row of the pending list and the wording of one test. A figure marked model is an estimate of the loop model, whose parameters the blocks bench measured on the schematic at the same corner. Limits are the specification's, except those marked (own), which are rows of our own in signoff/kowlane.toml, and (plan), which are budgets of the design that no row gates. Rows not met yet, and every part not built yet, are listed in signoff/pending, which CI prints.

| Figure | tt | ss_hot | ff_cold | Limit | Bench and source |
|---|---|---|---|---|---|
| Locked on transistors, run (b) | 1 | 1 | 1 | 1 | loop, schematic |
| Static phase error, run (a) settled (ps) | 32.0 | 20.9 | 50.0 | 60 | loop, schematic |
| Cycle at which run (a) settled | 144 | 160 | 128 | 400 (bound) | loop, schematic |
| Power with lane loads, run (b) (mW) | 13.3 | 9.4 | 18.1 | 25 at tt | loop, schematic |
| Divide count, and sign of the correction of a 64 / 83 / 73 ps step, run (b) | 16, right | 16, right | 16, right | 16, right (own) | loop, schematic |
| Model against transistors after the 2 ns start, run (c) (%) | 5.4 | 6.6 | 7.6 | 20 | loop, model and schematic |
| The same with twice and half the true Kvco (%) | 38.8, 27.0 | 36.7, 26.5 | 39.2, 25.5 | 20 or more (own) | loop, model and schematic |
| The same with a 0.5% preset error (%) | 5.4 | 6.6 | 7.5 | | loop, model and schematic |
| Reference spur (dBc) | -63.3 | -64.0 | -56.5 | -35 | blocks, schematic |
| Range covered by the bands (MHz) | 353 to 817 | 311 to 681 | 394 to 918 | 450 to 550 | blocks, schematic |
| Least overlap of adjacent bands (MHz) | 155 | 98 | 206 | 5 | blocks, schematic |
| Band nearest 500 MHz at vmid, and Kvco at the lock point (MHz/V) | 4, -551 | 2, -464 | 6, -601 | | blocks, schematic |
| Icp (µA), R (kΩ), C1 (pF), C2 (pF) | 16.9, 12.4, 70.3, 2.04 | 14.2, 13.8, 77.4, 2.24 | 20.9, 11.0, 63.3, 1.84 | | blocks, schematic |
| Open-loop crossover (MHz) | 1.10 | 0.86 | 1.45 | 0.6 to 1.8 (own) | blocks, model |
| Phase margin (°) | 64.5 | 65.8 | 62.5 | 55 | blocks, model |
| Closed-loop bandwidth (MHz) | 1.76 | 1.32 | 2.46 | | blocks, model |
| Lock from reset, band search included (µs) | 12.4 | 12.4 | 12.4 | 40 | blocks, model with the RTL |
| Jitter, 10 kHz to 15 MHz (ps rms) | 7.45 | 7.81 | 5.99 | 15 | blocks, model |
| Shares: ring, pump, resistor, bias, reference (ps rms) | 2.78, 3.49, 3.14, 5.05, 0.39 | 4.06, 3.85, 3.55, 4.11, 0.35 | 2.22, 3.00, 2.68, 3.83, 0.44 | | blocks, model |
| Ring phase noise at 1 MHz, free running (dBc/Hz) | -107.0 | -104.7 | -107.9 | -101 (plan) | blocks, model from the schematic's sensitivity and noise |
| Deterministic jitter, 20 mV at 1 MHz on vdd (ps peak to peak) | 2382 | 1227 | 1665 | printed only | blocks, model |
| df/dvdd at fixed vdd - vctrl, over abs(Kvco) | 0.40 | 0.22 | 0.31 | 0.1 (plan) | blocks, schematic |
| Pump source and sink mismatch, worst over bands and window (%) | 1.28 | 1.28 | 1.28 | ±3 (own) | blocks, schematic |
| Replica-bias pole over the crossover | 471 | 252 | 628 | 30 or more (plan) | blocks, schematic |
| Ring, and one phase buffer with its lane load (mA) | 3.86, 0.60 | 3.38, 0.40 | 4.45, 0.82 | | blocks, schematic |
| Bias start-up from enable (ns) | 67 | 126 | 42 | 200 (plan) | blocks, schematic |
| Temperature hold, margin to the window's edge (mV) | 127 | 190 | 143 | 0 or more (own) | temperature, schematic |
| phase_ok at feedback leads of 10 and 2 ns, a reference lead of 2 ns, and 0.3 ns | 0, 0, 0, 1 | 0, 0, 0, 1 | 0, 0, 0, 1 | 0, 0, 0, 1 (own) | detector, schematic |
| CPU of the blocks, loop, temperature and detector benches (s) | 881, 1782, 132, 38 | 796, 1711, 133, 44 | 1011, 1947, 138, 42 | | each bench |

Over the thirty fixed-seed mismatch samples at tt, the phases bench read 4.4 to 17.4 ps at the band and vctrl that give 500 MHz, and 13 samples exceed the specification's 8 ps, so that row stays open (doc/attempts). The logic bench ran 16 cases with no failures and no unknown outputs after reset.

![Tuning of the eight bands at tt, ss_hot and ff_cold (blocks bench, schematic)](doc/tuning.png)

![The loop after a 2 ns start at tt: the whole chip on transistors (run c), the model, and the settling run (a) (loop bench, schematic and model)](doc/lock.png)

![Phase noise of the locked loop by source at tt (model, with parameters from the blocks bench on the schematic)](doc/phase_noise.png)

That CI run took 58 minutes on 8 cores, against the 45 we allow it. The benches took 27 minutes, most of it the loop bench (1387 to 1457 s of wall time a corner with its two ngspice processes), and the three planted faults 30 more, almost all of it the model fault, which reruns the blocks bench at three corners on two cores once the main run has ended. The whole-chip start-up run takes 373 s of the blocks bench's 800 to 1000 s, so moving it and the divider's speed sweep into benches of their own is the next step (ci_time in signoff/pending).

tools/plots.py draws the plots from the printed output of the benches of that CI run and from tests/cases/model_tt.json (`make plots` makes its own runs first, and `make plot-noise` draws the last plot alone).

## The loop bench

A whole-chip reference cycle on transistors costs about 17 s of CPU, and the filter's slow pole (R C1, 27 reference cycles) needs well over 100 cycles to settle a 2 ns start to 2 ps, so the loop bench uses the specification's two runs for the settled figures, and each figure names its run.

| Run | What runs | Gives |
|---|---|---|
| preset | The ring with its buffers and lane loads, two end bands and three points of the band nearest 500 MHz | band, vctrl, Kvco, the replica-bias lag |
| (a) settling | Detector, pump, filter and bias on transistors, and the ring and divider as one phase integrator fitted to the preset (XSPICE oscillator and divider, with the measured divider delay and replica lag). From the 2 ns start until the mean offsets of two successive 16-cycle windows agree within 2 ps, at most 400 cycles | static_phase_error_ps, settled |
| (b) locked | The whole chip on transistors from (a)'s final vctrl and C1, with the divider released at 200 ns, vctrl trimmed in its own deck, then a 70 ps step and 16 reference cycles | locked, power_mw, divide_count, correction_sign |
| (c) agreement | The whole chip on transistors from the preset with the 2 ns start for 24 cycles, as a second ngspice process beside (a) and (b), against the time-domain model started from the free-running frequency of the same deck with the pump idle | agreement_pct, and the same against models with twice and half the true Kvco |

A 100 ns run of run (a) is made first and its cost a cycle printed (2.3 to 2.7 s of CPU in the CI run). Run (b) aims its step at 70 ps from the trim run's projection of the first fb edge, and in the CI run it landed at 64, 83 and 73 ps at tt, ss_hot and ff_cold, so ss_hot's is 3 ps past the 60 to 80 ps that the plan asks for. locked is 1 when, over 16 reference cycles, every oscillator period is within 0.1% of 2 ns and every reference-to-feedback offset is within 200 ps. The static phase error is the magnitude of the mean offset over the last 16 cycles of run (a). `make loop64` keeps the first loop's run, the whole chip on transistors alone for up to 64 cycles.

## Bringing up the control logic

The logic in rtl/ runs on the reference clock. After enable it holds the bias and ring on with cal high for 16 cycles, so vctrl and the filter's C1 node sit at vmid, then runs a three-step binary search over the band code. Each step waits 4 cycles and counts fb over 32 reference cycles, and the band kept is whichever of the two measured bands beside the boundary counted nearer 32. CHECK counts the kept band over 128 cycles and must read 128 within CHECKWIN (12 counts after reset). ACQUIRE then closes the loop, and locked is set after 64 successive phase_ok cycles together with a 128-cycle count of 128 ± 1. In LOCKED, four successive cycles without phase_ok or a running count error beyond ±2 cycles set lost_lock and send the logic back to ACQUIRE in the same band. After 16 windows without lock the other neighbouring band is tried once, and then cal_fail is set.

A small counter clocked by fb passes its value to the reference domain as Gray code through two flops. A watchdog in the fb domain watches a Gray count of reference cycles, and when it stops for three fb cycles it drops cp_en and locked at once, so the ring holds its frequency on C1 while the reference is away. The register map is described once in rdl/kowlane.rdl, and `make regs` generates the C header sw/kowlane_regs.h and the table doc/registers.md from it with PeakRDL. The register block itself, rtl/kowlane_regs.sv, is written by hand, because PeakRDL's own SystemVerilog does not compile in Icarus 13, and tests/test_registers.py checks it against the SystemRDL as systemrdl-compiler elaborates it (addresses, reset values, access types, write-1-to-clear).

sw/bringup.c is the sequence a chip's firmware runs: enable, wait for cal_done or cal_fail, read band, status and count, then clear and log the sticky bits. It restarts the search only on cal_fail, or when locked stays low past the ACQUIRE time-out (16 windows of 128 cycles, 65.5 µs), because the logic relocks in the same band within a few microseconds and a restart would hold the lanes' clock off for another 12 to 16 µs. Register access goes through read and write callbacks, so the same code runs on a chip and in the logic bench, where cocotb's bridge and resume let the C call, made through ctypes, drive APB transactions on the RTL.

## The loop model

model/ is a Python package that reads like the loop's equations. model/params.py holds the parameters that the blocks bench measures (tuning of every band over the window, pump source and sink currents, R, C1, C2, the divider delay, the detector's reset pulse and sample delay, vmid's drive and the cal switches, the replica-bias pole, df/dvdd and the noise sources). model/timedomain.py steps from edge to edge, integrates the pump charge into R, C1 and C2 exactly between edges, and derives phase_ok from the same two samplers as the detector. model/frequency.py gives the phase margin, with the sampling delay ωc·Tref/2 and the replica pole, and model/noise.py the jitter from 10 kHz to 15 MHz, each source shaped by its own closed-loop transfer. Past the window's edges the model holds the edge's frequency and the filter nodes stop at the rails, because the ring is characterised only inside the window. The logic bench reads tests/cases/model_{tt,ss_hot,ff_cold}.json, which `make model-cases` writes from the blocks bench.

## Using it

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 (the Makefile makes build/venv from requirements.txt on first use), Icarus Verilog, Verilator, Yosys and gcc, and `signoff`, the sign-off command installed on this machine. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make loop` | The main job: the loop bench at tt (CORNER=ss_hot or ff_cold for the others), printing the preset, run (a), run (b), the agreement and the CPU time of each part |
| `make test` | The tests of the measurement code, the model, the registers and the logic's build (pytest) |
| `make blocks`, `make phases`, `make detector`, `make temperature` | The other analog benches at one corner |
| `make logic` | The logic bench: cocotb cases around the model, the C bring-up and the reset test |
| `make regs` | Regenerates sw/kowlane_regs.h and doc/registers.md from rdl/kowlane.rdl |
| `make model-cases` | Runs the blocks bench at tt, ss_hot and ff_cold and writes the model parameters to tests/cases |
| `make loop64` | The whole chip on transistors alone for up to 64 cycles |
| `make crossings` | The blocks bench at ss_cold, ff_hot_low and the two crossings of passives against transistors, outside CI |
| `make stepwise REAL=n` | The loop with behavioural stand-ins for all but the first n blocks of lpf, cp, pfd, div16, bias, phbuf, ring |
| `make signoff` | `signoff run signoff/kowlane.toml`, every bench at tt, ss_hot and ff_cold and the three planted faults |
| `bash .ci/run` | What CI runs: makes the virtual environment, runs `make test` and the sign-off, and prints signoff/pending |

## Files

| Path | Contents |
|---|---|
| circuits/ | One block a file (bias, pfd, cp, lpf, ring, div16, phbuf), the top level kowlane.spice and the bench-side lane_load.spice |
| rtl/, rdl/ | The control logic in SystemVerilog and its registers in SystemRDL |
| sw/ | The C bring-up code and the generated register header |
| model/ | The loop model |
| benches/ | The command benches that signoff runs (blocks, loop, phases, detector, temperature, logic), the stepwise loop and its behavioural stand-ins |
| kowlane/ | Deck writing, ngspice runs and measurement code shared by the benches |
| cosim/ | The cocotb harness that closes the loop around the model with the RTL in Icarus, its cases and runner |
| tests/ | pytest tests, test inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | The configuration, the locked limits (unchanged copies) and the pending list |
| doc/ | The datasheet, the register table, the crossings, the design review table, one note per design failure met on the way (failures/), the recorded attempts at rows still missed (attempts/), and the plots |
| tools/ | plots.py, which draws the plots |
