import re

import pytest

from sharpread import mismatch
from sharpread.spice import SimulationError

NETLIST = """.subckt inv a y vdd vss fins=2
Np y a vdd vdd pmos_lvt nfin={fins}
Nn y a vss vss nmos_lvt nfin={fins}
.ends inv
.subckt pair a y vdd vss
X1 a m vdd vss inv fins=1
X2 m y vdd vss inv
Cm m vss 1f
.ends pair
"""


def test_every_device_gets_a_line_of_its_own():
    copies, renamed = mismatch.own_copies(NETLIST, {"xa": "pair", "xb": "pair"})
    assert renamed == {"xa": "pair__xa", "xb": "pair__xb"}
    names = re.findall(r"(?m)^\.subckt (\S+)", copies)
    assert sorted(names) == ["inv__xa_x1", "inv__xa_x2", "inv__xb_x1", "inv__xb_x2", "pair__xa", "pair__xb"]
    # parameters on the instance lines stay with the copies
    assert "X1 a m vdd vss inv__xa_x1 fins=1" in copies
    mismatched, draws = mismatch.add_delvtrand(copies, seed=3)
    assert len(draws) == 8
    assert len(set(draws)) == 8


def test_draws_follow_the_seed():
    copies, _ = mismatch.own_copies(NETLIST, {"xa": "pair"})
    first = mismatch.add_delvtrand(copies, seed=1)[1]
    assert list(first) == list(mismatch.add_delvtrand(copies, seed=1)[1])
    assert list(first) != list(mismatch.add_delvtrand(copies, seed=2)[1])


def test_unknown_subcircuit_fails():
    with pytest.raises(SimulationError):
        mismatch.own_copies(NETLIST, {"xa": "triple"})
    with pytest.raises(SimulationError):
        mismatch.own_copies(NETLIST.replace("X2 m y vdd vss inv", "X2 m y vdd vss quad"), {"xa": "pair"})


def test_open_subcircuit_fails():
    with pytest.raises(SimulationError):
        mismatch.own_copies(NETLIST.replace(".ends pair\n", ""), {"xa": "pair"})


def clock_mismatch():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "clock_mismatch.py"
    spec = importlib.util.spec_from_file_location("clock_mismatch", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def seed_row(seed, spacing, inl, duty, result="ok"):
    return {"seed": seed, "result": result, "tap_spacing_error_ps": spacing, "inl_deg": inl,
            "duty_error_pct": duty, "duty_code": seed + 3}


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_summary_takes_the_worst_seed_and_counts_failures(order):
    rows = [seed_row(1, 2.0, 9.0, -1.5), seed_row(2, 3.5, 4.0, 0.7),
            {"seed": 3, "result": "failed", "note": "the DLL had not locked"}][::order]
    lines = clock_mismatch().summary(rows)
    assert "seeds = 3" in lines
    assert "failed_seeds = 1" in lines
    assert any(line.startswith("tap_spacing_error_ps = 3.5  # seed 2") for line in lines)
    assert any(line.startswith("inl_deg = 9  # seed 1") for line in lines)
    assert any(line.startswith("duty_error_pct = 1.5  # seed 1, code 4") for line in lines)
    assert lines[-1] == "# failed seeds: 3"
