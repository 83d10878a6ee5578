#!/usr/bin/env python3
"""Blocks bench: every block on its own at one corner, then the loop model they give together."""

import json
import math
import multiprocessing
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kowlane import detector, lpf, measure, noise, oscillator, pump, spice, spur  # noqa: E402

DIVIDE = 16
REFERENCE_HZ = 31.25e6

# noise densities are fitted up to here, where the loop still passes the sources
NOISE_FIT_HZ = 2e6

# the replica loop's phase lag is read well below its pole
REPLICA_READ_HZ = 1e6

# ngspice runs at once, one thread each
WORKERS = 3


def show(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}")


def show_sci(name, value):
    print(f"{name} = {value:.4e}")


def cpu_seconds():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in used)


def timed(function, *args):
    """function(*args) and the CPU it took, its ngspice runs included."""
    start = cpu_seconds()
    result = function(*args)
    return result, cpu_seconds() - start


class Parts:
    """Parts of the bench run as jobs in worker processes, with the CPU spent in each."""

    def __init__(self, workers=WORKERS):
        self.cpu = {}
        # Every worker is forked at the first job, before anything is printed, because a
        # worker flushes a copy of any output still buffered when it was forked.
        self.pool = ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("fork"))

    def start(self, function, *args):
        return self.pool.submit(timed, function, *args)

    def result(self, name, job):
        value, seconds = job.result()
        self.cpu[name] = self.cpu.get(name, 0.0) + seconds
        return value

    @contextmanager
    def part(self, name):
        start = cpu_seconds()
        try:
            yield
        finally:
            self.cpu[name] = self.cpu.get(name, 0.0) + cpu_seconds() - start

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)

    def report(self):
        self.close()
        for name, seconds in self.cpu.items():
            show(f"{name}_cpu_s", seconds, 0)
        show("blocks_cpu_s", cpu_seconds(), 0)


def slope_at(points, drop):
    """Signed df/dvctrl from the two points either side of drop; a larger drop is a lower vctrl."""
    below = max((p for p in points if p[0] < drop - 1e-6), key=lambda p: p[0])
    above = min((p for p in points if p[0] > drop + 1e-6), key=lambda p: p[0])
    return -(above[1] - below[1]) / (above[0] - below[0])


def fitted(frequency, density, what):
    """White level, flicker coefficient and corner of a density below NOISE_FIT_HZ."""
    frequency = np.asarray(frequency)
    band = frequency <= NOISE_FIT_HZ
    try:
        return noise.white_and_flicker(frequency[band], np.asarray(density)[band])
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{what}: {error}") from None


def pump_table(rows, drops):
    """Source and sink currents per band, ordered by drop, for LoopParams."""
    source, sink = {}, {}
    for code in sorted({row[0] for row in rows}):
        by_drop = {round(row[1], 3): row for row in rows if row[0] == code}
        missing = [d for d in drops if round(d, 3) not in by_drop]
        if missing:
            raise measure.MeasurementError(f"band {code}: no pump current at drops {missing}")
        source[str(code)] = [float(by_drop[round(d, 3)][2]) for d in drops]
        sink[str(code)] = [float(by_drop[round(d, 3)][3]) for d in drops]
    return dict(drops=[float(d) for d in drops], source=source, sink=sink)


