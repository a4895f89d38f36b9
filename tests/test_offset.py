import re

import numpy as np
import pytest

from sharpread import mismatch
from sharpread.spice import SimulationError, read_table
import scripts

bench = scripts.load("benches/offset.py", "offset_bench")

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


# search and calibration on a model slicer

LSB = 3.7e-3
HALF = (-0.5, 0.0, 0.5)


def fraction(code, null, last):
    """Vote fraction of a slicer that decides 1 above its null (in codes), dithered on the last trial."""
    shifts = HALF if last else (0.0,)
    return float(np.mean([code + shift > null for shift in shifts]))


def model(nulls, tap):
    """decide() of two slicers whose nulls move by tap codes with the other slicer's decision."""
    calls = []

    def decide(codes, slicer, last):
        other = codes[1 - slicer]
        assert other in (0, 63)
        calls.append((codes, slicer))
        # the other slicer deciding 0 adds the tap at the input, so the null moves down
        null = nulls[slicer] + (tap if other == 63 else -tap)
        return fraction(codes[slicer], null, last)
    return decide, calls


@pytest.mark.parametrize("null, code", [(20.3, 20), (20.7, 21), (44.45, 44), (44.55, 45), (1.6, 2), (61.4, 61)])
def test_search_ends_on_the_nearest_code(null, code):
    assert mismatch.sar_search(lambda trial, last: fraction(trial, null, last)) == code


def test_search_ties_go_to_the_code_tried_first():
    # undithered votes leave c and c + 1 both half a vote away: 20 is tried before 21 here
    assert mismatch.sar_search(lambda trial, last: float(trial > 20.7)) == 20
    # and 22 before 21
    assert mismatch.sar_search(lambda trial, last: float(trial > 21.3)) == 22


def test_search_at_the_end_of_the_range_fails():
    with pytest.raises(SimulationError, match="end of the range"):
        mismatch.sar_search(lambda trial, last: fraction(trial, 63.8, last))
    with pytest.raises(SimulationError, match="end of the range"):
        mismatch.sar_search(lambda trial, last: fraction(trial, -0.8, last))


@pytest.mark.parametrize("bad", [float("nan"), 1.5, -0.1])
def test_garbled_vote_on_the_last_trial_fails(bad):
    def decide(trial, last):
        return bad if last else fraction(trial, 20.3, last)
    with pytest.raises(SimulationError):
        mismatch.sar_search(decide)


def test_failure_on_the_last_trial_is_not_hidden():
    def decide(trial, last):
        if last:
            raise SimulationError("run failed")
        return fraction(trial, 20.3, last)
    with pytest.raises(SimulationError, match="run failed"):
        mismatch.sar_search(decide)


def test_midpoint_rounds_half_to_even():
    assert mismatch.midpoint(10, 12) == 11
    assert mismatch.midpoint(10, 13) == 12
    assert mismatch.midpoint(11, 14) == 12
    assert mismatch.midpoint(14, 11) == 12


@pytest.mark.parametrize("nulls", [(20.3, 41.8), (41.8, 20.3)])
def test_two_point_calibration_of_known_offsets(nulls):
    decide, calls = model(nulls, 6.1)
    trims, searched = mismatch.calibrate(decide)
    expect = {20.3: ((14, 26), 20), 41.8: ((36, 48), 42)}
    assert searched == [expect[nulls[0]][0], expect[nulls[1]][0]]
    assert trims == [expect[nulls[0]][1], expect[nulls[1]][1]]
    # even first, its tap held by the odd trim at 0 and then 63, then the odd slicer the same way
    order = [(slicer, codes[1 - slicer]) for codes, slicer in calls]
    assert order == [(0, 0)] * 6 + [(0, 63)] * 6 + [(1, 0)] * 6 + [(1, 63)] * 6


def test_unequal_tap_halves_round_to_even():
    # nulls 17.2 and 28.4 with the tap, a midpoint of 22.5 that must go to 22
    decide, _ = model((22.8, 40.0), 5.6)
    trims, searched = mismatch.calibrate(decide)
    assert searched[0] == (17, 28)
    assert trims[0] == 22


