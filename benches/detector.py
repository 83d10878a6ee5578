#!/usr/bin/env python3
"""Detector check on its own: pulse widths, input match and the lock samplers' phase_ok."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kowlane import detector, measure, spice  # noqa: E402


def main():
    env = spice.environment()
    for name, value in detector.pfd_check(env, Path(env["folder"]) / "pfd").items():
        print(f"pfd_{name} = {float(value):.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"detector_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, KeyError, OSError) as error:
        print(f"detector: {error}", file=sys.stderr)
        sys.exit(1)