def loop_params(env, table, currents, parts, divider, pfd, vmid_drop, calibration, ring, replica_pole,
                noise_figures, vctrl_load):
    """The model's LoopParams as a plain dict, in the layout of its JSON file."""
    return {
        "corner": env["corner"],
        "source": spice.netlist_source(env["netlist"]),
        "run": "blocks",
        "vdd": float(env["vdd"]),
        "temp": float(env["temp"]),
        "reference_hz": REFERENCE_HZ,
        "divide": DIVIDE,
        "tuning": {str(band): [[float(d), float(f)] for d, f in points] for band, points in sorted(table.items())},
        "pump": pump_table(currents["rows"], sorted(pump.WINDOW)),
        "r_ohm": float(parts["r"]),
        "c1_f": float(parts["c1"]),
        "c2_f": float(parts["c2"]),
        "vctrl_load_f": float(vctrl_load),
        "divider_delay_s": float(divider["delay_ps"]) * 1e-12,
        "reset_pulse_s": max(pfd["up_min_width_ps"], pfd["dn_min_width_ps"]) * 1e-12,
        "sample_delay_s": float(pfd["sample_delay_ps"]) * 1e-12,
        "vmid_drop_v": float(vmid_drop),
        "vmid_drive_a": calibration["vmid_drive"],
        "cal_switch_ohm": {"c1": calibration["c1_switch"], "vctrl": calibration["vctrl_switch"]},
        "replica_pole_hz": float(replica_pole),
        "df_dvdd_hz_per_v": float(ring["df_dvdd"]),
        "noise": {key: float(value) for key, value in noise_figures.items()},
    }


def filter_and_calibration(env, folder, vmid_drop):
    parts = lpf.filter_parts(env, folder / "filter", vmid_drop)
    return parts, lpf.calibration_path(env, folder / "calibration", parts["r"], vmid_drop)


def model_rows(path, folder):
    """Model figures from the LoopParams file, or a reason they can't be had."""
    try:
        from model import frequency as model_frequency
        from model import noise as model_noise
        from model.params import LoopParams
    except ImportError as error:
        return None, f"the loop model can't be loaded ({error})"
    try:
        from cosim import runner
    except ImportError as error:
        return None, f"the co-simulation can't be loaded ({error})"

    params = LoopParams.from_json(Path(path))
    margin = model_frequency.margin(params)
    jitter = model_noise.jitter(params)
    shares = jitter["shares"]
    rows = [
        ("phase_margin_deg", margin["phase_margin_deg"], 2),
        ("crossover_mhz", margin["crossover_hz"] / 1e6, 3),
        ("replica_pole_over_fc", params.replica_pole_hz / margin["crossover_hz"], 1),
        ("closed_loop_bw_mhz", margin["closed_loop_bw_hz"] / 1e6, 3),
        ("jitter_ps", jitter["total_ps"], 3),
    ]
    rows += [(f"jitter_{name}_ps", shares[name], 3) for name in ("ring", "pump", "resistor", "bias", "reference")]
    rows.append(("ripple_dj_ps", model_noise.ripple_dj(params), 3))
    # the co-simulation runs in a folder of its own, so it gets absolute paths
    rows.append(("lock_time_us", runner.lock_time(str(Path(path).resolve()), Path(folder).resolve() / "lock") * 1e6, 2))
    return rows, None


def main():
    env = spice.environment()
    folder = Path(env["folder"])
    parts = Parts()
    try:
        return measure_blocks(env, folder, parts)
    finally:
        parts.close()


