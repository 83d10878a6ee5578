# Kowlane

Kowlane is the receive clock of a four-lane serial link on IHP SG13G2 at 1.2 V, built from sg13_lv devices. An integer-N charge-pump PLL multiplies a 31.25 MHz reference by 16 and hands eight phases of 500 MHz, 250 ps apart, to the samplers of four lanes. What sets it apart is its charge pump: a replica branch and an error amplifier keep the up and down currents equal at whatever voltage the loop settles to, and a unity-gain buffer holds the idle current sources at vctrl, so the loop locks with almost no static phase error and a small reference spur.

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

Every figure below comes from the schematic netlist (no layout exists yet) and names the run that made it. Rows of the specification that are not met yet, and every part not built yet, are listed in signoff/pending, which CI prints.

RESULTS_TABLE

The loop bench presets the band and vctrl, trims vctrl in the loop deck itself so the oscillator starts at 500 MHz, starts the reference 2 ns ahead of the first feedback edge and runs in chunks of eight reference cycles. It stops once the phase error has settled: the mean offsets of the last two 16-cycle windows agree within 2 ps, or the slow tail of the type-II response over those 32 cycles is one clean exponential (rms residual under 3 ps) whose final value moved less than 2 ps since the previous chunk. The static phase error is that final value. locked is 1 when the loop has settled, every offset of the last 16 cycles is within 200 ps and every oscillator period, averaged over a reference cycle, is within 0.1% of 2 ns.

## Using it

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with the packages in requirements.txt, and `signoff`, the sign-off command installed on this machine. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make loop` | The main job: the whole loop on transistors at tt (CORNER=ss_hot or ff_cold for the others), printing locked, static_phase_error_ps, power_mw and its CPU time |
| `make test` | The tests of the measurement code (pytest) |
| `make blocks`, `make phases` | The other two benches at one corner |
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
| doc/ | The design review table and one note per design failure met on the way |
