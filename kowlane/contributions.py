"""Netlist edits and arithmetic of the spacing's contribution table (tools/contributions.py)."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kowlane import decks, measure, spice

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTORS = {"rppd", "rhigh", "rsil"}
CAPACITORS = {"cap_cmim", "cap_rfcmim"}
# every kit device that takes mm_ok
MISMATCH = MOS | RESISTORS | CAPACITORS

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with its scale suffix (2u, 0.34u, 4meg); expressions fail."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a plain number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


# reading a netlist

@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict
    first: int
    last: int
    cell: str = None


@dataclass
class Cell:
    name: str
    ports: list
    params: dict
    first: int
    last: int = None
    instances: list = field(default_factory=list)


def _tokens(text, where):
    code = text.split("$", 1)[0]
    tokens = code.split()
    for token in tokens:
        if token.startswith("=") or token.endswith("=") or token.count("{") != token.count("}"):
            raise NetlistError(f"{where}: cannot read {text.strip()!r}")
    return tokens


def _split(tokens, where, text):
    positional, params = [], {}
    for token in tokens:
        if "=" in token:
            key, _, setting = token.partition("=")
            params[key.lower()] = setting
        elif params:
            raise NetlistError(f"{where}: a node or model after the parameters in {text.strip()!r}")
        else:
            positional.append(token)
    return positional, params


def logical_lines(text):
    """(first, last, joined text) of each line with its + continuations, physical lines counted from 0."""
    lines = text.split("\n")
    result = []
    for number, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not result:
                raise NetlistError(f"line {number + 1}: continuation with no line before it")
            first, _, joined = result[-1]
            result[-1] = (first, number, joined.split("$", 1)[0] + " " + stripped[1:])
        else:
            result.append((number, number, line))
    return result


def read(text):
    """Subcircuits of a netlist by lower-case name, with their kit and subcircuit instances."""
    cells, current = {}, None
    for first, last, line in logical_lines(text):
        stripped = line.strip()
        where = f"line {first + 1}"
        lower = stripped.lower()
        if not stripped or stripped.startswith("*"):
            continue
        if lower.startswith(".subckt"):
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current.name}")
            positional, params = _split(_tokens(stripped, where)[1:], where, stripped)
            if not positional:
                raise NetlistError(f"{where}: .subckt without a name")
            current = Cell(positional[0].lower(), positional[1:], params, first)
            cells[current.name] = current
        elif lower.startswith(".ends"):
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            current.last = last
            current = None
        elif lower.startswith("x"):
            positional, params = _split(_tokens(stripped, where), where, stripped)
            if len(positional) < 2:
                raise NetlistError(f"{where}: instance without a model in {stripped!r}")
            instance = Instance(positional[0], positional[1:-1], positional[-1].lower(), params, first, last,
                                current.name if current else None)
            if current is not None:
                current.instances.append(instance)
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return cells


def reachable(cells, names):
    """The named subcircuits and every subcircuit that they instantiate, at any depth."""
    found, waiting = set(), [name.lower() for name in names]
    while waiting:
        name = waiting.pop()
        if name in found:
            continue
        if name not in cells:
            raise NetlistError(f"no .subckt {name} in the netlist")
        found.add(name)
        waiting += [i.model for i in cells[name].instances if i.model in cells]
    return found


def switch_off(text, keep):
    """The netlist with mm_ok=0 on every kit device outside the subcircuits keep reaches.

    Returns the text and, for each subcircuit, how many of its kit device
    lines were left on and how many switched off.
    """
    cells = read(text)
    on = reachable(cells, keep)
    lines = text.split("\n")
    counts = {}
    for cell in cells.values():
        kit = [instance for instance in cell.instances if instance.model in MISMATCH]
        if cell.name in on:
            counts[cell.name] = (len(kit), 0)
            continue
        counts[cell.name] = (0, len(kit))
        for instance in kit:
            _set_param(lines, instance, "mm_ok", "0")
    return "\n".join(lines), counts


def _set_param(lines, instance, key, setting):
    pattern = re.compile(rf"(\s){key}=\S+", re.I)
    for number in range(instance.first, instance.last + 1):
        code, mark, comment = lines[number].partition("$")
        if pattern.search(code):
            lines[number] = pattern.sub(rf"\g<1>{key}={setting}", code, count=1) + mark + comment
            return
    code, mark, comment = lines[instance.last].partition("$")
    lines[instance.last] = f"{code.rstrip()} {key}={setting}" + (f"  {mark}{comment}" if mark else "")


# the converter, flat

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


def flatten(text, name):
    """Ports and kit devices of a subcircuit, subcircuits inside it expanded.

    A device inside instance xsub is named xsub_xdev, and a node inside it
    that is not a port xsub_node. Subcircuits that take parameters are not
    expanded, because their devices' sizes would need the expressions solved.
    """
    cells = read(text)
    if name.lower() not in cells:
        raise NetlistError(f"no .subckt {name} in the netlist")
    top = cells[name.lower()]

    def expand(cell, prefix, mapping):
        devices = []
        for instance in cell.instances:
            nodes = [mapping.get(node, f"{prefix}{node}" if prefix else node) for node in instance.nodes]
            if instance.model in cells:
                inner = cells[instance.model]
                if inner.params or instance.params:
                    raise NetlistError(f"{instance.name} in {cell.name}: subcircuit {inner.name} takes "
                                       "parameters, which the flat copy cannot follow")
                if len(nodes) != len(inner.ports):
                    raise NetlistError(f"{instance.name} in {cell.name}: {len(nodes)} nodes for the "
                                       f"{len(inner.ports)} ports of {inner.name}")
                devices += expand(inner, f"{prefix}{instance.name}_", dict(zip(inner.ports, nodes)))
            else:
                devices.append(Device(f"{prefix}{instance.name}", nodes, instance.model, dict(instance.params)))
        return devices

    devices = expand(top, "", {port: port for port in top.ports})
    return top.ports, devices


def kit_mismatch(models):
    """The kit's MOS mismatch parameters (sg13g2_lv_nmos_delvto_mm and the like) from its mismatch libraries."""
    params = {}
    for path in sorted(Path(models).glob("sg13g2_mos*_mismatch.lib")):
        for key, setting in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", path.read_text(), re.M | re.I):
            params[key.lower()] = value(setting)
    if not params:
        raise NetlistError(f"no MOS mismatch parameters in {models}")
    return params


