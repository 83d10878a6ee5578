#!/usr/bin/env python3
"""vdd - vmid of the bias block with its loads, at the corner's supply and at both supply ends."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kowlane import decks, measure, pump, spice  # noqa: E402

CELLS = ["bias", "lpf"]


def main():
    env = spice.environment(CELLS)
    drops = pump.vmid_drops(env, Path(env["folder"]) / "vmid", [env["vdd"], *pump.SUPPLY_ENDS])
    for name, value in pump.drop_figures(drops, env["vdd"]).items():
        print(f"{name} = {value:.{2 if name.endswith('_mv') else 4}f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"vmid_cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, decks.DeckError, OSError) as error:
        print(f"vmid: {error}", file=sys.stderr)
        sys.exit(1)
