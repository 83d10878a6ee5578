#!/usr/bin/env python3
"""Adjacent phase spacing at the far sampler of each lane load."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kowlane import measure, oscillator, spice

BAND = 3
DROP = 0.64
STEP = 20e-12
SETTLE = 40e-9
CYCLES = 20


def main():
    env = spice.environment()
    vdd = env["vdd"]
    folder = Path(env["folder"]) / "phases"
    far = [f"v(xlane{k}.tap3)" for k in range(8)]
    stop = SETTLE + (CYCLES + 3) * 2.2e-9

    deck = "\n".join([
        "ring phases",
        env["header"],
        oscillator.netlist(env),
        oscillator.testbench(vdd),
        f"vsw vdd vcs {DROP}",
        f"vb0 band0 0 {vdd * (BAND & 1)}",
        f"vb1 band1 0 {vdd * ((BAND >> 1) & 1)}",
        f"vb2 band2 0 {vdd * ((BAND >> 2) & 1)}",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata phases.txt " + " ".join(far),
        ".endc",
        ".end",
    ])
    spice.run(deck, folder, "phases")
    wave = measure.read_wrdata(folder / "phases.txt", far)

    # rising edges after start-up
    edges = []
    for name in far:
        rising = measure.crossings(wave["time"], wave[name], vdd / 2, "rise")
        edges.append(rising[rising > SETTLE])
    error = measure.adjacent_spacing_error(edges, cycles=CYCLES)

    print(f"adjacent_error_ps = {error * 1e12:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"phases_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError) as error:
        print(f"phases: {error}", file=sys.stderr)
        sys.exit(1)
