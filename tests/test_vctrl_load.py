import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from kowlane import lpf, measure, oscillator, pump, spice
from model import frequency, noise, timedomain
from model.params import NOISE_FIELDS, LoopParams, vctrl_capacitance

# Left out of sys.modules, because tests/test_blocks.py registers the bench there for its workers.
spec = importlib.util.spec_from_file_location("blocks_bench", spice.ROOT / "benches" / "blocks.py")
blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(blocks)

EXAMPLE = Path(__file__).parent / "cases" / "model_example.json"
SWEEP = np.logspace(5, 7, 21)
ENV = dict(vdd=1.2, header="* header\n", netlist=".subckt ring vdd vss\n.ends ring\n")


def node(capacitance, conductance=1e-6, frequency=SWEEP):
    return conductance + 2j * math.pi * np.asarray(frequency) * capacitance


def bias_points(count=4):
    return [{name: 0.6 + 0.01 * m + 0.001 * k for k, name in enumerate(oscillator.NODES)} for m in range(count)]


def example(**changes):
    data = json.loads(EXAMPLE.read_text())
    data.update(changes)
    return LoopParams.from_json(data)


# reading the node

def test_capacitance_of_a_known_node():
    assert lpf.capacitance_at(SWEEP, node(0.4e-12), 1e6) == pytest.approx(0.4e-12, rel=1e-9)


def test_capacitance_between_sweep_points_follows_a_log_scale():
    sweep = np.array([1e5, 1e7])
    admittance = 2j * math.pi * sweep * np.array([0.2e-12, 0.6e-12])
    assert lpf.capacitance_at(sweep, admittance, 1e6) == pytest.approx(0.4e-12, rel=1e-9)


@pytest.mark.parametrize("frequency, admittance, at", [
    (SWEEP, -node(0.4e-12), 1e6),
    (SWEEP, node(0.4e-12), 2e7),
    (SWEEP, node(0.4e-12), 5e4),
    (SWEEP[::-1], node(0.4e-12, frequency=SWEEP[::-1]), 1e6),
    (SWEEP, node(0.4e-12)[:-1], 1e6),
    (SWEEP, np.where(SWEEP == 1e6, np.nan, node(0.4e-12)), 1e6),
])
def test_a_bad_reading_fails(frequency, admittance, at):
    with pytest.raises(measure.MeasurementError):
        lpf.capacitance_at(frequency, admittance, at)


# the deck and its run

def test_deck_holds_every_bias_point_in_turn():
    points = bias_points(3)
    text = lpf.vctrl_load_deck(ENV, 5, 0.64, points)
    assert "vprobe vctrl 0 dc 0.56 ac 1" in text
    assert "vband0 band0 0 1.2" in text and "vband1 band1 0 0" in text and "vband2 band2 0 1.2" in text
    assert text.count("ac dec 10 100000 1e+07") == 3
    assert f"alter vhn3 dc = {points[2]['n3']:.6g}" in text
    assert "wrdata load2.txt" in text and "<<" not in text
    assert text.rstrip().endswith(".end")


def fake_run(loads):
    def run(deck, folder, name):
        for m, capacitance in enumerate(loads):
            admittance = node(capacitance)
            # the probe's current flows out of vctrl, against the admittance
            rows = "".join(f" {f:.8e} {-y.real:.8e} {-y.imag:.8e}\n" for f, y in zip(SWEEP, admittance))
            (Path(folder) / f"load{m}.txt").write_text(" frequency real(i(vprobe)) imag(i(vprobe))\n" + rows)
    return run


def test_load_is_the_mean_over_the_cycle(tmp_path, monkeypatch):
    monkeypatch.setattr(lpf.spice, "run", fake_run([0.42e-12, 0.30e-12, 0.38e-12, 0.50e-12]))
    found = lpf.vctrl_load(ENV, tmp_path, 4, 0.64, bias_points(4))
    assert found["mean"] == pytest.approx(0.40e-12, rel=1e-6)
    assert (found["low"], found["high"]) == (pytest.approx(0.30e-12, rel=1e-6), pytest.approx(0.50e-12, rel=1e-6))


def test_a_missing_bias_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lpf.spice, "run", fake_run([0.4e-12, 0.4e-12]))
    with pytest.raises(measure.MeasurementError):
        lpf.vctrl_load(ENV, tmp_path, 4, 0.64, bias_points(3))
    with pytest.raises(measure.MeasurementError):
        lpf.vctrl_load(ENV, tmp_path, 4, 0.64, [])


# the load in the model

def test_load_adds_to_c2_everywhere_the_model_reads_it():
    loaded = example(c2_f=2.0e-12, vctrl_load_f=0.4e-12)
    merged = example(c2_f=2.4e-12, vctrl_load_f=0.0)
    assert vctrl_capacitance(loaded) == pytest.approx(2.4e-12)
    assert frequency.margin(loaded) == pytest.approx(frequency.margin(merged))
    spot = np.logspace(4, 7, 7)
    for name, values in noise.transfers(loaded, spot).items():
        assert values == pytest.approx(noise.transfers(merged, spot)[name]), name
    assert timedomain._networks(loaded)["cal"].lam == pytest.approx(timedomain._networks(merged)["cal"].lam)


def test_load_takes_phase_margin():
    assert frequency.margin(example(vctrl_load_f=0.4e-12))["phase_margin_deg"] < \
        frequency.margin(example(vctrl_load_f=0.0))["phase_margin_deg"] - 1


def test_a_file_without_the_load_fails():
    data = json.loads(EXAMPLE.read_text())
    del data["vctrl_load_f"]
    with pytest.raises(ValueError, match="vctrl_load_f"):
        LoopParams.from_json(data)


@pytest.mark.parametrize("value", [-0.4e-12, math.nan, "0.4p"])
def test_a_negative_or_garbled_load_fails(value):
    with pytest.raises(ValueError, match="vctrl_load_f"):
        example(vctrl_load_f=value)


def test_load_survives_a_round_trip():
    p = example(vctrl_load_f=0.4e-12)
    assert LoopParams.from_json(p.to_json()).vctrl_load_f == 0.4e-12


def test_blocks_bench_writes_the_load():
    drops = list(pump.WINDOW)
    table = {band: [(drop, 400e6 + 50e6 * band + 500e6 * (drop - 0.44)) for drop in drops] for band in range(8)}
    rows = [(band, drop, 20e-6, 19e-6, 0.0) for band in range(8) for drop in drops]
    data = blocks.loop_params(
        dict(corner="tt", vdd=1.2, temp=27.0, netlist=".subckt ring a\n.ends ring\n"), table, {"rows": rows}, dict(r=12.4e3, c1=70e-12, c2=2.0e-12),
        {"delay_ps": 300.0}, dict(up_min_width_ps=300.0, dn_min_width_ps=280.0, sample_delay_ps=1500.0), 0.64,
        dict(vmid_drive=60e-6, c1_switch=1e3, vctrl_switch=4e3), {"df_dvdd": 200e6}, 400e6,
        {name: 0.5 for name in NOISE_FIELDS}, 0.4e-12)
    assert data["vctrl_load_f"] == 0.4e-12
    assert vctrl_capacitance(LoopParams.from_json(data)) == pytest.approx(2.4e-12)
