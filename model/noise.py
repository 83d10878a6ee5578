"""Integrated jitter of the locked loop, each source through its own closed-loop transfer."""

import math

import numpy as np

from model import frequency
from model.params import vctrl_capacitance

POINTS = 2000


def rms_jitter_ps(f_hz, phase_psd, f0):
    """rms jitter in ps from a one-sided phase noise density in rad^2/Hz, by trapezoids."""
    return math.sqrt(np.trapezoid(phase_psd, f_hz)) / (2 * math.pi * f0) * 1e12


def ssb_to_psd(l_dbc):
    """SSB phase noise L(f) in dBc/Hz to the one-sided phase density in rad^2/Hz."""
    return 2 * 10 ** (np.asarray(l_dbc) / 10)


def ring_dbc(noise, f_hz):
    """Free-running ring, 1/f^2 through ring_l1m_dbc at 1 MHz and 1/f^3 below the corner."""
    f_hz = np.asarray(f_hz, dtype=float)
    return (noise["ring_l1m_dbc"] + 20 * np.log10(1e6 / f_hz)
            + 10 * np.log10(1 + noise["ring_flicker_corner_hz"] / f_hz))


def reference_dbc(f_hz):
    """Reference, -140 dBc/Hz at 10 kHz falling 10 dB a decade onto a -150 dBc/Hz floor."""
    f_hz = np.asarray(f_hz, dtype=float)
    return 10 * np.log10(1e-14 * 1e4 / f_hz + 1e-15)


def transfers(p, f_hz, point=None):
    """Magnitude squared from each source to the output phase, per unit of the source.

    Ring and reference in rad^2 per rad^2, the pump in rad^2/A^2, the
    resistor and bias in rad^2/V^2.
    """
    point = point or frequency.operating_point(p)
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    g = frequency.open_loop(p, f_hz, point=point)
    error = 1 / (1 + g)

    # volts at the ring's control to output phase, the loop closed around it
    ring_input = 2 * math.pi * point["kvco_hz_per_v"] / s * frequency.replica(p, s) * error

    # the resistor's noise reaches vctrl through the divider of its branch and C2
    branch = p.r_ohm + 1 / (s * p.c1_f)
    resistor = 1 / (1 + s * vctrl_capacitance(p) * branch)

    return dict(
        ring=np.abs(error) ** 2,
        reference=np.abs(p.divide * g * error) ** 2,
        pump=np.abs(frequency.impedance(p, s) * ring_input) ** 2,
        resistor=np.abs(resistor * ring_input) ** 2,
        bias=np.abs(ring_input) ** 2,
    )


def spectra(p, f_hz, point=None):
    """Output phase density of each source in rad^2/Hz, one-sided, the loop closed."""
    if p.noise is None:
        raise ValueError("the parameters carry no noise figures")
    n = p.noise
    f = np.asarray(f_hz, dtype=float)
    gains = transfers(p, f, point)

    # source densities, one-sided
    sources = dict(
        ring=ssb_to_psd(ring_dbc(n, f)),
        reference=ssb_to_psd(reference_dbc(f)),
        pump=n["pump_a2_per_hz"] * n["pump_duty"] * (1 + n["pump_flicker_corner_hz"] / f),
        resistor=np.full_like(f, n["resistor_v2_per_hz"]),
        bias=n["bias_v2_per_hz"] * (1 + n["bias_flicker_corner_hz"] / f),
    )
    return {name: sources[name] * gains[name] for name in SOURCES}


SOURCES = ("ring", "pump", "resistor", "bias", "reference")


def jitter(p, f_low=1e4, f_high=1.5e7, band=None, vctrl=None):
    """rms jitter in ps, total and per source, with the total as a root-sum-square."""
    f = np.logspace(math.log10(f_low), math.log10(f_high), POINTS)
    output = spectra(p, f, frequency.operating_point(p, band, vctrl))
    shares = {name: rms_jitter_ps(f, output[name], p.target_hz) for name in SOURCES}
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    return dict(total_ps=total, shares=shares)


def ripple_dj(p, amplitude_v=0.02, f_hz=1e6, band=None, vctrl=None):
    """Peak-to-peak deterministic jitter in ps from a sine on vdd.

    The ripple moves the ring by df_dvdd_hz_per_v per volt at a fixed
    vdd - vctrl, and the loop suppresses it as it does the ring's own noise.
    """
    g = frequency.open_loop(p, f_hz, band=band, vctrl=vctrl)
    deviation = abs(p.df_dvdd_hz_per_v) * amplitude_v
    phase = 2 * math.pi * deviation / (2 * math.pi * f_hz) * abs(1 / (1 + g))
    return 2 * phase / (2 * math.pi * p.target_hz) * 1e12
