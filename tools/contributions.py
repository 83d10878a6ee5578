#!/usr/bin/env python3
"""Where the adjacent phase spacing's variance sits: by block over mismatch samples, and by device."""

import argparse
import json
import math
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kowlane import contributions, decks, measure, oscillator, phases, spice

CONFIGURATIONS = {
    "all": None,
    "ring": ["ring"],
    "converters": ["phbuf"],
    "rest": ["bias", "lane_load"],
}
DESCRIPTIONS = {
    "all": "every instance",
    "ring": "the ring's devices only",
    "converters": "the converters' devices only (phbuf)",
    "rest": "bias and lane loads only",
}
PHASES = 8
STAGES = phases.STAGES
# the subcircuits that the phases deck instantiates
DECK_CELLS = ["bias", "ring", "phbuf", "lane_load"]
FAILURES = (spice.SimulationError, measure.MeasurementError, decks.DeckError, contributions.NetlistError, OSError)
RING_NODE = "p1"
SETUP = ("point", "passives")
RING_STAGE = "stage 1"


# jobs, each in its own process and folder

def _timed(work, *args):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = work(*args)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result


def _block(env, folder):
    result = phases.spacing(env, folder)
    return dict(spacing=result["spacing"].tolist(), error=result["error"], band=result["band"],
                drop=float(result["drop"]), frequency=result["frequency"])


def _point(env, folder):
    point = phases.operating_point(env, folder)
    return dict(vmid_drop=float(point["vmid_drop"]), band=int(point["band"]), drop=float(point["drop"]))


def _passives(header, devices, folder):
    spread = contributions.passive_spread(header, devices, folder)
    return dict(spread=[[list(key), list(entry)] for key, entry in spread.items()])


def _device(env, folder, band, drop, converters):
    edges = phases.run(env, folder, band, drop, converters=converters, ring=True)
    delays = [measure.edge_delays(edges["inputs"][k], edges["far"][k], phases.CYCLES) for k in range(PHASES)]
    spacing = measure.spacing_errors(edges["far"], cycles=phases.CYCLES)
    return dict(delays=delays, spacing=spacing.tolist())


def job(kind, *args):
    work = {"block": _block, "point": _point, "passives": _passives, "device": _device}[kind]
    return _timed(work, *args)


# the runs

def base_environment(corner):
    os.environ["KOWLANE_CORNER"] = corner
    os.environ.pop("KOWLANE_SEED", None)
    env = spice.environment()
    return dict(env, netlist=oscillator.netlist(env))


def commit():
    root = spice.ROOT
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown (not a git tree)"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


class Runner:
    def __init__(self, workers):
        self.pool = ProcessPoolExecutor(max_workers=workers)
        self.futures = {}

    def submit(self, name, *args):
        self.futures[name] = self.pool.submit(job, *args)

    def result(self, name):
        return self.futures[name].result()

    def collect(self):
        results, failures = {}, {}
        for name, future in self.futures.items():
            try:
                results[name] = future.result()
            except FAILURES as error:
                failures[name] = str(error)
        self.pool.shutdown()
        return results, failures


def converter_plan(devices, kit, spread):
    """Runs of the converter split, each a list of up to four (device, draw, amount), one a stage converter."""
    threshold, length, passive = [], [], []
    for device in devices:
        if device.model in contributions.MOS:
            threshold.append((device.name, "threshold", contributions.threshold_sigma(device, kit)))
            length.append((device.name, "length", contributions.length_sigma(device, kit)))
        elif device.model in contributions.RESISTORS:
            mean, sigma = spread[contributions.passive_key(device)]
            passive.append((device.name, "resistance", mean * sigma))
        elif device.model in contributions.CAPACITORS:
            passive.append((device.name, "capacitance", spread[contributions.passive_key(device)][1]))
    return [group[start:start + STAGES] for group in (threshold, length, passive)
            for start in range(0, len(group), STAGES)]


def draws(device):
    """The kit draws that the converter split moves on this device."""
    return [kind for kind, models in contributions.FITS.items() if device.model in models]


