#!/usr/bin/env python3
"""Blocks bench: every block on its own at one corner, then the figures they give together."""

import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kowlane import detector, loop, lpf, measure, oscillator, pump, spice, spur  # noqa: E402

DIVIDE = 16


def show(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}")


def slope_at(points, drop):
    """Signed df/dvctrl from the two points either side of drop; a larger drop is a lower vctrl."""
    below = max((p for p in points if p[0] < drop - 1e-6), key=lambda p: p[0])
    above = min((p for p in points if p[0] > drop + 1e-6), key=lambda p: p[0])
    return -(above[1] - below[1]) / (above[0] - below[0])


def main():
    env = spice.environment()
    folder = env["folder"]

    # oscillator tuning over the window
    table = oscillator.tuning(env, folder / "tuning")
    for band, points in sorted(table.items()):
        for drop, hz in points:
            show(f"f_band{band}_drop{round(drop * 100):02d}_mhz", hz / 1e6, 1)
    cover = measure.tuning_cover({band: np.array([hz for _, hz in points]) for band, points in table.items()})
    show("cover_low_mhz", cover["cover_low"] / 1e6, 1)
    show("cover_high_mhz", cover["cover_high"] / 1e6, 1)
    show("band_overlap_mhz", cover["band_overlap"] / 1e6, 1)

    # gain per band at vmid, and the band the search would keep
    gains = {band: slope_at(points, oscillator.VMID_DROP) for band, points in table.items()}
    for band, gain in sorted(gains.items()):
        show(f"kvco_band{band}_mhz_per_v", gain / 1e6, 1)
    band = oscillator.nearest_band(table)
    kvco = gains[band]
    print(f"lock_band = {band}")
    sensitivity = oscillator.supply_sensitivity(env, folder / "supply", band)
    show("df_dvdd_mhz_per_v", sensitivity / 1e6, 1)
    show("df_dvdd_over_kvco", abs(sensitivity / kvco), 3)
    ring_current, buffer_current = oscillator.supply_current(env, folder / "current", band)
    show("ring_ma", ring_current * 1e3)
    show("phbuf_with_lane_ma", buffer_current * 1e3)

    # pump currents and matching over the window
    currents = pump.currents(env, folder / "pump")
    for code, drop, source, sink, mismatch in currents["rows"]:
        tag = f"band{code}_drop{round(drop * 100):02d}"
        show(f"cp_source_{tag}_ua", source * 1e6, 2)
        show(f"cp_sink_{tag}_ua", sink * 1e6, 2)
    show("cp_mismatch_worst_pct", currents["worst_mismatch_pct"], 2)
    if "leakage_pct" in currents:
        show("cp_leakage_pct", currents["leakage_pct"], 4)
    icp = np.mean([0.5 * (row[2] + row[3]) for row in currents["rows"]
                   if row[0] == band and abs(row[1] - oscillator.VMID_DROP) < 0.05])
    if not np.isfinite(icp):
        raise SystemExit(f"no pump current measured at band {band} and vmid")

    # filter at this corner, and the loop gain it gives
    parts = lpf.filter_parts(env, folder / "filter")
    show("r_kohm", parts["r"] / 1e3)
    show("c1_pf", parts["c1"] * 1e12, 2)
    show("c2_pf", parts["c2"] * 1e12, 3)
    show("icp_ua", icp * 1e6, 2)
    show("icp_r_kvco_mhz", icp * parts["r"] * abs(kvco) / 1e6, 2)
    show("crossover_estimate_mhz", icp * parts["r"] * abs(kvco) / (2 * math.pi * DIVIDE) / 1e6, 3)

    # bias start-up and calibration settling
    start = pump.bias_startup(env, folder / "bias")
    show("bias_start_ns", start["start"] * 1e9, 1)
    show("vdd_minus_vmid_v", start["vdd_minus_vmid"], 4)
    settle = pump.cal_settle(env, folder / "cal")
    show("cal_vctrl_minus_vmid_from_low_mv", settle["from_low"] * 1e3, 2)
    show("cal_vctrl_minus_vmid_from_high_mv", settle["from_high"] * 1e3, 2)

    # the chip enabled from rest in cal, divider running
    enabled = loop.startup(env, folder / "startup", band)
    show("startup_first_oscillation_ns", enabled["first_oscillation"] * 1e9, 1)
    show("startup_vctrl_minus_vmid_mv", enabled["vctrl_minus_vmid"] * 1e3, 2)
    show("startup_vdd_minus_vmid_v", enabled["vdd_minus_vmid"], 4)
    show("startup_f_vmid_mhz", enabled["frequency"] / 1e6, 2)
    show("startup_divide_ratio", enabled["divide_ratio"], 3)

    # detector and divider
    for name, value in detector.pfd_check(env, folder / "pfd").items():
        show(f"pfd_{name}", float(value), 2)
    for name, value in detector.divider_check(env, folder / "divider").items():
        show(f"div_{name}", float(value), 3)

    # reference spur from the detector and pump ripple with this gain
    amplitude, spur_level = spur.measure_spur(env, folder / "spur", band, kvco)
    show("vctrl_ripple_uv", amplitude * 1e6, 2)
    show("spur_dbc", spur_level, 1)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    show("blocks_cpu_s", used.ru_utime + used.ru_stime, 0)
    return 0


if __name__ == "__main__":
    sys.exit(main())
