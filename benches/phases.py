#!/usr/bin/env python3
"""Adjacent phase spacing at the far sampler of each lane load, at the loop's preset."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kowlane import measure, phases, spice


def main():
    env = spice.environment()
    result = phases.spacing(env, Path(env["folder"]) / "phases")

    print(f"vmid_drop_v = {result['vmid_drop']:.4f}")
    print(f"phases_band = {result['band']}")
    print(f"phases_vctrl_v = {env['vdd'] - result['drop']:.4f}")
    print(f"phases_f_mhz = {result['frequency'] / 1e6:.2f}")
    print(f"adjacent_error_ps = {result['error'] * 1e12:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"phases_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError) as error:
        print(f"phases: {error}", file=sys.stderr)
        sys.exit(1)
