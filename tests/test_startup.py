import importlib.util

import numpy as np
import pytest

from kowlane import loop, spice
from kowlane.measure import MeasurementError

spec = importlib.util.spec_from_file_location("startup", spice.ROOT / "benches" / "startup.py")
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)


def fake_tuning(vmid_hz):
    asked = {}

    def tuning(env, folder, vmid_drop, drops):
        asked["drops"] = drops
        asked["start"] = vmid_drop
        return {band: [(0.652, hz)] for band, hz in vmid_hz.items()}, {}
    return tuning, asked


@pytest.mark.parametrize("vmid_hz, band", [({3: 470e6, 4: 520e6}, 4), ({3: 520e6, 4: 470e6}, 3)])
def test_band_is_the_nearest_to_500_mhz_at_vmid(monkeypatch, tmp_path, vmid_hz, band):
    tuning, asked = fake_tuning(vmid_hz)
    monkeypatch.setattr(startup.oscillator, "tuning", tuning)
    assert startup.search_band({}, tmp_path, 0.652) == band
    assert asked["drops"] == (0.652,)
    assert asked["start"] == 0.652


def run_bench(monkeypatch, tmp_path, enabled):
    env = dict(folder=tmp_path, vdd=1.2)
    monkeypatch.setattr(startup.spice, "environment", lambda: env)
    monkeypatch.setattr(startup.pump, "vmid_drop", lambda env, folder: 0.652)
    monkeypatch.setattr(startup, "search_band", lambda env, folder, vmid_drop: 4)
    runs = []

    def fake_startup(env, folder, band, start, stop, span, longest):
        runs.append((band, start, stop, span, longest))
        if enabled is None:
            raise MeasurementError("startup: 1 feedback edges in the last 128 ns")
        return enabled
    monkeypatch.setattr(startup.loop, "startup", fake_startup)
    startup.main()
    return runs


def test_bench_prints_every_startup_figure(monkeypatch, tmp_path, capsys):
    enabled = dict(first_oscillation=43.2e-9, vctrl_minus_vmid=-2.96e-3, vdd_minus_vmid=0.6509,
                   frequency=506.65e6, divide_ratio=16.0, end=450e-9)
    runs = run_bench(monkeypatch, tmp_path, enabled)
    assert runs == [(4, 10e-9, 300e-9, 128e-9, pytest.approx(10e-9 + 48 * 32e-9))]
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["lock_band"] == "4"
    assert figures["vmid_drop_v"] == "0.6520"
    assert figures["startup_first_oscillation_ns"] == "43.2"
    assert figures["startup_vctrl_minus_vmid_mv"] == "-2.96"
    assert figures["startup_vdd_minus_vmid_v"] == "0.6509"
    assert figures["startup_f_end_mhz"] == "506.65"
    assert figures["startup_divide_ratio"] == "16.000"
    assert figures["startup_run_ns"] == "450"
    assert {"band_cpu_s", "startup_cpu_s"} <= set(figures)


def test_bench_fails_when_the_run_gives_no_figures(monkeypatch, tmp_path):
    with pytest.raises(MeasurementError):
        run_bench(monkeypatch, tmp_path, None)


def test_run_ends_step_up_to_the_longest_run():
    ends = loop.run_ends(450e-9, 128e-9, 10e-9 + 48 * 32e-9)
    assert ends == pytest.approx([450e-9 + k * 128e-9 for k in range(9)])
    assert loop.run_ends(450e-9, 128e-9) == [450e-9]
    assert loop.run_ends(450e-9, 128e-9, 450e-9) == [450e-9]


def test_run_ends_refuse_a_run_that_ends_before_it_starts():
    with pytest.raises(ValueError):
        loop.run_ends(450e-9, 128e-9, 300e-9)
    with pytest.raises(ValueError):
        loop.run_ends(450e-9, 0, 1e-6)


def test_rising_edges_of_a_divider_that_has_not_started():
    time = np.linspace(0, 100e-9, 1001)
    assert len(loop.rising_edges(time, 0.1 * time / time[-1], 0.6)) == 0
    clock = np.where(np.sin(2 * np.pi * time / 32e-9) > 0, 1.2, 0.0)
    assert len(loop.rising_edges(time, clock, 0.6)) == 4
