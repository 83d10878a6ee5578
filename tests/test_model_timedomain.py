import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

from model import timedomain
from model.params import LoopParams

EXAMPLE = Path(__file__).parent / "cases" / "model_example.json"
PERIOD = 32e-9


@pytest.fixture(scope="module")
def p():
    return LoopParams.from_json(EXAMPLE)


def scaled_gain(p, factor):
    """The same corner with the ring's gain scaled about 500 MHz."""
    data = json.loads(p.to_json())
    for band, points in data["tuning"].items():
        data["tuning"][band] = [[drop, 500e6 + factor * (f - 500e6)] for drop, f in points]
    return LoopParams.from_json(data)


def test_lock_from_a_two_nanosecond_step(p):
    band, _, vctrl = p.lock_point()
    offsets = timedomain.phase_step_response(p, band, vctrl, 500e6, 2e-9, 200)
    assert offsets[0] == pytest.approx(2e-9, abs=10e-12)
    assert offsets[1] < offsets[0] - 200e-12
    assert abs(offsets[-1]) < 20e-12


def test_feedback_ahead_slows_the_ring(p):
    band, _, vctrl = p.lock_point()
    offsets = timedomain.phase_step_response(p, band, vctrl, 500e6, -2e-9, 40)
    assert offsets[0] == pytest.approx(-2e-9, abs=10e-12)
    assert offsets[1] > offsets[0] + 200e-12


def test_up_sinks_charge_from_vctrl(p):
    band, drop, vctrl = p.lock_point()
    loop = timedomain.Loop(p, band, vctrl)
    loop.set_controls(div_rstb=0)
    loop.advance(110e-9, [10e-9])
    state = loop.state()
    _, sink = p.icp(band, drop)
    charge = (state["vctrl"] - vctrl) * p.c2_f + (state["c1_v"] - vctrl) * p.c1_f
    assert charge == pytest.approx(-sink * 100e-9, rel=0.01)
    assert state["osc_hz"] > 500e6


def test_divider_release_and_enable(p):
    loop = timedomain.Loop(p, 4, 0.6, enabled=False)
    loop.clamp_hz = 500e6
    assert loop.advance(50e-9)["fb_edges"] == []
    assert loop.state()["osc_phase_cycles"] == 0

    # ring runs from 50 ns, divider held until 61 ns: edges at 52, 54 ... ns
    loop.set_controls(en=1)
    assert loop.advance(61e-9)["fb_edges"] == []
    loop.set_controls(div_rstb=1)
    fb = loop.advance(130e-9)["fb_edges"]
    assert fb == pytest.approx([62e-9 + 15 * 2e-9 + 0.3e-9, 62e-9 + 31 * 2e-9 + 0.3e-9], abs=1e-15)


def test_frequency_offset_adds_to_the_ring(p):
    band, _, vctrl = p.lock_point()
    loop = timedomain.Loop(p, band, vctrl)
    loop.set_controls(cp_en=0)
    loop.frequency_offset = lambda t: 5e6
    fb = loop.advance(2e-6)["fb_edges"]
    assert 16 * (len(fb) - 1) / (fb[-1] - fb[0]) == pytest.approx(505e6, rel=1e-6)


def longest_ok_run(p, clamp_hz, cycles):
    band, _, vctrl = p.lock_point()
    loop = timedomain.Loop(p, band, vctrl)
    loop.clamp_hz = clamp_hz
    first = p.divide / 500e6 + p.divider_delay_s
    refs = [first + n * PERIOD for n in range(cycles)]
    level, longest, run = 0, 0, 0
    for ref in refs:
        for _, level in loop.advance(ref, [ref])["phase_ok"]:
            pass
        run = run + 1 if level else 0
        longest = max(longest, run)
    return longest


def test_clamped_ring_never_holds_phase_ok(p):
    assert longest_ok_run(p, 505e6, 400) < 64
    assert longest_ok_run(p, None, 100) > 90


def test_cal_pulls_to_vmid_at_the_drive_limit(p):
    loop = timedomain.Loop(p, 4, 0.0, c1_v=0.0)
    loop.set_controls(en=1, cal=1, cp_en=0, div_rstb=1)

    # while the driver is at its limit the filter gains exactly its current
    loop.advance(0.4e-6)
    state = loop.state()
    charge = state["vctrl"] * p.c2_f + state["c1_v"] * p.c1_f
    assert charge == pytest.approx(p.vmid_drive_a * 0.4e-6, rel=1e-6)

    loop.advance(0.8e-6)
    assert loop.state()["vctrl"] == pytest.approx(p.vmid, abs=5e-3)
    assert loop.state()["c1_v"] == pytest.approx(p.vmid, abs=5e-3)