def _kit_name(model, what, kit):
    key = f"{model.replace('sg13_', 'sg13g2_')}_{what}_mm"
    if key not in kit:
        raise NetlistError(f"the kit gives no {key}")
    return kit[key]


def area_um2(device):
    """m * w * l of a MOS device in square micrometres, as the kit's mismatch model takes it."""
    try:
        w, l = value(device.params["w"]), value(device.params["l"])
    except KeyError as missing:
        raise NetlistError(f"{device.name}: no {missing.args[0]}") from None
    m = value(device.params.get("m", "1"))
    return m * w * l * 1e12


def threshold_sigma(device, kit):
    """One sigma of the kit's threshold draw for this device (V)."""
    return _kit_name(device.model, "delvto", kit) / math.sqrt(area_um2(device))


def length_sigma(device, kit):
    """One sigma of the kit's length draw, the same for every size (m)."""
    return _kit_name(device.model, "dl", kit)


# perturbed copies

NOMINAL_SERIES = 1e-3
FITS = {"threshold": MOS, "length": MOS, "resistance": RESISTORS, "capacitance": CAPACITORS}


def converter_copy(name, ports, devices, changes=None):
    """A flat copy of the converter, with some of its devices changed by one sigma.

    Every MOS gate goes through its own DC source and every resistor through
    its own series resistor in every copy, so the perturbed and nominal
    runs solve circuits of exactly the same shape. changes maps a device name
    to ("threshold", volts), ("length", metres), ("resistance", ohms) or
    ("capacitance", relative change).
    """
    changes = dict(changes or {})
    unknown = set(changes) - {device.name for device in devices}
    if unknown:
        raise NetlistError(f"no device {', '.join(sorted(unknown))} in {name}")
    used = set(ports) | {node for device in devices for node in device.nodes}
    lines = [f".subckt {name} {' '.join(ports)}"]
    for device in devices:
        kind, amount = changes.get(device.name, (None, 0.0))
        if kind is not None and device.model not in FITS.get(kind, ()):
            raise NetlistError(f"{device.name} ({device.model}) takes no {kind} change")
        params = dict(device.params)
        nodes = list(device.nodes)
        extra = []
        if device.model in MOS:
            gate = f"gate_{device.name}"
            if gate in used:
                raise NetlistError(f"{name}: node {gate} is taken")
            extra.append(f"vg_{device.name} {gate} {nodes[1]} dc {amount if kind == 'threshold' else 0.0:.6g}")
            nodes[1] = gate
            if kind == "length":
                params["l"] = f"{value(params['l']) + amount:.6g}"
        elif device.model in RESISTORS:
            series = f"series_{device.name}"
            if series in used:
                raise NetlistError(f"{name}: node {series} is taken")
            ohms = amount if kind == "resistance" else NOMINAL_SERIES
            extra.append(f"rs_{device.name} {nodes[0]} {series} {ohms:.6g}")
            nodes[0] = series
        elif device.model in CAPACITORS and kind == "capacitance":
            scale = math.sqrt(1 + amount)
            for key in ("w", "l"):
                params[key] = f"{value(params[key]) * scale:.6g}"
        settings = " ".join(f"{key}={setting}" for key, setting in params.items())
        lines.append(f"{device.name} {' '.join(nodes)} {device.model} {settings}".rstrip())
        lines += extra
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def ring_copy(text, changes):
    """The netlist with devices of the flat ring subcircuit changed, as converter_copy changes them."""
    cells = read(text)
    if "ring" not in cells:
        raise NetlistError("no .subckt ring in the netlist")
    ring = cells["ring"]
    devices = {instance.name: instance for instance in ring.instances}
    unknown = set(changes) - set(devices)
    if unknown:
        raise NetlistError(f"no device {', '.join(sorted(unknown))} in the ring")
    flat = [Device(i.name, i.nodes, i.model, i.params) for i in ring.instances if i.name in changes]
    copied = converter_copy("ring", ring.ports, flat, changes)
    body = copied.split("\n")[1:-2]
    lines = text.split("\n")
    for name in sorted(changes, key=lambda n: devices[n].first, reverse=True):
        instance = devices[name]
        own = [line for line in body if line.split()[0] in (name, f"vg_{name}", f"rs_{name}")]
        lines[instance.first:instance.last + 1] = own
    return "\n".join(lines)


