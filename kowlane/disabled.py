"""The disabled chip's operating point: supply current and held output levels."""

import math
import re
from pathlib import Path

import numpy as np

from kowlane import decks, loop, measure, spice

# Every static input of the OFF state low, as after reset, and then the
# reference and band bits high. Name, reference level, band.
STATES = (("reset", 0, 0), ("held", 1, 7))
OUTPUTS = ("ph0", "ph1", "ph2", "ph3", "ph4", "ph5", "ph6", "ph7", "fb")
PROBES = ("phase_ok", "vctrl", "vmid")


def deck(env, states=STATES):
    vdd = env["vdd"]
    vectors = ["-i(vsupply)"] + [f"v({name})" for name in OUTPUTS + PROBES]
    runs = []
    for name, ref, band in states:
        runs.append(f"alter vref dc = {ref * vdd}")
        runs += [f"alter vband{k} dc = {vdd * ((band >> k) & 1)}" for k in range(3)]
        runs += ["op", f"echo @@state {name}", "print " + " ".join(vectors), "destroy all"]
    return decks.fill("disabled", header=env["header"], netlist=env["netlist"],
                      top=(spice.ROOT / "circuits" / "kowlane.spice").read_text(),
                      lane_load=(spice.ROOT / "circuits" / "lane_load.spice").read_text(),
                      vdd=vdd, runs=runs)


def parse(log, states=STATES):
    """Supply current and node voltages of each state, from the log of deck's run."""
    found = {}
    parts = re.split(r"^@@state (\w+)\s*$", log, flags=re.M)
    for name, text in zip(parts[1::2], parts[2::2]):
        values = {}
        for match in re.finditer(r"^(-i\(vsupply\)|v\((\w+)\)) = (\S+)\s*$", text, re.M):
            values[match.group(2) or "supply"] = float(match.group(3))
        found[name] = values
    result = {}
    for name, *_ in states:
        values = found.get(name)
        if values is None:
            raise measure.MeasurementError(f"disabled: no operating point printed for state {name}")
        missing = [key for key in ("supply",) + OUTPUTS + PROBES if key not in values]
        if missing:
            raise measure.MeasurementError(f"disabled: state {name} printed no value for {', '.join(missing)}")
        bad = [key for key, value in values.items() if not math.isfinite(value)]
        if bad:
            raise measure.MeasurementError(f"disabled: state {name} gave {', '.join(bad)} not finite")
        result[name] = values
    return result


def operating_points(env, folder):
    return parse(spice.run(deck(env), Path(folder), "disabled"))


ENABLE_AT = 10e-9


def settled_from(time, vctrl, vmid, tolerance):
    """First time from which vctrl and vmid both stay within tolerance of their last values."""
    time = measure._array(time, "time", 2)
    off = (np.abs(np.asarray(vctrl) - vctrl[-1]) > tolerance) | (np.abs(np.asarray(vmid) - vmid[-1]) > tolerance)
    if off[-1]:
        raise measure.MeasurementError("cal from rest: the last point is off its own value")
    if not off.any():
        return float(time[0])
    return float(time[np.flatnonzero(off)[-1] + 1])


def cal_from_rest(env, folder, tolerance=2e-3):
    """Bias, pump and filter enabled in cal from the disabled state, to the end of START.

    Returns when vctrl and vmid came within tolerance of where they are at the
    end of START, counted from enable, and vdd - vmid and vctrl - vmid there.
    """
    folder = Path(folder)
    vdd = env["vdd"]
    end = ENABLE_AT + loop.START_CYCLES * loop.REFERENCE_PERIOD
    text = decks.fill("cal_from_rest", header=env["header"], netlist=env["netlist"], vdd=vdd,
                      start=ENABLE_AT, start_end=ENABLE_AT + 100e-12, stop=end)
    spice.run(text, folder, "cal_from_rest")
    data = measure.read_wrdata(folder / "cal_from_rest.txt", ["time", "v(vctrl)", "v(vmid)"])
    time, vctrl, vmid = data["time"], data["v(vctrl)"], data["v(vmid)"]
    if time[-1] < end * (1 - 1e-6):
        raise measure.MeasurementError(f"cal from rest: the run ended at {time[-1]:.3e} s")
    return dict(settled=settled_from(time, vctrl, vmid, tolerance) - ENABLE_AT,
                vdd_minus_vmid=float(vdd - vmid[-1]), vctrl_minus_vmid=float(vctrl[-1] - vmid[-1]))
