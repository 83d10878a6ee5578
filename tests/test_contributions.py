import math

import numpy as np
import pytest

from kowlane import contributions, decks, measure, phases, spice
from kowlane.contributions import NetlistError

PS = 1e-12

NETLIST = """* two blocks and a helper
.subckt inner a b vss
xn a b vss vss sg13_lv_nmos w=2u l=0.5u m=1  $ inside the helper
xr a mid vss rppd w=1u l=10u b=0
xc mid vss cap_cmim w=5u l=5u
.ends inner
.subckt outer in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=4u l=0.26u
+ ng=2 m=2  $ continued
xsub out in vss inner
xcp out vss cparasitic c=10f
.ends outer
.subckt other x vss
xo x x vss vss sg13_lv_nmos w=1u l=0.13u mm_ok=1
.ends other
"""

KIT = {"sg13g2_lv_nmos_delvto_mm": 0.0039, "sg13g2_lv_nmos_dl_mm": 2e-9,
       "sg13g2_lv_pmos_delvto_mm": 0.0022, "sg13g2_lv_pmos_dl_mm": 2e-9}


def device(model="sg13_lv_nmos", **params):
    return contributions.Device("xd", ["d", "g", "s", "b"], model, {k: str(v) for k, v in params.items()})


# numbers

@pytest.mark.parametrize("text, expected", [("0.34u", 0.34e-6), ("18u", 18e-6), ("4meg", 4e6), ("2m", 2e-3),
                                            ("1.5e-6", 1.5e-6), ("4.08p", 4.08e-12), ("10", 10.0)])
def test_spice_numbers_take_their_scale(text, expected):
    assert contributions.value(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["{wn}", "w", "2*u", ""])
def test_expressions_are_no_numbers(text):
    with pytest.raises(NetlistError):
        contributions.value(text)


# reading and switching off

def test_switch_off_leaves_the_kept_block_and_what_it_instantiates_on():
    text, counts = contributions.switch_off(NETLIST, ["outer"])
    assert counts == {"inner": (3, 0), "outer": (1, 0), "other": (0, 1)}
    assert "xo x x vss vss sg13_lv_nmos w=1u l=0.13u mm_ok=0" in text
    assert text.count("mm_ok=0") == 1


def test_switch_off_marks_every_kit_device_and_keeps_comments_and_continuations():
    text, counts = contributions.switch_off(NETLIST, ["other"])
    assert counts == {"inner": (0, 3), "outer": (0, 1), "other": (1, 0)}
    lines = text.split("\n")
    assert "xn a b vss vss sg13_lv_nmos w=2u l=0.5u m=1 mm_ok=0  $ inside the helper" in lines
    assert "+ ng=2 m=2 mm_ok=0  $ continued" in lines
    assert "xcp out vss cparasitic c=10f" in lines
    assert text.count("mm_ok=0") == 4
    # the switched netlist reads back with the same devices
    assert [i.name for i in contributions.read(text)["inner"].instances] == ["xn", "xr", "xc"]


def test_switch_off_of_an_unknown_block_or_garbled_line_fails():
    with pytest.raises(NetlistError, match="nokit"):
        contributions.switch_off(NETLIST, ["nokit"])
    with pytest.raises(NetlistError, match="cannot read"):
        contributions.switch_off(NETLIST.replace("w=1u l=0.13u", "w =1u l=0.13u"), ["outer"])
    with pytest.raises(NetlistError, match="no .ends"):
        contributions.read(NETLIST.replace(".ends other", ""))
    with pytest.raises(NetlistError, match="after the parameters"):
        contributions.read(NETLIST.replace("xcp out vss cparasitic c=10f", "xcp out c=10f vss cparasitic"))


def test_flatten_expands_a_helper_with_its_own_node_names():
    ports, devices = contributions.flatten(NETLIST, "outer")
    assert ports == ["in", "out", "vdd", "vss"]
    by_name = {d.name: d for d in devices}
    assert list(by_name) == ["xp", "xsub_xn", "xsub_xr", "xsub_xc", "xcp"]
    assert by_name["xsub_xn"].nodes == ["out", "in", "vss", "vss"]
    assert by_name["xsub_xr"].nodes == ["out", "xsub_mid", "vss"]
    assert by_name["xp"].params["m"] == "2"


def test_flatten_refuses_a_helper_with_parameters_or_a_missing_block():
    with pytest.raises(NetlistError, match="parameters"):
        contributions.flatten(NETLIST.replace(".subckt inner a b vss", ".subckt inner a b vss wn=1u"), "outer")
    with pytest.raises(NetlistError, match="nokit"):
        contributions.flatten(NETLIST, "nokit")


# the kit's draws

