import numpy as np
import pytest

from kowlane import balance, measure, settle

ICP = 20e-6


def run_of(zero, offsets, icp=ICP, start=1e-12):
    """Stored-charge samples of a pump that draws icp per second of offset past zero."""
    offsets = np.asarray(offsets, dtype=float)
    stored = -icp * (offsets - zero)
    return np.concatenate([[start], start + np.cumsum(stored)])


# the balance point

def test_known_zero_and_slope():
    offsets = np.linspace(250e-12, -20e-12, 16)
    fit = balance.charge_zero(offsets, run_of(80e-12, offsets))
    assert fit["zero"] == pytest.approx(80e-12, abs=1e-15)
    assert fit["slope"] == pytest.approx(-ICP, rel=1e-9)
    assert fit["residual"] == pytest.approx(0, abs=1e-20)


def test_twice_the_current_keeps_the_zero_and_doubles_the_slope():
    offsets = np.linspace(250e-12, -20e-12, 16)
    fit = balance.charge_zero(offsets, run_of(80e-12, offsets, icp=2 * ICP))
    assert fit["zero"] == pytest.approx(80e-12, abs=1e-15)
    assert fit["slope"] == pytest.approx(-2 * ICP, rel=1e-9)


def test_early_zero_keeps_its_sign():
    offsets = np.linspace(100e-12, -150e-12, 16)
    assert balance.charge_zero(offsets, run_of(-40e-12, offsets))["zero"] == pytest.approx(-40e-12, abs=1e-15)


def test_each_cycle_pairs_with_the_charge_stored_after_its_edge():
    # a ringing approach, so that a pairing off by one cycle moves the zero
    k = np.arange(16)
    offsets = 80e-12 + 170e-12 * np.exp(-k / 4) * np.cos(0.6 * k)
    charges = run_of(80e-12, offsets)
    assert balance.charge_zero(offsets, charges)["zero"] == pytest.approx(80e-12, abs=1e-15)
    shifted = np.concatenate([charges[:1], charges[:-1]])
    assert abs(balance.charge_zero(offsets, shifted)["zero"] - 80e-12) > 5e-12


def test_swapped_sign_fails():
    offsets = np.linspace(250e-12, -20e-12, 16)
    with pytest.raises(measure.MeasurementError, match="swapped"):
        balance.charge_zero(offsets, -run_of(80e-12, offsets))


def test_zero_outside_the_run_fails():
    offsets = np.linspace(250e-12, 120e-12, 16)
    with pytest.raises(measure.MeasurementError, match="outside"):
        balance.charge_zero(offsets, run_of(80e-12, offsets))


@pytest.mark.parametrize("offsets, charges", [
    (np.linspace(1e-10, 0, 16), np.zeros(16)),
    (np.linspace(1e-10, 0, 4), np.zeros(5)),
    (np.full(16, 5e-11), np.zeros(17)),
    (np.r_[np.linspace(1e-10, 0, 15), np.nan], np.zeros(17)),
    ("garbled", np.zeros(17)),
])
def test_missing_or_garbled_input_fails(offsets, charges):
    with pytest.raises(measure.MeasurementError):
        balance.charge_zero(offsets, charges)


# the stored charge

def test_stored_charge_counts_both_capacitors_to_vdd():
    time = np.array([0.0, 1e-9, 2e-9])
    zero = np.array([0.60, 0.61, 0.62])
    vctrl = np.array([0.62, 0.62, 0.70])
    charge = balance.stored_charge(time, zero, vctrl, 1.2, 70e-12, 2e-12, [0.0, 2e-9])
    assert charge == pytest.approx([70e-12 * -0.60 + 2e-12 * -0.58, 70e-12 * -0.58 + 2e-12 * -0.50])


def test_stored_charge_outside_the_run_fails():
    time = np.array([0.0, 1e-9])
    with pytest.raises(measure.MeasurementError):
        balance.stored_charge(time, [0.6, 0.6], [0.6, 0.6], 1.2, 70e-12, 2e-12, [0.0, 2e-9])
    with pytest.raises(measure.MeasurementError):
        balance.stored_charge(time, [0.6, 0.6], [0.6, 0.6], 1.2, 0.0, 2e-12, [0.0, 1e-9])


# the deck

def test_top_with_the_divider_keeps_it_on_a_fitted_clock():
    text = settle.top((settle.spice.ROOT / "circuits" / "kowlane.spice").read_text(), divider=True)
    assert "xosc vdd vss ibias_ring vctrl divclk fitted_oscillator" in text
    assert ".subckt kowlane_divider vdd vss ref en cal cp_en div_rstb band0" in text
    for gone in ("xring", "xph0", "xph3"):
        assert gone not in text
    for kept in ("xpfd", "xcp", "xlpf", "xbias", "xdiv ", "xwdivclk", "xwfb"):
        assert kept in text


def test_oscillator_follows_the_fitted_curve():
    text = balance.oscillator([(0.54, 450e6), (0.64, 500e6), (0.74, 550e6)], 1.2, "xringbias ibias ibias vdd vdd d")
    assert "xringbias" in text and "sg13g2_buf_2" in text
    drops = text.split("cntl_array=[")[1].split("]")[0].split()
    frequencies = text.split("freq_array=[")[1].split("]")[0].split()
    curve = dict(zip((float(d) for d in drops), (float(f) for f in frequencies)))
    assert curve[0.64] == pytest.approx(500e6)
