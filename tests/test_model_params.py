import copy
import json
import math
from pathlib import Path

import pytest

from model.params import LoopParams

EXAMPLE = Path(__file__).parent / "cases" / "model_example.json"


@pytest.fixture
def data():
    return json.loads(EXAMPLE.read_text())


def test_read_from_path_text_and_dict(data):
    from_path = LoopParams.from_json(EXAMPLE)
    from_text = LoopParams.from_json(EXAMPLE.read_text())
    from_dict = LoopParams.from_json(data)
    from_str_path = LoopParams.from_json(str(EXAMPLE))
    assert from_path.r_ohm == 12.4e3
    assert from_path.to_json() == from_text.to_json() == from_dict.to_json() == from_str_path.to_json()


def test_json_round_trip(data, tmp_path):
    p = LoopParams.from_json(data)
    p.to_json(tmp_path / "p.json")
    assert json.loads((tmp_path / "p.json").read_text()) == data


def test_noise_is_optional(data):
    del data["noise"]
    p = LoopParams.from_json(data)
    assert p.noise is None
    assert "noise" not in json.loads(p.to_json())


@pytest.mark.parametrize("path, name", [
    (("r_ohm",), "r_ohm"),
    (("pump", "sink", "3"), "pump.sink.3"),
    (("tuning", "7"), "tuning.7"),
    (("cal_switch_ohm", "c1"), "cal_switch_ohm.c1"),
    (("noise", "pump_duty"), "noise.pump_duty"),
])
def test_missing_field_is_named(data, path, name):
    node = data
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    with pytest.raises(ValueError, match=name.replace(".", r"\.")):
        LoopParams.from_json(data)


@pytest.mark.parametrize("key, value", [
    ("c2_f", math.nan), ("r_ohm", -12.4e3), ("vmid_drive_a", 0.0), ("reference_hz", math.inf),
    ("divide", 16.5), ("reset_pulse_s", "3e-10"),
])
def test_bad_number_is_named(data, key, value):
    data[key] = value
    with pytest.raises(ValueError, match=key):
        LoopParams.from_json(data)


def test_bad_tables_fail(data):
    broken = copy.deepcopy(data)
    broken["tuning"]["2"][3][1] = -1e8
    with pytest.raises(ValueError, match=r"tuning\.2"):
        LoopParams.from_json(broken)

    broken = copy.deepcopy(data)
    broken["tuning"]["5"][1][0] = 0.30
    with pytest.raises(ValueError, match=r"tuning\.5"):
        LoopParams.from_json(broken)

    broken = copy.deepcopy(data)
    broken["pump"]["source"]["1"] = broken["pump"]["source"]["1"][:4]
    with pytest.raises(ValueError, match=r"pump\.source\.1"):
        LoopParams.from_json(broken)


def test_unknown_field_and_garbled_text_fail(data, tmp_path):
    data["kvco"] = -5e8
    with pytest.raises(ValueError, match="kvco"):
        LoopParams.from_json(data)
    with pytest.raises(ValueError):
        LoopParams.from_json('{"vdd": 1.2,')
    with pytest.raises(ValueError):
        LoopParams.from_json(tmp_path / "absent.json")


def test_tuning_interpolation(data):
    p = LoopParams.from_json(data)
    table = data["tuning"]["4"]

    # through the points, monotone between them
    for drop, frequency in table:
        assert p.f(4, drop) == pytest.approx(frequency, rel=1e-12)
    between = [p.f(4, 0.64 + 0.01 * k) for k in range(11)]
    assert all(b > a for a, b in zip(between, between[1:]))

    # straight lines beyond the window, on the end slope
    slope = -p.kvco(4, 0.84)
    assert p.f(4, 0.94) == pytest.approx(table[-1][1] + 0.1 * slope, rel=1e-12)
    assert p.f(4, 0.99) - p.f(4, 0.94) == pytest.approx(0.05 * slope, rel=1e-9)


def test_pump_table(data):
    p = LoopParams.from_json(data)
    source, sink = p.icp(2, 0.54)
    assert source == data["pump"]["source"]["2"][1]
    assert sink == data["pump"]["sink"]["2"][1]
    source, sink = p.icp(2, 0.59)
    assert source == pytest.approx(sum(data["pump"]["source"]["2"][1:3]) / 2, rel=1e-12)
    assert sink == pytest.approx(sum(data["pump"]["sink"]["2"][1:3]) / 2, rel=1e-12)


def test_lock_point_and_gain(data):
    p = LoopParams.from_json(data)
    band, drop, vctrl = p.lock_point()
    assert band == 4
    assert p.f(band, drop) == pytest.approx(500e6, rel=1e-9)
    assert vctrl == pytest.approx(1.2 - drop)

    # frequency falls as vctrl rises
    kvco = p.kvco(band, drop)
    step = 1e-4
    numeric = (p.f(band, drop - step) - p.f(band, drop + step)) / (2 * step)
    assert kvco < 0
    assert kvco == pytest.approx(numeric, rel=1e-4)
    assert kvco == pytest.approx(-536e6, rel=0.02)


def test_nearest_band_follows_the_table(data):
    assert LoopParams.from_json(data).nearest_band() == 4

    # band 3 made nearer than band 4, then band 5
    faster = copy.deepcopy(data)
    faster["tuning"]["3"][2][1] = 501e6
    assert LoopParams.from_json(faster).nearest_band() == 3
    slower = copy.deepcopy(data)
    slower["tuning"]["5"][2][1] = 499.5e6
    assert LoopParams.from_json(slower).nearest_band() == 5
