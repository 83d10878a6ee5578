from kowlane import loop

NETLIST = """* two blocks
.subckt ring vdd vss a
x1 a vss vss vss sg13_lv_nmos w=1u l=0.13u
.ends ring
.subckt phbuf vdd vss inp inn out
x2 out inp vss vss sg13_lv_nmos w=1u l=0.13u
.ends phbuf
"""


def test_replace_block_swaps_only_that_block():
    text = loop.replace_block(NETLIST, "ring", ".subckt ring vdd vss a\nr1 a vss 1k\n.ends ring\n")
    assert "r1 a vss 1k" in text
    assert "x1 a vss" not in text
    assert "x2 out inp" in text


def test_replace_block_appends_a_missing_block():
    text = loop.replace_block(NETLIST, "div16", ".subckt div16 vdd vss clk rstb fb\n.ends div16\n")
    assert text.count(".subckt") == 3


def test_replace_block_does_not_match_a_longer_name():
    netlist = NETLIST + ".subckt ring_cell a\n.ends ring_cell\n"
    text = loop.replace_block(netlist, "ring", ".subckt ring vdd vss a\n.ends ring\n")
    assert ".subckt ring_cell a" in text


# run (b) figures on synthetic edges

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from kowlane import measure  # noqa: E402
from pathlib import Path  # noqa: E402

T_REF = 32e-9
T_OSC = 2e-9


def locked_edges(offsets, osc_period=T_OSC, divide=16):
    """Reference edges, and fb and oscillator edges that follow the given offsets."""
    ref = 10e-9 + T_REF * np.arange(len(offsets) + 1)
    fb = ref[:-1] + np.asarray(offsets)
    osc = np.concatenate([f - 0.3e-9 - osc_period * np.arange(divide)[::-1] for f in fb])
    osc = np.concatenate([osc, osc[-1] + osc_period * np.arange(1, divide + 1)])
    return ref, fb, np.sort(osc)


def test_divide_count_of_a_clean_divider():
    _, fb, osc = locked_edges([70e-12] * 16)
    assert loop.divide_count(fb, osc) == 16


def test_divide_count_sees_a_factor_of_two():
    _, fb, osc = locked_edges([70e-12] * 16)
    assert loop.divide_count(fb[::2], osc) == 32
    _, fb, osc = locked_edges([70e-12] * 16, osc_period=1e-9, divide=32)
    assert loop.divide_count(fb, osc) == 32


def test_divide_count_sees_a_missing_edge():
    _, fb, osc = locked_edges([70e-12] * 16)
    assert loop.divide_count(fb, np.delete(osc, 40)) == 15
    assert loop.divide_count(np.delete(fb, 5), osc) == 32


def test_divide_count_needs_edges():
    with pytest.raises(measure.MeasurementError):
        loop.divide_count([1e-9], np.arange(10) * 2e-9)


def test_correction_sign_both_ways():
    assert loop.correction_sign([70e-12, 62e-12, 55e-12, 49e-12]) == 1
    assert loop.correction_sign([-70e-12, -62e-12, -55e-12, -49e-12]) == 1
    # a swapped sign drives the offset away
    assert loop.correction_sign([70e-12, 78e-12, 85e-12, 91e-12]) == -1
    assert loop.correction_sign([-70e-12, -78e-12, -85e-12, -91e-12]) == -1


def test_correction_sign_reads_the_trend_past_scatter():
    # one cycle against the trend does not flip it
    assert loop.correction_sign([70e-12, 73e-12, 60e-12, 56e-12]) == 1
    assert loop.correction_sign([99e-12, 70e-12, 78e-12, 85e-12, 91e-12], first=1) == -1


def test_correction_sign_needs_a_step():
    with pytest.raises(measure.MeasurementError):
        loop.correction_sign([2e-12, 1e-12, 0.5e-12, 0.2e-12])
    with pytest.raises(measure.MeasurementError):
        loop.correction_sign([70e-12, 60e-12])
    with pytest.raises(measure.MeasurementError):
        loop.correction_sign([70e-12, np.nan, 60e-12, 50e-12])


def test_locked_on_a_clean_lock():
    ref, fb, osc = locked_edges(70e-12 * np.exp(-np.arange(16) / 4))
    report = measure.lock_report(ref, fb, osc, period=T_OSC, window=16)
    assert report["locked"] == 1


