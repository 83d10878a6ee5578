"""Loop filter parts at a corner, read from its admittance."""

import math
from pathlib import Path

import numpy as np

from kowlane import measure, spice


def deck(env):
    vdd = env["vdd"]
    return "\n".join([
        "* Kowlane loop filter admittance",
        env["header"],
        env["netlist"],
        f"vsupply vdd 0 {vdd}",
        "vcal cal 0 0",
        f"vmid vmid 0 {vdd - 0.64}",
        f"vprobe vctrl 0 dc {vdd - 0.64} ac 1",
        "xlpf vdd 0 vctrl cal vmid lpf",
        ".control",
        "set num_threads=1",
        "ac dec 20 1k 1g",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata admittance.txt real(i(vprobe)) imag(i(vprobe))",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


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
