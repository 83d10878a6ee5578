import importlib.util
import subprocess
import sys
import time

import pytest

from kowlane import spice
from kowlane.measure import MeasurementError

# registered by name, so jobs that name its functions can be pickled for the workers
spec = importlib.util.spec_from_file_location("blocks", spice.ROOT / "benches" / "blocks.py")
blocks = importlib.util.module_from_spec(spec)
sys.modules["blocks"] = blocks
spec.loader.exec_module(blocks)

DROPS = [0.44, 0.54, 0.64, 0.74, 0.84]


def rows(codes=(0, 1)):
    # pump.currents lists drops falling, as its sweep runs up in vctrl
    return [(code, drop, 20e-6 + code * 1e-6 + drop * 1e-6, 19e-6 + drop * 1e-6, 0.0)
            for code in codes for drop in DROPS[::-1]]


def test_pump_table_orders_each_band_by_drop():
    table = blocks.pump_table(rows(), DROPS)
    assert table["drops"] == DROPS
    assert table["source"]["1"] == pytest.approx([21e-6 + d * 1e-6 for d in DROPS])
    assert table["sink"]["0"] == pytest.approx([19e-6 + d * 1e-6 for d in DROPS])


def test_pump_table_with_a_missing_drop_fails():
    partial = [row for row in rows() if not (row[0] == 1 and row[1] == 0.64)]
    with pytest.raises(MeasurementError):
        blocks.pump_table(partial, DROPS)


def test_slope_at_vmid_is_negative_when_frequency_rises_with_the_drop():
    points = [(0.54, 450e6), (0.64, 500e6), (0.74, 560e6)]
    assert blocks.slope_at(points, 0.64) == pytest.approx(-550e6)


def test_noise_fit_stops_at_the_loop_band():
    frequency = [1e2, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8]
    density = [1e-22 * (1 + 1e4 / f) for f in frequency[:5]] + [1e-30, 1e-30]
    white, _, corner = blocks.fitted(frequency, density, "test")
    assert white == pytest.approx(1e-22, rel=1e-6)
    assert corner == pytest.approx(1e4, rel=1e-6)


def test_noise_fit_names_what_failed():
    with pytest.raises(MeasurementError, match="pump"):
        blocks.fitted([1e3, 1e4, 1e5], [1e-20, -1e-21, 1e-22], "pump")


# jobs for the worker pool

def burn_in_child(seconds):
    subprocess.run([sys.executable, "-c", "import time\n"
                    f"while time.process_time() < {seconds}: pass"], check=True)
    return "done"


def wait_for(path, polls=2000):
    for _ in range(polls):
        if path.exists():
            return True
        time.sleep(0.005)
    return False


def touch(path):
    path.write_text("")
    return True


def fail(text):
    raise MeasurementError(text)


def test_timed_counts_the_cpu_of_child_processes():
    value, seconds = blocks.timed(burn_in_child, 0.4)
    assert value == "done"
    assert 0.4 <= seconds < 0.7


def test_jobs_run_at_once_and_their_cpu_adds_up_by_part(tmp_path):
    parts = blocks.Parts()
    try:
        waiting = parts.start(wait_for, tmp_path / "flag")
        parts.start(touch, tmp_path / "flag")
        first = parts.start(burn_in_child, 0.2)
        second = parts.start(burn_in_child, 0.3)
        assert parts.result("flag", waiting)
        parts.result("noise", first)
        parts.result("noise", second)
    finally:
        parts.close()
    assert list(parts.cpu) == ["flag", "noise"]
    assert 0.5 <= parts.cpu["noise"] < 0.9


def test_a_failed_job_fails_the_bench():
    parts = blocks.Parts()
    try:
        job = parts.start(fail, "no edges")
        with pytest.raises(MeasurementError, match="no edges"):
            parts.result("ring", job)
    finally:
        parts.close()


def test_report_prints_each_part_then_the_total(capsys):
    parts = blocks.Parts()
    parts.cpu = {"tuning": 226.0, "ring": 150.0}
    parts.report()
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["tuning_cpu_s = 226", "ring_cpu_s = 150"]
    assert lines[2].startswith("blocks_cpu_s = ")


# what the loop parameters were measured on

SIGNOFF_CELLS = """* The cells of bench blocks
* ring, extracted by the project
* ring
.subckt ring vdd vss en
.ends
* bias
.subckt bias vdd vss en
.ends
"""


def test_source_names_the_extracted_ring():
    assert spice.netlist_source(SIGNOFF_CELLS) == "ring extracted by the project, other blocks schematic"
    by_hand = "* NGSPICE file created from ring.ext - technology: ihp-sg13g2\n\n.subckt ring vdd\n.ends\n"
    assert spice.netlist_source(by_hand + "* bias\n.subckt bias vdd\n.ends\n") == \
        "ring extracted by Magic, other blocks schematic"


def test_source_of_schematics_only():
    schematic = SIGNOFF_CELLS.replace("* ring, extracted by the project\n", "")
    assert spice.netlist_source(schematic) == "schematic"


def test_source_of_an_empty_netlist_fails():
    with pytest.raises(ValueError):
        spice.netlist_source("* The cells of bench blocks\n")
