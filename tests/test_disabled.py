import math

import numpy as np
import pytest

from kowlane import disabled
from kowlane.measure import MeasurementError


def state_text(name, supply=2.2e-7, level=1.2, skip=()):
    lines = [f"@@state {name}", f"-i(vsupply) = {supply:e}"]
    for node in disabled.OUTPUTS + disabled.PROBES:
        if node not in skip:
            lines.append(f"v({node}) = {level:e}")
    return "\n".join(lines) + "\n"


def test_each_state_gives_its_supply_and_levels():
    log = "Circuit: x\n" + state_text("reset", 2e-7) + "Note: ok\n" + state_text("held", 3e-7, 1.0)
    found = disabled.parse(log)
    assert found["reset"]["supply"] == pytest.approx(2e-7)
    assert found["held"]["supply"] == pytest.approx(3e-7)
    assert found["held"]["ph3"] == pytest.approx(1.0)
    assert found["reset"]["fb"] == pytest.approx(1.2)


def test_a_state_that_printed_nothing_fails():
    with pytest.raises(MeasurementError, match="state held"):
        disabled.parse(state_text("reset"))


def test_a_missing_node_fails():
    log = state_text("reset") + state_text("held", skip=("fb",))
    with pytest.raises(MeasurementError, match="fb"):
        disabled.parse(log)


def test_a_value_that_is_not_finite_fails():
    log = state_text("reset") + state_text("held", supply=math.nan)
    with pytest.raises(MeasurementError, match="not finite"):
        disabled.parse(log)


def test_the_deck_runs_one_operating_point_a_state():
    env = dict(header="* h\n", netlist="* n\n", vdd=1.2)
    text = disabled.deck(env)
    assert text.count("\nop\n") == len(disabled.STATES)
    assert "alter vref dc = 1.2" in text and "alter vband2 dc = 1.2" in text
    assert text.count("destroy all") == len(disabled.STATES)


def test_settled_from_is_the_first_point_of_the_last_stretch_within_tolerance():
    time = np.arange(10) * 1e-9
    vctrl = np.array([0, 0.2, 0.4, 0.5, 0.549, 0.551, 0.5505, 0.55, 0.55, 0.55])
    vmid = np.full(10, 0.55)
    assert disabled.settled_from(time, vctrl, vmid, 2e-3) == pytest.approx(4e-9)
    vmid[2] = 0.5
    assert disabled.settled_from(time, vctrl, vmid, 2e-3) == pytest.approx(4e-9)
    vmid[6] = 0.56
    assert disabled.settled_from(time, vctrl, vmid, 2e-3) == pytest.approx(7e-9)


def test_settled_from_a_flat_run_is_its_start():
    time = np.arange(5) * 1e-9
    assert disabled.settled_from(time, np.full(5, 0.5), np.full(5, 0.5), 1e-3) == 0.0