def ring_plan(roles, kit, spread):
    """Runs of the ring split: one device of one ring half (or one stage's tail) a run."""
    runs = []
    for role, members in roles.items():
        instance = members[RING_STAGE if role == "tail" else RING_NODE]
        device = contributions.Device(instance.name, instance.nodes, instance.model, instance.params)
        if device.model in contributions.MOS:
            runs.append((role, device, "threshold", contributions.threshold_sigma(device, kit), len(members)))
            runs.append((role, device, "length", contributions.length_sigma(device, kit), len(members)))
        elif device.model in contributions.RESISTORS:
            mean, sigma = spread[contributions.passive_key(device)]
            runs.append((role, device, "resistance", mean * sigma, len(members)))
    return runs


def device_netlist(netlist, ports, devices, roles, converter_changes=None, ring_change=None):
    """Converter copies phbuf_stage0 to phbuf_stage3 and the ring, each device the runs move behind its own source."""
    ring = {members[RING_STAGE if role == "tail" else RING_NODE].name: (None, 0.0)
            for role, members in roles.items()}
    if ring_change:
        ring[ring_change[0]] = ring_change[1:]
    text = contributions.ring_copy(netlist, ring)
    copies = [contributions.converter_copy(f"phbuf_stage{k}", ports, devices, (converter_changes or {}).get(k))
              for k in range(STAGES)]
    return text + "\n" + "".join(copies)


def size(device):
    text = "W/L " + "/".join(device.params.get(key, "?") for key in ("w", "l"))
    if device.params.get("m", "1") != "1":
        text += f", m={device.params['m']}"
    return text


# the table

def block_section(results, seeds, counts):
    spacings = {name: [results[("block", name, seed)]["spacing"] for seed in seeds] for name in CONFIGURATIONS}
    table = contributions.block_split(spacings)
    lines = ["## Block split", "",
             f"Each configuration ran the phases bench at seeds {', '.join(map(str, seeds))}, with the kit's "
             "mismatch on in the blocks named and mm_ok=0 on every other instance. The rms is taken over "
             f"the {8 * len(seeds)} mean spacing errors, and the kit device lines count those of the bias, "
             "ring, phbuf and lane_load subcircuits.", "",
             "| Mismatch on in | Kit device lines on, off | Rms spacing error (ps) | Worst (ps) "
             "| Share of the all-on variance |",
             "|---|---|---:|---:|---:|"]
    for name, row in table.items():
        on, off = (sum(counts[name][cell][k] for cell in DECK_CELLS) for k in (0, 1))
        lines.append(f"| {DESCRIPTIONS[name]} | {on}, {off} | {row['rms'] * 1e12:.2f} | "
                     f"{row['worst'] * 1e12:.2f} | {row['share']:.2f} |")
    parts = sum(table[name]["share"] for name in CONFIGURATIONS if name != "all")
    cpu = [results[("block", name, seed)]["cpu"] for name in CONFIGURATIONS for seed in seeds]
    lines += [f"| the three blocks together | | | | {parts:.2f} |", "",
              f"A sample took {min(cpu):.0f} to {max(cpu):.0f} s of CPU.", ""]
    record = {name: dict(row, spacing=spacings[name],
                         error=[results[("block", name, seed)]["error"] for seed in seeds],
                         band=[results[("block", name, seed)]["band"] for seed in seeds])
              for name, row in table.items()}
    return lines, table, record


def pair(values, scale=1e12):
    return ", ".join(f"{value * scale:.3f}" for value in values)


