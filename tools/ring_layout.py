#!/usr/bin/env python3
"""Floorplan of the drawn ring, read from its GDS, with every block named."""

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Magic writes each instance's name into this GDS property
USE_NAME = 61

# devices named by their role wherever they sit, by schematic name
ROLES = (("xcb", "band capacitors"), ("xsw", "band switches"))
STAGE = "stage"

KINDS = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd")
ACTIV = (1, 0)
GATPOLY = (5, 0)
MIM = (36, 0)
POLYRES = (128, 0)
LABEL_DATATYPES = (1, 2, 25)

BACKGROUND = (
    ((31, 0), "#ece4f4"),  # NWell
    (ACTIV, "#d4ecd4"),
    (GATPOLY, "#f4d0d0"),
    ((8, 0), "#d4e0f4"),  # Metal1
    (MIM, "#f4ecc8"),
)
STAGE_FILL = "#9fb8d0"


class LayoutError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    w: float
    l: float
    ng: int
    block: str


@dataclass
class Leaf:
    box: db.DBox
    use: str
    cell: str
    parent: int
    block: str = ""


def number(text):
    """A SPICE value in um (16u, 0.26u) or a plain count."""
    match = re.fullmatch(r"([-+0-9.e]+)(u?)", text.lower())
    if not match:
        raise LayoutError(f"can't read the value {text}")
    return float(match.group(1))


def schematic(text, cell="ring"):
    """Devices of the subcircuit, each with the block that its comment section or name gives."""
    found = []
    title = None
    inside = False
    for line in text.splitlines():
        code = line.split(";")[0].split("$")[0]
        words = code.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif head == ".ends":
            inside = False
        elif inside and head == "*":
            title = line.lstrip("* ").strip()
        elif inside and title and head.startswith("x"):
            params = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
            plain = [w for w in words if "=" not in w]
            block = next((role for prefix, role in ROLES if head.startswith(prefix)), title)
            found.append(Device(head, plain[-1].lower(), number(params.get("w", "0")),
                                number(params.get("l", "0")), int(number(params.get("ng", "1"))), block))
    if not found:
        raise LayoutError(f"no devices of {cell} found in the schematic")
    return found


def general(block):
    """Stage 0 to stage 3 are one block until the layout tells them apart."""
    return STAGE if re.fullmatch(r"stage \d+", block) else block


def device_kind(cell_name):
    """A generated device cell's kind (cap_cmim_FEMRAR, rppd_load), or its own name."""
    return next((kind for kind in KINDS if cell_name.startswith(kind)), cell_name)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def measure(layout, cell):
    """Kind, total w, l (um) and gate count of a device cell, from its own shapes."""
    kind = device_kind(cell.name)
    dbu = layout.dbu
    if kind.startswith("sg13_lv"):
        gates = [p.bbox() for p in (region(layout, cell, GATPOLY) & region(layout, cell, ACTIV)).each()]
        if not gates:
            return kind, 0.0, 0.0, 0
        return (kind, sum(max(b.width(), b.height()) for b in gates) * dbu,
                min(min(b.width(), b.height()) for b in gates) * dbu, len(gates))
    if kind == "cap_cmim":
        box = region(layout, cell, MIM).bbox()
        return kind, box.width() * dbu, box.height() * dbu, 1
    if kind == "rppd":
        body = region(layout, cell, POLYRES)
        pieces = [p.bbox() for p in body.each()]
        if not pieces:
            return kind, 0.0, 0.0, 1
        width = min(min(b.width(), b.height()) for b in pieces)
        return kind, width * dbu, body.area() / width * dbu, 1
    return kind, 0.0, 0.0, 1


def close(a, b, tolerance):
    return abs(a - b) <= tolerance * max(abs(b), 1e-9)


def candidates(measured, devices):
    """Blocks of the schematic devices that a measured device could be."""
    kind, w, l, ng = measured
    found = set()
    for d in devices:
        if d.kind != kind:
            continue
        if kind == "cap_cmim":
            same = close(w * l, d.w * d.l, 0.02)
        elif kind == "rppd":
            same = close(w, d.w, 0.02) and close(l, d.l, 0.1)
        else:
            same = close(w, d.w, 0.02) and close(l, d.l, 0.02) and ng == d.ng
        if same:
            found.add(general(d.block))
    return found