def test_vote_fraction():
    assert mismatch.vote_fraction([1, 0, 1]) == pytest.approx(2 / 3)
    assert mismatch.vote_fraction([0]) == 0
    with pytest.raises(SimulationError):
        mismatch.vote_fraction([])
    with pytest.raises(SimulationError):
        mismatch.vote_fraction([0, 2])


# residual

def test_residual_is_the_midpoint_of_the_flip_levels():
    # threshold 4.3 mV above the tap-neutral level, tap 18 mV each way
    threshold, tap = 0.0043, 0.018
    levels = np.linspace(-0.030, 0.030, 121)
    flips = []
    for quiescent in (0.052 + tap, 0.052 - tap):
        decisions = (quiescent + levels > 0.052 + threshold).astype(int)
        flips.append(mismatch.flip_level(quiescent + levels, decisions) - quiescent)
    assert flips[0] == pytest.approx(threshold - tap, abs=3e-4)
    assert flips[1] == pytest.approx(threshold + tap, abs=3e-4)
    assert mismatch.residual(*flips) == pytest.approx(threshold, abs=3e-4)
    assert mismatch.residual(flips[1], flips[0]) == pytest.approx(threshold, abs=3e-4)
    with pytest.raises(SimulationError):
        mismatch.residual(0.001, float("nan"))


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


# bench on a model slicer

class ModelRun:
    """Stands in for bench.simulate: a slicer whose threshold falls by a step per code.

    The quiescent input carries the tap, up when the other slicer's trim is 0, down when it is
    at the top code, and every trim change takes effect at once.
    """

    def __init__(self, threshold, tap, step, neutral=0.052):
        self.threshold, self.tap, self.step, self.neutral = threshold, tap, step, neutral

    def code_at(self, changes, moment):
        return [code for start, code in changes if start <= moment][-1]

    def __call__(self, folder, name, header, netlist, values, slicer, levels, trims, calibrating):
        other = "odd" if slicer == "even" else "even"
        decisions, inputs, held = [], [], []
        for index, level in enumerate(levels):
            moment = bench.first_edge(slicer) + index * bench.PERIOD
            holding = self.code_at(trims[other], moment)
            assert holding in (0, bench.TOP)
            held.append(int(holding == bench.TOP))
            quiescent = self.neutral + (self.tap if holding == 0 else -self.tap)
            code = self.code_at(trims[slicer], moment)
            limit = self.neutral + self.threshold - (code - 31.5) * self.step
            inputs.append(quiescent + level)
            decisions.append(int(quiescent + level > limit))
        return np.array(decisions), np.array(inputs), np.array(held)


@pytest.mark.parametrize("threshold", [0.0045, -0.0061])
def test_measure_finds_the_residual_and_step(monkeypatch, threshold):
    step = 0.94 * bench.TRIM_STEP
    run = ModelRun(threshold, 0.019, step)
    monkeypatch.setattr(bench, "simulate", run)
    # nulls at 31.5 + (threshold -+ tap) / step, searched to the nearest code
    low = round(31.5 + (threshold - 0.019) / step)
    high = round(31.5 + (threshold + 0.019) / step)
    code = mismatch.midpoint(low, high)
    flips = bench.measure(None, None, None, {}, "odd", code, (low, high), bench.RAMP_SPACING)
    expected = threshold - (code - 31.5) * step
    assert mismatch.residual(flips[0], flips[1]) == pytest.approx(expected, abs=7.5e-4)
    assert flips[1] - flips[2] == pytest.approx(step, abs=1.5e-3)
    assert flips[1] - flips[0] == pytest.approx(2 * 0.019, abs=1.5e-3)