def test_not_locked_at_twice_the_period_or_far_off():
    ref, fb, osc = locked_edges([70e-12] * 16)
    assert measure.lock_report(ref, fb, osc[::2], period=T_OSC, window=16)["locked"] == 0
    offsets = np.full(16, 70e-12)
    offsets[9] = 250e-12
    ref, fb, osc = locked_edges(offsets)
    assert measure.lock_report(ref, fb, osc, period=T_OSC, window=16)["locked"] == 0
    offsets[9] = -250e-12
    ref, fb, osc = locked_edges(offsets)
    assert measure.lock_report(ref, fb, osc, period=T_OSC, window=16)["locked"] == 0


# the deck's two starts

def deck_lines(start):
    env = dict(vdd=1.2, header="* header", netlist=NETLIST)
    text = loop.deck(env, 5, 0.56, 1.0, 100e-9, start=start)
    return {line.split()[0]: line for line in text.splitlines() if line and not line.startswith(("*", "+"))}


def test_preset_start_solves_an_operating_point_from_the_preset_voltages():
    lines = deck_lines(None)
    assert lines["vsupply"] == "vsupply vdd 0 1.2"
    assert lines[".tran"].split()[-1] != "uic"
    assert "v(vctrl)=0.56" in lines[".ic"]


def test_start_from_rest_solves_the_disabled_chip_then_enables_in_cal():
    lines = deck_lines(40e-9)
    assert lines["vsupply"] == "vsupply vdd 0 1.2"
    assert lines[".tran"].split()[-1] != "uic"
    assert ".ic" not in lines
    assert lines["venable"] == "venable enable_src 0 pwl(0 0 4e-08 0 4.01e-08 1.2)"
    assert lines["vcal"] == "vcal cal_src 0 pwl(0 0 4e-08 0 4.01e-08 1.2)"
    assert lines["vband0"] == "vband0 band0_src 0 1.2"
    assert lines["vband1"] == "vband1 band1_src 0 0"
    assert lines["vcpen"] == "vcpen cpen_src 0 0"


def test_divider_released_in_the_run_or_already_running():
    env = dict(vdd=1.2, header="* header", netlist=NETLIST)
    state = {"vctrl": 0.56, "xdut.p0": 1.1}

    def release_line(release):
        text = loop._deck(env, 5, 0.56, 1.0, 100e-9, release=release, state=state)
        return next(line for line in text.splitlines() if line.startswith("vdivrstb"))

    assert release_line(1e-9).startswith("vdivrstb div_rstb_src 0 pwl(0 0 1e-09 0 1.1")
    assert release_line(-150e-9) == "vdivrstb div_rstb_src 0 dc 1.2"


def test_first_rise_after_enable_ignores_a_rise_with_the_supply():
    time = np.arange(0, 100e-9, 0.1e-9)
    # up with the supply at 5 ns and held there, then oscillating from 60 ns
    wave = np.where(time < 5e-9, 0.0, 1.2)
    running = time >= 60e-9
    wave[running] = np.where(np.sin(2 * np.pi * 500e6 * (time[running] - 60e-9)) > 0, 1.2, 0.0)
    assert loop.first_rise_after(time, wave, 0.6, 10e-9) == pytest.approx(62e-9, abs=0.2e-9)


def test_first_rise_after_enable_fails_with_no_rise():
    time = np.arange(0, 100e-9, 0.1e-9)
    with pytest.raises(measure.MeasurementError):
        loop.first_rise_after(time, np.where(time < 5e-9, 0.0, 1.2), 0.6, 10e-9)


def test_correction_sign_from_the_settled_offset():
    # settled at +40 ps: 110 falling to 80 is a correction, and so is -30 rising to 10
    assert loop.correction_sign([0, 110e-12, 100e-12, 90e-12, 80e-12], first=1, settled=40e-12) == 1
    assert loop.correction_sign([0, -30e-12, -15e-12, 0, 10e-12], first=1, settled=40e-12) == 1
    # the same rise from -30 moves away from a loop settled at -60 ps
    assert loop.correction_sign([0, -30e-12, -15e-12, 0, 10e-12], first=1, settled=-60e-12) == -1