def single_top(layout):
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"the GDS has {len(tops)} top cells, one expected")
    return tops[0]


def leaves(layout):
    """Every device under the top cell, and the top cell's own subcells that hold devices."""
    top = single_top(layout)
    found = []
    groups = []

    def walk(cell, trans, parent):
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            placed = trans * instance.dcplx_trans
            value = instance.property(USE_NAME)
            use = str(value) if value is not None else ""
            if child.child_cells() == 0:
                found.append(Leaf(child.dbbox().transformed(placed), use, child.name, parent))
            elif parent < 0:
                groups.append((child.dbbox().transformed(placed), use, child.name))
                walk(child, placed, len(groups) - 1)
            else:
                walk(child, placed, parent)

    walk(top, db.DCplxTrans(), -1)
    if not found:
        raise LayoutError(f"{top.name} places no devices, so no block can be named")
    return found, groups


def classify(layout, found, devices):
    """Block of every device: by its instance name, else by its size, else by its kind.

    A size that two blocks share goes to the nearer of them.
    """
    by_name = {d.name: d.block for d in devices}
    cells = {}
    open_leaves = []
    for leaf in found:
        if leaf.use.lower() in by_name:
            leaf.block = by_name[leaf.use.lower()]
            continue
        if leaf.cell not in cells:
            cells[leaf.cell] = candidates(measure(layout, layout.cell(leaf.cell)), devices)
        choice = cells[leaf.cell]
        if len(choice) == 1:
            leaf.block = next(iter(choice))
        elif not choice:
            leaf.block = device_kind(leaf.cell)
        else:
            open_leaves.append((leaf, choice))

    settled = [leaf for leaf in found if leaf.block]
    for leaf, choice in open_leaves:
        def distance(block):
            near = [s.box.center().distance(leaf.box.center()) for s in settled if general(s.block) == block]
            return min(near) if near else float("inf")
        leaf.block = min(sorted(choice), key=distance)
    return found


def stages(found, groups, count):
    """Outlines of the stages: subcells placed for them, named instances, or the stage devices in rows.

    Without names, the stage devices (band capacitors and switches
    included) are cut into count equal runs along the row.
    """
    outlines = []
    for k, (box, use, cell) in enumerate(groups):
        inside = Counter(general(leaf.block) for leaf in found if leaf.parent == k)
        majority = inside.most_common(1)[0][0] if inside else cell
        outlines.append((use or (STAGE if majority in (STAGE, *dict(ROLES).values()) else majority), box))
    if groups:
        return outlines

    named = sorted({leaf.block for leaf in found if re.fullmatch(r"stage \d+", leaf.block)})
    for name in named:
        boxes = [leaf.box for leaf in found if leaf.block == name]
        outlines.append((name, union(boxes)))
    if named:
        return outlines

    members = [leaf for leaf in found if leaf.block == STAGE or leaf.block in dict(ROLES).values()]
    if count < 1 or not members or len(members) % count:
        return outlines
    spread_x = max(m.box.center().x for m in members) - min(m.box.center().x for m in members)
    spread_y = max(m.box.center().y for m in members) - min(m.box.center().y for m in members)
    axis = (lambda m: m.box.center().x) if spread_x >= spread_y else (lambda m: m.box.center().y)
    members.sort(key=axis)
    size = len(members) // count
    for k in range(count):
        outlines.append((STAGE, union([m.box for m in members[k * size:(k + 1) * size]])))
    return outlines


def union(boxes):
    total = db.DBox()
    for box in boxes:
        total += box
    return total


def labels(layout):
    """Text labels of the top cell as (text, x, y) in um, each text once."""
    top = single_top(layout)
    unique = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype not in LABEL_DATATYPES:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            point = shape.dtext.trans.disp
            unique.setdefault(shape.dtext.string, (shape.dtext.string, point.x, point.y))
    return sorted(unique.values())


