"""Checks of the phase detector and the feedback divider at one corner."""

import re

from kowlane import spice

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


def _divider_run(env, folder, frequency):
    """Input cycles per output period after reset, averaged over four periods."""
    vdd = env["vdd"]
    period = 1 / frequency
    release = 20 * period
    stop = release + 16 * 6 * period
    rise = 70e-12
    body = f"""
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {period / 2:.4e} {rise:.3e} {rise:.3e} {period / 2 - rise:.4e} {period:.4e})
vrst rstb 0 pwl(0 0 {release:.4e} 0 {release + 50e-12:.4e} {vdd})
xdiv vdd 0 clk rstb fb div16
cfb fb 0 5f
"""
    half = vdd / 2
    control = "\n".join([
        f"tran {period / 50:.4e} {stop:.4e}",
        f"meas tran reset_high max v(fb) from={2 * period:.4e} to={release:.4e}",
        f"meas tran first_rise when v(fb)={half} rise=1 td={release:.4e}",
        f"meas tran fifth_rise when v(fb)={half} rise=5 td={release:.4e}",
        f"meas tran supply_current avg i(vsup) from={release:.4e} to={stop:.4e}",
    ])
    log = spice.run(_deck("* divider check", env, body, control), folder, f"divider_{frequency / 1e6:.0f}")
    found = _measures(log)
    return dict(cycles=(found["fifth_rise"] - found["first_rise"]) / (4 * period),
                first_rise=(found["first_rise"] - release) / period,
                reset_ok=found["reset_high"] < 0.1 * vdd,
                supply=-found["supply_current"])


def divider_check(env, folder):
    nominal = _divider_run(env, folder, 500e6)
    result = {
        "cycles_per_period": nominal["cycles"],
        "reset_low": int(nominal["reset_ok"]),
        "cycles_to_first_rise": nominal["first_rise"],
        "supply_ua": nominal["supply"] * 1e6,
        "cycles_at_450mhz": _divider_run(env, folder, 450e6)["cycles"],
    }

    # coarse sweep up to the first frequency that miscounts
    highest = 500
    for megahertz in (650, 800, 1000, 1250, 1600, 2000, 2500, 3200):
        try:
            run = _divider_run(env, folder, megahertz * 1e6)
        except (spice.SimulationError, KeyError):
            break
        if abs(run["cycles"] - 16) > 0.01:
            break
        highest = megahertz
    result["max_input_mhz"] = highest
    return result