def test_correction_share_known_answers():
    offsets = [0, 110e-12] + [75e-12] * 10
    assert loop.correction_share(offsets, 40e-12, 70e-12) == pytest.approx(0.5)
    offsets = [0, -30e-12] + [40e-12] * 10
    assert loop.correction_share(offsets, 40e-12, -70e-12) == pytest.approx(1.0)
    # a step that grew, and an overshoot past settled as large as the step
    assert loop.correction_share([0, 110e-12] + [180e-12] * 6, 40e-12, 70e-12) == pytest.approx(-1.0)
    assert loop.correction_share([0, 110e-12] + [-30e-12] * 6, 40e-12, 70e-12) == pytest.approx(0.0)


def test_correction_share_needs_a_step_and_numbers():
    with pytest.raises(measure.MeasurementError):
        loop.correction_share([0, 45e-12] + [40e-12] * 6, 40e-12, 0.0)
    with pytest.raises(measure.MeasurementError):
        loop.correction_share([110e-12, 80e-12], 40e-12, 70e-12)
    with pytest.raises(measure.MeasurementError):
        loop.correction_share([0, 110e-12, np.nan, 80e-12, 70e-12, 60e-12], 40e-12, 70e-12)


def test_half_cycles_known_answers():
    # settled at 40 ps, a 70 ps step is within 35 ps of settled at index 3
    assert loop.half_cycles([0, 100e-12, 85e-12, 68e-12, 60e-12], 40e-12, 70e-12) == 3
    # from below, and a step that never halves
    assert loop.half_cycles([0, -20e-12, 5e-12, 12e-12], 40e-12, -70e-12) == 2
    assert loop.half_cycles([0, 100e-12, 95e-12, 90e-12, 85e-12], 40e-12, 70e-12) is None
    # an overshoot past settled within half counts, and the first edge never does
    assert loop.half_cycles([0, 100e-12, 20e-12], 40e-12, 70e-12) == 2
    assert loop.half_cycles([40e-12, 100e-12, 95e-12], 40e-12, 70e-12) is None


def test_half_cycles_needs_a_step():
    with pytest.raises(measure.MeasurementError):
        loop.half_cycles([0, 45e-12, 40e-12, 40e-12], 40e-12, 0.0)
    with pytest.raises(measure.MeasurementError):
        loop.half_cycles([0], 40e-12, 70e-12)


def test_instance_paths_part_own_subcircuits_from_the_kits():
    deck = """title
.subckt lpf vdd vctrl
xc1 zero vdd cap_cmim w=1u l=1u
xr vctrl zero vss rppd w=1u l=10u
.ends lpf
.subckt kowlane vdd vctrl
xlpf vdd vctrl
+ lpf
xm1 a b c d sg13_lv_nmos w=1u l=0.13u
.ends kowlane
xdut vdd vctrl kowlane
xlane0 ph0 vdd vss lane_load
"""
    assert loop.instance_paths(deck) == ({"xdut", "xdut.xlpf"}, {"xdut.xlpf.xc1", "xdut.xlpf.xr", "xdut.xm1", "xlane0"})


class PausedRun:
    """Answers node_state's commands as ngspice does for a listing of nodes, each at 0.5 V."""

    def __init__(self, names):
        self.names = names

    def command(self, text):
        if text == "display":
            return "".join(f"    {name}: voltage, real, 10 long\n" for name in self.names)
        if text.startswith("print time"):
            return "time[last] = 1.000000000000e-07\n"
        if text.startswith("print "):
            return "".join(f"{vector} = 5.000000000000e-01\n" for vector in text.split()[1:])
        return ""


def test_node_state_keeps_dotted_names_of_own_subcircuits():
    own = {"xdut", "xdut.xring", "xlane0"}
    kit = {"xdut.xring.x1", "xdut.xring.x0", "xlane0.xc"}
    names = ["ph0", "vdd", "xdut.p0", "xdut.xring.vbn", "xdut.xring.sg13_lv_nmos_np9feq_6.d",
             "xdut.xring.a_1207_9270#", "xlane0.far", "xdut.xring.x1.1", "xdut.xring.x0.dt", "xlane0.xc.1",
             "n.xdut.xring.x0.nsg13_lv_nmos#gp", "xdut.xring.unknown.x"]
    time, state = loop.node_state(PausedRun(names), own, kit)
    assert time == 1e-7
    assert set(state) == {"ph0", "xdut.p0", "xdut.xring.vbn", "xdut.xring.sg13_lv_nmos_np9feq_6.d",
                          "xdut.xring.a_1207_9270#", "xlane0.far", "xdut.xring.unknown.x"}
    assert state["xdut.xring.sg13_lv_nmos_np9feq_6.d"] == 0.5


