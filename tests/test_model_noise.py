import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import frequency, noise
from model.params import LoopParams

EXAMPLE = Path(__file__).parent / "cases" / "model_example.json"


@pytest.fixture
def p():
    return LoopParams.from_json(EXAMPLE)


def with_noise(p, **changes):
    data = json.loads(p.to_json())
    data["noise"].update(changes)
    return LoopParams.from_json(data)


def test_free_ring_integrates_to_the_known_jitter():
    f = np.logspace(6, math.log10(15e6), noise.POINTS)
    ring = dict(ring_l1m_dbc=-95.0, ring_flicker_corner_hz=0.0)
    assert noise.rms_jitter_ps(f, noise.ssb_to_psd(noise.ring_dbc(ring, f)), 500e6) == pytest.approx(7.73, abs=0.01)


def test_ring_flicker_region():
    ring = dict(ring_l1m_dbc=-101.0, ring_flicker_corner_hz=3e5)
    assert noise.ring_dbc(ring, 3e7)[()] == pytest.approx(-101 - 29.54 + 0.04, abs=0.01)
    assert noise.ring_dbc(ring, 3e5)[()] == pytest.approx(-101 + 10.46 + 3.01, abs=0.01)
    assert noise.ring_dbc(ring, 30)[()] - noise.ring_dbc(ring, 300)[()] == pytest.approx(30, abs=0.01)


def test_reference_profile():
    assert noise.reference_dbc(1e4)[()] == pytest.approx(-139.59, abs=0.01)
    assert noise.reference_dbc(1e7)[()] == pytest.approx(-149.96, abs=0.01)


def test_transfers_have_the_right_shape(p):
    point = frequency.operating_point(p)
    icp = point["icp_a"]
    gains = noise.transfers(p, np.array([1e3, 2e8]), point)

    # ring high-passed, reference low-passed with N^2 in band
    assert gains["ring"][0] < 1e-4 and gains["ring"][1] == pytest.approx(1, rel=0.01)
    assert gains["reference"][0] == pytest.approx(16 ** 2, rel=0.01) and gains["reference"][1] < 1e-3

    # in band the pump is read as a phase error of 2 pi N / Icp per ampere
    assert math.sqrt(gains["pump"][0]) == pytest.approx(2 * math.pi * 16 / icp, rel=0.01)

    # in band a volt at the ring's input is cancelled by the pump through C1 + C2
    omega = 2 * math.pi * 1e3
    expected = 2 * math.pi * 16 * omega * (p.c1_f + p.c2_f) / icp
    assert math.sqrt(gains["bias"][0]) == pytest.approx(expected, rel=0.01)

    # the resistor reaches vctrl through C1 against C2 in band, and through R against C2 far out
    assert gains["resistor"][0] / gains["bias"][0] == pytest.approx((p.c1_f / (p.c1_f + p.c2_f)) ** 2, rel=1e-3)
    far = 1 / (2 * math.pi * 2e8 * p.r_ohm * p.c2_f) ** 2
    assert gains["resistor"][1] / gains["bias"][1] == pytest.approx(far, rel=0.02)


def test_jitter_total_and_shares(p):
    result = noise.jitter(p)
    shares = result["shares"]
    assert set(shares) == {"ring", "pump", "resistor", "bias", "reference"}
    assert result["total_ps"] == pytest.approx(math.sqrt(sum(v ** 2 for v in shares.values())))
    assert shares["ring"] > shares["resistor"] > shares["bias"] > shares["pump"]
    assert result["total_ps"] < 15

    # each share moves with its own source only
    louder = noise.jitter(with_noise(p, ring_l1m_dbc=-101 + 10 * math.log10(4)))["shares"]
    assert louder["ring"] == pytest.approx(2 * shares["ring"], rel=1e-9)
    assert louder["pump"] == shares["pump"]
    doubled = noise.jitter(with_noise(p, pump_duty=0.04, resistor_v2_per_hz=4 * 2.05e-16))["shares"]
    assert doubled["pump"] == pytest.approx(2 * shares["pump"], rel=1e-9)
    assert doubled["resistor"] == pytest.approx(2 * shares["resistor"], rel=1e-9)
    assert doubled["bias"] == shares["bias"]


def test_jitter_needs_the_noise_figures(p):
    data = json.loads(p.to_json())
    del data["noise"]
    with pytest.raises(ValueError, match="noise"):
        noise.jitter(LoopParams.from_json(data))


def test_ripple_far_above_the_loop(p):
    # at 100 MHz the loop does nothing: 2 * (df/dvdd * A / f) / (2 pi f0)
    expected = 2 * (2.14e8 * 0.02 / 1e8) / (2 * math.pi * 500e6) * 1e12
    assert noise.ripple_dj(p, 0.02, 1e8) == pytest.approx(expected, rel=0.01)
    assert noise.ripple_dj(p, 0.04, 1e8) == pytest.approx(2 * expected, rel=0.01)


def test_ripple_is_suppressed_inside_the_loop(p):
    unsuppressed = 2 * (2.14e8 * 0.02 / 1e4) / (2 * math.pi * 500e6) * 1e12
    assert noise.ripple_dj(p, 0.02, 1e4) < 0.01 * unsuppressed
    g = frequency.open_loop(p, 1e6)
    expected = 2 * (2.14e8 * 0.02 / 1e6) * abs(1 / (1 + g)) / (2 * math.pi * 500e6) * 1e12
    assert noise.ripple_dj(p) == pytest.approx(expected, rel=1e-9)
