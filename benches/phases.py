#!/usr/bin/env python3
"""Adjacent phase spacing at the far sampler of each lane load, at the loop's preset."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kowlane import decks, loop, measure, oscillator, pump, spice

STEP = 20e-12
# From the kick the spacing settles within 10 ns. On the CI run's waveforms of
# samples 3, 7, 13 and 16 at 6f3347f, the last 20 cycles read within 0.05 ps
# whether the run ended at 50 or at 91 ns. Ten cycles read within 0.011 ps of
# twenty in samples 7, 13 and 16 (by hand at 1fc8d1d's converter), for 15% less
# CPU a sample.
SETTLE = 15e-9
CYCLES = 10

# shorter and coarser preset runs than the loop's, because 1% off 500 MHz
# does not change the spacings and a sample must stay within two minutes
PRESET_STOP = 18e-9
PRESET_PERIODS = 3
PRESET_STEP = 40e-12


def main():
    env = spice.environment()
    vdd = env["vdd"]
    folder = Path(env["folder"]) / "phases"

    # band and vctrl for 500 MHz in this corner and sample, the band picked at this bias block's vmid
    vmid_drop = pump.vmid_drop(env, folder / "vmid_drop")
    preset = loop.preset(env, folder / "preset", vmid_drop, stop=PRESET_STOP, periods=PRESET_PERIODS,
                         step=PRESET_STEP)
    band, drop = preset["band"], preset["drop"]

    far = [f"v(xlane{k}.tap3)" for k in range(8)]
    stop = SETTLE + (CYCLES + 3) * 2.2e-9
    deck = decks.fill("phases", header=env["header"], netlist=oscillator.netlist(env), vdd=vdd, kick_low=vdd - 0.4,
                      drop=drop, step=STEP, stop=stop, **{f"band{k}": vdd * ((band >> k) & 1) for k in range(3)})
    spice.run(deck, folder, "phases")
    wave = measure.read_wrdata(folder / "phases.txt", ["v(ph0)", *far])

    # rising edges after start-up
    edges = []
    for name in far:
        rising = measure.crossings(wave["time"], wave[name], vdd / 2, "rise")
        edges.append(rising[rising > SETTLE])
    error = measure.adjacent_spacing_error(edges, cycles=CYCLES)
    source = measure.crossings(wave["time"], wave["v(ph0)"], vdd / 2, "rise")
    frequency = measure.frequency(source[source > SETTLE][-CYCLES - 1:])

    print(f"vmid_drop_v = {vmid_drop:.4f}")
    print(f"phases_band = {band}")
    print(f"phases_vctrl_v = {vdd - drop:.4f}")
    print(f"phases_f_mhz = {frequency / 1e6:.2f}")
    print(f"adjacent_error_ps = {error * 1e12:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"phases_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError) as error:
        print(f"phases: {error}", file=sys.stderr)
        sys.exit(1)
