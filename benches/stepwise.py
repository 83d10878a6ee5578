#!/usr/bin/env python3
"""Close the loop on behavioural stand-ins, then swap in transistor blocks one at a time."""

import argparse
import sys

from kowlane import loop, oscillator, pump, spice

ORDER = ["lpf", "cp", "pfd", "div16", "bias", "phbuf", "ring"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--real", type=int, default=len(ORDER) + 1,
                        help="how many blocks of the order are transistors (0 to 7)")
    parser.add_argument("--band", type=int, default=4)
    parser.add_argument("--vctrl", type=float, default=None, help="preset vctrl, default vmid")
    parser.add_argument("--cycles", type=int, default=96)
    parser.add_argument("--kvco", type=float, default=-490, help="oscillator gain for the preset trim, MHz/V")
    args = parser.parse_args()

    env = spice.environment(cells=ORDER[:args.real])
    standins = ORDER[args.real:]
    folder = env["folder"] / f"stepwise{args.real}"

    # A transistor bias sets vmid itself. The stand-in makes the design target,
    # and the stand-in ring is centred on whichever drop this is.
    if "bias" in standins:
        drop = oscillator.VMID_DROP
    else:
        drop = pump.vmid_drop(env, folder / "vmid_drop")
    env = dict(env, vmid_drop=drop)
    print(f"vmid_drop_v = {drop:.4f}")
    vctrl = args.vctrl if args.vctrl is not None else env["vdd"] - drop
    result = loop.run(env, folder, args.band, vctrl, args.kvco * 1e6, max_cycles=args.cycles, standins=standins)
    print(f"stand-ins: {' '.join(standins) or 'none'}")
    for key in ("locked", "settled", "static_phase_error", "settle_change", "power", "settled_at", "cycles", "cpu"):
        print(f"{key} = {result[key]}")
    print("offsets_ps = " + " ".join(f"{x * 1e12:.1f}" for x in result["offsets"]))
    return 0 if result["locked"] else 1


if __name__ == "__main__":
    sys.exit(main())