def background(layout):
    """Merged polygons of a few layers, as lists of (x, y) in um, with their colour."""
    top = single_top(layout)
    found = []
    for layer, colour in BACKGROUND:
        merged = region(layout, top, layer)
        merged.merge()
        for polygon in merged.each():
            found.append(([(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.each_point_hull()], colour))
    return found


def plan(layout, devices):
    """Every device with its block, and the stage outlines."""
    found, groups = leaves(layout)
    classify(layout, found, devices)
    count = len({d.block for d in devices if re.fullmatch(r"stage \d+", d.block)})
    return found, stages(found, groups, count)


def draw(layout, devices, out):
    found, outlines = plan(layout, devices)
    names = sorted({general(leaf.block) for leaf in found})
    palette = [c for c in plt.get_cmap("tab10").colors]
    colour = {}
    for name in names:
        colour[name] = STAGE_FILL if name == STAGE else palette[len(colour) % len(palette)]

    outline = single_top(layout).dbbox()
    width = 12.0
    height = min(max(width * outline.height() / max(outline.width(), 1e-9) + 1.2, 4.0), 14.0)
    figure, axes = plt.subplots(figsize=(width, height))

    # layout underneath
    for hull, fill in background(layout):
        axes.add_patch(plt.Polygon(hull, closed=True, facecolor=fill, edgecolor="none", zorder=1))

    # devices by block
    for leaf in found:
        shade = colour[general(leaf.block)]
        box = leaf.box
        axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), facecolor=shade,
                                 alpha=0.55, edgecolor=shade, linewidth=0.6, zorder=3))
    for name, box in outlines:
        axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), fill=False,
                                 edgecolor="#304860", linewidth=1.4, linestyle="--", zorder=4))
        axes.text(box.center().x, box.top, name, ha="center", va="bottom", fontsize=9, zorder=6)

    # names of the other blocks
    for name, (x, y) in name_places(found).items():
        axes.text(x, y, name, ha="center", va="center", fontsize=8, zorder=6,
                  bbox=dict(boxstyle="round,pad=0.2", facecolor="white", edgecolor=colour[name], alpha=0.9))
    handles = [Rectangle((0, 0), 1, 1, facecolor=colour[name], alpha=0.55) for name in names]
    axes.legend(handles, names, loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=min(len(names), 7),
                fontsize=8, frameon=False)

    # ports
    for text, x, y in labels(layout):
        axes.plot(x, y, marker=".", color="black", markersize=3, zorder=5)
        axes.annotate(text, (x, y), xytext=(2, 2), textcoords="offset points", fontsize=6, zorder=5)

    axes.add_patch(Rectangle((outline.left, outline.bottom), outline.width(), outline.height(),
                             fill=False, edgecolor="black", linewidth=0.8, zorder=2))
    margin = 0.04 * max(outline.width(), outline.height())
    axes.set_xlim(outline.left - margin, outline.right + margin)
    axes.set_ylim(outline.bottom - margin, outline.top + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    top = single_top(layout).name
    axes.set_title(f"{top} as drawn, {outline.width():.1f} um x {outline.height():.1f} um", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=100, bbox_inches="tight", metadata={"Software": "tools/ring_layout.py (make ring-plot)"})
    plt.close(figure)
    return names


def name_places(found):
    """Where each block other than the stages is named: on its device nearest the middle of them all."""
    places = {}
    for name in sorted({general(leaf.block) for leaf in found} - {STAGE}):
        own = [leaf.box for leaf in found if general(leaf.block) == name]
        middle = union(own).center()
        centre = min(own, key=lambda box: box.center().distance(middle)).center()
        places[name] = (centre.x, centre.y)
    return places


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("-o", "--out", type=Path, default=ROOT / "doc" / "ring_layout.png")
    parser.add_argument("--schematic", type=Path, default=ROOT / "circuits" / "ring.spice")
    args = parser.parse_args(argv)

    try:
        if not args.gds.is_file():
            raise LayoutError(f"{args.gds} does not exist")
        layout = db.Layout()
        layout.read(str(args.gds))
        names = draw(layout, schematic(args.schematic.read_text()), args.out)
    except (OSError, RuntimeError) as error:
        print(f"ring_layout: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: " + ", ".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
