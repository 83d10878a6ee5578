"""The disabled chip's operating point: supply current and held output levels."""

import math
import re
from pathlib import Path

from kowlane import decks, measure, spice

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
