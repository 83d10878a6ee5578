"""Checks of the phase detector and the feedback divider at one corner."""

import re
from pathlib import Path

import numpy as np

from kowlane import measure, spice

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


def _deck(title, env, body, control):
    return "\n".join([title, env["header"], env["netlist"], body,
                      ".control", "set num_threads=1", control, ".endc", ".end", ""])


def pfd_check(env, folder):
    vdd = env["vdd"]
    ref_edges, fb_edges = [], []
    for index, (_, lag) in enumerate(PHASE_CASES):
        for repeat in range(2):
            t = START + (2 * index + repeat) * REF_PERIOD
            ref_edges.append(t)
            fb_edges.append(t + lag * 1e-9)
    stop = ref_edges[-1] + REF_PERIOD

    # both inputs driven alike, through 1 kohm with 100 ps edges
    body = f"""
vsup vdd 0 {vdd}
vref refsrc 0 pwl({_clock_pwl(ref_edges, vdd, REF_PERIOD)})
vfb fbsrc 0 pwl({_clock_pwl(fb_edges, vdd, REF_PERIOD)})
rref refsrc ref 1k
rfb fbsrc fb 1k
xpfd vdd 0 ref fb up upb dn dnb phase_ok pfd
cup up 0 3f
cupb upb 0 3f
cdn dn 0 3f
cdnb dnb 0 3f
"""
    half = vdd / 2
    t0 = ref_edges[1] - 1e-9
    lines = [f"tran 5p {stop:.4e} 0 20p",
             f"meas tran up_width trig v(up) val={half} rise=1 td={t0:.4e} targ v(up) val={half} fall=1 td={t0:.4e}",
             f"meas tran dn_width trig v(dn) val={half} rise=1 td={t0:.4e} targ v(dn) val={half} fall=1 td={t0:.4e}",
             f"meas tran ref_delay trig v(ref) val={half} rise=1 td={t0:.4e} targ v(xpfd.rclk) val={half} rise=1 td={t0:.4e}",
             f"meas tran fb_delay trig v(fb) val={half} rise=1 td={t0:.4e} targ v(xpfd.fclk) val={half} rise=1 td={t0:.4e}",
             f"meas tran sample_delay trig v(xpfd.rclk) val={half} rise=1 td={t0:.4e} targ v(xpfd.rsam) val={half} rise=1 td={t0:.4e}",
             f"meas tran up_skew trig v(up) val={half} rise=1 td={t0:.4e} targ v(upb) val={half} fall=1 td={t0:.4e}",
             f"meas tran dn_skew trig v(dn) val={half} rise=1 td={t0:.4e} targ v(dnb) val={half} fall=1 td={t0:.4e}",
             f"meas tran supply_current avg i(vsup) from={ref_edges[0]:.4e} to={ref_edges[2]:.4e}"]
    for index, (name, _) in enumerate(PHASE_CASES):
        # read 4 ns before the next reference edge, after both samplers of the second cycle
        when = ref_edges[2 * index + 1] + REF_PERIOD - 4e-9
        lines.append(f"meas tran ok_{name} find v(phase_ok) at={when:.4e}")
    log = spice.run(_deck("* detector check", env, body, "\n".join(lines)), folder, "pfd_check")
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
    rise = 70e-12
    if buffered:
        swing = 0.32
        source = f"""vinp inp 0 sin({vdd - swing:.4f} {swing} {frequency:.6e} 0 0 0)
vinn inn 0 sin({vdd - swing:.4f} {swing} {frequency:.6e} 0 0 180)
vbuf vddb 0 {vdd}
xphdiv vddb 0 inp inn clk phbuf
xwclk clk 0 cparasitic c=10f
xwfb fb 0 cparasitic c=10f
xpfd vddb 0 0 fb up upb dn dnb phase_ok pfd"""
    else:
        source = f"""vclk clk 0 pulse(0 {vdd} {period / 2:.4e} {rise:.3e} {rise:.3e} {period / 2 - rise:.4e} {period:.4e})
cfb fb 0 5f"""
    body = f"""
vsup vdd 0 {vdd}
vrst rstb 0 pwl(0 0 {release:.4e} 0 {release + 50e-12:.4e} {vdd})
xdiv vdd 0 clk rstb fb div16
{source}
"""
    half = vdd / 2
    lines = [
        f"tran {period / 50:.4e} {stop:.4e}",
        f"meas tran reset_high max v(fb) from={2 * period:.4e} to={release:.4e}",
        f"meas tran first_rise when v(fb)={half} rise=1 td={release:.4e}",
        f"meas tran count_start when v(fb)={half} rise={skip + 1} td={release:.4e}",
        f"meas tran last_rise when v(fb)={half} rise={periods + skip + 1} td={release:.4e}",
        f"meas tran supply_current avg i(vsup) from={release:.4e} to={stop:.4e}",
    ]
    nodes = ["v(clk)", "v(xdiv.q1)", "v(xdiv.q2)", "v(xdiv.q3)", "v(xdiv.q4)", "v(fb)"]
    name = f"divider_{frequency / 1e6:.0f}" + ("_buffered" if buffered else "")
    if buffered:
        lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt " + " ".join(nodes)]
    log = spice.run(_deck("* divider check", env, body, "\n".join(lines)), folder, name)
    found = _measures(log)
    result = dict(cycles=(found["last_rise"] - found["count_start"]) / (periods * period),
                  first_rise=(found["first_rise"] - release) / period,
                  reset_ok=found["reset_high"] < 0.1 * vdd,
                  supply=-found["supply_current"])
    if buffered:
        data = measure.read_wrdata(Path(folder) / f"{name}.txt", ["time", *nodes])
        chain = [measure.crossings(data["time"], data[node], half, "rise") for node in nodes]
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
