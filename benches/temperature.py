#!/usr/bin/env python3
"""Temperature hold: a band kept at one end of the range must reach 500 MHz at the other, at both supply ends."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kowlane import measure, pump, spice, temperature


def show(name, value, digits=1):
    print(f"{name} = {value:.{digits}f}")


def main():
    env = spice.environment()
    directions = []
    missed = []
    for vdd in pump.SUPPLY_ENDS:
        prefix = f"vdd{round(vdd * 100)}_"
        ends = temperature.hold(temperature.at_supply(env, vdd), Path(env["folder"]) / "temperature" / prefix[:-1])

        for kept, other in (("cold", "hot"), ("hot", "cold")):
            result = ends[kept]
            name = prefix + kept
            show(f"{name}_vmid_drop_v", result["vmid_drop"], 4)
            print(f"{name}_band = {result['band']}")
            show(f"{name}_band_f_vmid_at_{kept}_mhz", result["kept_hz"] / 1e6)
            low, mid, high = result["other"]
            for label, (drop, hz) in ((f"drop{round(low[0] * 100):02d}", low), ("vmid", mid),
                                      (f"drop{round(high[0] * 100):02d}", high)):
                show(f"{name}_band_f_{label}_at_{other}_mhz", hz / 1e6)
            drop = temperature.drop_for(result["other"])
            show(f"{name}_band_drop_for_500_at_{other}_v", drop, 3)
            show(f"{name}_to_{other}_margin_mv", temperature.edge_margin(drop) * 1e3)
            directions.append(result["other"])
        print(f"{prefix}divider_missed_edges = {ends['divider_missed_edges']}")
        missed.append(ends["divider_missed_edges"])

    show("temperature_hold_margin_mv", temperature.hold_margin(directions) * 1e3)
    print(f"temperature_divider_missed_edges = {max(missed)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    show("temperature_cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError) as error:
        print(f"temperature: {error}", file=sys.stderr)
        sys.exit(1)
