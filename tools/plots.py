#!/usr/bin/env python3
"""Draw the datasheet plots from the printed output of the blocks and loop benches."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if m:
            found[m.group(1)] = float(m.group(2))
    if not found:
        raise SystemExit(f"{path}: no figures")
    return found


def tuning(logs, out):
    fig, axes = plt.subplots(1, len(logs), figsize=(4 * len(logs), 3.4), sharey=True)
    axes = [axes] if len(logs) == 1 else axes
    for axis, (corner, path) in zip(axes, logs):
        found = figures(path)
        vdd = {"tt": 1.2, "ss_hot": 1.14, "ff_cold": 1.26}.get(corner, 1.2)
        for band in range(8):
            points = sorted((int(m.group(1)) / 100, value) for name, value in found.items()
                            if (m := re.fullmatch(rf"f_band{band}_drop(\d+)_mhz", name)))
            if not points:
                raise SystemExit(f"{path}: no tuning points for band {band}")
            axis.plot([vdd - drop for drop, _ in points], [f for _, f in points], marker=".", label=f"band {band}")
        axis.axhspan(450, 550, color="0.9")
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("frequency (MHz)")
    axes[-1].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def lock(path, out, corner):
    text = Path(path).read_text()
    m = re.search(r"^offsets_ps: (.*)$", text, re.M)
    if not m:
        raise SystemExit(f"{path}: no offsets")
    offsets = [float(x) for x in m.group(1).split()]
    fig, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(range(len(offsets)), offsets, marker=".")
    axis.axhline(0, color="0.6", linewidth=0.8)
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("feedback minus reference (ps)")
    axis.set_title(f"loop on transistors, {corner}, reference started 2 ns ahead")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", nargs="+", default=[], help="CORNER=LOG of the blocks bench")
    parser.add_argument("--loop", help="CORNER=LOG of the loop bench")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    if args.blocks:
        tuning([item.split("=", 1) for item in args.blocks], Path(args.out) / "tuning.png")
    if args.loop:
        corner, path = args.loop.split("=", 1)
        lock(path, Path(args.out) / "lock.png", corner)


if __name__ == "__main__":
    main()
