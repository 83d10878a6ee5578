#!/usr/bin/env python3
"""Loop bench: preset, settling run, locked run and the model's step agreement at one corner."""

import argparse
import resource
import sys
import time
import traceback
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kowlane import loop, lpf, oscillator, pump, settle, spice  # noqa: E402

AGREEMENT_CYCLES = 24
# the whole-chip decks run at 40 ps steps too, and the ring's frequency
# depends a little on the step
PRESET_STEP = 40e-12
LOCKED_STEP = 70e-12
START_STEP = 2e-9
OFFSET_CASE = 0.005
# a ring that answers within a period gets a pole far above the loop
SHORTEST_LAG = 10e-12

# what the phase step response never reads, held at the design values
DEFAULTS = dict(sample_delay_s=1.5e-9, vmid_drive_a=6e-5,
                cal_switch_ohm={"c1": 1e3, "vctrl": 4e3}, df_dvdd_hz_per_v=0.0)


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


class Report:
    """Figures in sections, printed in a fixed order whatever order they come in."""

    ORDER = ("preset", "trim", "settle", "locked", "agreement", "cpu")

    def __init__(self):
        self.sections = {name: [] for name in self.ORDER}

    def add(self, section, name, value, digits=3):
        self.sections[section].append(f"{name} = {value:.{digits}f}")

    def note(self, section, text):
        self.sections[section].append(text)

    def print(self):
        for name in self.ORDER:
            for line in self.sections[name]:
                print(line)
        sys.stdout.flush()


def loop_params(env, band, points, currents, parts, divider_delay, reset_pulse, lag, load, vmid_drop, scale=None):
    """LoopParams of this corner, the preset band's measurements copied to every band."""
    from model.params import LoopParams

    tuning = [[float(d), float(f)] for d, f in sorted(points)]
    if scale is not None:
        tuning = [[d, float(scale(d, f))] for d, f in tuning]
    rows = sorted((row for row in currents["rows"] if row[0] == band), key=lambda row: row[1])
    drops = [row[1] for row in rows]
    source = [row[2] for row in rows]
    sink = [row[3] for row in rows]
    data = dict(
        corner=env["corner"], source=spice.netlist_source(env["netlist"]), run="loop",
        vdd=env["vdd"], temp=env["temp"], reference_hz=1 / loop.REFERENCE_PERIOD, divide=loop.DIVIDE,
        tuning={str(b): tuning for b in range(8)},
        pump={"drops": drops, "source": {str(b): source for b in range(8)},
              "sink": {str(b): sink for b in range(8)}},
        r_ohm=parts["r"], c1_f=parts["c1"], c2_f=parts["c2"], vctrl_load_f=load,
        divider_delay_s=divider_delay, reset_pulse_s=reset_pulse,
        replica_pole_hz=1 / (2 * np.pi * max(lag, SHORTEST_LAG)), vmid_drop_v=vmid_drop,
        note=f"loop bench, band {band} measured and copied to the other bands",
        **DEFAULTS,
    )
    return LoopParams.from_json(data)