# the ring's devices by what they do

RING_NODES = [f"{half}{stage}" for stage in range(4) for half in "pn"]


def ring_roles(text):
    """Kit devices of the ring by role: for each ring node, its input device, loads and resistor; tails by stage.

    The roles come from the connections, so the schematic and the extracted
    ring read the same. A node without exactly one device of a role fails.
    """
    cells = read(text)
    if "ring" not in cells:
        raise NetlistError("no .subckt ring in the netlist")
    ring = cells["ring"]
    missing = [node for node in RING_NODES if node not in ring.ports]
    if missing:
        raise NetlistError(f"the ring has no port {', '.join(missing)}")
    kit = [i for i in ring.instances if i.model in MISMATCH]

    def channel(instance):
        return {instance.nodes[0], instance.nodes[2]}

    roles = {}
    for node in RING_NODES:
        found = {
            "input": [i for i in kit if "nmos" in i.model and node in channel(i) and i.nodes[1] in RING_NODES],
            "vctrl load": [i for i in kit if "pmos" in i.model and node in channel(i) and i.nodes[1] == "vctrl"],
            "diode load": [i for i in kit if "pmos" in i.model and node in channel(i) and i.nodes[1] == node],
            "load resistor": [i for i in kit if i.model in RESISTORS and node in i.nodes[:2]],
        }
        for role, instances in found.items():
            if len(instances) != 1:
                raise NetlistError(f"ring node {node}: {len(instances)} devices as {role}, expected 1")
            roles.setdefault(role, {})[node] = instances[0]
    for stage in range(4):
        sources = {next(iter(channel(roles["input"][f"{half}{stage}"]) - {f"{half}{stage}"})) for half in "pn"}
        if len(sources) != 1:
            raise NetlistError(f"ring stage {stage}: its input pair shares no source node")
        source = sources.pop()
        tails = [i for i in kit if "nmos" in i.model and source in channel(i)
                 and i.nodes[1] not in RING_NODES]
        if len(tails) != 1:
            raise NetlistError(f"ring stage {stage}: {len(tails)} tail devices, expected 1")
        roles.setdefault("tail", {})[f"stage {stage}"] = tails[0]
    return roles


# the converter's devices by role

def converter_roles(names):
    """Device names grouped by role, the name without its trailing digits (xpa1, xpa2 and xpa3 are xpa).

    A name whose stem no other device shares is a role of its own, so xs2
    stays xs2.
    """
    stems = [re.sub(r"\d+$", "", name) for name in names]
    roles = {}
    for name, stem in zip(names, stems):
        role = stem if stem and stems.count(stem) > 1 else name
        roles.setdefault(role, []).append(name)
    return roles


# arithmetic

def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("rms of no values or of NaN")
    return float(np.sqrt(np.mean(values ** 2)))


def block_split(spacings, reference="all"):
    """Rms, worst and share of the reference's variance of each configuration's spacing errors.

    spacings maps a configuration to its samples, each the eight mean spacing
    errors of one seed.
    """
    if reference not in spacings:
        raise measure.MeasurementError(f"no {reference} configuration to share against")
    table = {}
    for name, samples in spacings.items():
        array = np.asarray(samples, dtype=float)
        if array.ndim != 2 or array.shape[1] != 8 or array.shape[0] < 1:
            raise measure.MeasurementError(f"{name}: expected samples of 8 spacings, got shape {array.shape}")
        table[name] = dict(samples=array.shape[0], rms=rms(array), worst=float(np.max(np.abs(array))))
    variance = table[reference]["rms"] ** 2
    for row in table.values():
        row["share"] = row["rms"] ** 2 / variance
    return table


