"""Bench measurements of the charge pump, loop filter and bias blocks."""

import re
from pathlib import Path

from kowlane import decks, measure, spice

WINDOW = (0.44, 0.54, 0.64, 0.74, 0.84)  # vdd - vctrl, V
SUPPLY_ENDS = (1.14, 1.26)  # 1.2 V +-5%
CODES = tuple(range(8))


def _read_columns(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            continue
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def mismatch_percent(source, sink):
    """Source minus sink over their mean, in percent, from magnitudes."""
    source, sink = abs(source), abs(sink)
    if source + sink <= 0:
        raise ValueError("both currents are zero")
    return 200.0 * (source - sink) / (source + sink)


def worst(values):
    """The entry of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise ValueError("nothing to compare")
    return max(values, key=abs)


def _bits(code):
    return [(code >> k) & 1 for k in range(3)]


def currents(env, folder, vmid_drop, codes=CODES):
    """Source (dn) and sink (up) current into a held vctrl across the window, the bias at vmid_drop.

    Returns a dict with rows of (code, vdd - vctrl, source A, sink A,
    mismatch %), the worst mismatch, the idle leakage at band 3 and the
    pump's own supply current at band 7.
    """
    folder = Path(folder)
    vdd = env["vdd"]
    lo = vdd - max(WINDOW)
    hi = vdd - min(WINDOW) + 1e-3
    sweeps = []
    cases = []
    for code in codes:
        for state in ("source", "sink") + (("idle",) if code == 3 else ()):
            up = state == "sink"
            dn = state == "source"
            settings = dict(up=up, upb=not up, dn=dn, dnb=not dn)
            settings.update({f"b{k}": bit for k, bit in enumerate(_bits(code))})
            for name, level in settings.items():
                sweeps.append(f"alter v{name} dc = {vdd if level else 0.0}")
            out = f"currents_{code}_{state}.txt"
            sweeps.append(f"dc vc {lo:.4f} {hi:.4f} 0.1")
            sweeps.append(f"wrdata {out} i(vc) i(vpump)")
            cases.append((code, state, out))
    deck = decks.fill("pump_currents", header=env["header"], netlist=env["netlist"], vdd=vdd, vmid=vdd - vmid_drop,
                      sweeps=sweeps)
    for _, _, out in cases:
        (folder / out).unlink(missing_ok=True)
    spice.run(deck, folder, "currents")

    data = {}
    for code, state, out in cases:
        rows = _read_columns(folder / out)
        if len(rows) != len(WINDOW):
            raise ValueError(f"{out}: {len(rows)} points, expected {len(WINDOW)}")
        data[(code, state)] = rows
    table = []
    for code in codes:
        for src_row, sink_row in zip(data[(code, "source")], data[(code, "sink")]):
            source = src_row[1]      # into vctrl, positive
            sink = -sink_row[1]      # out of vctrl, positive
            if source <= 0 or sink <= 0:
                raise ValueError(f"band {code}: wrong sign, source {source} sink {sink}")
            drop = round(vdd - src_row[0], 3)
            table.append((code, drop, source, sink, mismatch_percent(source, sink)))
    idle = [row[1] for row in data[(3, "idle")]] if 3 in codes else []
    icp3 = [row[2] for row in table if row[0] == 3]
    result = dict(rows=table, worst_mismatch_pct=worst(r[4] for r in table))
    if idle:
        result["leakage"] = worst(idle)
        result["leakage_pct"] = 100.0 * abs(result["leakage"]) / min(icp3)
    top = max(codes)
    result["supply"] = max(-row[2] for row in data[(top, "source")])
    return result


def _settled_time(times, values, final, tolerance):
    """Last time the waveform is outside final +- tolerance * |final|."""
    band = tolerance * abs(final)
    last = None
    for t, v in zip(times, values):
        if abs(v - final) > band:
            last = t
    return last


def bias_startup(env, folder, stop=1e-6, enable_at=20e-9):
    """Time from en to both ibias outputs within 5% of final, vmid and supply."""
    folder = Path(folder)
    vdd = env["vdd"]
    deck = decks.fill("bias_startup", header=env["header"], netlist=env["netlist"], vdd=vdd, enable_at=enable_at,
                      stop=stop)
    (folder / "startup.txt").unlink(missing_ok=True)
    spice.run(deck, folder, "startup")
    rows = _read_columns(folder / "startup.txt")
    times = [r[0] for r in rows]
    result = {}
    for index, name in ((1, "cp"), (2, "ring")):
        wave = [r[index] for r in rows]
        final = wave[-1]
        if final < 1e-6:
            raise ValueError(f"ibias_{name} never started ({final:.3g} A)")
        last = _settled_time(times, wave, final, 0.05)
        if last is None or last < enable_at:
            raise ValueError(f"ibias_{name} was already on before en")
        result[f"ibias_{name}"] = final
        result[f"start_{name}"] = last - enable_at
    result["start"] = max(result["start_cp"], result["start_ring"])
    result["vmid"] = rows[-1][3]
    result["vdd_minus_vmid"] = vdd - rows[-1][3]
    tail = [-r[4] for r in rows if r[0] > stop - 100e-9]
    result["supply"] = sum(tail) / len(tail)
    return result


def vmid_drops(env, folder, supplies=None):
    """vdd - vmid of the bias block alone at its operating point, at each supply (default the corner's).

    The block carries its real loads: the pump's and the ring's bias inputs,
    and the filter on vmid in cal. Returns {vdd: drop}.
    """
    folder = Path(folder)
    supplies = [env["vdd"]] if supplies is None else list(supplies)
    if not supplies:
        raise ValueError("no supply to run the bias block at")
    points = []
    for k, vdd in enumerate(supplies):
        points += [f"alter vsup dc = {vdd:.6g}", "op",
                   f"let drop{k} = v(vdd) - v(vmid)", f"let cp{k} = i(vmcp)", f"let ring{k} = i(vmring)",
                   f"print drop{k} cp{k} ring{k}", "destroy all"]
    deck = decks.fill("vmid_drop", header=env["header"], netlist=env["netlist"], vdd=env["vdd"], points=points)
    log = spice.run(deck, folder, "vmid_drop")
    printed = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M)
               if re.fullmatch(r"(drop|cp|ring)\d+", name)}
    drops = {}
    for k, vdd in enumerate(supplies):
        missing = [f"{name}{k}" for name in ("drop", "cp", "ring") if f"{name}{k}" not in printed]
        if missing:
            raise measure.MeasurementError(f"vmid_drop: no {', '.join(missing)} in the log at vdd {vdd:g} V")
        # a beta multiplier also solves with no current, so a dead reference must not pass as a drop
        if printed[f"cp{k}"] < 1e-6 or printed[f"ring{k}"] < 1e-6:
            raise measure.MeasurementError(f"vmid_drop: the bias block is off at its operating point at vdd {vdd:g} V "
                                           f"(pump {printed[f'cp{k}']:.3g} A, ring {printed[f'ring{k}']:.3g} A)")
        drops[vdd] = printed[f"drop{k}"]
    return drops


def vmid_drop(env, folder):
    """vdd - vmid that the corner's own bias block makes, the drop every calibrating bench runs at."""
    return vmid_drops(env, folder)[env["vdd"]]


def drop_figures(drops, vdd):
    """The drop at the corner's supply, at each supply end, and its move between the ends (mV)."""
    missing = [supply for supply in (vdd, *SUPPLY_ENDS) if supply not in drops]
    if missing:
        raise measure.MeasurementError("vmid_drop: no drop at vdd " + ", ".join(f"{s:g}" for s in missing) + " V")
    low, high = (drops[supply] for supply in SUPPLY_ENDS)
    figures = {"vmid_drop_v": drops[vdd]}
    for supply in SUPPLY_ENDS:
        figures[f"vmid_drop_vdd{round(supply * 100)}_v"] = drops[supply]
    figures["vmid_supply_move_mv"] = abs(high - low) * 1e3
    return figures


def cal_settle(env, folder, stop=0.5e-6):
    """vctrl - vmid after stop in cal, from vctrl and C1 at vss and at vdd."""
    folder = Path(folder)
    vdd = env["vdd"]
    deck = decks.fill("cal_settle", header=env["header"], netlist=env["netlist"], vdd=vdd, stop=stop)
    (folder / "cal.txt").unlink(missing_ok=True)
    spice.run(deck, folder, "cal")
    rows = _read_columns(folder / "cal.txt")
    if abs(rows[-1][0] - stop) > 5e-9:
        raise ValueError("calibration run stopped early")
    return dict(from_low=rows[-1][1], from_high=rows[-1][2],
                worst=worst([rows[-1][1], rows[-1][2]]))


def output_noise(env, folder, code, drop, start=100.0, stop=1e8):
    """Output current noise of the pump with up and dn both on, as in its reset pulse.

    vctrl is held through a 1 ohm noiseless resistor, so the voltage across
    it is the pump's output noise current, bias block included.
    """
    folder = Path(folder)
    vdd = env["vdd"]
    bands = {f"band{k}": vdd if bit else 0.0 for k, bit in enumerate(_bits(code))}
    deck = decks.fill("pump_noise", header=env["header"], netlist=env["netlist"], vdd=vdd, vctrl=vdd - drop,
                      start=start, stop=stop, **bands)
    (folder / "pump_noise.txt").unlink(missing_ok=True)
    spice.run(deck, folder, "pump_noise")
    data = measure.read_wrdata(folder / "pump_noise.txt", ["onoise_spectrum"], scale="frequency")
    return data["frequency"], data["onoise_spectrum"] ** 2
