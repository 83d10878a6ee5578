import ctypes
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cosim import runner
from cosim.runner import ResultsError, parse_results

HERE = Path(__file__).resolve().parent

RESULTS = """<?xml version="1.0" ?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="registers" classname="cosim.cases" time="1.0"/>
    <testcase name="drift" classname="cosim.cases" time="1.0">
      <failure message="AssertionError: lost_lock not set"/>
    </testcase>
    <testcase name="clamp_505" classname="cosim.cases" time="1.0"/>
    <testcase name="bringup" classname="cosim.cases" time="1.0"><skipped/></testcase>
  </testsuite>
</testsuites>
"""


# results parser

def test_one_failure_counts_one(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    verdicts = parse_results(path, ["registers", "drift", "clamp_505"])
    assert verdicts == {"registers": True, "drift": False, "clamp_505": True}
    assert runner.failure_messages(path)["drift"] == "AssertionError: lost_lock not set"


def test_missing_and_skipped_cases_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    verdicts = parse_results(path, ["registers", "bringup", "band_step"])
    assert verdicts == {"registers": True, "bringup": False, "band_step": False}
    assert runner.cases_present(path, ["registers", "bringup", "band_step"]) == 2


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[: len(RESULTS) // 2])
    with pytest.raises(ResultsError):
        parse_results(path, ["registers"])
    path.write_text("<html><body>nothing</body></html>")
    with pytest.raises(ResultsError):
        parse_results(path, ["registers"])


def test_missing_results_fail(tmp_path):
    with pytest.raises(ResultsError):
        parse_results(tmp_path / "results.xml", ["registers"])


def test_rtl_build_error_raises(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module kowlane_ctrl (input logic a); assign b = ; endmodule\n")
    with pytest.raises(RuntimeError):
        runner.build(tmp_path / "work", sources=[broken])


# reset test, on a probe with two bits never driven

def test_reset_counts_each_unknown_bit(tmp_path):
    assert shutil.which("iverilog"), "this test needs Icarus (iverilog) on PATH"
    probe = HERE / "cases" / "reset_probe.sv"
    assert runner.reset_unknowns(tmp_path, sources=[probe], top="reset_probe") == 4


# bring-up code

def test_bringup_flags_are_portable():
    assert not any(flag.startswith("-march") for flag in runner.BRINGUP_FLAGS)
    makefile = (runner.ROOT / "Makefile").read_text()
    assert "-march" not in makefile


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path = runner.build_bringup(tmp_path_factory.mktemp("sw") / "libbringup.so")
    from cosim.cases import BringupState, DELAY, LOG, READ8, WRITE8

    library = ctypes.CDLL(str(path))
    library.kowlane_bringup_size.restype = ctypes.c_uint32
    assert library.kowlane_bringup_size() == ctypes.sizeof(BringupState)
    library.kowlane_bringup_init.argtypes = [ctypes.POINTER(BringupState), READ8, WRITE8, DELAY, LOG,
                                            ctypes.c_void_p, ctypes.c_uint32]
    library.kowlane_bringup_start.argtypes = [ctypes.POINTER(BringupState)]
    library.kowlane_bringup_supervise.argtypes = [ctypes.POINTER(BringupState), ctypes.c_uint32]
    return library


class Device:
    """Registers of kowlane_ctrl with a scripted sequencer, timed by the bring-up's own delays."""

    def __init__(self, cal_fails=0, lock_after_ns=10000, sticky_at_ns=None):
        self.now = 0
        self.writes = []
        self.cal_fails = cal_fails
        self.lock_after_ns = lock_after_ns
        self.sticky_at_ns = sticky_at_ns
        self.sticky = 0
        self.started = None
        self.lines = []
        self.restarts = []

    def status(self):
        if self.started is None:
            return 0
        elapsed = self.now - self.started
        if elapsed < 8000:
            return 0
        if self.cal_fails:
            return 0x04
        value = 0x02 | self.sticky
        if self.lock_after_ns is not None and elapsed >= self.lock_after_ns:
            value |= 0x01
        return value

    def read(self, address):
        return {0x2: self.status(), 0x1: 4, 0x3: 128, 0x5: 0x4B}.get(address, 0)

    def write(self, address, value):
        self.writes.append((address, value))
        if address == 0x0 and value & 0x02:
            self.restarts.append(self.now)
        if address == 0x0 and value & 0x01 and (self.started is None or value & 0x02):
            if self.started is not None and self.cal_fails:
                self.cal_fails -= 1
            self.started = self.now
        if address == 0x2:
            self.sticky &= ~value

    def delay(self, nanoseconds):
        self.now += nanoseconds
        if self.sticky_at_ns is not None and self.now >= self.sticky_at_ns:
            self.sticky |= 0x18
            self.sticky_at_ns = None


def start(library, device, supervise=0):
    from cosim.cases import BringupState, DELAY, LOG, READ8, WRITE8

    callbacks = (READ8(lambda user, address: device.read(address)),
                 WRITE8(lambda user, address, value: device.write(address, value)),
                 DELAY(lambda user, nanoseconds: device.delay(nanoseconds)),
                 LOG(lambda user, line: device.lines.append(line.decode())))
    state = BringupState()
    library.kowlane_bringup_init(ctypes.byref(state), *callbacks, None, 1000)
    result = library.kowlane_bringup_start(ctypes.byref(state))
    if supervise:
        result = library.kowlane_bringup_supervise(ctypes.byref(state), supervise)
    return result, state


def test_bringup_locks_without_restart(library):
    device = Device()
    result, state = start(library, device)
    assert result == 0 and state.locked == 1 and state.restarts == 0
    assert device.writes[0] == (0x0, 0x01)
    assert 10000 <= device.now <= 12000


def test_bringup_restarts_once_on_cal_fail(library):
    device = Device(cal_fails=1)
    result, state = start(library, device)
    assert result == 0 and state.restarts == 1
    assert (0x0, 0x03) in device.writes


def test_bringup_clears_sticky_bits_without_restart(library):
    device = Device(sticky_at_ns=30000)
    result, state = start(library, device, supervise=20)
    assert result == 0 and state.restarts == 0
    assert (0x2, 0x18) in device.writes
    assert state.lost_lock_events == 1 and state.ref_lost_events == 1


def test_bringup_restarts_after_acquire_timeout(library):
    device = Device(lock_after_ns=None)
    result, state = start(library, device)
    assert result != 0
    # calibration ends at 8 us, and the first restart must wait for both bands' attempts
    # (2 x 65.5 us), the recentring (0.5 us) and one window (4.1 us)
    assert device.restarts
    assert 8000 + 135680 <= device.restarts[0] <= 8000 + 135680 + 3000
    assert state.restarts == len(device.restarts) <= 4


def test_bringup_reports_the_band_it_locked_in(library):
    device = Device()
    device.read = lambda address: {0x2: device.status(), 0x1: 4 if device.now < 9000 else 3,
                                   0x3: 128, 0x5: 0x4B}.get(address, 0)
    result, state = start(library, device)
    assert result == 0 and state.band == 3


# time-outs against the logic's own counts

def rtl_count(name):
    text = (runner.ROOT / "rtl" / "kowlane_sequencer.sv").read_text()
    match = re.search(rf"localparam logic \[\d+:0\] {name}\s*=\s*\d+'d(\d+);", text)
    assert match, f"{name} not found in the sequencer"
    return int(match.group(1)) + 1


def header_values(tmp_path, names):
    source = tmp_path / "values.c"
    lines = [f'    printf("%u\\n", (unsigned)({name}));' for name in names]
    source.write_text('#include <stdio.h>\n#include "bringup.h"\nint main(void)\n{\n'
                      + "\n".join(lines) + "\n    return 0;\n}\n")
    program = tmp_path / "values"
    subprocess.run(["gcc", f"-I{runner.ROOT / 'sw'}", "-o", str(program), str(source)], check=True)
    output = subprocess.run([str(program)], check=True, capture_output=True, text=True).stdout
    return dict(zip(names, map(int, output.split())))


def test_bringup_counts_follow_the_sequencer(tmp_path):
    values = header_values(tmp_path, ["KOWLANE_START_CYCLES", "KOWLANE_SEARCH_STEP_CYCLES", "KOWLANE_CHECK_CYCLES",
                                      "KOWLANE_WINDOW_CYCLES", "KOWLANE_RECENTRE_CYCLES", "KOWLANE_ACQUIRE_WINDOWS",
                                      "KOWLANE_ATTEMPT_NS", "KOWLANE_ACQUIRE_TIMEOUT_NS"])
    assert values["KOWLANE_START_CYCLES"] == rtl_count("START_LAST")
    assert values["KOWLANE_SEARCH_STEP_CYCLES"] == rtl_count("SEARCH_LAST")
    assert values["KOWLANE_CHECK_CYCLES"] == rtl_count("CHECK_LAST")
    assert values["KOWLANE_WINDOW_CYCLES"] == rtl_count("WINDOW_LAST")
    assert values["KOWLANE_RECENTRE_CYCLES"] == rtl_count("RECENTRE_LAST")
    # the sequencer gives up on a band when its 4-bit window counter reads 15
    text = (runner.ROOT / "rtl" / "kowlane_sequencer.sv").read_text()
    assert "windows == 4'd15" in text and values["KOWLANE_ACQUIRE_WINDOWS"] == 16
    assert values["KOWLANE_ATTEMPT_NS"] == 65536
    assert values["KOWLANE_ACQUIRE_TIMEOUT_NS"] == 2 * 65536 + 512 + 4096


# parameter helpers of the cases

def test_scaled_and_blended_parameters():
    from cosim.cases import blended, corner_params, scaled

    tt, hot = corner_params("tt"), corner_params("ss_hot")
    half = scaled(tt, 0.5)
    assert half.f(3, 0.64) == pytest.approx(0.5 * tt.f(3, 0.64), rel=1e-9)
    assert half.icp(3, 0.64) == tt.icp(3, 0.64)

    for share, expected in ((0.0, tt), (1.0, hot)):
        mixed = blended(tt, hot, share)
        for drop in (0.44, 0.64, 0.84):
            assert mixed.f(5, drop) == pytest.approx(expected.f(5, drop), rel=1e-9)
            assert mixed.icp(5, drop) == pytest.approx(expected.icp(5, drop), rel=1e-9)
    quarter = blended(tt, hot, 0.25)
    assert quarter.f(5, 0.64) == pytest.approx(0.75 * tt.f(5, 0.64) + 0.25 * hot.f(5, 0.64), rel=1e-9)


def test_kept_band_short_of_the_target():
    from cosim.cases import KEPT_AT_VMID, KEPT_REACH, corner_params, kept_band_short

    for corner in ("tt", "ss_hot", "ff_cold"):
        params, kept, other = kept_band_short(corner_params(corner))
        drop, target = params.vmid_drop_v, params.target_hz
        assert kept == other + 1
        assert params.f(kept, drop) == pytest.approx(KEPT_AT_VMID * target, rel=1e-9)
        assert params.f(other, drop) > target
        assert params.f(kept, max(params.pump["drops"])) == pytest.approx(KEPT_REACH * target, rel=1e-6)
        assert max(params.f(kept, d) for d in params.pump["drops"]) < target
        assert min(params.pump["drops"]) < params.lock_point(other)[1] < max(params.pump["drops"])
