"""Loop filter parts at a corner, read from its admittance."""

import math
from pathlib import Path

import numpy as np

from kowlane import decks, measure, spice


def deck(env):
    vdd = env["vdd"]
    return decks.fill("lpf_admittance", header=env["header"], netlist=env["netlist"], vdd=vdd, vmid=vdd - 0.64)


def parts(frequency, admittance):
    """R, C1 and C2 of a series R-C1 branch in parallel with C2.

    At the lowest frequency both capacitors show, well above the zero the
    real part is 1/R and what is left of the imaginary part is C2.
    """
    omega = 2 * math.pi * np.asarray(frequency)
    admittance = np.asarray(admittance)
    total = admittance[0].imag / omega[0]
    high = np.argmin(abs(frequency - 20e6))
    r = 1 / admittance[high].real
    c1 = total
    for _ in range(20):
        branch = 1j * omega[high] * c1 / (1 + 1j * omega[high] * r * c1)
        c2 = (admittance[high] - branch).imag / omega[high]
        c1 = total - c2
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise measure.MeasurementError(f"filter admittance gives R {r}, C1 {c1}, C2 {c2}")
    return dict(r=r, c1=c1, c2=c2)


def filter_parts(env, folder):
    folder = Path(folder)
    spice.run(deck(env), folder, "filter")
    names = ["real(i(vprobe))", "imag(i(vprobe))"]
    data = measure.read_wrdata(folder / "admittance.txt", names, scale="frequency")
    # the probe's current flows out of its positive node, into the filter
    admittance = -(data[names[0]] + 1j * data[names[1]])
    return parts(data["frequency"], admittance)


def switch_resistance(v_ctrl, v_zero, v_mid, current, r):
    """Cal switch resistances from a DC point with vctrl forced off vmid.

    current flows into vctrl, R carries it on to the C1 node, and the rest
    goes straight to vmid through the vctrl switch. Returns (C1 node switch,
    vctrl switch) in ohms.
    """
    values = [v_ctrl, v_zero, v_mid, current, r]
    if not all(math.isfinite(v) for v in values):
        raise measure.MeasurementError(f"calibration point {values} is not finite")
    if not r > 0:
        raise measure.MeasurementError(f"R {r} must be positive")
    through_r = (v_ctrl - v_zero) / r
    direct = current - through_r
    if through_r * (v_zero - v_mid) <= 0 or direct * (v_ctrl - v_mid) <= 0:
        raise measure.MeasurementError("the cal switch currents run against their voltages")
    return (v_zero - v_mid) / through_r, (v_ctrl - v_mid) / direct


def calibration_path(env, folder, r, offset=0.05, pull=0.3):
    """Drive of the vmid buffer and resistance of the cal switches at this corner.

    The buffer's vmid is forced pull volts either side of its nominal level,
    and the filter's vctrl offset volts either side of an ideal vmid, with cal
    high, in two DC sweeps of one deck.
    """
    folder = Path(folder)
    vdd = env["vdd"]
    vmid = vdd - 0.64
    deck = decks.fill("lpf_calibration", header=env["header"], netlist=env["netlist"], vdd=vdd, vmid=vmid,
                      pull_from=vmid - pull, pull_to=vmid + pull + 1e-4, pull=pull,
                      offset_from=vmid - offset, offset_to=vmid + offset + 1e-4, offset=offset)
    for name in ("pull.txt", "switches.txt"):
        (folder / name).unlink(missing_ok=True)
    spice.run(deck, folder, "calibration")

    pull_data = measure.read_wrdata(folder / "pull.txt", ["i(vpull)"], scale="v-sweep")
    switch_data = measure.read_wrdata(folder / "switches.txt", ["v(xlpf.zero)", "i(vprobe)"], scale="v-sweep")
    if pull_data["i(vpull)"].size != 3 or switch_data["i(vprobe)"].size != 3:
        raise measure.MeasurementError("calibration sweeps should hold three points each")

    # the source's current runs into its positive node, so the buffer sources at the low end
    source = pull_data["i(vpull)"][0]
    sink = -pull_data["i(vpull)"][-1]
    if not (source > 0 and sink > 0):
        raise measure.MeasurementError(f"vmid buffer gives {source:.3g} A and takes {sink:.3g} A")
    c1_switch, vctrl_switch = [], []
    for k in (0, 2):
        v_ctrl = switch_data["v-sweep"][k]
        found = switch_resistance(v_ctrl, switch_data["v(xlpf.zero)"][k], vmid,
                                  -switch_data["i(vprobe)"][k], r)
        c1_switch.append(found[0])
        vctrl_switch.append(found[1])
    return dict(vmid_source=float(source), vmid_sink=float(sink), vmid_drive=float(min(source, sink)),
                c1_switch=float(np.mean(c1_switch)), vctrl_switch=float(np.mean(vctrl_switch)))


def resistor_noise(env, folder, start=100.0, stop=1e5):
    """Noise at the C1 node with vctrl held and cal low, which is R's own series noise seen through R-C1."""
    folder = Path(folder)
    vdd = env["vdd"]
    text = decks.fill("lpf_noise", header=env["header"], netlist=env["netlist"], vdd=vdd, vmid=vdd - 0.64,
                      start=start, stop=stop)
    (folder / "resistor_noise.txt").unlink(missing_ok=True)
    spice.run(text, folder, "resistor_noise")
    data = measure.read_wrdata(folder / "resistor_noise.txt", ["onoise_spectrum"], scale="frequency")
    return data["frequency"], data["onoise_spectrum"] ** 2
