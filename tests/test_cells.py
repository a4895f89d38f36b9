import pytest

from sharpread import spice

NETLIST = """* leaves
.param unit=1
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin=2
.ends inv
.subckt buffer a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss
+ inv
.ends buffer
.subckt mixer a b y vdd vss
Xa a y vdd vss inv
.ends mixer
.subckt spare a y vdd vss weight=2
.ends spare
"""


def names(text):
    return [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]


def test_used_cells_follow_instances_through_levels():
    deck = "title\nxtop in out vdd 0 buffer\nvdd vdd 0 0.7\n"
    kept = spice.used_cells(NETLIST, deck)
    assert names(kept) == ["inv", "buffer"]
    assert ".param unit=1" in kept
    level = ".subckt level a y vdd vss\nxm a a y vdd vss mixer weight=3\n.ends level\n"
    assert names(spice.used_cells(NETLIST, "xl in out vdd 0 level", [level])) == ["inv", "mixer"]
    assert names(spice.used_cells(NETLIST, "xt in out vdd 0 buffer", [level])) == ["inv", "buffer"]
    own = ".subckt driver a y\nxm a a y vdd vss mixer\n.ends driver\nxd in out driver\n"
    assert names(spice.used_cells(NETLIST, own)) == ["inv", "mixer"]
    assert names(spice.used_cells(NETLIST, "xs in out vdd 0 spare weight=4")) == ["spare"]


def test_used_cells_reject_an_open_subcircuit():
    with pytest.raises(spice.SimulationError):
        spice.used_cells(".subckt inv a y\nNn y a 0 0 nmos_lvt\n", "x1 a y inv")


def test_comments_change_no_kept_cell():
    deck = "title\nxtop in out vdd 0 buffer\nvdd vdd 0 0.7\n"
    headed = "* The cells of bench lane\n" + NETLIST.replace("X2 m y", "* the second stage\nX2 m y")
    assert spice.used_cells(headed, deck) == spice.used_cells(NETLIST, deck)
    assert "leaves" not in spice.used_cells(NETLIST, deck)
