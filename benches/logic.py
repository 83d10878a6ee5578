#!/usr/bin/env python3
"""Logic bench: kowlane_ctrl in Icarus around the loop model, and the reset test."""
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cosim import runner  # noqa: E402


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main():
    workdir = runner.default_workdir()
    workdir.mkdir(parents=True, exist_ok=True)

    outcome = runner.run_cases(workdir / "cases")
    try:
        unknown = runner.reset_unknowns(workdir / "reset")
    except RuntimeError as error:
        print(f"logic: reset test could not run: {error}", file=sys.stderr)
        unknown = None

    print(f"failures = {outcome['failures']}")
    print(f"cases = {outcome['cases']}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    for case in runner.CASES:
        print(f"case_{case} = {int(outcome['results'].get(case, False))}")
    for corner in runner.CORNERS:
        figures = outcome["figures"].get(f"normal_lock_{corner}") or {}
        if figures.get("lock_time_us") is not None:
            print(f"lock_time_{corner}_us = {figures['lock_time_us']}")
        else:
            print(f"logic: no lock time at {corner}", file=sys.stderr)
    loss = outcome["figures"].get("reference_loss") or {}
    if loss.get("relock_us") is not None:
        print(f"relock_tt_us = {loss['relock_us']:.3f}")
    else:
        print("logic: no relock time after the reference loss", file=sys.stderr)
    if loss.get("held_frequency_error_pct") is not None:
        print(f"held_frequency_error_tt_pct = {loss['held_frequency_error_pct']:.2f}")
    else:
        print("logic: no held frequency after the reference loss", file=sys.stderr)
    print(f"logic_cpu_s = {cpu_seconds():.1f}")

    for case in outcome["misses"]:
        message = outcome["messages"].get(case) or "did not run"
        print(f"logic: miss {case}: {message}", file=sys.stderr)
    for case in ("temperature_cold_to_hot", "temperature_hot_to_cold"):
        figures = outcome["figures"].get(case) or {}
        if figures.get("outcome"):
            print(f"logic: {case}: {figures['outcome']}", file=sys.stderr)

    # what the bring-up code logged
    for case in ("bringup", "bringup_other_band", "reference_loss"):
        for line in (outcome["figures"].get(case) or {}).get("log", []):
            print(f"logic: {case}: {line}", file=sys.stderr)

    # failed cases are figures for the sign-off; only a bench that could not simulate fails here
    return 0 if outcome["ran"] and unknown is not None else 1


if __name__ == "__main__":
    sys.exit(main())
