"""Writing and running ngspice decks for the Kowlane benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"

# Corners of the locked limits and the crossings, for runs outside signoff
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "ss_hot": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "ff_cold": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
    "ss_cold": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "ff_hot_low": dict(process="ff", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "ff_hot_high": dict(process="ff", vdd=1.26, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "ss_rc_fast": dict(process="ss", vdd=1.2, temp=27, res="bcs", cap="bcs", hbt="typ"),
    "ff_rc_slow": dict(process="ff", vdd=1.2, temp=27, res="wcs", cap="wcs", hbt="typ"),
}


# Leaf blocks, as listed to signoff; the top level and the lane load are bench-side
CELLS = ["bias", "pfd", "cp", "lpf", "ring", "div16", "phbuf"]


class SimulationError(RuntimeError):
    pass


def corner_header(name, seed=None):
    """The model header that signoff writes, for a named corner."""
    c = CORNERS[name]
    models = os.path.expandvars(MODELS) + "/models"
    tail = "_mismatch" if seed is not None else ""
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{c['process']}{tail}",
        f".lib {models}/cornerMOShv.lib mos_{c['process']}{tail}",
        f".lib {models}/cornerRES.lib res_{c['res']}{tail}",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}{tail}",
        f".lib {models}/cornerHBT.lib hbt_{c['hbt']}{tail}",
        f".lib {models}/cornerDIO.lib dio_{c['process']}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed if seed is not None else 1}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def environment(cells=None):
    """Header, netlist, folder, supply and temperature of this run.

    Under signoff these come from SIGNOFF_*; by hand, KOWLANE_CORNER picks a
    corner, KOWLANE_SEED a mismatch sample, and the netlist is every leaf
    block in circuits/, except that KOWLANE_RING can name a netlist (the
    extracted ring) that stands in for circuits/ring.spice.
    """
    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        return dict(
            corner=os.environ["SIGNOFF_CORNER"],
            header=header,
            netlist=Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
            folder=Path(os.environ["SIGNOFF_DIR"]),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
        )
    corner = os.environ.get("KOWLANE_CORNER", "tt")
    seed = int(os.environ["KOWLANE_SEED"]) if os.environ.get("KOWLANE_SEED") else None
    folder = Path(os.environ.get("KOWLANE_DIR", ROOT / "build" / "dev" / corner))
    folder.mkdir(parents=True, exist_ok=True)
    sources = {cell: ROOT / "circuits" / f"{cell}.spice" for cell in (CELLS if cells is None else cells)}
    if os.environ.get("KOWLANE_RING") and "ring" in sources:
        sources["ring"] = Path(os.environ["KOWLANE_RING"])
    netlist = "".join(path.read_text() for path in sources.values())
    c = CORNERS[corner]
    return dict(corner=corner, header=corner_header(corner, seed), netlist=netlist,
                folder=folder, vdd=c["vdd"], temp=c["temp"])


SPICEINIT = """set num_threads=1
set ngbehavior=hsa
osdi '{osdi}/psp103.osdi'
osdi '{osdi}/psp103_nqs.osdi'
osdi '{osdi}/r3_cmc.osdi'
osdi '{osdi}/mosvar.osdi'
"""


def run(deck, folder, name="deck", timeout_steps=None):
    """Run one deck in batch mode in folder; return its stdout.

    Fails on a non-zero exit, an ngspice error line, or a measure that failed.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = os.path.expandvars(MODELS) + "/osdi"
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited {result.returncode}")
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*Error|out of interval|singular matrix|timestep too small|aborted", line, re.I)]
    if bad:
        raise SimulationError(f"{path}: " + "; ".join(bad[:5]))
    return log


def netlist_source(netlist):
    """Which cells of the netlist are extractions, from signoff's cell list or Magic's own header."""
    if ".subckt" not in netlist.lower():
        raise ValueError("the netlist holds no subcircuit")
    extracted = dict(re.findall(r"^\* (\w+), extracted by (.+?)\s*$", netlist, re.M))
    for cell in re.findall(r"^\* NGSPICE file created from (\w+)\.ext\b", netlist, re.M):
        extracted.setdefault(cell, "Magic")
    if not extracted:
        return "schematic"
    cells = ", ".join(f"{cell} extracted by {tool}" for cell, tool in sorted(extracted.items()))
    return f"{cells}, other blocks schematic"
