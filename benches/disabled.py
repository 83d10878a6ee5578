#!/usr/bin/env python3
"""Disabled chip: operating point, supply current, held outputs, and the filter brought to vmid from it."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kowlane import decks, disabled, measure, spice  # noqa: E402


def main():
    env = spice.environment()
    states = disabled.operating_points(env, Path(env["folder"]) / "disabled")
    reset, held = states["reset"], states["held"]

    print(f"disabled_supply_ua = {max(s['supply'] for s in states.values()) * 1e6:.3f}")
    for name, values in states.items():
        print(f"disabled_supply_{name}_ua = {values['supply'] * 1e6:.3f}")
    for name in disabled.OUTPUTS + disabled.PROBES:
        print(f"disabled_{name}_v = {reset[name]:.4f}")
    shift = max(abs(held[name] - reset[name]) for name in disabled.OUTPUTS)
    print(f"disabled_output_shift_mv = {shift * 1e3:.2f}")

    enabled = disabled.cal_from_rest(env, Path(env["folder"]) / "cal")
    print(f"disabled_cal_settle_ns = {enabled['settled'] * 1e9:.0f}")
    print(f"disabled_start_end_vdd_minus_vmid_v = {enabled['vdd_minus_vmid']:.4f}")
    print(f"disabled_start_end_vctrl_minus_vmid_mv = {enabled['vctrl_minus_vmid'] * 1e3:.2f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"disabled_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, decks.DeckError, OSError) as error:
        print(f"disabled: {error}", file=sys.stderr)
        sys.exit(1)
