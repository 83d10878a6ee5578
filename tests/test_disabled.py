import math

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
