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
