#!/usr/bin/env python3
"""Start-up bench: the whole chip enabled from rest in cal, in the band the search keeps."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kowlane import loop, oscillator, pump, spice  # noqa: E402

START_AT = 10e-9
START_CYCLES = loop.START_CYCLES
REFERENCE_PERIOD = loop.REFERENCE_PERIOD


def cpu_seconds():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in used)


def search_band(env, folder, vmid_drop):
    """The band nearest 500 MHz at vmid, from the blocks bench's tuning run cut to the vmid drop."""
    table, _ = oscillator.tuning(env, folder, vmid_drop, drops=(vmid_drop,))
    return oscillator.nearest_band(table, vmid_drop)


def main():
    env = spice.environment()
    folder = Path(env["folder"])

    vmid_drop = pump.vmid_drop(env, folder / "vmid_drop")
    band = search_band(env, folder / "band", vmid_drop)
    band_cpu = cpu_seconds()
    print(f"vmid_drop_v = {vmid_drop:.4f}")
    print(f"lock_band = {band}")

    # The run first stops at 300 ns, and its last 128 ns, where the divide ratio
    # is counted, come well after the ring first runs. How the filter settles
    # over START is the disabled bench's figure. Where the ring starts later, the
    # run goes on to at most the end of START, all the time the sequencer gives it.
    enabled = loop.startup(env, folder / "startup", band, start=START_AT, stop=300e-9, span=128e-9,
                           longest=START_AT + START_CYCLES * REFERENCE_PERIOD)
    print(f"startup_first_oscillation_ns = {enabled['first_oscillation'] * 1e9:.1f}")
    print(f"startup_vctrl_minus_vmid_mv = {enabled['vctrl_minus_vmid'] * 1e3:.2f}")
    print(f"startup_vdd_minus_vmid_v = {enabled['vdd_minus_vmid']:.4f}")
    print(f"startup_f_end_mhz = {enabled['frequency'] / 1e6:.2f}")
    print(f"startup_divide_ratio = {enabled['divide_ratio']:.3f}")
    print(f"startup_run_ns = {enabled['end'] * 1e9:.0f}")

    print(f"band_cpu_s = {band_cpu:.0f}")
    print(f"startup_cpu_s = {cpu_seconds() - band_cpu:.0f}")


if __name__ == "__main__":
    main()
