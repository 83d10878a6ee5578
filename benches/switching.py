#!/usr/bin/env python3
"""Switching: the divider tap and a lane's far sampler follow every ring edge in bands 0 and 7 over the window."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kowlane import measure, pump, spice, switching  # noqa: E402

NAMES = {switching.DIVIDER: "divclk", switching.FAR: "tap3"}


def show(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}")


def main():
    env = spice.environment()
    vdd = env["vdd"]
    folder = Path(env["folder"]) / "switching"

    vmid_drop = pump.vmid_drop(env, folder / "vmid_drop")
    rows = switching.run(env, folder, vmid_drop)

    show("vmid_drop_v", vmid_drop, 4)
    for row in rows:
        name = f"band{row['band']}_{row['label']}"
        show(f"{name}_f_mhz", row["frequency"] / 1e6, 1)
        print(f"{name}_ring_edges = {row['ring']}")
        show(f"{name}_ring_swing_v", row["ring_swing"])
        for vector, short in NAMES.items():
            print(f"{name}_{short}_edges = {row['edges'][vector]}")
            show(f"{name}_{short}_swing_v", row["swing"][vector])
        show(f"{name}_tap3_rise_ps", row["rise"] * 1e12, 1)

    result = switching.worst(rows, vdd)
    print(f"switching_missed_edges = {result['missed_edges']}")
    show("switching_swing_frac", result["swing_frac"])
    show("switching_rise_ps", result["rise"] * 1e12, 1)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    show("switching_cpu_s", usage.ru_utime + usage.ru_stime, 1)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError) as error:
        print(f"switching: {error}", file=sys.stderr)
        sys.exit(1)
