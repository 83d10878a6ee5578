#!/usr/bin/env python3
"""Restart: a whole-chip run paused and restarted from its node voltages carries on as the uninterrupted run does."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kowlane import loop, measure, spice  # noqa: E402


def main():
    env = spice.environment()
    result = loop.restart_error(env, Path(env["folder"]) / "restart")
    print(f"restart_start_ns = {result['start'] * 1e9:.3f}")
    print(f"restart_nodes = {result['nodes']}")
    print(f"restart_dotted_nodes = {result['dotted']}")
    print(f"restart_ring_edges = {result['ring_edges']}")
    print(f"restart_ring_error_ps = {result['ring'] * 1e12:.3f}")
    print(f"restart_clock_edges = {result['clock_edges']}")
    print(f"restart_clock_error_ps = {result['clock'] * 1e12:.3f}")
    print(f"restart_error_ps = {max(result['ring'], result['clock']) * 1e12:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"restart_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError) as error:
        print(f"restart: {error}", file=sys.stderr)
        sys.exit(1)
