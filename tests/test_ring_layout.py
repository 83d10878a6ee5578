from pathlib import Path

import klayout.db as db
import pytest

from tools import ring_layout

SCHEMATIC = Path(__file__).resolve().parent.parent / "circuits" / "ring.spice"

# the ring's sections with a few devices each, at sizes of our own
EXCERPT = """* ring excerpt
.subckt ring vdd vss en ibias vctrl band0 band1 band2 p0 n0 p1 n1 p2 n2 p3 n3
* enable
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  ; logic inverter
xampen amps en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* start-up kick
xkr en kdel vss rppd w=0.5u l=40u b=0  ; delay
xkc kdel vss cap_cmim w=14u l=14u
xkp kick kdel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* replica-bias amplifier
xa1 amir vrep atail atail sg13_lv_pmos w=20u l=0.5u ng=10 m=1
"""
for k in range(4):
    EXCERPT += f"""* stage {k}
xin{k}a n{k} p{k} s{k} vss sg13_lv_nmos w=16u l=0.26u ng=8 m=1  ; pair
xin{k}b p{k} n{k} s{k} vss sg13_lv_nmos w=16u l=0.26u ng=8 m=1
xcb{k}p0 p{k} cb{k}p0 cap_cmim w=4.47u l=4.47u  ; band unit x1
xsw{k}p2 cb{k}p2 band2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 m=1
"""
EXCERPT += ".ends ring\n"


def mos(layout, name, fingers, finger_w, length):
    cell = layout.create_cell(name)
    pitch = length + 0.6
    cell.shapes(layout.layer(*ring_layout.ACTIV)).insert(db.DBox(0, 0, fingers * pitch + 0.4, finger_w))
    for k in range(fingers):
        x = 0.4 + k * pitch
        cell.shapes(layout.layer(*ring_layout.GATPOLY)).insert(db.DBox(x, -0.2, x + length, finger_w + 0.2))
    return cell


def cap(layout, name, side):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*ring_layout.MIM)).insert(db.DBox(0, 0, side, side))
    return cell


def res(layout, name, width, length):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*ring_layout.POLYRES)).insert(db.DBox(0, 0, width, length))
    return cell


def place(parent, child, x, y, use="", mirror=False):
    instance = parent.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1.0, 0.0, mirror, db.DVector(x, y))))
    if use:
        instance.set_property(ring_layout.USE_NAME, use)
    return instance


def devices():
    return ring_layout.schematic(EXCERPT)


