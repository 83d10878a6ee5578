#!/usr/bin/env python3
"""Temperature hold: a band kept at one end of the range must reach 500 MHz at the other."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kowlane import measure, spice, temperature


def show(name, value, digits=1):
    print(f"{name} = {value:.{digits}f}")


def main():
    env = spice.environment()
    folder = Path(env["folder"]) / "temperature"
    ends = temperature.hold(env, folder)

    for kept, other in (("cold", "hot"), ("hot", "cold")):
        result = ends[kept]
        print(f"{kept}_band = {result['band']}")
        show(f"{kept}_band_f_vmid_at_{kept}_mhz", result["kept_hz"] / 1e6)
        for drop, hz in result["other"]:
            show(f"{kept}_band_f_drop{round(drop * 100):02d}_at_{other}_mhz", hz / 1e6)
        drop = temperature.drop_for(result["other"])
        margin = temperature.edge_margin(drop)
        show(f"{kept}_band_drop_for_500_at_{other}_v", drop, 3)
        show(f"{kept}_to_{other}_margin_mv", margin * 1e3)

    margin = temperature.hold_margin([ends["cold"]["other"], ends["hot"]["other"]])
    show("temperature_hold_margin_mv", margin * 1e3)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    show("temperature_cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError) as error:
        print(f"temperature: {error}", file=sys.stderr)
        sys.exit(1)