def test_threshold_sigma_follows_the_kit_formula():
    # 3.9 mV um over the square root of 18 um by 0.34 um
    assert contributions.threshold_sigma(device(w="18u", l="0.34u"), KIT) == pytest.approx(1.5765e-3, rel=1e-4)
    assert contributions.threshold_sigma(device(w="2u", l="0.52u", m=16), KIT) == pytest.approx(
        0.0039 / math.sqrt(16.64), rel=1e-9)
    assert contributions.threshold_sigma(device("sg13_lv_pmos", w="12u", l="0.4u"), KIT) == pytest.approx(
        1.0042e-3, rel=1e-4)
    assert contributions.length_sigma(device(w="18u", l="0.34u"), KIT) == 2e-9


def test_threshold_sigma_of_a_device_without_size_or_kit_value_fails():
    with pytest.raises(NetlistError, match="no w"):
        contributions.threshold_sigma(device(l="0.34u"), KIT)
    with pytest.raises(NetlistError, match="sg13g2_hv_nmos_delvto_mm"):
        contributions.threshold_sigma(device("sg13_hv_nmos", w="1u", l="1u"), KIT)


def test_kit_mismatch_is_read_from_the_library(tmp_path):
    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text(
        "* lv\n.param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_nmos_dl_mm = 2e-9\n")
    kit = contributions.kit_mismatch(tmp_path)
    assert kit == {"sg13g2_lv_nmos_delvto_mm": 0.0039, "sg13g2_lv_nmos_dl_mm": 2e-9}
    with pytest.raises(NetlistError):
        contributions.kit_mismatch(tmp_path / "nokit")


def test_passive_spread_reads_mean_and_relative_sigma(monkeypatch, tmp_path):
    values = {"0": [990.0, 1010.0, 1000.0], "1": [1e-13, 1e-13, 1e-13]}
    log = "\n".join(f"value{kind}_{k} = {v:e}" for kind, vs in values.items() for k, v in enumerate(vs)) + "\n"
    monkeypatch.setattr(contributions.spice, "run", lambda deck, folder, name: log)
    devices = [contributions.Device("xr", ["a", "b", "c"], "rppd", {"w": "2u", "l": "23u"}),
               contributions.Device("xc", ["a", "b"], "cap_cmim", {"w": "10u", "l": "10u"})]
    spread = contributions.passive_spread("* header\n", devices, tmp_path, copies=3)
    mean, sigma = spread[("rppd", "w=2u l=23u")]
    assert mean == pytest.approx(1000.0)
    assert sigma == pytest.approx(0.01)
    assert spread[("cap_cmim", "w=10u l=10u")] == pytest.approx((1e-13, 0.0))
    monkeypatch.setattr(contributions.spice, "run", lambda deck, folder, name: log.replace("value0_2", "other"))
    with pytest.raises(measure.MeasurementError, match="missing"):
        contributions.passive_spread("* header\n", devices, tmp_path, copies=3)


# perturbed copies

def test_converter_copy_moves_only_the_device_named():
    ports, devices = contributions.flatten(NETLIST, "outer")
    text = contributions.converter_copy("outer_ph3", ports, devices, {"xsub_xn": ("threshold", 1.5e-3)})
    lines = text.split("\n")
    assert lines[0] == ".subckt outer_ph3 in out vdd vss"
    assert "xsub_xn out gate_xsub_xn vss vss sg13_lv_nmos w=2u l=0.5u m=1" in lines
    assert "vg_xsub_xn gate_xsub_xn in dc 0.0015" in lines
    assert "vg_xp gate_xp in dc 0" in lines
    assert "rs_xsub_xr out series_xsub_xr 0.001" in lines
    assert "xsub_xc xsub_mid vss cap_cmim w=5u l=5u" in lines


def test_converter_copy_lengthens_and_scales():
    ports, devices = contributions.flatten(NETLIST, "outer")
    text = contributions.converter_copy("c", ports, devices, {"xp": ("length", 2e-9), "xsub_xr": ("resistance", 7.5),
                                                              "xsub_xc": ("capacitance", 0.02)})
    assert "l=2.62e-07" in text
    assert "rs_xsub_xr out series_xsub_xr 7.5" in text
    side = 5e-6 * math.sqrt(1.02)
    assert f"w={side:.6g} l={side:.6g}" in text


def test_converter_copy_refuses_a_change_it_cannot_make():
    ports, devices = contributions.flatten(NETLIST, "outer")
    with pytest.raises(NetlistError, match="no device"):
        contributions.converter_copy("c", ports, devices, {"xnone": ("threshold", 1e-3)})
    with pytest.raises(NetlistError, match="takes no threshold"):
        contributions.converter_copy("c", ports, devices, {"xsub_xr": ("threshold", 1e-3)})
    with pytest.raises(NetlistError, match="takes no twist"):
        contributions.converter_copy("c", ports, devices, {"xp": ("twist", 1.0)})