def flat_ring(path):
    """Four stages of a pair and a band capacitor, then kick and enable devices far apart."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring")
    pair = mos(layout, "sg13_lv_nmos_AAAAAA", 8, 2.0, 0.26)
    band = cap(layout, "cap_cmim_BBBBBB", 4.47)
    for k in range(4):
        place(top, pair, 100 + 20 * k, 0)
        place(top, band, 100 + 20 * k, 10)
    place(top, cap(layout, "cap_cmim_CCCCCC", 14), 0, 0)
    place(top, mos(layout, "sg13_lv_nmos_DDDDDD", 1, 2.0, 0.13), 300, 0)
    small = mos(layout, "sg13_lv_pmos_EEEEEE", 1, 1.0, 0.13)
    place(top, small, 20, 0)
    place(top, small, 290, 0)
    place(top, mos(layout, "sg13_lv_pmos_FFFFFF", 2, 1.0, 0.13), 50, 50, use="xa1")
    place(top, res(layout, "rppd_GGGGGG", 0.5, 3), 60, 60)
    top.shapes(layout.layer(30, 25)).insert(db.DText("p0", db.DTrans(db.DVector(5, 5))))
    top.shapes(layout.layer(30, 0)).insert(db.DText("ignored", db.DTrans(db.DVector(1, 1))))
    layout.write(str(path))
    return path


def load(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def test_schematic_blocks():
    found = {d.name: d.block for d in ring_layout.schematic(SCHEMATIC.read_text())}
    assert found["xin0a"] == "stage 0"
    assert found["xin3b"] == "stage 3"
    assert found["xcb2n1"] == "band capacitors"
    assert found["xsw0p0"] == "band switches"
    assert found["xa1"] == "replica-bias amplifier"
    assert found["xrin"] == "replica half cell"
    assert found["xkr"] == "start-up kick"
    assert found["xenp"] == "enable"


def test_schematic_sizes():
    found = {d.name: (d.kind, d.w, d.l, d.ng) for d in devices()}
    assert found["xin2a"] == ("sg13_lv_nmos", 16, 0.26, 8)
    assert found["xsw1p2"] == ("sg13_lv_nmos", 6, 0.13, 3)
    assert found["xkr"] == ("rppd", 0.5, 40, 1)
    assert found["xkc"] == ("cap_cmim", 14, 14, 1)


def test_schematic_needs_the_cell():
    with pytest.raises(ring_layout.LayoutError):
        ring_layout.schematic("* nothing here\n.subckt other a b\n* part\nx1 a b rppd w=1u l=2u\n.ends other\n")


def test_device_sizes_from_shapes():
    layout = db.Layout()
    layout.dbu = 0.001
    assert ring_layout.measure(layout, mos(layout, "sg13_lv_nmos_AAAAAA", 3, 2.0, 0.13)) == \
        pytest.approx(("sg13_lv_nmos", 6.0, 0.13, 3))
    assert ring_layout.measure(layout, mos(layout, "sg13_lv_pmos_BBBBBB", 1, 0.75, 0.26)) == \
        pytest.approx(("sg13_lv_pmos", 0.75, 0.26, 1))
    assert ring_layout.measure(layout, cap(layout, "cap_cmim_CCCCCC", 4.47)) == pytest.approx(("cap_cmim", 4.47, 4.47, 1))
    assert ring_layout.measure(layout, res(layout, "rppd_load", 2, 6)) == pytest.approx(("rppd", 2, 6, 1))


def test_sizes_to_blocks():
    assert ring_layout.candidates(("sg13_lv_nmos", 6.0, 0.13, 3), devices()) == {"band switches"}
    assert ring_layout.candidates(("sg13_lv_nmos", 16.0, 0.26, 8), devices()) == {"stage"}
    assert ring_layout.candidates(("sg13_lv_pmos", 1.0, 0.13, 1), devices()) == {"enable", "start-up kick"}
    assert ring_layout.candidates(("cap_cmim", 4.47, 4.47, 1), devices()) == {"band capacitors"}
    assert ring_layout.candidates(("rppd", 0.5, 40.5, 1), devices()) == {"start-up kick"}
    assert ring_layout.candidates(("sg13_lv_nmos", 16.0, 0.26, 4), devices()) == set()
    assert ring_layout.candidates(("sg13_lv_nmos", 8.0, 0.26, 8), devices()) == set()


def test_flat_layout_named(tmp_path):
    found, outlines = ring_layout.plan(load(flat_ring(tmp_path / "ring.gds")), devices())
    blocks = {(round(leaf.box.left), round(leaf.box.bottom)): leaf.block for leaf in found}
    assert blocks[(100, 0)] == "stage"
    assert blocks[(160, 10)] == "band capacitors"
    assert blocks[(0, 0)] == "start-up kick"
    assert blocks[(300, 0)] == "enable"

    # the shared size goes to the nearer block, either way round
    assert blocks[(20, 0)] == "start-up kick"
    assert blocks[(290, 0)] == "enable"

    # named instance, and a size that the schematic does not have
    assert blocks[(50, 50)] == "replica-bias amplifier"
    assert blocks[(60, 60)] == "rppd"

    lefts = sorted(round(box.left) for name, box in outlines)
    assert [name for name, box in outlines] == ["stage"] * 4
    assert lefts == [100, 120, 140, 160]


def test_named_stages(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring")
    pair = mos(layout, "sg13_lv_nmos_AAAAAA", 8, 2.0, 0.26)
    place(top, pair, 50, 0, use="xin1a")
    place(top, pair, 0, 0, use="xin0a")
    place(top, pair, 0, 20, use="xin0b")
    found, outlines = ring_layout.plan(layout, devices())
    assert sorted((name, round(box.left), round(box.top)) for name, box in outlines) == \
        [("stage 0", 0, 22), ("stage 1", 50, 2)]


def test_stage_cells(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring")
    stage = layout.create_cell("half")
    place(stage, mos(layout, "sg13_lv_nmos_AAAAAA", 8, 2.0, 0.26), 0, 0)
    place(stage, cap(layout, "cap_cmim_BBBBBB", 4.47), 1, 3)
    place(top, stage, 0, 0)
    place(top, stage, 40, 20, mirror=True)
    found, outlines = ring_layout.plan(layout, devices())
    assert sorted((name, round(box.left), round(box.bottom)) for name, box in outlines) == \
        [("stage", 0, 0), ("stage", 40, 13)]

    # the mirrored capacitor lands at y = 20 - 3 - 4.47
    caps = sorted((round(leaf.box.left, 2), round(leaf.box.bottom, 2)) for leaf in found if leaf.block == "band capacitors")
    assert caps == [(1, 3), (41, 12.53)]


def test_labels_of_the_top_cell(tmp_path):
    assert ring_layout.labels(load(flat_ring(tmp_path / "ring.gds"))) == [("p0", 5.0, 5.0)]


def test_device_kind():
    assert ring_layout.device_kind("cap_cmim_FEMRAR") == "cap_cmim"
    assert ring_layout.device_kind("rppd_load") == "rppd"
    assert ring_layout.device_kind("stage") == "stage"


def test_picture_written(tmp_path):
    out = tmp_path / "ring.png"
    schematic = tmp_path / "ring.spice"
    schematic.write_text(EXCERPT)
    assert ring_layout.main([str(flat_ring(tmp_path / "ring.gds")), "-o", str(out), "--schematic", str(schematic)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 300_000


def test_missing_or_garbled_gds(tmp_path):
    assert ring_layout.main([str(tmp_path / "none.gds"), "-o", str(tmp_path / "a.png")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout")
    assert ring_layout.main([str(garbled), "-o", str(tmp_path / "b.png")]) == 1
    assert not (tmp_path / "a.png").exists() and not (tmp_path / "b.png").exists()


def test_layout_without_devices(tmp_path):
    layout = db.Layout()
    layout.create_cell("ring").shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.create_cell("stray")
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    assert ring_layout.main([str(path), "-o", str(tmp_path / "c.png")]) == 1

    layout = db.Layout()
    layout.create_cell("ring").shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "flat.gds"
    layout.write(str(path))
    assert ring_layout.main([str(path), "-o", str(tmp_path / "d.png")]) == 1
