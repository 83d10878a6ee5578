"""Checks of the phase detector and the feedback divider at one corner."""

import re
from pathlib import Path

import numpy as np

from kowlane import decks, measure, spice

REF_PERIOD = 32e-9
EDGE = 100e-12

# (name, feedback lag in ns) per pair of reference cycles, positive when the reference leads
PHASE_CASES = [
    ("zero", 0.0),
    ("ref_lead_2ns", 2.0),
    ("fb_lead_2ns", -2.0),
    ("fb_lead_10ns", -10.0),
    ("ref_lead_0p3ns", 0.3),
    ("fb_lead_0p3ns", -0.3),
]
START = 4e-9


def _clock_pwl(edges, vdd, period):
    """PWL text of a clock whose rising edges are at the given times."""
    points = [(0.0, 0.0)]
    for t in edges:
        for when, level in ((t, 0.0), (t + EDGE, vdd), (t + period / 2, vdd), (t + period / 2 + EDGE, 0.0)):
            points.append((when, level))
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def _measures(log):
    """Measured values, also from lines that go on with trig and targ times."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([a-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)", line, re.I)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def pfd_check(env, folder):
    vdd = env["vdd"]
    ref_edges, fb_edges = [], []
    for index, (_, lag) in enumerate(PHASE_CASES):
        for repeat in range(2):
            t = START + (2 * index + repeat) * REF_PERIOD
            ref_edges.append(t)
            fb_edges.append(t + lag * 1e-9)

    phase_ok = []
    for index, (name, _) in enumerate(PHASE_CASES):
        # read 4 ns before the next reference edge, after both samplers of the second cycle
        when = ref_edges[2 * index + 1] + REF_PERIOD - 4e-9
        phase_ok.append(f"meas tran ok_{name} find v(phase_ok) at={when:.4e}")
    deck = decks.fill("pfd_check", header=env["header"], netlist=env["netlist"], vdd=vdd,
                      reference=_clock_pwl(ref_edges, vdd, REF_PERIOD), feedback=_clock_pwl(fb_edges, vdd, REF_PERIOD),
                      stop=ref_edges[-1] + REF_PERIOD, half=vdd / 2, after=ref_edges[1] - 1e-9,
                      supply_from=ref_edges[0], supply_to=ref_edges[2], phase_ok=phase_ok)
    log = spice.run(deck, folder, "pfd_check")
    found = _measures(log)

    result = {
        "up_min_width_ps": found["up_width"] * 1e12,
        "dn_min_width_ps": found["dn_width"] * 1e12,
        "input_mismatch_ps": (found["ref_delay"] - found["fb_delay"]) * 1e12,
        "sample_delay_ps": found["sample_delay"] * 1e12,
        "up_pair_skew_ps": found["up_skew"] * 1e12,
        "dn_pair_skew_ps": found["dn_skew"] * 1e12,
        "supply_ua": -found["supply_current"] * 1e6,
    }
    for name, _ in PHASE_CASES[1:]:
        level = found[f"ok_{name}"] / vdd
        if 0.1 < level < 0.9:
            raise spice.SimulationError(f"phase_ok at {level:.2f} of vdd in case {name}")
        result[f"phase_ok_{name}"] = round(level)
    return result


def ripple_delay(chain):
    """Mean delay from a clock edge to each output edge of a ripple divider.

    chain holds the rising edges of the clock, each stage and the output in
    order. Each output edge is walked back hop by hop to the latest rising
    edge of the node before that preceded it, so a delay longer than a clock
    period still counts in full.
    """
    chain = [measure._edges(edges, f"stage {k} edges", 1) for k, edges in enumerate(chain)]
    if len(chain) < 2:
        raise measure.MeasurementError("a ripple chain needs a clock and an output")
    delays = []
    for t in chain[-1]:
        current = t
        for earlier in reversed(chain[:-1]):
            before = earlier[earlier < current]
            if before.size == 0:
                raise measure.MeasurementError(f"output edge at {t:.6e} s has no cause in the chain")
            current = before[-1]
        delays.append(t - current)
    return float(np.mean(delays)), float(np.ptp(delays))


def _divider_run(env, folder, frequency, buffered=False, periods=4, release_cycles=20, skip=0):
    """Input cycles per output period after reset, averaged over some output periods.

    The count starts at the first rise of fb after the release, or skip rises
    later. Buffered, the clock comes from a phase buffer driven with the
    ring's swing and fb drives the detector, so the delay from divclk to fb
    is the chip's.
    """
    vdd = env["vdd"]
    period = 1 / frequency
    release = release_cycles * period
    stop = release + 16 * (periods + skip + 2) * period
    name = f"divider_{frequency / 1e6:.0f}" + ("_buffered" if buffered else "")
    values = dict(header=env["header"], netlist=env["netlist"], vdd=vdd, release=release,
                  release_end=release + 50e-12, step=period / 50, stop=stop, reset_from=2 * period,
                  half=vdd / 2, count_start=skip + 1, count_end=periods + skip + 1)
    if buffered:
        swing = 0.32
        deck = decks.fill("divider_buffered", offset=vdd - swing, swing=swing, frequency=frequency, name=name,
                          **values)
    else:
        rise = 70e-12
        deck = decks.fill("divider", delay=period / 2, edge=rise, high=period / 2 - rise, period=period, **values)
    log = spice.run(deck, folder, name)
    found = _measures(log)
    result = dict(cycles=(found["last_rise"] - found["count_start"]) / (periods * period),
                  first_rise=(found["first_rise"] - release) / period,
                  reset_ok=found["reset_high"] < 0.1 * vdd,
                  supply=-found["supply_current"])
    if buffered:
        nodes = ["v(clk)", "v(xdiv.q1)", "v(xdiv.q2)", "v(xdiv.q3)", "v(xdiv.q4)", "v(fb)"]
        data = measure.read_wrdata(Path(folder) / f"{name}.txt", ["time", *nodes])
        chain = [measure.crossings(data["time"], data[node], vdd / 2, "rise") for node in nodes]
        chain = [edges[edges > release] for edges in chain]
        result["delay"], result["delay_spread"] = ripple_delay(chain)
    return result


def divider_check(env, folder):
    nominal = _divider_run(env, folder, 500e6, buffered=True)
    result = {
        "cycles_per_period": nominal["cycles"],
        "reset_low": int(nominal["reset_ok"]),
        "cycles_to_first_rise": nominal["first_rise"],
        "supply_ua": nominal["supply"] * 1e6,
        "delay_ps": nominal["delay"] * 1e12,
        "delay_spread_ps": nominal["delay_spread"] * 1e12,
        "cycles_at_450mhz": _divider_run(env, folder, 450e6)["cycles"],
    }

    # highest input that still counts right, by bisection over a coarse grid
    def counts(megahertz):
        try:
            run = _divider_run(env, folder, megahertz * 1e6, periods=2, release_cycles=10, skip=1)
        except (spice.SimulationError, KeyError):
            return False
        return abs(run["cycles"] - 16) <= 0.01

    result["max_input_mhz"] = highest_passing((650, 800, 1000, 1250, 1600, 2000, 2500, 3200), counts, 500)
    return result


def highest_passing(grid, passes, floor):
    """Highest grid value below the first that fails, for a test that fails at and above some value."""
    low, high = -1, len(grid)
    while high - low > 1:
        middle = (low + high) // 2
        if passes(grid[middle]):
            low = middle
        else:
            high = middle
    return grid[low] if low >= 0 else floor
