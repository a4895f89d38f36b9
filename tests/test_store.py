import pytest

from sharpread import spice

DIVIDER = """divider
.include {part}
v1 a 0 1
x1 a b divider_half
.tran 1n 10n
.control
run
wrdata {name}.txt v(b)
.endc
.end
"""
HALF = ".subckt divider_half a b\nr1 a b {top}\nr2 b 0 1k\n.ends\n"


def write_part(folder, top):
    folder.mkdir(parents=True, exist_ok=True)
    part = folder / "part.sp"
    part.write_text(HALF.format(top=top))
    return part


def level(folder, name):
    return float((folder / f"{name}.txt").read_text().split()[-1])


@pytest.fixture
def shelf(tmp_path, monkeypatch):
    monkeypatch.setenv("SHARPREAD_STORE", str(tmp_path / "store"))
    return tmp_path / "store"


def test_key_follows_included_content_not_its_path(tmp_path, shelf):
    first = write_part(tmp_path / "a", "1k")
    second = write_part(tmp_path / "b", "1k")
    third = write_part(tmp_path / "c", "3k")
    keys = [spice.run_key(DIVIDER.format(part=part, name="run"), part.parent, "run") for part in (first, second, third)]
    assert keys[0] == keys[1]
    assert keys[2] != keys[0]
    assert spice.run_key(DIVIDER.format(part=first, name="run"), first.parent, "other") != keys[0]


def test_second_run_is_copied_from_the_store(tmp_path, shelf):
    first = write_part(tmp_path / "a", "1k")
    log = spice.run(DIVIDER.format(part=first, name="run"), first.parent, "run", store=True)
    assert not log.endswith(spice.STORED)
    assert level(first.parent, "run") == pytest.approx(0.5, abs=1e-6)

    second = write_part(tmp_path / "b", "1k")
    log = spice.run(DIVIDER.format(part=second, name="run"), second.parent, "run", store=True)
    assert log.endswith(spice.STORED)
    assert level(second.parent, "run") == pytest.approx(0.5, abs=1e-6)


def test_changed_part_is_simulated_again(tmp_path, shelf):
    first = write_part(tmp_path / "a", "1k")
    spice.run(DIVIDER.format(part=first, name="run"), first.parent, "run", store=True)
    second = write_part(tmp_path / "b", "3k")
    log = spice.run(DIVIDER.format(part=second, name="run"), second.parent, "run", store=True)
    assert not log.endswith(spice.STORED)
    assert level(second.parent, "run") == pytest.approx(0.25, abs=1e-6)


def test_failed_run_is_not_stored(tmp_path, shelf):
    first = write_part(tmp_path / "a", "1k")
    broken = DIVIDER.format(part=first, name="run").replace("divider_half", "no_such_cell", 1)
    for _ in range(2):
        with pytest.raises(spice.SimulationError):
            spice.run(broken, first.parent, "run", store=True)
    assert not [entry for entry in shelf.iterdir() if entry.is_dir()]


def test_missing_or_circular_include_fails(tmp_path, shelf):
    folder = tmp_path / "a"
    folder.mkdir()
    with pytest.raises(spice.SimulationError):
        spice.run_key(DIVIDER.format(part=folder / "absent.sp", name="run"), folder, "run")
    loop = folder / "loop.sp"
    loop.write_text(f".include {loop}\n")
    with pytest.raises(spice.SimulationError):
        spice.run_key(DIVIDER.format(part=loop, name="run"), folder, "run")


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


def test_comments_change_neither_kept_cells_nor_key(tmp_path):
    deck = "title\nxtop in out vdd 0 buffer\nvdd vdd 0 0.7\n"
    headed = "* The cells of bench lane\n" + NETLIST.replace("X2 m y", "* the second stage\nX2 m y")
    assert spice.used_cells(headed, deck) == spice.used_cells(NETLIST, deck)
    assert "leaves" not in spice.used_cells(NETLIST, deck)
    part = write_part(tmp_path / "a", "1k")
    plain = DIVIDER.format(part=part, name="run")
    noted = plain.replace("v1 a 0 1", "* supply\nv1 a 0 1\n\n")
    assert spice.run_key(noted, part.parent, "run") == spice.run_key(plain, part.parent, "run")
    assert spice.run_key(plain.replace("v1 a 0 1", "v1 a 0 2"), part.parent, "run") != spice.run_key(plain, part.parent, "run")


def test_source_path_of_the_init_file_leaves_the_key(tmp_path, monkeypatch):
    part = write_part(tmp_path / "a", "1k")
    deck = DIVIDER.format(part=part, name="run")
    keys = []
    for folder, extra in (("one", "setcs sourcepath = ( $sourcepath '/work/a' )"),
                          ("two", "setcs sourcepath = ( $sourcepath '/var/tmp/copy/a' )"),
                          ("three", "set numdgt=12")):
        init = tmp_path / folder
        init.mkdir()
        (init / ".spiceinit").write_text(f"set num_threads=1\n{extra}\n")
        monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
        monkeypatch.setattr(spice, "_digests", {})
        keys.append(spice.run_key(deck, part.parent, "run"))
    assert keys[0] == keys[1]
    assert keys[2] != keys[0]
