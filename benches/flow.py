#!/usr/bin/env python3
"""Flow bench: the control logic through the kit's stock OpenROAD flow."""
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kowlane.flowreport import flow_figures  # noqa: E402
from kowlane.measure import MeasurementError  # noqa: E402

RUN = ROOT / "build/flow"
REPORTS = RUN / "reports/ihp-sg13g2/kowlane_ctrl/base"
LOGS = RUN / "logs/ihp-sg13g2/kowlane_ctrl/base"


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    # run.sh empties build/flow first, so the log is kept beside it
    log_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    log_dir.mkdir(parents=True, exist_ok=True)
    log_path = log_dir / "flow.log"

    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(["bash", str(ROOT / "flow/run.sh")], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    print(f"flow_wall_s = {time.monotonic() - start:.1f}")
    print(f"flow_cpu_s = {children_cpu_seconds():.1f}")

    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        print(f"flow: flow/run.sh exited {result.returncode}, log in {log_path}", file=sys.stderr)
        print("\n".join(tail), file=sys.stderr)
        return 1

    try:
        figures = flow_figures(REPORTS, LOGS)
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
