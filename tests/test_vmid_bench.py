import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kowlane import measure, pump

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


def test_figures_at_the_corner_and_both_supply_ends():
    figures = pump.drop_figures({1.14: 0.6447, 1.2: 0.6491, 1.26: 0.6532}, 1.2)
    assert figures["vmid_drop_v"] == pytest.approx(0.6491)
    assert figures["vmid_drop_vdd114_v"] == pytest.approx(0.6447)
    assert figures["vmid_drop_vdd126_v"] == pytest.approx(0.6532)
    assert figures["vmid_supply_move_mv"] == pytest.approx(8.5)


def test_the_move_has_no_sign():
    figures = pump.drop_figures({1.14: 0.66, 1.26: 0.65}, 1.14)
    assert figures["vmid_drop_v"] == pytest.approx(0.66)
    assert figures["vmid_supply_move_mv"] == pytest.approx(10.0)


def test_a_missing_supply_end_fails():
    with pytest.raises(measure.MeasurementError, match="1.26"):
        pump.drop_figures({1.14: 0.66, 1.2: 0.65}, 1.2)


def fake_ngspice(folder, drop, current):
    # stands in for ngspice on PATH, printing what the vmid_drop deck prints at each supply
    script = folder / "ngspice"
    lines = [f"drop{k} = {drop + 0.004 * k:e}\\ncp{k} = {current:e}\\nring{k} = {current:e}" for k in range(3)]
    script.write_text("#!/bin/sh\nprintf '" + "\\n".join(lines) + "\\n'\n")
    script.chmod(0o755)


def run_bench(tmp_path, drop, current):
    fake_ngspice(tmp_path, drop, current)
    env = dict(os.environ, PATH=f"{tmp_path}:{os.environ['PATH']}", KOWLANE_CORNER="tt",
               KOWLANE_DIR=str(tmp_path / "run"), PDK_ROOT=os.environ.get("PDK_ROOT", "/nonexistent"))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "vmid.py")], env=env, capture_output=True,
                          text=True, cwd=ROOT)


def test_the_bench_prints_every_figure_as_a_number(tmp_path):
    result = run_bench(tmp_path, 0.649, 7e-6)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, line
        figures[match.group(1)] = float(match.group(2))
    assert figures["vmid_drop_v"] == pytest.approx(0.649)
    assert figures["vmid_drop_vdd114_v"] == pytest.approx(0.653)
    assert figures["vmid_drop_vdd126_v"] == pytest.approx(0.657)
    assert figures["vmid_supply_move_mv"] == pytest.approx(4.0)
    assert figures["vmid_cpu_s"] >= 0


def test_the_bench_fails_on_a_dead_bias_block(tmp_path):
    result = run_bench(tmp_path, 0.0, 1e-12)
    assert result.returncode != 0
    assert "off at its operating point" in result.stderr
    assert "vmid_drop_v" not in result.stdout