def test_ring_roles_of_the_schematic():
    text = (spice.ROOT / "circuits" / "ring.spice").read_text()
    roles = contributions.ring_roles(text)
    assert roles["input"]["p1"].name == "xin1b"
    assert roles["vctrl load"]["n2"].name == "xctl2n"
    assert roles["diode load"]["p0"].name == "xdiode0p"
    assert roles["load resistor"]["n3"].name == "xres3n"
    assert [i.name for i in roles["tail"].values()] == ["xtail0", "xtail1", "xtail2", "xtail3"]


def test_ring_roles_fail_on_a_missing_load():
    text = (spice.ROOT / "circuits" / "ring.spice").read_text()
    text = "\n".join(line for line in text.split("\n") if not line.startswith("xres2p"))
    with pytest.raises(NetlistError, match="p2: 0 devices as load resistor"):
        contributions.ring_roles(text)


def test_ring_copy_moves_one_device_in_place():
    text = (spice.ROOT / "circuits" / "ring.spice").read_text()
    moved = contributions.ring_copy(text, {"xin1b": ("threshold", 1e-3), "xtail1": (None, 0.0)})
    lines = moved.split("\n")
    assert "vg_xin1b gate_xin1b n0 dc 0.001" in lines
    assert "vg_xtail1 gate_xtail1 vbn dc 0" in lines
    assert len(contributions.read(moved)["ring"].instances) == len(contributions.read(text)["ring"].instances)
    with pytest.raises(NetlistError, match="xnone"):
        contributions.ring_copy(text, {"xnone": ("threshold", 1e-3)})


def test_phases_deck_takes_one_converter_a_phase():
    env = dict(vdd=1.2, header="* header\n", netlist=".subckt phbuf vdd vss en nbias inp inn out\n.ends phbuf\n")
    names = [f"phbuf_ph{k}" for k in range(8)]
    text, vectors = phases.deck(env, 4, 0.65, converters=names, ring=True)
    assert "xph3 vdd vss en nbias p3 n3 ph3 phbuf_ph3" in text.split("\n")
    assert "xphdiv vdd vss en nbias p0 n0 divclk phbuf" in text.split("\n")
    assert vectors[-2:] == ["v(p3)", "v(n3)"]
    with pytest.raises(decks.DeckError, match="xph8"):
        phases.deck(env, 4, 0.65, converters=names + ["phbuf_ph8"])


# arithmetic

def test_block_split_shares_against_every_instance_on():
    all_on = np.tile([2, -2, 2, -2, 2, -2, 2, -2], (3, 1)) * PS
    ring = np.tile([1, -1, 1, -1, 1, -1, 1, -1], (3, 1)) * PS
    table = contributions.block_split({"all": all_on, "ring": ring})
    assert table["all"]["rms"] == pytest.approx(2 * PS)
    assert table["ring"]["rms"] == pytest.approx(1 * PS)
    assert table["ring"]["share"] == pytest.approx(0.25)
    assert table["all"]["share"] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [[3, -7], [-7, 3]])
def test_block_split_worst_is_picked_in_either_order(order):
    samples = np.zeros((2, 8))
    samples[0, 2], samples[1, 5] = order[0] * PS, order[1] * PS
    assert contributions.block_split({"all": samples})["all"]["worst"] == pytest.approx(7 * PS)


def test_block_split_of_garbled_samples_fails():
    with pytest.raises(measure.MeasurementError, match="8 spacings"):
        contributions.block_split({"all": np.zeros((3, 7))})
    with pytest.raises(measure.MeasurementError, match="no all"):
        contributions.block_split({"ring": np.zeros((3, 8))})
    with pytest.raises(measure.MeasurementError):
        contributions.block_split({"all": [[np.nan] * 8]})


def test_converter_variance_counts_two_edges_and_both_draws():
    assert contributions.converter_variance(1 * PS, 0.0) == pytest.approx(2 * PS ** 2)
    assert contributions.converter_variance(-3 * PS, 4 * PS) == pytest.approx(50 * PS ** 2)
    with pytest.raises(measure.MeasurementError):
        contributions.converter_variance(float("nan"), 1 * PS)
    with pytest.raises(measure.MeasurementError):
        contributions.converter_variance()


def test_response_variance_of_one_edge_moved_matches_the_converter_formula():
    change = np.zeros(8)
    change[2], change[3] = 1 * PS, -1 * PS
    assert contributions.response_variance(change, 8) == pytest.approx(contributions.converter_variance(1 * PS))
    assert contributions.response_variance(change, 4) == pytest.approx(1 * PS ** 2)
    with pytest.raises(measure.MeasurementError, match="8 spacings"):
        contributions.response_variance(change[:7], 8)