def test_set_params_keeps_state(p):
    band, _, vctrl = p.lock_point()
    loop = timedomain.Loop(p, band, vctrl)
    loop.advance(100e-9, [33e-9, 65e-9, 97e-9])
    before = loop.state()
    loop.set_params(scaled_gain(p, 2.0))
    after = loop.state()
    assert after["vctrl"] == before["vctrl"] and after["osc_phase_cycles"] == before["osc_phase_cycles"]


def test_advance_refuses_bad_edges(p):
    loop = timedomain.Loop(p, 4, 0.55)
    loop.advance(50e-9)
    with pytest.raises(ValueError):
        loop.advance(100e-9, [40e-9])
    with pytest.raises(ValueError):
        loop.advance(100e-9, [80e-9, 70e-9])
    with pytest.raises(ValueError):
        loop.advance(100e-9, [120e-9])
    with pytest.raises(ValueError):
        loop.advance(40e-9)


def test_agreement(p):
    band, _, vctrl = p.lock_point()
    model = timedomain.phase_step_response(p, band, vctrl, 500e6, 2e-9, 24)
    assert timedomain.agreement_pct(model, model, 2e-9) == 0

    doubled = timedomain.phase_step_response(scaled_gain(p, 2.0), band, vctrl, 500e6, 2e-9, 24)
    assert timedomain.agreement_pct(model, doubled, 2e-9) > 30
    assert timedomain.agreement_pct(doubled, model, -2e-9) > 30

    with pytest.raises(ValueError):
        timedomain.agreement_pct(model[:7], doubled, 2e-9)
    broken = model.copy()
    broken[3] = math.nan
    with pytest.raises(ValueError):
        timedomain.agreement_pct(broken, doubled, 2e-9)
    with pytest.raises(ValueError):
        timedomain.agreement_pct(model, doubled, 0.0)


def test_ring_phase_follows_the_exact_trajectory(p):
    # straight tuning line and a flat pump, so the ring's phase is one more linear state
    data = json.loads(p.to_json())
    kvco, icp = 500e6, 24e-6
    data["tuning"] = {b: [[d, 500e6 + kvco * (d - 0.64)] for d, _ in points] for b, points in data["tuning"].items()}
    data["pump"]["sink"] = {b: [icp] * 5 for b in data["pump"]["sink"]}
    flat = LoopParams.from_json(data)
    loop = timedomain.Loop(flat, 4, 0.56)
    loop.reach = (0.0, flat.vdd)
    loop.set_controls(div_rstb=0)
    loop.advance(310e-9, [10e-9])

    r, c1, c2, pole = flat.r_ohm, flat.c1_f, flat.c2_f, 2 * math.pi * flat.replica_pole_hz
    a = np.zeros((5, 5))
    a[0, :2] = [-1 / (r * c2), 1 / (r * c2)]
    a[0, 4] = -icp / c2
    a[1, :2] = [1 / (r * c1), -1 / (r * c1)]
    a[2, [0, 2]] = [pole, -pole]
    a[3, 2] = -kvco
    a[3, 4] = 500e6 + kvco * (1.2 - 0.64)
    x = expm(a * 300e-9) @ np.array([0.56, 0.56, 0.56, 0.0, 1.0])
    expected = 500e6 * 10e-9 + x[3]
    assert loop.state()["vctrl"] == pytest.approx(x[0], abs=1e-9)
    assert loop.state()["osc_phase_cycles"] == pytest.approx(expected, abs=2e-5)
    assert expected > 160


def test_ring_holds_the_window_edge_and_nodes_stop_at_the_rails(p):
    loop = timedomain.Loop(p, 4, p.vdd - 0.64)
    loop.set_controls(div_rstb=0)
    loop.advance(4e-6, [10e-9])

    # the reference's up pulse never ends, so the pump sinks vctrl to the rail
    assert loop.state()["vctrl"] == 0.0
    high = max(p.pump["drops"])
    assert loop.state()["osc_hz"] == pytest.approx(p.f(4, high), rel=1e-9)
    assert loop.state()["osc_hz"] < p.f(4, p.vdd)
