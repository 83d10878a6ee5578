"""The eight phases at the far sampler of each lane load, at the loop's preset."""

import re
from pathlib import Path

from kowlane import decks, loop, measure, oscillator, pump, spice

STEP = 20e-12
# From the kick the spacing settles within 10 ns. On the CI run's waveforms of
# samples 3, 7, 13 and 16 at 6f3347f, the last 20 cycles read within 0.05 ps
# whether the run ended at 50 or at 91 ns. Ten cycles read within 0.011 ps of
# twenty in samples 7, 13 and 16 (by hand at 1fc8d1d's converter), for 15% less
# CPU a sample.
SETTLE = 15e-9
CYCLES = 10

# shorter and coarser preset runs than the loop's, because 1% off 500 MHz
# does not change the spacings and a sample must stay within two minutes
PRESET_STOP = 18e-9
PRESET_PERIODS = 3
PRESET_STEP = 40e-12

FAR = [f"v(xlane{k}.tap3)" for k in range(8)]
RING = [f"v({half}{stage})" for stage in range(4) for half in "pn"]
# converter inputs (inp, inn) of phases 0 to 7, as the deck connects them
INPUTS = [(f"p{k}", f"n{k}") for k in range(4)] + [(f"n{k}", f"p{k}") for k in range(4)]
# one converter a ring stage drives phases k and k + 4
STAGES = 4


def operating_point(env, folder):
    """vmid drop of this bias block, and the band and vdd - vctrl that give 500 MHz at it."""
    folder = Path(folder)
    vmid_drop = pump.vmid_drop(env, folder / "vmid_drop")
    preset = loop.preset(env, folder / "preset", vmid_drop, stop=PRESET_STOP, periods=PRESET_PERIODS,
                         step=PRESET_STEP)
    return dict(vmid_drop=vmid_drop, band=preset["band"], drop=preset["drop"])


def deck(env, band, drop, converters=None, ring=False, step=STEP):
    """The phases deck, with stage k's converter (xphk) the subcircuit converters[k] if given."""
    vdd = env["vdd"]
    vectors = ["v(ph0)", *FAR, *(RING if ring else [])]
    stop = SETTLE + (CYCLES + 3) * 2.2e-9
    text = decks.fill("phases", header=env["header"], netlist=oscillator.netlist(env), vdd=vdd,
                      kick_low=vdd - 0.4, drop=drop, step=step, stop=stop, vectors=" ".join(vectors),
                      **{f"band{k}": vdd * ((band >> k) & 1) for k in range(3)})
    if converters is not None and len(converters) != STAGES:
        raise decks.DeckError(f"phases.sp: {len(converters)} converters given for its {STAGES} stages")
    for k, name in enumerate(converters or []):
        pattern = re.compile(rf"^(xph{k}\s.*\s)phbuf[ \t]*$", re.M | re.I)
        text, count = pattern.subn(lambda match: match.group(1) + name, text)
        if count != 1:
            raise decks.DeckError(f"phases.sp: {count} instance lines of xph{k}, expected 1")
    return text, vectors


def driven_phases(text, ports):
    """The phases that each stage converter xph0 to xph3 of a deck drives, read from its instance lines.

    ports are the converter subcircuit's ports. A phase that no converter or
    more than one drives fails.
    """
    phases = {}
    for k in range(STAGES):
        lines = re.findall(rf"^xph{k}\s.*$", text, re.M | re.I)
        if len(lines) != 1:
            raise decks.DeckError(f"phases deck: {len(lines)} instance lines of xph{k}, expected 1")
        nodes = lines[0].split("$", 1)[0].split()[1:-1]
        if len(nodes) != len(ports):
            raise decks.DeckError(f"phases deck: xph{k} has {len(nodes)} nodes for {len(ports)} ports")
        phases[k] = [int(node[2:]) for node in nodes if re.fullmatch(r"ph\d+", node)]
    found = sorted(phase for driven in phases.values() for phase in driven)
    if found != list(range(len(FAR))):
        raise decks.DeckError(f"phases deck: the stage converters drive phases {found}, expected 0 to {len(FAR) - 1}")
    return phases


def run(env, folder, band, drop, converters=None, ring=False, step=STEP):
    """Rising edges after the settling time: ph0 at its converter, the far taps, and ring crossings if asked.

    The ring crossings are, for each phase, where its converter's inp - inn
    rises through zero.
    """
    folder = Path(folder)
    vdd = env["vdd"]
    text, vectors = deck(env, band, drop, converters, ring, step)
    spice.run(text, folder, "phases")
    wave = measure.read_wrdata(folder / "phases.txt", vectors)

    def rising(values, level):
        edges = measure.crossings(wave["time"], values, level, "rise")
        return edges[edges > SETTLE]

    result = dict(source=rising(wave["v(ph0)"], vdd / 2),
                  far=[rising(wave[name], vdd / 2) for name in FAR])
    if ring:
        result["inputs"] = [rising(wave[f"v({inp})"] - wave[f"v({inn})"], 0.0) for inp, inn in INPUTS]
    return result


def spacing(env, folder):
    """The phases bench's figures for this environment: preset, frequency and spacing errors."""
    folder = Path(folder)
    point = operating_point(env, folder)
    edges = run(env, folder, point["band"], point["drop"])
    errors = measure.spacing_errors(edges["far"], cycles=CYCLES)
    frequency = measure.frequency(edges["source"][-CYCLES - 1:])
    return dict(point, frequency=frequency, spacing=errors, error=float(max(abs(errors))))
