#!/usr/bin/env python3
"""Balance bench: the offset at which the loop stores no charge, with the real divider in the loop."""

import resource
import sys
import traceback
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kowlane import balance, loop, lpf, measure, pump, spice  # noqa: E402

# the loop bench presets at the step of its whole-chip decks, so the fit is the same
PRESET_STEP = 40e-12


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    env = spice.environment()
    folder = Path(env["folder"])

    vmid_drop = pump.vmid_drop(env, folder / "vmid_drop")
    preset = loop.preset(env, folder / "preset", vmid_drop, step=PRESET_STEP)
    parts = lpf.filter_parts(env, folder / "filter", vmid_drop)
    preset_cpu = children_cpu()
    print(f"vmid_drop_v = {vmid_drop:.4f}")
    print(f"preset_band = {preset['band']}")
    print(f"preset_vctrl_v = {preset['vctrl']:.4f}")
    print(f"preset_kvco_mhz_per_v = {preset['kvco'] / 1e6:.1f}")
    print(f"filter_c1_pf = {parts['c1'] * 1e12:.2f}")
    print(f"filter_c2_pf = {parts['c2'] * 1e12:.3f}")

    result = balance.run(env, folder / "balance", preset["band"], preset["vctrl"], preset["points"],
                         parts["c1"], parts["c2"])
    print("balance_offsets_ps: " + " ".join(f"{x * 1e12:.1f}" for x in result["offsets"]))
    print("balance_stored_fc: " + " ".join(f"{x * 1e15:.3f}" for x in result["stored"]))
    print(f"balance_cycles = {len(result['offsets'])}")
    print(f"balance_slope_ua = {result['slope'] * 1e6:.2f}")
    print(f"balance_residual_fc = {result['residual'] * 1e15:.3f}")
    print(f"balance_end_vctrl_v = {result['vctrl']:.5f}")
    print(f"balance_offset_ps = {result['zero'] * 1e12:.2f}")
    print(f"static_phase_error_ps = {abs(result['zero']) * 1e12:.2f}")

    print(f"preset_cpu_s = {preset_cpu:.0f}")
    print(f"balance_cpu_s = {children_cpu() - preset_cpu:.0f}")
    print(f"balance_bench_cpu_s = {children_cpu():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError, np.linalg.LinAlgError) as error:
        traceback.print_exc()
        print(f"balance: {error}", file=sys.stderr)
        sys.exit(1)