def test_local_name_strips_only_own_instances():
    own = {"xdut", "xdut.xring"}
    assert loop._local_name("xdut.xring.sg13_lv_nmos_np9feq_6.d", own) == "sg13_lv_nmos_np9feq_6.d"
    assert loop._local_name("xdut.p0", own) == "p0"
    assert loop._local_name("ph0", own) == "ph0"
    assert loop._local_name("xlane0.far", own) == "xlane0.far"


def test_preset_runs_the_ends_again_longer_when_a_band_gives_too_few_edges(monkeypatch, tmp_path):
    calls = []

    def frequencies(env, folder, points, stop, periods, step):
        calls.append((Path(folder).name, stop))
        if Path(folder).name == "ends":
            raise loop.TooFewEdges("point (7, 0.66): only 10 edges")
        if Path(folder).name == "ends_long":
            return [630e6, 420e6]
        return [470e6 + 300e6 * (d - 0.55) for _, d in points]

    monkeypatch.setattr(loop, "ring_frequencies", frequencies)
    result = loop.preset({"vdd": 1.2}, tmp_path, 0.65, stop=30e-9)
    assert calls[0] == ("ends", 30e-9)
    assert calls[1][0] == "ends_long" and calls[1][1] == pytest.approx(45e-9)
    assert result["ends"] == [630e6, 420e6]


class ScriptedPipe(PausedRun):
    """Records the commands of a run through the pipe and writes its edges file at wrdata."""

    def __init__(self, folder, log="loop.log"):
        super().__init__(["xdut.p0"])
        self.folder = Path(folder)
        self.commands = []
        ScriptedPipe.last = self

    def command(self, text):
        self.commands.append(text)
        if text.startswith("wrdata "):
            name, *vectors = text.split()[1:]
            (self.folder / name).write_text("time " + " ".join(vectors) + "\n"
                                            + "0 " + " ".join("0" for _ in vectors) + "\n")
            return ""
        return super().command(text)

    def close(self):
        pass


DECK = "title\n.subckt kowlane vdd\n.ends kowlane\nxdut vdd kowlane\n.end\n"


def test_batch_ends_at_the_condition_after_the_state(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "Pipe", ScriptedPipe)
    _, state = loop.batch(tmp_path, "free", DECK, state_at=39e-9, until="v(div_rstb) > 0.6 when v(fb) > 1.08")
    commands = ScriptedPipe.last.commands
    stops = [(k, c) for k, c in enumerate(commands) if c.startswith(("stop", "run", "resume"))]
    assert [c for _, c in stops] == ["stop when time > 3.900000e-08", "run",
                                     "stop when v(div_rstb) > 0.6 when v(fb) > 1.08", "resume"]
    assert stops[1][0] < commands.index("display") < stops[2][0]
    assert state == (1e-7, {"xdut.p0": 0.5})


def test_batch_without_a_condition_runs_to_the_stop(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "Pipe", ScriptedPipe)
    _, state = loop.batch(tmp_path, "trim0", DECK)
    assert [c for c in ScriptedPipe.last.commands if c.startswith(("stop", "run", "resume"))] == ["run"]
    assert state is None
    loop.batch(tmp_path, "trim1", DECK, state_at=39e-9)
    assert [c for c in ScriptedPipe.last.commands if c.startswith(("stop", "run", "resume"))] == [
        "stop when time > 3.900000e-08", "run", "resume"]


def test_batch_control_runs_the_given_lines_before_writing_the_edges():
    from kowlane import decks

    plain = decks.fill("loop_batch", output="step.txt", run=["run"])
    ended = decks.fill("loop_batch", output="agree.txt", run=["stop when time > 7.7e-07 when v(fb) > 0.6", "run"])
    lines = [line.strip() for line in ended.splitlines()]
    assert lines.index("stop when time > 7.7e-07 when v(fb) > 0.6") < lines.index("run") < lines.index(
        "wrdata agree.txt v(ref) v(fb) v(xdut.divclk) i(vsupply)")
    assert "stop when" not in plain and "\nrun\n" in plain
