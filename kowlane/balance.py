"""Charge balance: detector, pump, filter, bias and divider on transistors around a fitted oscillator."""

import os
from pathlib import Path

import numpy as np

from kowlane import decks, measure, settle, spice

REFERENCE_PERIOD = settle.REFERENCE_PERIOD
EDGE = settle.EDGE
CLOCK_EDGE = 80e-12
RELEASE = 10e-9
START_OFFSET = 250e-12
CYCLES = 16
SAMPLE_LEAD = 2e-9
LEAST_POINTS = 6
OPTIONS = "reltol=1e-3 method=trap"
MAX_STEP = 0.5e-9
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# the balance point

def stored_charge(time, v_zero, v_vctrl, vdd, c1, c2, samples):
    """Charge on the filter's C1 and C2, both returned to vdd, at each sample time."""
    time, v_zero = measure._waveform(time, v_zero, "C1 node")
    _, v_vctrl = measure._waveform(time, v_vctrl, "vctrl")
    samples = measure._edges(samples, "sample times", 2)
    if not (c1 > 0 and c2 > 0):
        raise measure.MeasurementError(f"C1 and C2 must be positive, got {c1:.3e} and {c2:.3e} F")
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise measure.MeasurementError("a sample time lies outside the run")
    zero = np.interp(samples, time, v_zero) - vdd
    control = np.interp(samples, time, v_vctrl) - vdd
    return c1 * zero + c2 * control


def charge_zero(offsets, charges, least=LEAST_POINTS):
    """Offset at which the filter stores no charge over a reference cycle.

    offsets[k] is fb minus ref at reference edge k, and charges[k] the
    stored charge sampled before edge k, so cycle k stores charges[k + 1] -
    charges[k]. A straight line through (offset, charge stored) gives the
    zero and the slope, which is about the pump current. The zero must lie
    inside the offsets the run went through, and the slope must be negative,
    because a late fb widens up, which draws charge from vctrl.
    """
    offsets = measure._array(offsets, "offsets", least)
    charges = measure._array(charges, "charges", least + 1)
    if charges.size != offsets.size + 1:
        raise measure.MeasurementError(f"{offsets.size} offsets need {offsets.size + 1} charge samples, "
                                       f"got {charges.size}")
    stored = np.diff(charges)
    if np.ptp(offsets) <= 0:
        raise measure.MeasurementError("the offsets do not move, so no line can be fitted")
    slope, intercept = np.polyfit(offsets, stored, 1)
    if not slope < 0:
        raise measure.MeasurementError(f"stored charge rises with the offset ({slope:.3e} A), "
                                       "so up and dn are swapped or the pump is off")
    zero = -intercept / slope
    if not offsets.min() <= zero <= offsets.max():
        raise measure.MeasurementError(f"the balance point {zero:.3e} s lies outside the offsets of the run "
                                       f"({offsets.min():.3e} to {offsets.max():.3e} s)")
    residual = float(np.std(stored - (slope * offsets + intercept)))
    return dict(zero=float(zero), slope=float(slope), residual=residual)


# decks

def oscillator(points, vdd, bias_load, edge=CLOCK_EDGE):
    """Subcircuit fitted_oscillator (vdd vss ibias vctrl divclk) from three tuning points."""
    table = settle.frequency_table(points)
    return decks.fill("fitted_oscillator", bias_load=bias_load, vdd=vdd, half=vdd / 2, edge=edge,
                      drops=" ".join(f"{d:.3f}" for d, _ in table),
                      frequencies=" ".join(f"{f:.6e}" for _, f in table))


def deck(env, band, vctrl, points, ref_delay, stop, output, options=OPTIONS, max_step=MAX_STEP):
    vdd = env["vdd"]
    return decks.fill(
        "balance", header=env["header"], stdcells=os.path.expandvars(STDCELLS), netlist=env["netlist"],
        top=settle.top((spice.ROOT / "circuits" / "kowlane.spice").read_text(), divider=True),
        oscillator=oscillator(points, vdd, settle.ring_bias_load(env["netlist"])),
        vdd=vdd, ref_delay=ref_delay, edge=EDGE, high=REFERENCE_PERIOD / 2 - EDGE, period=REFERENCE_PERIOD,
        release=RELEASE, release_end=RELEASE + 1e-9,
        **{f"band{k}": vdd * ((band >> k) & 1) for k in range(3)},
        vctrl=vctrl, options=options, stop=stop, max_step=max_step, output=output)


VECTORS = ["v(ref)", "v(fb)", "v(vctrl)", "v(xdut.xlpf.zero)"]


def run(env, folder, band, vctrl, points, c1, c2, cycles=CYCLES, start_offset=START_OFFSET):
    """The loop from vctrl in band, fb start_offset late, for cycles reference cycles.

    A short run first finds the divider's first fb edge after its release,
    with no reference edge, and the reference is then placed start_offset
    ahead of it.
    """
    folder = Path(folder)
    vdd = env["vdd"]
    first = RELEASE + 6e-9
    spice.run(deck(env, band, vctrl, points, 1e-6, first, "first.txt"), folder, "first")
    data = measure.read_wrdata(folder / "first.txt", VECTORS)
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > RELEASE]
    if fb.size == 0:
        raise measure.MeasurementError(f"no fb edge within {first - RELEASE:.1e} s of the divider's release")

    # the reference crosses vdd/2 about half its edge after the pulse starts
    ref_delay = fb[0] - start_offset - EDGE / 2
    stop = ref_delay + cycles * REFERENCE_PERIOD + 1e-9
    spice.run(deck(env, band, vctrl, points, ref_delay, stop, "balance.txt"), folder, "balance")
    data = measure.read_wrdata(folder / "balance.txt", VECTORS)
    ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    if ref.size < cycles + 1:
        raise measure.MeasurementError(f"{ref.size} reference edges, the run needs {cycles + 1}")
    ref = ref[:cycles + 1]
    offsets = measure.phase_offsets(ref[:cycles], fb)
    charges = stored_charge(data["time"], data["v(xdut.xlpf.zero)"], data["v(vctrl)"], vdd, c1, c2,
                            ref - SAMPLE_LEAD)
    fit = charge_zero(offsets, charges)
    return dict(offsets=offsets, stored=np.diff(charges), vctrl=float(data["v(vctrl)"][-1]), **fit)
