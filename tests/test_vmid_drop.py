import pytest

from kowlane import measure, oscillator, pump, temperature

ENV = dict(header="* tt\n.temp 27\n.param vdd=1.2\n", netlist=".subckt bias\n.ends bias\n", vdd=1.2)


def fake_run(log):
    def run(deck, folder, name):
        return log
    return run


def log_for(values):
    lines = ["Circuit: Kowlane bias block alone"]
    for k, (drop, cp, ring) in enumerate(values):
        lines += [f"drop{k} = {drop:e}", f"cp{k} = {cp:e}", f"ring{k} = {ring:e}"]
    return "\n".join(lines) + "\n"


def test_drops_are_read_per_supply_in_order(monkeypatch, tmp_path):
    monkeypatch.setattr(pump.spice, "run", fake_run(log_for([(0.650, 7e-6, 10e-6), (0.645, 7e-6, 10e-6),
                                                             (0.655, 7e-6, 10e-6)])))
    drops = pump.vmid_drops(ENV, tmp_path, [1.2, 1.14, 1.26])
    assert drops == {1.2: pytest.approx(0.650), 1.14: pytest.approx(0.645), 1.26: pytest.approx(0.655)}
    monkeypatch.setattr(pump.spice, "run", fake_run(log_for([(0.655, 7e-6, 10e-6), (0.645, 7e-6, 10e-6)])))
    assert pump.vmid_drops(ENV, tmp_path, [1.26, 1.14]) == {1.26: pytest.approx(0.655), 1.14: pytest.approx(0.645)}


def test_the_corner_drop_is_the_one_at_its_own_supply(monkeypatch, tmp_path):
    monkeypatch.setattr(pump.spice, "run", fake_run(log_for([(0.6131, 7e-6, 10e-6)])))
    assert pump.vmid_drop(dict(ENV, vdd=1.26), tmp_path) == pytest.approx(0.6131)


def test_a_dead_bias_block_is_no_drop(monkeypatch, tmp_path):
    monkeypatch.setattr(pump.spice, "run", fake_run(log_for([(0.0, 1e-12, 1e-12)])))
    with pytest.raises(measure.MeasurementError):
        pump.vmid_drop(ENV, tmp_path)


@pytest.mark.parametrize("log", ["", "drop0 = 6.5e-01\n", "drop0 = 6.5e-01\ncp0 = 7e-06\nring1 = 1e-05\n"])
def test_a_missing_figure_fails(monkeypatch, tmp_path, log):
    monkeypatch.setattr(pump.spice, "run", fake_run(log))
    with pytest.raises(measure.MeasurementError):
        pump.vmid_drop(ENV, tmp_path)


def test_no_supply_fails(tmp_path):
    with pytest.raises(ValueError):
        pump.vmid_drops(ENV, tmp_path, [])


def test_the_deck_steps_the_supply_and_keeps_the_loads():
    text = pump.decks.fill("vmid_drop", header=ENV["header"], netlist=ENV["netlist"], vdd=1.2,
                           points=["alter vsup dc = 1.14", "op"])
    assert "xlpf vdd 0 en vctrl cal vmid lpf" in text
    assert "alter vsup dc = 1.14" in text


def test_band_is_picked_between_tuning_points():
    # at a drop of 0.61 band 3 runs at 494 MHz and band 4 at 510 MHz; at 0.64 band 4 is the nearer
    table = {3: [(0.54, 460e6), (0.64, 510e6)], 4: [(0.54, 476e6), (0.64, 526e6)]}
    assert oscillator.frequency_at(table[3], 0.61) == pytest.approx(495e6)
    assert oscillator.nearest_band(table, 0.61) == 3
    assert oscillator.nearest_band(table, 0.54) == 4
    assert oscillator.nearest_band({4: table[3], 3: table[4]}, 0.61) == 4
    with pytest.raises(measure.MeasurementError):
        oscillator.frequency_at([], 0.61)


def test_at_supply_moves_the_header_and_the_supply():
    env = temperature.at_supply(ENV, 1.26)
    assert env["vdd"] == 1.26
    assert ".param vdd=1.26" in env["header"] and ".param vdd=1.2\n" not in env["header"]
    assert ENV["vdd"] == 1.2
