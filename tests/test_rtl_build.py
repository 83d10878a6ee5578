"""The control logic builds, lints and synthesises, and walks its sequence."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "cases"
MOST_FLOPS = 300


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def simulate(workdir, bench, *plusargs):
    executable = Path(workdir) / "bench.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(executable), *RTL, str(bench)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(executable), *plusargs],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_lint_is_clean():
    run = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "kowlane_ctrl",
                          *RTL], capture_output=True, text=True)
    assert run.returncode == 0 and "%Warning" not in run.stderr, run.stderr


def test_synthesis_is_small(tmp_path):
    stat = tmp_path / "stat.txt"
    script = f"read_slang {' '.join(RTL)}; synth -top kowlane_ctrl; check -assert; tee -o {stat} stat"
    run = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    flops = sum(int(count) for count in re.findall(r"(\d+)\s+\$_S?DFFE?_\w+", stat.read_text()))
    assert 100 < flops <= MOST_FLOPS, flops


def test_sequence_reaches_lock_and_recovers(tmp_path):
    output = simulate(tmp_path, CASES / "ctrl_smoke_tb.sv")
    assert "FAIL" not in output and "PASS" in output, output


# Oscillator at vmid: band 0 frequency and the step a band, MHz, and the band to keep.
# A band at exactly 500 MHz reads 32 with no doubt, so each place of the boundary is hit.
SEARCH_CASES = [(500.0 + 20.0 * band, 20.0, band) for band in range(8)] + [
    (480.0, 20.0, 0),    # every band slow
    (660.0, 20.0, 7),    # every band fast
    (505.0, 30.0, 0),    # band 0 fast but nearer than band 1
    (530.0, 10.0, 3),
]


@pytest.mark.parametrize("zero_mhz, step_mhz, band", SEARCH_CASES)
def test_search_keeps_nearest_band(tmp_path, zero_mhz, step_mhz, band):
    output = simulate(tmp_path, CASES / "ctrl_smoke_tb.sv", f"+band_zero_mhz={zero_mhz}",
                      f"+band_step_mhz={step_mhz}", f"+expect_band={band}")
    assert "FAIL" not in output and "PASS" in output, output


def test_time_out_tries_other_band_then_fails(tmp_path):
    output = simulate(tmp_path, CASES / "ctrl_smoke_tb.sv", "+no_lock")
    assert "FAIL" not in output and "PASS" in output, output


@pytest.mark.parametrize("fb_period_ns", [20.0, 32.0, 48.0, 64.0, 96.0, 128.0])
def test_watchdog(tmp_path, fb_period_ns):
    output = simulate(tmp_path, CASES / "watchdog_tb.sv", f"+fb_period={fb_period_ns}")
    assert "RUNNING rises 0" in output, output
    assert "STOPPED ref_lost 1" in output, output
    assert "RETURNED ref_lost 0 rises 1" in output, output