def measure_blocks(env, folder, parts):
    # The tuning run and the lock band's run after it set the bench's time,
    # so tuning goes first and the blocks that need no band share the other workers.
    # Every run at vmid takes the drop that this corner's bias block makes, from
    # its operating point, before any job starts. The supply ends come with it.
    with parts.part("vmid_drop"):
        drops = pump.vmid_drops(env, folder / "vmid_drop", [env["vdd"], *pump.SUPPLY_ENDS])
    vmid_drop = drops[env["vdd"]]
    low, high = (drops[vdd] for vdd in pump.SUPPLY_ENDS)

    tuning_job = parts.start(oscillator.tuning, env, folder / "tuning", vmid_drop)
    divider_job = parts.start(detector.divider_check, env, folder / "divider")
    pfd_job = parts.start(detector.pfd_check, env, folder / "pfd")
    currents_job = parts.start(pump.currents, env, folder / "pump", vmid_drop)
    filter_job = parts.start(filter_and_calibration, env, folder, vmid_drop)
    start_job = parts.start(pump.bias_startup, env, folder / "bias")
    settle_job = parts.start(pump.cal_settle, env, folder / "cal")
    resistor_job = parts.start(lpf.resistor_noise, env, folder / "resistor_noise", vmid_drop)

    show("vmid_drop_v", vmid_drop, 4)
    for vdd in pump.SUPPLY_ENDS:
        show(f"vmid_drop_vdd{round(vdd * 100)}_v", drops[vdd], 4)
    show("vmid_supply_move_mv", abs(high - low) * 1e3, 2)

    # oscillator tuning over the window
    table, details = parts.result("tuning", tuning_job)
    for band, points in sorted(table.items()):
        for drop, hz in points:
            show(f"f_band{band}_drop{round(drop * 100):02d}_mhz", hz / 1e6, 1)
    cover = measure.tuning_cover({band: np.array([hz for _, hz in points]) for band, points in table.items()})
    show("cover_low_mhz", cover["cover_low"] / 1e6, 1)
    show("cover_high_mhz", cover["cover_high"] / 1e6, 1)
    show("band_overlap_mhz", cover["band_overlap"] / 1e6, 1)

    # gain per band at vmid, and the band the search would keep
    gains = {band: slope_at(points, vmid_drop) for band, points in table.items()}
    for band, gain in sorted(gains.items()):
        show(f"kvco_band{band}_mhz_per_v", gain / 1e6, 1)
    band = oscillator.nearest_band(table, vmid_drop)
    kvco = gains[band]
    print(f"lock_band = {band}")
    # the ring's and converter's currents at the tuning point nearest vmid
    nearest = min((drop for drop, _ in table[band]), key=lambda drop: abs(drop - vmid_drop))
    at_vmid = details[(band, nearest)]
    show("ring_ma", at_vmid["ring_current"] * 1e3)
    show("phbuf_with_lanes_ma", at_vmid["buffer_current"] * 1e3)

    # runs in the lock band
    drop = oscillator.lock_drop(table[band])
    ring_job = parts.start(oscillator.lock_band, env, folder / "ring", band, drop,
                           oscillator.interpolate_vbn(details, band, drop), vmid_drop)
    spur_job = parts.start(spur.measure_spur, env, folder / "spur", band, kvco, vmid_drop)
    pump_noise_job = parts.start(pump.output_noise, env, folder / "pump_noise", band, drop)

    # the lock band: supply, gain, tail gate, impulse sensitivity
    ring = parts.result("ring", ring_job)
    isf = ring["isf"]
    node_noise_job = parts.start(oscillator.node_noise, env, folder / "node_noise", band, drop,
                                 isf["bias"], isf["vbn"])
    load_job = parts.start(lpf.vctrl_load, env, folder / "vctrl_load", band, drop, isf["bias"])
    show("lock_drop_v", drop, 4)
    show("df_dvdd_mhz_per_v", ring["df_dvdd"] / 1e6, 1)
    show("df_dvdd_over_kvco", abs(ring["df_dvdd"] / kvco), 3)
    show("kvco_lock_mhz_per_v", ring["kvco"] / 1e6, 1)
    show("df_dvbn_mhz_per_v", ring["df_dvbn"] / 1e6, 1)
    print(f"isf_kicks = {len(isf['gamma'])}")
    show("isf_fit_residual_ps", isf["residual"] * 1e12, 3)
    show("isf_node_ff", isf["capacitance"] * 1e15, 1)
    show("isf_swing_v", isf["swing"], 3)

    # pump currents and matching over the window
    currents = parts.result("pump", currents_job)
    for code, pump_drop, source, sink, mismatch in currents["rows"]:
        tag = f"band{code}_drop{round(pump_drop * 100):02d}"
        show(f"cp_source_{tag}_ua", source * 1e6, 2)
        show(f"cp_sink_{tag}_ua", sink * 1e6, 2)
    show("cp_mismatch_worst_pct", currents["worst_mismatch_pct"], 2)
    if "leakage_pct" in currents:
        show("cp_leakage_pct", currents["leakage_pct"], 4)
    icp = np.mean([0.5 * (row[2] + row[3]) for row in currents["rows"]
                   if row[0] == band and abs(row[1] - vmid_drop) < 0.05])
    if not np.isfinite(icp):
        raise SystemExit(f"no pump current measured at band {band} and vmid")

    # filter at this corner, the loop gain it gives, and the cal path
    filter_parts, calibration = parts.result("filter", filter_job)
    show("r_kohm", filter_parts["r"] / 1e3)
    show("c1_pf", filter_parts["c1"] * 1e12, 2)
    show("c2_pf", filter_parts["c2"] * 1e12, 3)
    vctrl_load = parts.result("vctrl_load", load_job)
    show("vctrl_load_pf", vctrl_load["mean"] * 1e12, 3)
    show("vctrl_load_spread_pf", (vctrl_load["high"] - vctrl_load["low"]) * 1e12, 3)
    show("icp_ua", icp * 1e6, 2)
    show("icp_r_kvco_mhz", icp * filter_parts["r"] * abs(kvco) / 1e6, 2)
    crossover = icp * filter_parts["r"] * abs(kvco) / (2 * math.pi * DIVIDE)
    show("crossover_estimate_mhz", crossover / 1e6, 3)
    show("vmid_source_ua", calibration["vmid_source"] * 1e6, 1)
    show("vmid_sink_ua", calibration["vmid_sink"] * 1e6, 1)
    show("cal_switch_c1_ohm", calibration["c1_switch"], 0)
    show("cal_switch_vctrl_ohm", calibration["vctrl_switch"], 0)

    # bias start-up and calibration settling
    start = parts.result("bias", start_job)
    settle = parts.result("bias", settle_job)
    show("bias_start_ns", start["start"] * 1e9, 1)
    show("vdd_minus_vmid_v", start["vdd_minus_vmid"], 4)
    show("cal_vctrl_minus_vmid_from_low_mv", settle["from_low"] * 1e3, 2)
    show("cal_vctrl_minus_vmid_from_high_mv", settle["from_high"] * 1e3, 2)

    # detector and divider
    pfd = parts.result("detector", pfd_job)
    for name, value in pfd.items():
        show(f"pfd_{name}", float(value), 2)
    divider = parts.result("divider", divider_job)
    for name, value in divider.items():
        show(f"div_{name}", float(value), 3)

    # reference spur from the detector and pump ripple with this gain
    amplitude, spur_level = parts.result("spur", spur_job)
    show("vctrl_ripple_uv", amplitude * 1e6, 2)
    show("spur_dbc", spur_level, 1)

    # device noise: ring nodes over the cycle, vbn, pump and filter
    held = parts.result("noise", node_noise_job)
    pump_frequency, pump_density = parts.result("noise", pump_noise_job)
    resistor_frequency, resistor_density = parts.result("noise", resistor_job)

    # The replica pole comes from the AC run of the replica loop, its lag scaled
    # by vbn's share of Kvco, because the loads at vctrl act at once. A vctrl
    # step in the running ring showed less lag than this, within the edge noise,
    # so the AC reading is the cautious one.
    amplifier_pole = noise.pole_from_phase(held["replica_frequency"], held["replica"], REPLICA_READ_HZ)
    share = ring["df_dvbn"] * held["replica"][0].real / ring["kvco"]
    if not share > 0:
        raise measure.MeasurementError(f"vbn carries a share of {share:.3g} of Kvco, so the replica adds no lag")
    replica_pole = amplifier_pole / share
    show("replica_amplifier_pole_mhz", amplifier_pole / 1e6, 1)
    show("replica_share_of_kvco", share, 3)
    show("replica_pole_mhz", replica_pole / 1e6, 1)

    fits = [fitted(held["frequency"], density, f"ring node at bias point {m}") for m, density in enumerate(held["node"])]
    ring_noise = noise.ring_phase_noise(isf["phase"], isf["gamma"], isf["q_max"], isf["bias_phase"],
                                        [fit[0] for fit in fits], [fit[1] for fit in fits])
    pump_white, _, pump_corner = fitted(pump_frequency, pump_density, "pump output")
    duty = noise.pump_duty(pfd["up_min_width_ps"] * 1e-12, pfd["dn_min_width_ps"] * 1e-12, 1 / REFERENCE_HZ)
    series = noise.resistor_series(resistor_density, resistor_frequency, filter_parts["r"], filter_parts["c1"])
    resistor_white, _, _ = fitted(resistor_frequency, series, "filter resistor")
    vbn_white, _, bias_corner = fitted(held["frequency"], held["vbn"], "tail gate vbn")
    bias_white = noise.refer_to_vctrl(vbn_white, ring["df_dvbn"], ring["kvco"])

    show("ring_l1m_dbc", ring_noise["l_dbc"], 2)
    show("ring_flicker_corner_hz", ring_noise["corner_hz"], 0)
    show("isf_rms", ring_noise["isf_rms"], 4)
    show("isf_dc", ring_noise["isf_dc"], 4)
    show_sci("ring_node_white_a2_per_hz", float(np.mean([fit[0] for fit in fits])))
    show("ring_node_flicker_corner_khz", np.mean([fit[1] for fit in fits]) / np.mean([fit[0] for fit in fits]) / 1e3, 1)
    show_sci("pump_a2_per_hz", pump_white)
    show("pump_flicker_corner_khz", pump_corner / 1e3, 1)
    show("pump_duty", duty, 5)
    show_sci("resistor_v2_per_hz", resistor_white)
    show("resistor_over_4ktr", resistor_white / noise.thermal(filter_parts["r"], env["temp"]), 3)
    show_sci("vbn_v2_per_hz", vbn_white)
    show_sci("bias_v2_per_hz", bias_white)
    show("bias_flicker_corner_khz", bias_corner / 1e3, 1)

    # the ISF and node noise behind the ring's figures, for review
    (folder / "ring_noise.json").write_text(json.dumps(dict(
        kick_phase=list(map(float, isf["phase"])), kick_shift_cycles=list(map(float, isf["shift"])),
        isf=list(map(float, isf["gamma"])), q_max_c=isf["q_max"], bias_phase=list(map(float, isf["bias_phase"])),
        node_white_a2_per_hz=[fit[0] for fit in fits], node_flicker_a2=[fit[1] for fit in fits]), indent=1) + "\n")

    # loop parameters for the model
    noise_figures = dict(ring_l1m_dbc=ring_noise["l_dbc"], ring_flicker_corner_hz=ring_noise["corner_hz"],
                         pump_a2_per_hz=pump_white, pump_flicker_corner_hz=pump_corner, pump_duty=duty,
                         resistor_v2_per_hz=resistor_white, bias_v2_per_hz=bias_white,
                         bias_flicker_corner_hz=bias_corner)
    params = loop_params(env, table, currents, filter_parts, divider, pfd, vmid_drop,
                         calibration, ring, replica_pole, noise_figures, vctrl_load["mean"])
    path = folder / "loop_params.json"
    path.write_text(json.dumps(params, indent=2) + "\n")
    show("divider_delay_ps", divider["delay_ps"], 1)

    parts.close()
    with parts.part("model"):
        try:
            rows, missing = model_rows(path, folder)
        except Exception as error:
            rows, missing = None, f"the model failed on {path} ({type(error).__name__}: {error})"
    if rows is None:
        parts.report()
        print(f"blocks: {missing}, so no model figure is printed", file=sys.stderr)
        return 1
    print("model_figures: " + " ".join(name for name, _, _ in rows)
          + " are model estimates from this run's block measurements")
    for name, value, digits in rows:
        show(name, value, digits)
    parts.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
