import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import frequency, timedomain
from model.params import LoopParams

EXAMPLE = Path(__file__).parent / "cases" / "model_example.json"
DROPS = [0.44, 0.54, 0.64, 0.74, 0.84]


def linear_loop(kvco=500e6, icp=20e-6, r=12e3, c1=60e-12, c2=2e-12, **changes):
    """A loop with a straight tuning line and a flat pump, the same in every band."""
    data = json.loads(EXAMPLE.read_text())
    data["tuning"] = {str(b): [[d, 500e6 + kvco * (d - 0.64)] for d in DROPS] for b in range(8)}
    data["pump"]["source"] = {str(b): [icp] * 5 for b in range(8)}
    data["pump"]["sink"] = {str(b): [icp] * 5 for b in range(8)}
    data.update(r_ohm=r, c1_f=c1, c2_f=c2, **changes)
    return LoopParams.from_json(data)


def geometric_loop(fc=1e6, ratio=30.0, **changes):
    """Zero and pole placed a factor sqrt(1 + C1/C2) either side of fc, with |G(fc)| = 1."""
    b = 1 + ratio
    wc = 2 * math.pi * fc
    c2 = 2e-12
    c1 = ratio * c2
    r = math.sqrt(b) / (wc * c1)
    kvco = 500e6
    icp = 16 * wc ** 2 * (c1 + c2) / (math.sqrt(b) * kvco)
    return linear_loop(kvco=kvco, icp=icp, r=r, c1=c1, c2=c2, **changes)


def test_known_margin_of_a_geometric_loop():
    p = geometric_loop()
    result = frequency.margin(p, band=4, vctrl=0.56, delay=False, pole=False)
    b = 31
    expected = math.degrees(math.atan(math.sqrt(b)) - math.atan(1 / math.sqrt(b)))
    assert result["crossover_hz"] == pytest.approx(1e6, rel=1e-6)
    assert result["phase_margin_deg"] == pytest.approx(expected, abs=0.1)
    assert result["phase_margin_deg"] == pytest.approx(69.64, abs=0.1)


def test_replica_pole_at_twenty_times_crossover():
    p = geometric_loop(replica_pole_hz=20e6)
    without = frequency.margin(p, band=4, vctrl=0.56, delay=False, pole=False)
    with_pole = frequency.margin(p, band=4, vctrl=0.56, delay=False, pole=True)
    cost = without["phase_margin_deg"] - with_pole["phase_margin_deg"]
    assert cost == pytest.approx(math.degrees(math.atan(1 / 20)), abs=0.02)
    assert cost == pytest.approx(2.86, abs=0.02)


def test_sampling_delay_costs_half_a_reference_period():
    p = geometric_loop(reference_hz=31.25e6)
    without = frequency.margin(p, band=4, vctrl=0.56, delay=False, pole=False)
    delayed = frequency.margin(p, band=4, vctrl=0.56, delay=True, pole=False)
    expected = math.degrees(2 * math.pi * 1e6 * 0.5 / 31.25e6)
    assert without["phase_margin_deg"] - delayed["phase_margin_deg"] == pytest.approx(expected, abs=0.01)
    assert delayed["crossover_hz"] == pytest.approx(without["crossover_hz"], rel=1e-9)


def test_twice_the_pump_current_raises_the_crossover():
    low = frequency.margin(geometric_loop())
    high_data = json.loads(geometric_loop().to_json())
    for side in ("source", "sink"):
        high_data["pump"][side] = {b: [2 * i for i in v] for b, v in high_data["pump"][side].items()}
    high = frequency.margin(LoopParams.from_json(high_data))
    assert 1.5 < high["crossover_hz"] / low["crossover_hz"] < 2.0
    assert high["icp_a"] == pytest.approx(2 * low["icp_a"])


def test_margin_of_the_example_uses_the_lock_point():
    p = LoopParams.from_json(EXAMPLE)
    result = frequency.margin(p)
    assert result["band"] == 4
    assert p.f(4, p.vdd - result["vctrl_v"]) == pytest.approx(500e6, rel=1e-9)
    assert result["kvco_hz_per_v"] == pytest.approx(536e6, rel=0.02)
    assert 1.2e6 < result["crossover_hz"] < 1.8e6

    # the -3 dB point: closed-loop gain 1/sqrt(2) there, above it just below
    g = frequency.open_loop(p, result["closed_loop_bw_hz"] * np.array([0.99, 1.0]))
    closed = np.abs(g / (1 + g))
    assert closed[1] == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert closed[0] > closed[1]


def closed_loop_offsets(p, step, cycles, delay):
    """Reference-edge offsets after a phase step, from the closed loop's step response."""
    omega = 2 * math.pi * np.linspace(1.0, 200e6, 400001)
    g = frequency.open_loop(p, omega / (2 * math.pi), delay=delay)
    closed = g / (1 + g)
    period = 1 / p.reference_hz

    # The sampled loop gets its first pulse at the first reference edge, a whole
    # period's charge at once, so it runs half a period ahead of the continuous one.
    times = (np.arange(cycles) + 0.5) * period
    response = [2 / math.pi * np.trapezoid(closed.real / omega * np.sin(omega * t), omega) for t in times]
    return step * (1 - np.array(response))


def test_time_domain_small_step_agrees_with_the_closed_loop():
    p = LoopParams.from_json(EXAMPLE)
    band, _, vctrl = p.lock_point()
    step = 20e-12
    sampled = timedomain.phase_step_response(p, band, vctrl, 500e6, step, 60)
    continuous = closed_loop_offsets(p, step, 60, delay=False)

    assert np.max(np.abs(sampled - continuous)) < 0.03 * step
    assert sampled.min() == pytest.approx(continuous.min(), rel=0.1)
    assert abs(int(np.argmin(sampled)) - int(np.argmin(continuous))) <= 1