def converter_section(results, point, devices, runs, spread, table):
    nominal = results[("device", "nominal")]
    delays = np.array(nominal["delays"])
    spacing = np.array(nominal["spacing"])
    shifts, checks = {}, []
    for index, run in enumerate(runs):
        result = results[("device", f"converter{index + 1}")]
        moved = np.array(result["delays"]) - delays
        measured = np.array(result["spacing"]) - spacing
        # spacing k runs from edge k to edge k + 1
        predicted = np.roll(moved, -1) - moved
        checks.append((index + 1, ", ".join(f"{device} {kind}" for device, kind, _ in run),
                       contributions.rms(measured), contributions.rms(measured - predicted)))
        for k, (device, kind, amount) in enumerate(run):
            shifts[(device, kind)] = (amount, float(moved[k]), float(moved[k + STAGES]))

    # every draw of every device, or the table fails
    rows = {}
    for device in devices:
        kinds = draws(device)
        missing = [kind for kind in kinds if (device.name, kind) not in shifts]
        if missing:
            raise measure.MeasurementError(f"{device.name}: no run moved its {', '.join(missing)}")
        if kinds:
            shifted = {kind: shifts[(device.name, kind)] for kind in kinds}
            variance = contributions.converter_variance(*[entry[1:] for entry in shifted.values()])
            rows[device.name] = (device, shifted, variance)
    undrawn = [device.name for device in devices if not draws(device)]
    total = sum(row[2] for row in rows.values())
    grouped = contributions.converter_roles(list(rows))
    roles = {role: sum(rows[name][2] for name in names) for role, names in grouped.items()}
    role_of = {name: role for role, names in grouped.items() for name in names}
    order = [name for role in sorted(roles, key=lambda role: -roles[role]) for name in grouped[role]]

    lines = ["## Device split, converter", "",
             f"Mismatch off everywhere, band {point['band']} and vdd - vctrl {point['drop']:.4f} V from the "
             "preset of the plain corner. Each run moved one device in each of the four stage converters by "
             "one sigma of the kit's draw, a different device in each, and dt is the change of the delay of "
             "both edges of that converter (phase k on out, phase k + 4 on outb), from its input crossing to "
             "the far sampler, against the nominal run. The converters draw on their own and phases k and "
             "k + 4 are never adjacent, so a device adds dt_k² + dt_k+4² for each of its draws to the mean "
             "variance of a spacing. Parallel instances draw on their own and are listed one by one, with "
             "the total of their role in the table after.", "",
             "| Device | Role | Model | Size | Threshold sigma (mV) | dt threshold, k and k+4 (ps) | "
             "dt length, k and k+4 (ps) | Other draw | dt other, k and k+4 (ps) | "
             "Variance of a spacing (ps²) | Share |",
             "|---|---|---|---|---:|---:|---:|---|---:|---:|---:|"]
    for name in order:
        device, shifted, variance = rows[name]
        threshold, length = shifted.get("threshold"), shifted.get("length")
        other, text = None, ""
        if "resistance" in shifted:
            other = shifted["resistance"]
            mean, sigma = spread[contributions.passive_key(device)]
            text = f"R {sigma * 100:.2f}% of {mean:.0f} Ω"
        elif "capacitance" in shifted:
            other = shifted["capacitance"]
            text = f"C {other[0] * 100:.2f}%"
        lines.append("| {} | {} | {} | {} | {} | {} | {} | {} | {} | {:.3f} | {:.3f} |".format(
            name, role_of[name], device.model, size(device),
            f"{threshold[0] * 1e3:.2f}" if threshold else "", pair(threshold[1:]) if threshold else "",
            pair(length[1:]) if length else "", text, pair(other[1:]) if other else "",
            variance * 1e24, variance / total))
    lines += [f"| sum | | | | | | | | | {total * 1e24:.3f} | 1.000 |", ""]
    if undrawn:
        lines += [f"No kit draw on {', '.join(undrawn)}.", ""]

    lines += ["| Role | Instances | Variance of a spacing (ps²) | Share |", "|---|---|---:|---:|"]
    for role in sorted(roles, key=lambda role: -roles[role]):
        lines.append(f"| {role} | {', '.join(grouped[role])} | {roles[role] * 1e24:.3f} | {roles[role] / total:.3f} |")
    lines += [f"| sum | | {total * 1e24:.3f} | 1.000 |", ""]

    lines.append(f"The converters' draws predict {math.sqrt(total) * 1e12:.2f} ps rms for a spacing.")
    if table:
        lines[-1] += (f" The block split read {table['converters']['rms'] * 1e12:.2f} ps with only the "
                      "converters' mismatch on, which also holds their width and mobility draws.")
    lines += ["", "Each run's spacing change, and the part of it that the converters' own delays do not "
              "account for. That part moved the ring's crossings, and with them the edges of the other "
              "converters.", "",
              "| Run | Devices, in converters 0 to 3 | Spacing change, rms (ps) | Not from the converter delays, "
              "rms (ps) |",
              "|---|---|---:|---:|"]
    for index, moved, measured, residual in checks:
        lines.append(f"| converter{index} | {moved} | {measured * 1e12:.3f} | {residual * 1e12:.3f} |")
    lines += ["", f"The nominal run's worst spacing error is {np.max(np.abs(spacing)) * 1e12:.2f} ps.", ""]
    record = dict(point=point, nominal=nominal, variance=total, undrawn=undrawn,
                  roles={role: dict(instances=grouped[role], variance=roles[role]) for role in roles},
                  devices={name: rows[name][2] for name in rows},
                  shifts={f"{device} {kind}": dict(amount=a, dt_k=k, dt_k4=k4)
                          for (device, kind), (a, k, k4) in shifts.items()})
    return lines, record


