import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from sharpread import mismatch
from sharpread.spice import SimulationError, read_table

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches" / "offset.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

NETLIST = """.subckt cell a b vdd vss
* pair
N1 a b x vss nmos_lvt nfin=2
N2 b a x vss nmos_slvt nfin=2
R1 vdd a {1k*res_scale}
N3 a b vdd vdd pmos_lvt
+ nfin=3
Cx x vss {wire_cap}
.ends cell
"""


def values_of(text):
    return [float(v) for v in re.findall(r"delvtrand=([-+0-9.e]+)", text)]


# netlist rewriting

def test_every_device_gets_one_value():
    text, values = mismatch.add_delvtrand(NETLIST, 3)
    lines = text.splitlines()
    assert len(values) == 3
    assert values_of(text) == pytest.approx(list(values), rel=1e-5)
    for line in lines:
        count = line.count("delvtrand")
        assert count == (1 if line.startswith("N1") or line.startswith("N2") or line.startswith("+") else 0)
    assert "R1 vdd a {1k*res_scale}" in lines


def test_same_seed_same_draw():
    first, _ = mismatch.add_delvtrand(NETLIST, 7)
    again, _ = mismatch.add_delvtrand(NETLIST, 7)
    other, _ = mismatch.add_delvtrand(NETLIST, 8)
    assert first == again
    assert first != other


def test_draws_have_twelve_millivolt_sigma():
    big = "\n".join(f"N{i} d g s vss nmos_lvt nfin=1" for i in range(4000))
    _, values = mismatch.add_delvtrand(big, 1)
    assert np.std(values) == pytest.approx(0.012, rel=0.05)
    assert abs(np.mean(values)) < 0.001


@pytest.mark.parametrize("text", [
    "R1 a b 1k\nC1 a 0 1f\n",
    "",
    NETLIST + "N4 a b nmos_lvt\n",
    NETLIST + "N4 a b c d resistor nfin=1\n",
    NETLIST.replace("nfin=2\nN2", "nfin=2 delvtrand=0.01\nN2"),
])
def test_bad_netlists_fail(text):
    with pytest.raises(SimulationError):
        mismatch.add_delvtrand(text, 1)


def test_split_instances_gives_each_copy_its_own_draw():
    split = mismatch.split_instances(NETLIST, {"cell": ["cell_even", "cell_odd"]})
    assert ".subckt cell_even a b vdd vss" in split and ".ends cell_odd" in split
    assert ".subckt cell " not in split
    text, values = mismatch.add_delvtrand(split, 2)
    assert len(values) == 6
    assert len(set(values_of(text))) == 6
    with pytest.raises(SimulationError):
        mismatch.split_instances(NETLIST, {"slicer": ["slicer_even"]})


# search and residual on a synthetic slicer

LSB = 3.8e-3


def synthetic(offsets):
    """Majority decision of slicers whose output is 1 when offset + (code - 31.5) * LSB > 0."""
    return lambda codes: [int(o + (c - 31.5) * LSB > 0) for o, c in zip(offsets, codes)]


def test_search_finds_the_code_of_a_known_offset():
    # 20 mV pushes towards 1, so the code must pull 5.3 steps down from 31.5
    assert mismatch.sar_search(synthetic([0.020, -0.050]), 2) == [26, 44]
    assert mismatch.sar_search(synthetic([-0.050, 0.020]), 2) == [44, 26]


def test_search_at_the_end_of_the_range_fails():
    with pytest.raises(SimulationError):
        mismatch.sar_search(synthetic([0.0, 0.2]), 2)
    with pytest.raises(SimulationError):
        mismatch.sar_search(synthetic([-0.2, 0.0]), 2)


def test_majority():
    assert mismatch.majority([1] * 9 + [0] * 7) == 1
    assert mismatch.majority([1] * 8 + [0] * 8) == 0
    assert mismatch.majority([0] * 15 + [1]) == 0
    with pytest.raises(SimulationError):
        mismatch.majority([])


def test_residual_of_a_known_threshold():
    quiescent = 0.0012
    threshold = 0.0043
    levels = np.linspace(-0.002, 0.012, 15)
    decisions = (levels > threshold).astype(int)
    flip = mismatch.flip_level(levels, decisions)
    assert flip == pytest.approx(threshold, abs=0.0005)
    assert mismatch.residual(quiescent, flip) == pytest.approx(0.0031, abs=0.0005)


def test_flip_of_disturbed_levels():
    levels = np.array([1.0, 2.0, 3.4, 3.0, 4.0, 5.0]) * 1e-3
    assert mismatch.flip_level(levels, [0, 0, 1, 0, 1, 1]) == pytest.approx(3.2e-3)
    assert mismatch.flip_level(levels[::-1], [1, 1, 0, 1, 0, 0]) == pytest.approx(3.2e-3)


@pytest.mark.parametrize("decisions", [[0] * 5, [1] * 5, [1, 1, 0, 0, 0]])
def test_ramp_without_a_clean_flip_fails(decisions):
    with pytest.raises(SimulationError):
        mismatch.flip_level(np.arange(5.0) * 1e-3, decisions)


def test_worst_in_both_orders():
    assert mismatch.worst([0.001, -0.006, 0.004]) == (pytest.approx(0.006), 1)
    assert mismatch.worst([0.004, 0.001, -0.006]) == (pytest.approx(0.006), 2)
    with pytest.raises(SimulationError):
        mismatch.worst([])
    with pytest.raises(SimulationError):
        mismatch.worst([0.001, np.nan])


# waveform sampling

def test_decisions_read_after_rising_edges():
    time = np.linspace(0, 1e-9, 2001)
    clock = np.where((time % 200e-12) > 100e-12, 0.7, 0.0)
    q = np.where((time > 320e-12) & (time < 700e-12), 0.7, 0.0)
    decisions, edges = mismatch.sample_decisions(time, clock, q, 0.7, 50e-12, 4)
    assert edges == pytest.approx([100e-12, 300e-12, 500e-12, 700e-12], abs=1e-12)
    assert list(decisions) == [0, 1, 1, 0]
    with pytest.raises(SimulationError):
        mismatch.sample_decisions(time, clock, q, 0.7, 50e-12, 6)


def test_trim_and_ramp_stimulus():
    assert bench.trim_nodes(1) == "0 0 0 0 0 {vdd}"
    assert bench.trim_nodes(34) == "{vdd} 0 0 0 {vdd} 0"
    points = np.array(bench.staircase([0.0, 1.0, 2.0], 40e-12).split(), dtype=float).reshape(-1, 2)
    edges = 40e-12 + np.arange(3) * bench.PERIOD
    assert np.interp(edges, points[:, 0], points[:, 1]) == pytest.approx([0.0, 1.0, 2.0])


def test_missing_or_garbled_simulation_output_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "absent.txt", bench.COLUMNS)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-12 0.1 1e-12 0.2\nnot a number\n")
    with pytest.raises(SimulationError):
        read_table(garbled, bench.COLUMNS)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(" ".join(["1e-12", "0.1"] * 5) for _ in range(4)))
    with pytest.raises(SimulationError):
        read_table(short, bench.COLUMNS)
