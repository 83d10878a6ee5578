"""Open-loop gain, phase margin and bandwidth of the linearised loop."""

import math

import numpy as np
from scipy.optimize import brentq

from model.params import vctrl_capacitance


def operating_point(p, band=None, vctrl=None):
    """Band, vctrl, mean pump current and abs(Kvco) where the loop is linearised.

    Without vctrl the loop sits where the band's ring runs at the target.
    """
    if vctrl is None:
        band, drop, vctrl = p.lock_point(band)
    else:
        band = p.nearest_band() if band is None else band
        drop = p.vdd - vctrl
    source, sink = p.icp(band, drop)
    return dict(band=band, vctrl_v=vctrl, icp_a=(source + sink) / 2, kvco_hz_per_v=abs(p.kvco(band, drop)))


def impedance(p, s):
    """R in series with C1, in parallel with C2 and the rest of vctrl's load."""
    branch = p.r_ohm + 1 / (s * p.c1_f)
    return branch / (1 + s * vctrl_capacitance(p) * branch)


def replica(p, s):
    return 1 / (1 + s / (2 * math.pi * p.replica_pole_hz))


def open_loop(p, f_hz, band=None, vctrl=None, point=None, delay=True, pole=True):
    """G(j 2 pi f) from the detector's phase input back to the divider's output.

    delay and pole switch the detector's sampling delay (half a reference
    period) and the replica-bias pole, for tests and comparisons.
    """
    point = point or operating_point(p, band, vctrl)
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    detector = point["icp_a"] / (2 * math.pi)
    ring = 2 * math.pi * point["kvco_hz_per_v"] / s
    if pole:
        ring = ring * replica(p, s)
    g = detector * impedance(p, s) * ring / p.divide
    if delay:
        g = g * np.exp(-s / (2 * p.reference_hz))
    return g


def margin(p, band=None, vctrl=None, delay=True, pole=True):
    """Phase margin at the crossover, and the closed loop's -3 dB bandwidth."""
    point = operating_point(p, band, vctrl)

    def gain(f):
        return abs(open_loop(p, f, point=point, delay=delay, pole=pole))

    # |G| falls monotonically, so the crossover is bracketed on a wide span
    low, high = 1.0, 1e12
    if not gain(low) > 1 > gain(high):
        raise ValueError("open-loop gain does not cross unity between 1 Hz and 1 THz")
    crossover = math.exp(brentq(lambda x: math.log(gain(math.exp(x))), math.log(low), math.log(high),
                                xtol=1e-12))
    phase_margin = math.degrees(np.angle(-open_loop(p, crossover, point=point, delay=delay, pole=pole)))

    # -3 dB: the first fall of |G/(1+G)| below 1/sqrt(2), searched up from the crossover
    def closed(f):
        g = open_loop(p, f, point=point, delay=delay, pole=pole)
        return abs(g / (1 + g)) - 1 / math.sqrt(2)

    grid = crossover * np.logspace(-1, 3, 801)
    values = np.array([closed(f) for f in grid])
    below = np.nonzero(values < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("closed-loop -3 dB point not found from a decade below to three above the crossover")
    k = below[0]
    bandwidth = brentq(closed, grid[k - 1], grid[k], xtol=1e-6)
    return dict(phase_margin_deg=phase_margin, crossover_hz=crossover, closed_loop_bw_hz=bandwidth,
                **point)