def ring_section(results, runs, table):
    spacing = np.array(results[("device", "nominal")]["spacing"])
    lines = ["## Device split, ring", "",
             f"One device a run, in the {RING_NODE} half of the ring (the tail of {RING_STAGE}), moved by one "
             "sigma of the kit's draw against the same nominal run. Every half carries the same devices, so "
             "a role adds its number of devices times the summed squares of the eight spacings' change, "
             "over eight.", "",
             "| Role | Device | Size | Devices in the ring | Draw | Spacing change, rms (ps) | "
             "Variance of a spacing (ps²) |",
             "|---|---|---|---:|---|---:|---:|"]
    total, record = 0.0, []
    for index, (role, device, kind, amount, count) in enumerate(runs):
        change = np.array(results[("device", f"ring{index + 1}")]["spacing"]) - spacing
        variance = contributions.response_variance(change, count)
        total += variance
        draw = {"threshold": f"threshold {amount * 1e3:.2f} mV", "length": f"length {amount * 1e9:.0f} nm",
                "resistance": f"R {amount:.1f} Ω"}[kind]
        lines.append(f"| {role} | {device.name} | {size(device)} | {count} | {draw} | "
                     f"{contributions.rms(change) * 1e12:.3f} | {variance * 1e24:.3f} |")
        record.append(dict(role=role, device=device.name, kind=kind, amount=amount, count=count,
                           change=change.tolist(), variance=variance))
    lines += [f"| sum | | | | | | {total * 1e24:.3f} |", "",
              f"These draws predict {math.sqrt(total) * 1e12:.2f} ps rms for a spacing from the ring."]
    if table:
        lines[-1] += f" The block split read {table['ring']['rms'] * 1e12:.2f} ps with only the ring's mismatch on."
    cpu = [result["cpu"] for key, result in results.items() if key[0] == "device" and key[1] not in SETUP]
    lines += ["", f"A transient run of the device split took {min(cpu):.0f} to {max(cpu):.0f} s of CPU, and "
              f"the preset of the plain corner {results[('device', 'point')]['cpu']:.0f} s.", ""]
    return lines, dict(runs=record, variance=total)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--seeds", type=int, nargs="+", default=list(range(1, 9)))
    parser.add_argument("--folder", type=Path, default=spice.ROOT / "build" / "contributions")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--parts", nargs="+", choices=["blocks", "devices"], default=["blocks", "devices"])
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    start = time.time()
    stamp = commit()

    base = base_environment(args.corner)
    netlist = base["netlist"]
    source = spice.netlist_source(netlist)
    folder = args.folder
    folder.mkdir(parents=True, exist_ok=True)
    runner = Runner(args.jobs)

    # block split, every configuration at every seed
    counts = {}
    if "blocks" in args.parts:
        for name, keep in CONFIGURATIONS.items():
            switched, counts[name] = contributions.switch_off(netlist, keep or DECK_CELLS)
            text = switched if keep else netlist
            for seed in args.seeds:
                env = dict(base, header=spice.corner_header(args.corner, seed), netlist=text)
                runner.submit(("block", name, seed), "block", env, folder / "blocks" / f"{name}_seed{seed}")

    # device split, mismatch off, after the operating point and the passives' spread
    if "devices" in args.parts:
        ports, devices = contributions.flatten(netlist, "phbuf")
        # the variance formula takes each converter's two edges as phases k and k + 4
        driven = phases.driven_phases(phases.deck(base, 0, 0.0)[0], ports)
        if driven != {k: [k, k + STAGES] for k in range(STAGES)}:
            sys.exit(f"contributions: the stage converters drive phases {driven}, expected k and k + 4")
        roles = contributions.ring_roles(netlist)
        kit = contributions.kit_mismatch(os.path.expandvars(spice.MODELS) + "/models")
        ring_devices = [contributions.Device(m.name, m.nodes, m.model, m.params)
                        for members in roles.values() for m in members.values()]
        plain = dict(base, header=spice.corner_header(args.corner))
        runner.submit(("device", "point"), "point", plain, folder / "devices" / "point")
        runner.submit(("device", "passives"), "passives", spice.corner_header(args.corner, 1),
                      devices + ring_devices, folder / "devices" / "passives")
        try:
            point = runner.result(("device", "point"))
            spread = {tuple(key): tuple(entry) for key, entry in runner.result(("device", "passives"))["spread"]}
        except FAILURES:
            point = None
        if point is not None:
            converter_runs = converter_plan(devices, kit, spread)
            ring_runs = ring_plan(roles, kit, spread)
            names = [f"phbuf_stage{k}" for k in range(STAGES)]

            def submit(name, text):
                runner.submit(("device", name), "device", dict(plain, netlist=text), folder / "devices" / name,
                              point["band"], point["drop"], names)

            submit("nominal", device_netlist(netlist, ports, devices, roles))
            for index, run in enumerate(converter_runs):
                changes = {k: {device: (kind, amount)} for k, (device, kind, amount) in enumerate(run)}
                submit(f"converter{index + 1}", device_netlist(netlist, ports, devices, roles, changes))
            for index, (role, device, kind, amount, _) in enumerate(ring_runs):
                submit(f"ring{index + 1}", device_netlist(netlist, ports, devices, roles,
                                                          ring_change=(device.name, kind, amount)))

    results, failures = runner.collect()
    cpu = sum(result["cpu"] for result in results.values())
    if failures:
        for name, error in failures.items():
            print(f"contributions: {name} failed: {error}", file=sys.stderr)
        print(f"contributions: {len(failures)} of {len(runner.futures)} runs failed, no table written",
              file=sys.stderr)
        sys.exit(1)

    lines = [f"# Phase spacing contributions at {args.corner}", "",
             f"Commit {stamp}, corner {args.corner}, seeds {', '.join(map(str, args.seeds))}, netlist: "
             f"{source}. The {len(results)} jobs took {cpu:.0f} s of ngspice CPU and {time.time() - start:.0f} s "
             f"of wall time, with up to {args.jobs} ngspice processes at once.", ""]
    record = dict(commit=stamp, corner=args.corner, seeds=args.seeds, netlist=source, cpu_s=cpu)
    table = None
    if "blocks" in args.parts:
        section, table, record["blocks"] = block_section(results, args.seeds, counts)
        lines += section
    if "devices" in args.parts:
        section, record["converter"] = converter_section(results, point, devices, converter_runs, spread, table)
        lines += section
        section, record["ring"] = ring_section(results, ring_runs, table)
        lines += section
        record["passives"] = [[list(key), list(entry)] for key, entry in spread.items()]

    text = "\n".join(lines).rstrip() + "\n"
    print(text)
    (folder / "table.md").write_text(text)
    (folder / "results.json").write_text(json.dumps(record, indent=1, default=float) + "\n")


if __name__ == "__main__":
    main()