def converter_variance(*draws):
    """Variance of a spacing, averaged over the eight, from one device of the stage converter.

    Each draw is the pair (dt_k, dt_k4) by which one sigma of that draw moves
    the converter's two edges, phase k on out and phase k + 4 on outb. The
    result is the sum of dt_k² + dt_k4² over the draws.

    We derived it as follows, and a test checks it against a Monte Carlo of
    four converters. The four converters are alike and each draws its
    own device, so edge j moves with a variance of dt_k² (j below 4) or dt_k4²
    (j from 4), summed over the draws, and edges of different converters are
    independent. Spacing j runs from edge j to edge j + 1, which always belong
    to two different converters because k and k + 4 are never adjacent, so its
    variance is the sum of those of its two edges. The correlation between the
    two edges of one converter never enters. Every edge starts one spacing and
    ends another, so the eight spacings' variances add to twice the sum over
    the eight edges, which is 8 (dt_k² + dt_k4²), and their mean is
    dt_k² + dt_k4². The spacings differ one by one: spacings 0 to 2 read
    2 dt_k², spacings 4 to 6 read 2 dt_k4², and spacings 3 and 7 read the mean.
    response_variance gives the same figure from the eight spacings' change.
    """
    if not draws:
        raise measure.MeasurementError("no edge shifts given")
    total = 0.0
    for draw in draws:
        if (not isinstance(draw, (tuple, list, np.ndarray)) or len(draw) != 2
                or not all(isinstance(shift, (int, float, np.floating, np.integer)) and not isinstance(shift, bool)
                           and math.isfinite(shift) for shift in draw)):
            raise measure.MeasurementError(f"edge shifts {draw!r} are not a pair of finite numbers (phase k, k + 4)")
        total += sum(float(shift) ** 2 for shift in draw)
    return total


def response_variance(change, instances):
    """Mean variance of a spacing from a device that sits instances times in the circuit.

    change is the eight spacings' change from one sigma of one instance.
    """
    change = np.asarray(change, dtype=float)
    if change.shape != (8,):
        raise measure.MeasurementError(f"expected a change of 8 spacings, got shape {change.shape}")
    return instances * float(np.sum(change ** 2)) / 8


# the spread of the kit's passives

COPIES = 200


def passive_spread(header, devices, folder, copies=COPIES):
    """Mean value and relative sigma of each distinct resistor and capacitor, from copies of it.

    The kit's resistor and capacitor mismatch draws are read back from its own
    models (the header must hold a seed), rather than from their formulas.
    Resistances come from an operating point at 1 V, capacitances from the
    current at 1 MHz. Returns {(model, settings): (mean, relative sigma)}.
    """
    kinds = []
    for device in devices:
        if device.model in RESISTORS | CAPACITORS:
            key = passive_key(device)
            if key not in kinds:
                kinds.append(key)
    if not kinds:
        return {}
    lines, resistors, capacitors = [], [], []
    for index, (model, settings) in enumerate(kinds):
        for copy in range(copies):
            tag = f"{index}_{copy}"
            if model in RESISTORS:
                lines += [f"xr{tag} r{tag} 0 0 {model} {settings}", f"vr{tag} r{tag} 0 dc 1"]
                resistors += [f"let value{tag} = -1/i(vr{tag})", f"print value{tag}"]
            else:
                lines += [f"xc{tag} c{tag} 0 {model} {settings}", f"vc{tag} c{tag} 0 dc 0 ac 1"]
                capacitors += [f"let value{tag} = mag(i(vc{tag}))/(2*pi*1e6)", f"print value{tag}"]
    deck = decks.fill("passive_mismatch", header=header, devices=lines, resistors=resistors or ["echo"],
                      capacitors=capacitors or ["echo"])
    log = spice.run(deck, folder, "passives")
    printed = dict(re.findall(r"^value(\d+_\d+)\s*=\s*(\S+)\s*$", log, re.M))
    spread = {}
    for index, key in enumerate(kinds):
        try:
            values = np.array([float(printed[f"{index}_{copy}"]) for copy in range(copies)])
        except (KeyError, ValueError):
            raise measure.MeasurementError(f"passives: {key[0]} {key[1]} is missing from the log") from None
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise measure.MeasurementError(f"passives: {key[0]} {key[1]} reads a value that is not positive")
        spread[key] = (float(values.mean()), float(values.std(ddof=1) / values.mean()))
    return spread


def passive_key(device):
    return (device.model, " ".join(f"{k}={v}" for k, v in device.params.items() if k != "mm_ok"))