def agreement(report, env, preset, measured, transistor):
    from model import timedomain

    band, vctrl = preset["band"], preset["vctrl"]
    offsets = transistor["offsets"]
    start = transistor["frequency"]
    cycles = len(offsets)

    def response(scale=None):
        p = loop_params(env, band, preset["points"], *measured, scale=scale)
        return timedomain.phase_step_response(p, band, vctrl, start, START_STEP, cycles)

    model = response()
    figure = timedomain.agreement_pct(model, offsets, START_STEP)

    # Kvco moved about the start point, so both models start at the same frequency
    nominal = loop_params(env, band, preset["points"], *measured)
    drop = nominal.drop_for(band, start, near=env["vdd"] - vctrl)
    f_start = nominal.f(band, drop)
    double = response(lambda d, f: f_start + 2 * (f - f_start))
    half = response(lambda d, f: f_start + 0.5 * (f - f_start))

    # The model's own curve is moved 0.5%, as a preset error between the fitted
    # ring and the transistor ring would move it, and the model still starts
    # from the free-running frequency of the transistor deck. A model that
    # also started 0.5% off would count that error against itself.
    offset = response(lambda d, f: f * (1 + OFFSET_CASE))

    report.add("agreement", "model_start_f_mhz", start / 1e6, 3)
    report.add("agreement", "model_icp_ua", np.mean(nominal.icp(band, drop)) * 1e6, 2)
    report.add("agreement", "model_kvco_mhz_per_v", nominal.kvco(band, drop) / 1e6, 1)
    report.add("agreement", "model_cycles", cycles, 0)
    report.note("agreement", "model_defaults: " + " ".join(sorted(DEFAULTS))
                + " (not measured here, the phase step does not read them)")
    report.note("agreement", "model_offsets_ps: " + " ".join(f"{x * 1e12:.1f}" for x in model))
    report.note("agreement", "transistor_offsets_ps: " + " ".join(f"{x * 1e12:.1f}" for x in offsets))
    report.add("agreement", "agreement_pct", figure, 2)
    report.add("agreement", "agreement_kvco_x2_pct", timedomain.agreement_pct(double, offsets, START_STEP), 2)
    report.add("agreement", "agreement_kvco_half_pct", timedomain.agreement_pct(half, offsets, START_STEP), 2)
    report.add("agreement", "agreement_offset_pct", timedomain.agreement_pct(offset, offsets, START_STEP), 2)


