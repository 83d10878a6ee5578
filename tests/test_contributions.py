import importlib.util
import math
import sys

import numpy as np
import pytest

from kowlane import contributions, decks, measure, phases, spice
from kowlane.contributions import NetlistError

PS = 1e-12

spec = importlib.util.spec_from_file_location("contributions_tool", spice.ROOT / "tools" / "contributions.py")
tool = importlib.util.module_from_spec(spec)
sys.modules["contributions_tool"] = tool
spec.loader.exec_module(tool)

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


PHBUF = ".subckt phbuf vdd vss en nbias inp inn out outb tap\n.ends phbuf\n"


def test_phases_deck_takes_one_converter_a_stage():
    env = dict(vdd=1.2, header="* header\n", netlist=PHBUF)
    names = [f"phbuf_stage{k}" for k in range(4)]
    text, vectors = phases.deck(env, 4, 0.65, converters=names, ring=True)
    lines = text.split("\n")
    assert "xph0 vddp vss en nbias p0 n0 ph0 ph4 divclk phbuf_stage0" in lines
    assert "xph3 vdd vss en nbias p3 n3 ph3 ph7 dummy3 phbuf_stage3" in lines
    assert not any(line.startswith("xph") and line.endswith(" phbuf") for line in lines)
    assert vectors[-2:] == ["v(p3)", "v(n3)"]
    for wrong in (names + ["phbuf_stage4"], names[:3]):
        with pytest.raises(decks.DeckError, match="converters given"):
            phases.deck(env, 4, 0.65, converters=wrong)


def test_phases_deck_drives_phases_k_and_k_plus_4():
    env = dict(vdd=1.2, header="* header\n", netlist=PHBUF)
    ports = ["vdd", "vss", "en", "nbias", "inp", "inn", "out", "outb", "tap"]
    text, _ = phases.deck(env, 4, 0.65)
    assert phases.driven_phases(text, ports) == {0: [0, 4], 1: [1, 5], 2: [2, 6], 3: [3, 7]}
    with pytest.raises(decks.DeckError, match="9 nodes for 8 ports"):
        phases.driven_phases(text, ports[:-1])
    with pytest.raises(decks.DeckError, match="phases"):
        phases.driven_phases(text.replace("ph3 ph7 dummy3", "ph3 ph6 dummy3"), ports)
    with pytest.raises(decks.DeckError, match="0 instance lines of xph2"):
        phases.driven_phases(text.replace("xph2 ", "xphx "), ports)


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


# the stage converter's variance, phases k and k + 4 from each converter

def test_converter_variance_adds_both_edges_and_every_draw():
    # one edge moved by 1 ps gives 1 ps², not the 2 ps² of a converter a phase
    assert contributions.converter_variance((1 * PS, 0.0)) == pytest.approx(1 * PS ** 2)
    assert contributions.converter_variance((1 * PS, 1 * PS)) == pytest.approx(2 * PS ** 2)
    assert contributions.converter_variance((-3 * PS, 4 * PS)) == pytest.approx(25 * PS ** 2)
    assert contributions.converter_variance((1 * PS, -2 * PS), (0.5 * PS, 0.0)) == pytest.approx(5.25 * PS ** 2)


@pytest.mark.parametrize("draws", [[(2 * PS, 5 * PS), (1 * PS, 0.0)], [(5 * PS, 2 * PS), (0.0, 1 * PS)],
                                   [(1 * PS, 0.0), (2 * PS, 5 * PS)]])
def test_converter_variance_of_unequal_shifts_in_either_order(draws):
    assert contributions.converter_variance(*draws) == pytest.approx(30 * PS ** 2)


@pytest.mark.parametrize("draws", [[], [(1 * PS,)], [(1 * PS, 2 * PS, 3 * PS)], [(float("nan"), 1 * PS)],
                                   [(1 * PS, float("inf"))], [("1p", 0.0)], [(None, 0.0)], [1 * PS],
                                   [(1 * PS, 0.0), ()]])
def test_converter_variance_of_a_missing_or_garbled_shift_fails(draws):
    with pytest.raises(measure.MeasurementError):
        contributions.converter_variance(*draws)


def stage_edges(shifts, stage):
    """The eight edges' shift when converter stage moves its phases k and k + 4."""
    edges = np.zeros(8)
    edges[stage], edges[stage + 4] = shifts
    return edges


def test_converter_variance_matches_the_spacings_of_four_converters():
    # the eight spacings' change from one converter, through response_variance
    shifts = (0.7 * PS, -1.9 * PS)
    change = np.roll(stage_edges(shifts, 1), -1) - stage_edges(shifts, 1)
    assert contributions.response_variance(change, 4) == pytest.approx(contributions.converter_variance(shifts))

    # and a Monte Carlo of four converters, each with its own threshold and length draw
    threshold, length = (1.3 * PS, -0.4 * PS), (0.2 * PS, 0.9 * PS)
    generator = np.random.default_rng(5)
    samples = generator.standard_normal((200_000, 4, 2))
    edges = np.zeros((samples.shape[0], 8))
    for stage in range(4):
        for draw, (shift_k, shift_k4) in enumerate((threshold, length)):
            edges[:, stage] += samples[:, stage, draw] * shift_k
            edges[:, stage + 4] += samples[:, stage, draw] * shift_k4
    spacings = np.roll(edges, -1, axis=1) - edges
    assert np.mean(spacings ** 2) == pytest.approx(contributions.converter_variance(threshold, length), rel=0.01)