def test_a_tap_that_is_not_held_fails(monkeypatch):
    run = ModelRun(0.004, 0.019, 4.8e-3)

    def simulate(*args, **kwargs):
        decisions, inputs, held = run(*args, **kwargs)
        held[-1] = 1 - held[-1]
        return decisions, inputs, held

    monkeypatch.setattr(bench, "simulate", simulate)
    with pytest.raises(SimulationError, match="did not hold"):
        bench.measure(None, None, None, {}, "even", 31, (27, 35), bench.RAMP_SPACING)


def test_seed_calibrates_and_measures_both_slicers(monkeypatch):
    netlist = """.subckt dfe_summer a b vdd vss
N1 a b vss vss nmos_slvt nfin=2
.ends dfe_summer
.subckt slicer a b vdd vss
N1 a b vss vss nmos_slvt nfin=2
.ends slicer
"""
    step = 1.06 * bench.TRIM_STEP
    runs = {"even": ModelRun(0.021, 0.019, step), "odd": ModelRun(-0.033, 0.019, step)}

    def simulate(folder, name, header, text, values, slicer, levels, trims, calibrating):
        # the calibration votes are dithered by the test input, which the model sees as input
        return runs[slicer](folder, name, header, text, values, slicer, levels, trims, calibrating)

    monkeypatch.setattr(bench, "simulate", simulate)
    seed, found, count = bench.trim_seed(3, netlist, None, "unused", {})
    assert seed == 3 and count == 24
    for (slicer, code, (low, high), value, local), threshold in zip(found, (0.021, -0.033)):
        null = 31.5 + threshold / step
        assert abs(code - null) <= 1.0
        assert (high - low) == pytest.approx(2 * 0.019 / step, abs=1)
        assert value == pytest.approx(threshold - (code - 31.5) * step, abs=7.5e-4)
        assert local == pytest.approx(step, abs=1.5e-3)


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
    assert bench.code_nodes(4) == "0 vdd 0 0"
    lines = bench.trim_sources("odd", [(0.0, 5), (1e-9, 6)]).splitlines()
    assert "vto5 to5 0 0" in lines and "vto2 to2 0 {vdd}" in lines
    assert "vto0 to0 0 pwl(0 {vdd} 9.95000e-10 {vdd} 1.00500e-09 0)" in lines
    assert "vto1 to1 0 pwl(0 0 9.95000e-10 0 1.00500e-09 {vdd})" in lines

@pytest.mark.parametrize("start", [40e-12, 123e-12])
@pytest.mark.parametrize("levels", [[0.0, 1.0, 2.0], [0.0, 0.0, -20.5, -19.5, -18.5, 0.0, 0.0, 13.0, 14.0, 15.0],
                                    [0.0, -1.8, 0.0, 1.8]])
def test_staircase_holds_each_level_at_its_decision(levels, start):
    points = np.array(bench.staircase(levels, start).split(), dtype=float).reshape(-1, 2)
    assert points[0, 0] == 0.0 and np.all(np.diff(points[:, 0]) > 0)
    edges = start + np.arange(len(levels)) * bench.PERIOD
    assert np.interp(edges, points[:, 0], points[:, 1]) == pytest.approx(levels, abs=1e-4)
    # straight runs need no corner of their own
    assert len(points) <= 2 * len(levels)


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


def test_a_failed_seed_is_reported_not_hidden(monkeypatch):
    def fail(seed, base, header, root, values):
        raise mismatch.CalibrationError("trim search ended at code 0, the end of the range")
    monkeypatch.setattr(bench, "trim_seed", fail)
    assert bench.run_seed(7, "", None, "unused", {}) == (7, "trim search ended at code 0, the end of the range", 0)

    def crashed(seed, base, header, root, values):
        raise SimulationError("run.sp: Timestep too small")
    monkeypatch.setattr(bench, "trim_seed", crashed)
    with pytest.raises(SimulationError):
        bench.run_seed(7, "", None, "unused", {})

    def broken(seed, base, header, root, values):
        raise KeyError("process")
    monkeypatch.setattr(bench, "trim_seed", broken)
    with pytest.raises(KeyError):
        bench.run_seed(7, "", None, "unused", {})
