#!/usr/bin/env python3
"""Loop bench: preset from a short tuning run, then the whole loop on transistors."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kowlane import loop, spice  # noqa: E402

TARGET = 500e6
VMID_DROP = 0.64


def preset(env):
    """Band nearest the target at vmid, and the vctrl that gives the target in it.

    The period grows about linearly with the band code, because each code adds
    one unit of node capacitance, so the two end bands locate the one to run.
    """
    folder = env["folder"]
    ends = loop.ring_frequencies(env, folder / "ends", [(0, VMID_DROP), (7, VMID_DROP)])
    periods = [1 / f for f in ends]
    code = (1 / TARGET - periods[0]) / (periods[1] - periods[0]) * 7
    band = int(min(max(round(code), 0), 7))
    drops = [VMID_DROP - 0.1, VMID_DROP, VMID_DROP + 0.1]
    points = loop.ring_frequencies(env, folder / "preset", [(band, d) for d in drops])
    curve = np.polyfit(drops, points, 2)
    candidates = [r.real for r in np.roots(curve - np.array([0, 0, TARGET]))
                  if abs(r.imag) < 1e-9 and 0.3 < r.real < 1.0]
    if not candidates:
        raise SystemExit(f"band {band} does not reach {TARGET / 1e6:.0f} MHz between 0.3 and 1.0 V")
    drop = min(candidates, key=lambda r: abs(r - VMID_DROP))
    kvco = -np.polyval(np.polyder(curve), drop)
    return band, env["vdd"] - drop, kvco, dict(band0=ends[0], band7=ends[1], vmid=points[1])


def main():
    env = spice.environment()
    band, vctrl, kvco, seen = preset(env)
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    for name, f in seen.items():
        print(f"preset_f_{name}_mhz = {f / 1e6:.2f}")

    result = loop.run(env, env["folder"] / "loop", band, vctrl, kvco)
    for k, (preset_vctrl, frequency) in enumerate(result["trim"]):
        print(f"trim{k}_vctrl_v = {preset_vctrl:.5f}")
        print(f"trim{k}_f_mhz = {frequency / 1e6:.3f}")
    print("offsets_ps: " + " ".join(f"{x * 1e12:.1f}" for x in result["offsets"]))
    print(f"settle_change_ps = {result['settle_change'] * 1e12:.2f}")
    print(f"settled = {result['settled']}")
    print(f"settled_cycle = {result['settled_at'] if result['settled_at'] is not None else -1}")
    print(f"locked = {result['locked']}")
    print(f"static_phase_error_ps = {result['static_phase_error'] * 1e12:.2f}")
    print(f"power_mw = {result['power'] * 1e3:.3f}")
    print(f"loop_cpu_s = {result['cpu']:.0f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"loop_bench_cpu_s = {used.ru_utime + used.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