def test_converter_roles_strip_trailing_digits():
    names = ["xpa1", "xpa2", "xpa3", "xtail1", "xtail2", "xs2", "xs2b", "xi1p", "xsub_xn1", "xsub_xn2"]
    assert contributions.converter_roles(names) == {
        "xpa": ["xpa1", "xpa2", "xpa3"], "xtail": ["xtail1", "xtail2"], "xs2": ["xs2"], "xs2b": ["xs2b"],
        "xi1p": ["xi1p"], "xsub_xn": ["xsub_xn1", "xsub_xn2"]}


def test_converter_roles_of_the_stage_converter():
    text = (spice.ROOT / "circuits" / "phbuf.spice").read_text()
    _, devices = contributions.flatten(text, "phbuf")
    roles = contributions.converter_roles([device.name for device in devices])
    assert sum(len(names) for names in roles.values()) == len(devices)
    for role, names in roles.items():
        assert all(name.startswith(role) for name in names)


def test_response_variance_of_one_edge_moved():
    change = np.zeros(8)
    change[2], change[3] = 1 * PS, -1 * PS
    assert contributions.response_variance(change, 4) == pytest.approx(1 * PS ** 2)
    assert contributions.response_variance(change, 8) == pytest.approx(2 * PS ** 2)
    with pytest.raises(measure.MeasurementError, match="8 spacings"):
        contributions.response_variance(change[:7], 8)


# the converter's table from the runs

CONVERTER = """.subckt conv inp inn out vdd vss
xpa1 out inp tail vss sg13_lv_nmos w=18u l=0.34u
xpa2 out inp tail vss sg13_lv_nmos w=18u l=0.34u
xi1p out inn vdd vdd sg13_lv_pmos w=8u l=0.26u
xr1 vdd out vss rppd w=2u l=23u b=0
xw out vss cparasitic c=1f
.ends conv
"""
# each device's one-sigma shift of phase k and phase k + 4, by draw
SHIFTS = {("xpa1", "threshold"): (1.0, -1.0), ("xpa2", "threshold"): (0.5, 2.0), ("xi1p", "threshold"): (0.0, 0.3),
          ("xpa1", "length"): (0.2, 0.0), ("xpa2", "length"): (0.0, -0.1), ("xi1p", "length"): (0.4, 0.4),
          ("xr1", "resistance"): (-0.6, 0.1)}


def converter_runs():
    _, devices = contributions.flatten(CONVERTER, "conv")
    spread = {contributions.passive_key(devices[3]): (3000.0, 0.0025)}
    runs = tool.converter_plan(devices, KIT, spread)
    nominal = 100 * PS + np.arange(8) * PS
    results = {("device", "nominal"): dict(delays=nominal.tolist(), spacing=[0.0] * 8)}
    for index, run in enumerate(runs):
        edges = np.zeros(8)
        for stage, (name, kind, _) in enumerate(run):
            edges[stage], edges[stage + 4] = (shift * PS for shift in SHIFTS[(name, kind)])
        spacing = np.roll(edges, -1) - edges
        results[("device", f"converter{index + 1}")] = dict(delays=(nominal + edges).tolist(),
                                                           spacing=spacing.tolist())
    return devices, runs, spread, results


def test_converter_section_reads_both_edges_of_every_converter():
    devices, runs, spread, results = converter_runs()
    assert [[(name, kind) for name, kind, _ in run] for run in runs] == [
        [("xpa1", "threshold"), ("xpa2", "threshold"), ("xi1p", "threshold")],
        [("xpa1", "length"), ("xpa2", "length"), ("xi1p", "length")], [("xr1", "resistance")]]
    lines, record = tool.converter_section(results, dict(band=4, drop=0.68), devices, runs, spread, None)
    expected = {"xpa1": 1 + 1 + 0.04, "xpa2": 0.25 + 4 + 0.01, "xi1p": 0.09 + 0.16 + 0.16, "xr1": 0.36 + 0.01}
    assert record["devices"] == pytest.approx({name: value * PS ** 2 for name, value in expected.items()})
    assert record["roles"]["xpa"]["instances"] == ["xpa1", "xpa2"]
    assert record["roles"]["xpa"]["variance"] == pytest.approx(6.3 * PS ** 2)
    assert record["variance"] == pytest.approx(7.08 * PS ** 2)
    assert record["undrawn"] == ["xw"]
    assert "| xpa | xpa1, xpa2 | 6.300 | 0.890 |" in lines
    assert ("| xpa2 | xpa | sg13_lv_nmos | W/L 18u/0.34u | 1.58 | 0.500, 2.000 | 0.000, -0.100 |  |  | 4.260 "
            "| 0.602 |") in lines
    # every run's spacing change comes from the converter delays
    assert all(line.endswith("| 0.000 |") for line in lines if line.startswith("| converter"))


def test_converter_section_with_a_run_missing_fails():
    devices, runs, spread, results = converter_runs()
    with pytest.raises(measure.MeasurementError, match="xr1: no run moved its resistance"):
        tool.converter_section(results, dict(band=4, drop=0.68), devices, runs[:2], spread, None)