def bench(report):
    env = spice.environment()
    folder = env["folder"]
    vdd = env["vdd"]
    cpu = {}

    # preset from the ring with its buffers, at the drop the bias block makes
    mark = children_cpu()
    vmid_drop = pump.vmid_drop(env, folder / "vmid_drop")
    report.add("preset", "vmid_drop_v", vmid_drop, 4)
    preset = loop.preset(env, folder / "preset", vmid_drop, step=PRESET_STEP)
    band, vctrl = preset["band"], preset["vctrl"]
    lag = loop.replica_lag(env, folder / "lag", band, preset["drop"])
    report.add("preset", "preset_band", band, 0)
    report.add("preset", "preset_vctrl_v", vctrl, 4)
    report.add("preset", "preset_kvco_mhz_per_v", preset["kvco"] / 1e6, 1)
    report.add("preset", "preset_f_band0_mhz", preset["ends"][0] / 1e6, 2)
    report.add("preset", "preset_f_band7_mhz", preset["ends"][1] / 1e6, 2)
    for drop, frequency in preset["points"]:
        report.add("preset", f"preset_f_drop{round(drop * 100):02d}_mhz", frequency / 1e6, 2)
    report.add("preset", "replica_lag_ps", lag["lag"] * 1e12, 1)
    cpu["preset"] = children_cpu() - mark

    # run (c) goes beside the rest as its own process
    mark = children_cpu()
    step_run = loop.StepRun(env, folder / "agree", band, vctrl, AGREEMENT_CYCLES, START_STEP)
    cpu["step_free_run"] = children_cpu() - mark
    try:
        report.add("trim", "free_f_mhz", step_run.free["frequency"] / 1e6, 3)
        report.add("trim", "divider_delay_ps", step_run.free["divider_delay"] * 1e12, 1)

        # pump and filter for the model
        mark = children_cpu()
        currents = pump.currents(env, folder / "pump", vmid_drop, codes=(band,))
        parts = lpf.filter_parts(env, folder / "filter", vmid_drop)

        # the pump's and ring's load on vctrl, the ring held where run (c)'s free run had it
        state = step_run.free["state"][1]
        ring = {node: state[f"xdut.{node}"] for node in oscillator.NODES}
        load = lpf.vctrl_load(env, folder / "vctrl_load", band, vdd - vctrl, [ring])["mean"]
        report.add("trim", "vctrl_load_pf", load * 1e12, 3)
        cpu["pump_filter"] = children_cpu() - mark

        # run (a)
        mark = children_cpu()
        report.note("settle", "run_a: detector, pump, filter and bias on transistors, "
                    "ring and divider one fitted phase integrator")
        report.add("trim", "fb_rise_ps", step_run.free["fb_rise"] * 1e12, 1)
        settled = settle.run(env, folder / "settle", band, vctrl, preset["points"],
                             step_run.free["divider_delay"], START_STEP, lag=max(lag["lag"], 0.0),
                             fb_rise=step_run.free["fb_rise"],
                             log=lambda cost: report.add("settle", "settle_cycle_cpu_s", cost, 2))
        report.note("settle", "settle_offsets_ps: " + " ".join(f"{x * 1e12:.1f}" for x in settled["offsets"]))
        report.add("settle", "settle_change_ps", settled["settle_change"] * 1e12, 2)
        report.add("settle", "settled", settled["settled"], 0)
        report.add("settle", "settled_cycle", settled["settled_at"] if settled["settled"] else -1, 0)
        report.add("settle", "settle_cycles", settled["cycles"], 0)
        report.add("settle", "static_phase_error_ps", settled["static_phase_error"] * 1e12, 2)
        report.add("settle", "settled_offset_ps", settled["settled_offset"] * 1e12, 2)
        report.add("settle", "settle_vctrl_v", settled["vctrl"], 5)
        report.add("settle", "reset_pulse_ps", settled["reset_pulse"] * 1e12, 1)
        report.add("settle", "settle_fb_edge_ps", settled["edge"] * 1e12, 1)
        cpu["settle"] = children_cpu() - mark

        # run (b)
        mark = children_cpu()
        report.note("locked", "run_b: the whole chip on transistors from run a's state, vctrl trimmed, "
                    f"locked for {loop.RUN_IN_CYCLES} cycles, then {LOCKED_STEP * 1e12:.0f} ps either side of "
                    "the offset it holds, as two runs")
        held = loop.trimmed_steps(env, folder / "step", band, settled["vctrl"], settled["c1"],
                                  preset["kvco"], settled["settled_offset"], LOCKED_STEP)
        trim = held["trim"]
        report.add("trim", "trim0_vctrl_v", trim["vctrl"], 5)
        report.add("trim", "trim0_f_mhz", trim["frequency"] / 1e6, 3)
        report.add("trim", "trim1_vctrl_v", trim["trimmed"], 5)
        report.add("trim", "step_start_ns", trim["start"] * 1e9, 3)
        run_in = held["run_in"]
        report.note("locked", "run_in_offsets_ps: " + " ".join(f"{x * 1e12:.1f}" for x in run_in["offsets"]))
        report.add("locked", "run_in_held_offset_ps", run_in["held"] * 1e12, 2)
        report.add("locked", "run_in_from_settled_ps", (run_in["held"] - settled["settled_offset"]) * 1e12, 2)
        runs = held["runs"]
        for name, run in runs.items():
            report.note("locked", f"step_{name}_offsets_ps: " + " ".join(f"{x * 1e12:.1f}" for x in run["offsets"]))
            report.add("locked", f"step_{name}_ps", run["step"] * 1e12, 1)
            report.add("locked", f"step_{name}_read_ps", run["read"] * 1e12, 1)
            report.add("locked", f"step_{name}_correction", run["correction_share"], 3)
            report.add("locked", f"step_{name}_end_offset_ps", run["end_offset"] * 1e12, 1)
            if run["half_cycles"] is None:
                report.note("locked", f"step_{name}_half_cycles: none, the step never fell to half in the run")
            else:
                report.add("locked", f"step_{name}_half_cycles", run["half_cycles"], 0)
            report.add("locked", f"step_{name}_correction_sign", run["correction_sign"], 0)
            report.add("locked", f"step_{name}_divide_count", run["divide_count"], 0)
            report.add("locked", f"step_{name}_locked", run["locked"], 0)
            report.add("locked", f"step_{name}_power_mw", run["power"] * 1e3, 3)
            report.add("locked", f"step_{name}_run_offset_ps", run["static_phase_error"] * 1e12, 2)
            report.add("cpu", f"step_{name}_cpu_s", run["cpu"], 0)

        # The two runs share their start and differ only in the step, so half
        # their difference is the step's own response and half their sum is
        # what the start alone does. Printed to tell the two apart, no row reads them.
        late, early = (np.asarray(runs[name]["offsets"]) for name in ("late", "early"))
        response = (late - early) / 2
        common = (late + early) / 2 - run_in["held"]
        report.note("locked", "step_response_ps: " + " ".join(f"{x * 1e12:.1f}" for x in response))
        report.note("locked", "step_common_ps: " + " ".join(f"{x * 1e12:.1f}" for x in common))
        report.add("locked", "step_response_sign", loop.correction_sign(response, first=1), 0)
        report.add("locked", "step_common_read_ps", common[1] * 1e12, 1)

        # the rows read the worse of the two runs
        report.add("locked", "step_halved", int(all(r["half_cycles"] is not None for r in runs.values())), 0)
        report.add("locked", "correction_sign", min(r["correction_sign"] for r in runs.values()), 0)
        report.add("locked", "divide_count",
                   max((r["divide_count"] for r in runs.values()), key=lambda n: abs(n - loop.DIVIDE)), 0)
        report.add("locked", "locked", min(r["locked"] for r in runs.values()), 0)
        report.add("locked", "power_mw", max(r["power"] for r in runs.values()) * 1e3, 3)
        cpu["locked"] = children_cpu() - mark
    except BaseException:
        step_run.stop()
        raise

    # run (c) and the model
    report.note("agreement", f"run_c: the whole chip on transistors from the preset, "
                f"{START_STEP * 1e9:.0f} ns start, {AGREEMENT_CYCLES} cycles")
    transistor = step_run.collect()
    cpu["agreement"] = transistor["cpu"] + cpu.pop("step_free_run")
    report.add("agreement", "model_divider_delay_ps", transistor["divider_delay"] * 1e12, 1)
    measured = (currents, parts, transistor["divider_delay"], settled["reset_pulse"], lag["lag"], load, vmid_drop)
    agreement(report, env, preset, measured, transistor)

    for name, value in cpu.items():
        report.add("cpu", f"{name}_cpu_s", value, 0)
    report.add("cpu", "loop_bench_cpu_s", children_cpu(), 0)


