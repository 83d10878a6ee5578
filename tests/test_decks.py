import pytest

from kowlane import decks, loop, lpf, settle, spur

ENV = dict(vdd=1.2, header="* header\n", netlist=(
    ".subckt ring vdd vss en ibias vctrl\n"
    "xbias ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u $ diode\n"
    ".ends ring\n"))


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "FOLDER", tmp_path)
    return tmp_path


def test_fill_formats_values_and_lists(folder):
    (folder / "bench.sp").write_text("title\nv1 a 0 <<vdd>>\n.tran 1n <<stop:.3e>>\n<<lines>>\n.end\n")
    text = decks.fill("bench", vdd=1.2, stop=2.5e-7, lines=["r1 a b 1k", "r2 b 0 1k"])
    assert text == "title\nv1 a 0 1.2\n.tran 1n 2.500e-07\nr1 a b 1k\nr2 b 0 1k\n.end\n"


def test_fill_keeps_ngspice_braces(folder):
    (folder / "bench.sp").write_text("title\nb1 a 0 v={v(x)-<<level>>}\n.param k={vdd/2}\n")
    assert decks.fill("bench", level=0.5) == "title\nb1 a 0 v={v(x)-0.5}\n.param k={vdd/2}\n"


def test_fill_fails_on_a_missing_or_unused_value(folder):
    (folder / "bench.sp").write_text("title\nv1 a 0 <<vdd>>\n")
    with pytest.raises(decks.DeckError, match="vdd"):
        decks.fill("bench")
    with pytest.raises(decks.DeckError, match="stop"):
        decks.fill("bench", vdd=1.2, stop=1e-9)


def test_fill_fails_on_a_garbled_placeholder_or_file(folder):
    (folder / "bench.sp").write_text("title\nv1 a 0 <<vdd\n")
    with pytest.raises(decks.DeckError):
        decks.fill("bench", vdd=1.2)
    with pytest.raises(decks.DeckError):
        decks.fill("nothing")
    (folder / "list.sp").write_text("<<lines:.3f>>\n")
    with pytest.raises(decks.DeckError):
        decks.fill("list", lines=[1.0, 2.0])


def test_every_deck_file_reads():
    files = sorted(decks.FOLDER.glob("*.sp"))
    assert files
    for path in files:
        text = path.read_text()
        assert text.strip(), path
        assert "<<" not in decks.FIELD.sub("", text) and ">>" not in decks.FIELD.sub("", text), path
        assert not decks.FIELD.match(text.splitlines()[0]), f"{path}: the first line is a placeholder"


@pytest.mark.parametrize("deck", [
    lambda: lpf.deck(ENV, 0.652),
    lambda: spur.deck(ENV, 5, 8, 0.652),
    lambda: loop.deck(ENV, 5, 0.56, 1e-9, 100e-9),
    lambda: loop.deck(ENV, 5, 0.56, 1e-9, 100e-9, start=10e-9),
    lambda: loop.open_loop(ENV, 30e-9, 20e-12, ENV["vdd"] - 0.64, (0, 0, 0), ""),
    lambda: settle.deck(ENV, 5, 0.56, [(0.54, 450e6), (0.64, 500e6), (0.74, 550e6)], 300e-12, 40e-9, 2e-6,
                        lag=2e-9),
])
def test_public_decks_are_whole(deck):
    text = deck()
    assert not text.startswith(("*", "<<"))
    assert text.rstrip().endswith(".end")
    assert "<<" not in text
