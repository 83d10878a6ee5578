#!/usr/bin/env python3
"""The ring rail's regulator on a load standing for the blocks on vring."""

import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kowlane import decks, measure, rail, spice  # noqa: E402

CELLS = ["ldo"]


def main():
    env = spice.environment(CELLS)
    folder = Path(env["folder"]) / "rail"
    print(f"rail netlist: {spice.netlist_source(env['netlist'])}")

    # load
    bias = rail.load_bias(env, folder / "load")
    full = rail.operating_point(env, folder / "op", bias["full"])
    light = rail.operating_point(env, folder / "op_light", bias["light"])
    print(f"rail_load_full_ma = {full['load'] * 1e3:.3f}")
    print(f"rail_load_light_ma = {light['load'] * 1e3:.3f}")
    print(f"rail_vring_v = {full['vring']:.4f}")
    print(f"rail_drop_mv = {(env['vdd'] - full['vring']) * 1e3:.2f}")
    print(f"rail_own_ma = {full['own'] * 1e3:.3f}")

    # rejection
    frequency, gain = rail.rejection(env, folder, bias["full"], "supply_full")
    print(f"rail_rejection_db = {-rail.at_frequency(frequency, gain, rail.RIPPLE_HZ):.2f}")
    print(f"rail_rejection_worst_db = {-np.max(gain):.2f}")
    frequency, gain = rail.rejection(env, folder, bias["light"], "supply_light")
    print(f"rail_rejection_light_db = {-rail.at_frequency(frequency, gain, rail.RIPPLE_HZ):.2f}")
    if env["corner"] == "tt":
        supply, ring = rail.ripple(env, folder / "ripple", bias["full"])
        print(f"rail_ripple_supply_mv = {supply * 1e3:.3f}")
        print(f"rail_rejection_tran_db = {-20 * math.log10(ring / supply):.2f}")

    # loop
    margins = []
    for name in ("full", "light"):
        frequency, gain, phase = rail.loop_gain(env, folder, bias[name], f"loop_{name}")
        crossover, margin = rail.phase_margin(frequency, gain, phase)
        print(f"rail_loop_1mhz_{name}_db = {rail.at_frequency(frequency, gain, 1e6):.2f}")
        print(f"rail_crossover_{name}_mhz = {crossover / 1e6:.2f}")
        print(f"rail_phase_margin_{name}_deg = {margin:.2f}")
        margins.append(margin)
    print(f"rail_phase_margin_deg = {min(margins):.2f}")

    # output impedance and noise
    frequency, impedance = rail.impedance(env, folder / "impedance", bias["full"])
    band = (frequency >= rail.CROSSOVER_BAND[0]) & (frequency <= rail.CROSSOVER_BAND[1])
    print(f"rail_zout_1mhz_ohm = {rail.at_frequency(frequency, impedance, 1e6):.4f}")
    print(f"rail_zout_crossover_ohm = {np.max(impedance[band]):.4f}")
    print(f"rail_zout_peak_ohm = {np.max(impedance):.3f}")
    frequency, density = rail.noise(env, folder / "noise", bias["full"])
    print(f"rail_noise_nv = {rail.at_frequency(frequency, density, 1e6) * 1e9:.2f}")

    # supply ends
    supply, vring = rail.supply_sweep(env, folder / "supply", bias["full"])
    low = float(np.interp(rail.SUPPLY_LOW, supply, vring))
    high = float(np.interp(rail.SUPPLY_HIGH, supply, vring))
    print(f"rail_vring_114_v = {float(np.interp(1.14, supply, vring)):.4f}")
    print(f"rail_vring_126_v = {high:.4f}")
    print(f"rail_vring_112_v = {low:.4f}")
    print(f"rail_dropout_mv = {abs((rail.SUPPLY_LOW - low) - (rail.SUPPLY_HIGH - high)) * 1e3:.2f}")

    # start, step and off state
    started = rail.start(env, folder / "start", bias["full"])
    print(f"rail_start_ns = {started['delay'] * 1e9:.1f}")
    print(f"rail_start_vring_at_ok_mv = {(started['vring_at_ok'] - started['vring_end']) * 1e3:.2f}")
    print(f"rail_start_peak_v = {started['peak']:.4f}")
    step = rail.load_step(env, folder / "step", bias["light"], bias["full"])
    print(f"rail_step_mv = {step['peak'] * 1e3:.2f}")
    print(f"rail_step_settle_ns = {step['settle'] * 1e9:.1f}")
    off = rail.disabled_current(env, folder / "disabled", bias["full"])
    print(f"rail_disabled_ua = {off['current'] * 1e6:.3f}")
    print(f"rail_disabled_vring_mv = {off['vring'] * 1e3:.3f}")
    print(f"rail_disabled_ok_v = {off['rail_ok']:.4f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"rail_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, decks.DeckError, OSError) as error:
        print(f"rail: {error}", file=sys.stderr)
        sys.exit(1)