def long_run(report):
    """The whole chip on transistors for up to 64 cycles from the 2 ns start."""
    env = spice.environment()
    vmid_drop = pump.vmid_drop(env, env["folder"] / "vmid_drop")
    report.add("preset", "vmid_drop_v", vmid_drop, 4)
    preset = loop.preset(env, env["folder"] / "preset", vmid_drop)
    band, vctrl, kvco = preset["band"], preset["vctrl"], preset["kvco"]
    report.add("preset", "preset_band", band, 0)
    report.add("preset", "preset_vctrl_v", vctrl, 4)
    report.add("preset", "preset_kvco_mhz_per_v", kvco / 1e6, 1)
    report.add("preset", "preset_f_band0_mhz", preset["ends"][0] / 1e6, 2)
    report.add("preset", "preset_f_band7_mhz", preset["ends"][1] / 1e6, 2)
    report.add("preset", "preset_f_vmid_mhz", preset["points"][1][1] / 1e6, 2)
    result = loop.run(env, env["folder"] / "loop", band, vctrl, kvco)
    for k, (value, frequency) in enumerate(result["trim"]):
        report.add("trim", f"trim{k}_vctrl_v", value, 5)
        report.add("trim", f"trim{k}_f_mhz", frequency / 1e6, 3)
    report.note("settle", "offsets_ps: " + " ".join(f"{x * 1e12:.1f}" for x in result["offsets"]))
    report.add("settle", "settle_change_ps", result["settle_change"] * 1e12, 2)
    report.add("settle", "settled", result["settled"], 0)
    report.add("settle", "settled_cycle", result["settled_at"] if result["settled_at"] is not None else -1, 0)
    report.add("locked", "locked", result["locked"], 0)
    report.add("locked", "static_phase_error_ps", result["static_phase_error"] * 1e12, 2)
    report.add("locked", "power_mw", result["power"] * 1e3, 3)
    report.add("cpu", "loop_cpu_s", result["cpu"], 0)
    report.add("cpu", "loop_bench_cpu_s", children_cpu(), 0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--long", action="store_true",
                        help="only the whole chip on transistors, up to 64 cycles")
    args = parser.parse_args()
    report = Report()
    started = time.time()
    try:
        (long_run if args.long else bench)(report)
    except Exception as error:
        report.print()
        traceback.print_exc()
        print(f"loop: {error}", file=sys.stderr)
        return 1
    report.add("cpu", "loop_bench_wall_s", time.time() - started, 0)
    report.print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
