"""Ring, pump, filter and bias noise for the loop model, from kicks and .noise runs."""

import math

import numpy as np

from kowlane.measure import MeasurementError, _array, _edges

BOLTZMANN = 1.380649e-23


# impulse sensitivity from kicks

def kick_response(edges, kicks, settle):
    """Phase shift and phase of each kick from one train of rising edges.

    Between kicks the edges lie on straight lines of one common period, each
    with its own offset, and the edges within settle of a kick are left out
    while its transient dies. A kick's shift is the jump in offset across it,
    as a phase advance in cycles (edges earlier is positive). Its phase is
    where it fell in the cycle, from the edge before it on the line before it.
    """
    edges = _edges(edges, "edges", 4)
    kicks = _edges(kicks, "kicks", 1)
    if not (math.isfinite(settle) and settle >= 0):
        raise MeasurementError(f"settle {settle} must be a time of zero or more")
    if kicks[0] <= edges[0] or kicks[-1] >= edges[-1]:
        raise MeasurementError("the kicks must fall inside the edge train")

    # which stretch of the train each edge belongs to
    window = np.searchsorted(kicks, edges)
    keep = np.ones(edges.size, dtype=bool)
    for t in kicks:
        keep &= ~((edges > t) & (edges < t + settle))
    count = np.bincount(window[keep], minlength=kicks.size + 1)
    if np.any(count < 3):
        short = int(np.argmin(count))
        raise MeasurementError(f"stretch {short} between kicks holds {count[short]} settled edge(s), "
                               "at least 3 are needed")

    # common period, one offset per stretch
    index = np.arange(edges.size, dtype=float)
    rows = np.nonzero(keep)[0]
    design = np.zeros((rows.size, kicks.size + 2))
    design[:, 0] = index[rows]
    design[np.arange(rows.size), 1 + window[rows]] = 1.0
    solution, *_ = np.linalg.lstsq(design, edges[rows], rcond=None)
    period = solution[0]
    offsets = solution[1:]
    if not period > 0:
        raise MeasurementError(f"fitted period {period} is not positive")
    residual = edges[rows] - design @ solution

    shift = -np.diff(offsets) / period
    phase = np.mod((kicks - offsets[:-1]) / period, 1.0)
    return dict(period=float(period), phase=phase, shift=shift,
                residual=float(np.sqrt(np.mean(residual ** 2))))


def isf(shift, charge, q_max):
    """Hajimiri-Lee impulse sensitivity, Gamma = 2 pi dphi q_max / dq, dphi in cycles."""
    shift = _array(shift, "phase shifts")
    if not (math.isfinite(charge) and charge != 0):
        raise MeasurementError(f"kick charge {charge} must be finite and non-zero")
    if not (math.isfinite(q_max) and q_max > 0):
        raise MeasurementError(f"q_max {q_max} must be positive")
    return 2 * math.pi * shift * q_max / charge


def cycle_mean(phase, values):
    """Mean over one cycle of samples at scattered phases (in cycles), periodic trapezoid."""
    phase = _array(phase, "phases", 2)
    values = _array(values, "values", 2)
    if phase.size != values.size:
        raise MeasurementError(f"{values.size} values against {phase.size} phases")
    phase = np.mod(phase, 1.0)
    order = np.argsort(phase)
    x, y = phase[order], values[order]
    if np.any(np.diff(x) <= 0):
        raise MeasurementError("two samples share one phase")
    x = np.append(x, x[0] + 1.0)
    y = np.append(y, y[0])
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def periodic_interp(phase, at, values):
    """Values known at phases (in cycles) interpolated to other phases, around the cycle."""
    phase = np.mod(_array(phase, "phases", 2), 1.0)
    values = _array(values, "values", 2)
    if phase.size != values.size:
        raise MeasurementError(f"{values.size} values against {phase.size} phases")
    return np.interp(np.mod(_array(at, "phases wanted"), 1.0), phase, values, period=1.0)


