import dataclasses
import importlib.util
import math
from pathlib import Path

import pytest

from kowlane import spice
from kowlane.measure import MeasurementError
from model import frequency
from model.params import LoopParams

spec = importlib.util.spec_from_file_location("margin_bench", spice.ROOT / "benches" / "margin.py")
margin_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(margin_bench)

CASE = Path(__file__).parent / "cases" / "model_tt.json"
DROPS = [0.44, 0.54, 0.64, 0.74, 0.84]


def pump_rows(band, source, sink):
    # as pump.currents lists them: drops falling, mismatch last
    return [(band, drop, source[k], sink[k], 0.0) for k, drop in reversed(list(enumerate(DROPS)))]


def geometric(ratio=30.0, fc=1e6, kvco=500e6):
    """Zero and pole a factor sqrt(1 + C1/C2) either side of fc, with |G(fc)| = 1 at the lock drop 0.64."""
    b = 1 + ratio
    wc = 2 * math.pi * fc
    c2 = 2e-12
    c1 = ratio * c2
    r = math.sqrt(b) / (wc * c1)
    icp = 16 * wc ** 2 * (c1 + c2) / (math.sqrt(b) * kvco)
    tuning = [(d, 500e6 + kvco * (d - 0.64)) for d in DROPS]
    return tuning, icp, dict(r=r, c1=c1, c2=c2)


def test_known_margin_with_the_sampling_delay():
    tuning, icp, parts = geometric()
    rows = pump_rows(4, [icp] * 5, [icp] * 5) + pump_rows(3, [2 * icp] * 5, [2 * icp] * 5)
    result = margin_bench.LockBand(1.2, 4, tuning, rows, parts).margin()

    # 69.64 degrees of the filter less half a reference period of delay at 1 MHz
    delay = math.degrees(2 * math.pi * 1e6 * 0.5 / 31.25e6)
    assert result["drop"] == pytest.approx(0.64, abs=1e-9)
    assert result["crossover_hz"] == pytest.approx(1e6, rel=1e-6)
    assert result["phase_margin_deg"] == pytest.approx(69.64 - delay, abs=0.05)
    assert result["phase_margin_deg"] == pytest.approx(63.88, abs=0.05)


def test_same_margin_as_the_model_at_tt():
    p = LoopParams.from_json(CASE)
    band = p.nearest_band()
    source, sink = p.pump["source"][band], p.pump["sink"][band]
    parts = dict(r=p.r_ohm, c1=p.c1_f, c2=p.c2_f)
    result = margin_bench.LockBand(p.vdd, band, p.tuning[band], pump_rows(band, source, sink), parts).margin()

    # the margin bench leaves out the replica pole and the load on vctrl beside C2
    without = frequency.margin(dataclasses.replace(p, vctrl_load_f=0.0), pole=False)
    assert result["phase_margin_deg"] == pytest.approx(without["phase_margin_deg"], abs=1e-6)
    assert result["crossover_hz"] == pytest.approx(without["crossover_hz"], rel=1e-6)
    assert p.vctrl_load_f > 0.1e-12
    assert frequency.margin(p, pole=False)["phase_margin_deg"] < result["phase_margin_deg"] - 0.5

    # the replica pole left out
    cost = frequency.margin(p, pole=False)["phase_margin_deg"] - frequency.margin(p)["phase_margin_deg"]
    assert 0 < cost < 0.25


def test_c2_thirteen_times_too_large_fails_the_row():
    p = LoopParams.from_json(CASE)
    band = p.nearest_band()
    parts = dict(r=p.r_ohm, c1=p.c1_f, c2=13 * p.c2_f)
    rows = pump_rows(band, p.pump["source"][band], p.pump["sink"][band])
    assert margin_bench.LockBand(p.vdd, band, p.tuning[band], rows, parts).margin()["phase_margin_deg"] < 55


def test_falling_tuning_is_refused():
    tuning, icp, parts = geometric()
    tuning[2] = (tuning[2][0], tuning[1][1] - 1e6)
    with pytest.raises(MeasurementError, match="rise"):
        margin_bench.LockBand(1.2, 4, tuning, pump_rows(4, [icp] * 5, [icp] * 5), parts)


def test_missing_pump_drop_is_refused():
    tuning, icp, parts = geometric()
    rows = pump_rows(4, [icp] * 5, [icp] * 5)[1:]
    with pytest.raises(MeasurementError, match="no pump current"):
        margin_bench.LockBand(1.2, 4, tuning, rows, parts)
