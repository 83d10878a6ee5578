"""Bench measurements of the charge pump, loop filter and bias blocks."""

from pathlib import Path

from kowlane import measure, spice

WINDOW = (0.44, 0.54, 0.64, 0.74, 0.84)  # vdd - vctrl, V
CODES = tuple(range(8))


def _drive(name, node, level, vdd):
    # Digital inputs come through 1 kohm with 100 ps edges, as from a gate.
    volts = vdd if level else 0.0
    return (f"v{name} {name}_src 0 dc {volts}\n"
            f"r{name} {name}_src {node} 1k\n")


def _deck(env, title, body, control):
    return (f"{title}\n{env['header']}\n{env['netlist']}\n"
            f"{body}\n"
            f".control\nset num_threads=1\n{control}\n.endc\n.end\n")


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


def currents(env, folder, codes=CODES):
    """Source (dn) and sink (up) current into a held vctrl across the window.

    Returns a dict with rows of (code, vdd - vctrl, source A, sink A,
    mismatch %), the worst mismatch, the idle leakage at band 3 and the
    pump's own supply current at band 7.
    """
    folder = Path(folder)
    vdd = env["vdd"]
    body = [f"vsup vdd 0 dc {vdd}", f"vpump vddp 0 dc {vdd}",
            "xbias vdd 0 en ibcp ibring vmid bias",
            "xcp vddp 0 up upb dn dnb cpen b0 b1 b2 ibcp vctrl cp",
            # ring's bias input stands in as its PMOS diode
            "xringin ibring ibring vdd vdd sg13_lv_pmos w=8u l=1u m=5 "
            "ad=2.72p as=2.72p pd=16.68u ps=16.68u",
            f"vc vctrl 0 dc {vdd - 0.64}"]
    for name, level in (("en", 1), ("cpen", 1), ("up", 0), ("upb", 1),
                        ("dn", 0), ("dnb", 1), ("b0", 0), ("b1", 0), ("b2", 0)):
        body.append(_drive(name, name, level, vdd))
    lo = vdd - max(WINDOW)
    hi = vdd - min(WINDOW) + 1e-3
    control = ["set wr_singlescale"]
    cases = []
    for code in codes:
        for state in ("source", "sink") + (("idle",) if code == 3 else ()):
            up = state == "sink"
            dn = state == "source"
            settings = dict(up=up, upb=not up, dn=dn, dnb=not dn)
            settings.update({f"b{k}": bit for k, bit in enumerate(_bits(code))})
            for name, level in settings.items():
                control.append(f"alter v{name} dc = {vdd if level else 0.0}")
            out = f"currents_{code}_{state}.txt"
            control.append(f"dc vc {lo:.4f} {hi:.4f} 0.1")
            control.append(f"wrdata {out} i(vc) i(vpump)")
            cases.append((code, state, out))
    deck = _deck(env, "pump currents", "\n".join(body), "\n".join(control))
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
    body = f"""vsup vdd 0 dc {vdd}
vbias vddb 0 dc {vdd}
ven en_src 0 pulse(0 {vdd} {enable_at} 100p 100p 1 2)
ren en_src en 1k
xbias vddb 0 en ibcp ibring vmid bias
vmcp vdd mcp dc 0
vmring vdd mring dc 0
xcpin ibcp ibcp mcp mcp sg13_lv_pmos w=8u l=1u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xringin ibring ibring mring mring sg13_lv_pmos w=8u l=1u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u
vcal cal 0 dc 0
xlpf vdd 0 vctrl cal vmid lpf
"""
    control = f"""set wr_singlescale
tran 0.2n {stop} 0 0.5n
wrdata startup.txt i(vmcp) i(vmring) v(vmid) i(vbias)
"""
    deck = _deck(env, "bias start-up", body, control)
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


def cal_settle(env, folder, stop=0.5e-6):
    """vctrl - vmid after stop in cal, from vctrl and C1 at vss and at vdd."""
    folder = Path(folder)
    vdd = env["vdd"]
    body = [f"vsup vdd 0 dc {vdd}"]
    control = ["set wr_singlescale"]
    ics = []
    for side, start in (("low", 0.0), ("high", vdd)):
        body += [f"xbias_{side} vdd 0 en ibcp_{side} ibring_{side} vmid_{side} bias",
                 f"xcpin_{side} ibcp_{side} ibcp_{side} vdd vdd sg13_lv_pmos w=8u l=1u m=5 "
                 "ad=2.72p as=2.72p pd=16.68u ps=16.68u",
                 f"xringin_{side} ibring_{side} ibring_{side} vdd vdd sg13_lv_pmos w=8u l=1u m=5 "
                 "ad=2.72p as=2.72p pd=16.68u ps=16.68u",
                 f"xlpf_{side} vdd 0 vctrl_{side} cal vmid_{side} lpf",
                 f"xcp_{side} vdd 0 off upb off upb off off off off ibcp_{side} vctrl_{side} cp"]
        ics += [f"v(vctrl_{side})={start}", f"v(xlpf_{side}.zero)={start}"]
    body += [_drive("en", "en", 1, vdd), _drive("cal", "cal", 1, vdd),
             _drive("off", "off", 0, vdd), _drive("upb", "upb", 1, vdd),
             ".ic " + " ".join(ics)]
    control += [f"tran 1n {stop} 0 2n",
                "wrdata cal.txt v(vctrl_low)-v(vmid_low) v(vctrl_high)-v(vmid_high)"]
    deck = _deck(env, "filter calibration settling", "\n".join(body), "\n".join(control))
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
    body = [f"vsup vdd 0 dc {vdd}",
            ".option sparse",
            "xbias vdd 0 en ibcp ibring vmid bias",
            "xcp vdd 0 up upb dn dnb cpen b0 b1 b2 ibcp vctrl cp",
            "xringin ibring ibring vdd vdd sg13_lv_pmos w=8u l=1u m=5 "
            "ad=2.72p as=2.72p pd=16.68u ps=16.68u",
            f"vhold hold 0 dc {vdd - drop:.6g}",
            "rhold vctrl hold 1 noisy=0",
            "vinput input 0 dc 0 ac 1",
            "rinput input 0 1k noisy=0"]
    settings = dict(en=1, cpen=1, up=1, upb=0, dn=1, dnb=0)
    settings.update({f"b{k}": bit for k, bit in enumerate(_bits(code))})
    for name, level in settings.items():
        body.append(_drive(name, name, level, vdd))
    control = ["set wr_singlescale", "set wr_vecnames",
               f"noise v(vctrl,hold) vinput dec 5 {start:g} {stop:g}", "setplot noise1",
               "wrdata pump_noise.txt onoise_spectrum", "quit"]
    (folder / "pump_noise.txt").unlink(missing_ok=True)
    spice.run(_deck(env, "pump output noise", "\n".join(body), "\n".join(control)), folder, "pump_noise")
    data = measure.read_wrdata(folder / "pump_noise.txt", ["onoise_spectrum"], scale="frequency")
    return data["frequency"], data["onoise_spectrum"] ** 2