def ring_phase_noise(isf_phase, gamma, q_max, bias_phase, white, flicker, nodes=8, offset=1e6):
    """L(offset) on the 1/f^2 slope and the 1/f^3 corner of a ring of identical nodes.

    white and flicker give one node's current noise at the bias points of the
    cycle, S(f) = white + flicker / f in A^2/Hz (single-sided). The white part
    enters as the cycle mean of Gamma^2 S, the flicker part as the square of
    the cycle mean of Gamma sqrt(flicker), and the nodes add as powers:
    L = nodes mean(Gamma^2 S) / (2 q_max^2 w^2).
    """
    gamma = _array(gamma, "ISF")
    white = _array(white, "white noise", 2)
    flicker = _array(flicker, "flicker noise", 2)
    if np.any(white <= 0) or np.any(flicker < 0):
        raise MeasurementError("noise densities must be positive")
    if not (math.isfinite(q_max) and q_max > 0):
        raise MeasurementError(f"q_max {q_max} must be positive")
    if int(nodes) != nodes or nodes < 1:
        raise MeasurementError(f"nodes must be a positive integer, not {nodes}")
    if not (math.isfinite(offset) and offset > 0):
        raise MeasurementError(f"offset {offset} must be positive")
    white_at = periodic_interp(bias_phase, isf_phase, white)
    flicker_at = periodic_interp(bias_phase, isf_phase, flicker)

    white_term = cycle_mean(isf_phase, gamma ** 2 * white_at)
    flicker_term = cycle_mean(isf_phase, gamma * np.sqrt(flicker_at)) ** 2
    omega = 2 * math.pi * offset
    level = nodes * white_term / (2 * q_max ** 2 * omega ** 2)
    return dict(l_dbc=10 * math.log10(level), corner_hz=flicker_term / white_term,
                isf_rms=math.sqrt(cycle_mean(isf_phase, gamma ** 2)),
                isf_dc=cycle_mean(isf_phase, gamma))


# noise densities

def white_and_flicker(frequency, density):
    """Fit S(f) = white + flicker / f to a noise density; returns (white, flicker, corner)."""
    frequency = _array(frequency, "frequencies", 3)
    density = _array(density, "noise density", 3)
    if frequency.size != density.size:
        raise MeasurementError(f"{density.size} densities against {frequency.size} frequencies")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise MeasurementError("frequencies and densities must be positive")

    # relative errors, so the flat top and the 1/f bottom weigh alike
    design = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(density), rcond=None)
    if not white > 0:
        raise MeasurementError(f"no white floor in the noise density (fit gives {white:.3g})")
    flicker = max(float(flicker), 0.0)
    return float(white), flicker, flicker / white


def pump_duty(up_width, dn_width, period):
    """Share of the reference period the pump drives vctrl in lock, from the longer reset pulse."""
    widths = _array([up_width, dn_width], "reset pulse widths")
    if np.any(widths <= 0):
        raise MeasurementError("reset pulse widths must be positive")
    if not (math.isfinite(period) and period > widths.max()):
        raise MeasurementError(f"period {period} must be longer than the reset pulse")
    return float(widths.max() / period)


def resistor_series(c1_node_density, frequency, r, c1):
    """Series noise of R from the C1 node's noise with vctrl held, undoing the R-C1 divider."""
    density = _array(c1_node_density, "C1 node noise")
    frequency = _array(frequency, "frequencies")
    if density.size != frequency.size:
        raise MeasurementError(f"{density.size} densities against {frequency.size} frequencies")
    if not (r > 0 and c1 > 0):
        raise MeasurementError(f"R {r} and C1 {c1} must be positive")
    return density * (1 + (2 * math.pi * frequency * r * c1) ** 2)


def thermal(r, temp_c):
    """4kTR of a resistor, V^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * r


def refer_to_vctrl(density, df_dv, kvco):
    """A noise density at a node whose gain to frequency is df_dv, referred to vctrl through Kvco."""
    if not (math.isfinite(df_dv) and math.isfinite(kvco) and kvco != 0):
        raise MeasurementError(f"gains {df_dv} and {kvco} must be finite, Kvco non-zero")
    if not (math.isfinite(density) and density >= 0):
        raise MeasurementError(f"noise density {density} must be finite and positive")
    return density * (df_dv / kvco) ** 2


# replica-bias pole

def pole_from_phase(frequency, response, at):
    """Single pole with the same phase lag as a response, from its phase slope below at.

    The phase is taken relative to the lowest frequency, so a response of
    either sign works, and the lag is read well below the pole where the
    slope is still straight.
    """
    frequency = _array(frequency, "frequencies", 2)
    response = np.asarray(response, dtype=complex)
    if response.shape != frequency.shape or not np.all(np.isfinite(response)):
        raise MeasurementError("the response must be finite and match the frequencies")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")
    if not frequency[0] < at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep")
    if response[0] == 0:
        raise MeasurementError("no response at the lowest frequency")
    k = int(np.searchsorted(frequency, at))
    phase = np.angle(response[k] / response[0])
    delay = -phase / (2 * math.pi * (frequency[k] - frequency[0]))
    if not delay > 0:
        raise MeasurementError(f"the response leads ({phase:.3g} rad at {frequency[k]:.3g} Hz), so it has no pole")
    return 1 / (2 * math.pi * delay)
