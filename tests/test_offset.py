import pickle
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


# searches on model slicers

HALF = (-0.5, 0.0, 0.5)


def fraction(code, null, last):
    """Vote fraction of a slicer that decides 1 above its null (in codes), dithered on the last trial."""
    shifts = HALF if last else (0.0,)
    return float(np.mean([code + shift > null for shift in shifts]))


@pytest.mark.parametrize("null, code", [(20.3, 20), (20.7, 21), (44.45, 44), (44.55, 45), (1.6, 2), (61.4, 61)])
def test_search_ends_on_the_nearest_code(null, code):
    assert mismatch.sar_search(lambda trial, last: fraction(trial, null, last)) == code


def test_search_ties_go_to_the_code_tried_first():
    # undithered votes leave c and c + 1 both half a vote away: 20 is tried before 21 here
    assert mismatch.sar_search(lambda trial, last: float(trial > 20.7)) == 20
    # and 22 before 21
    assert mismatch.sar_search(lambda trial, last: float(trial > 21.3)) == 22


def test_search_at_the_end_of_the_range_fails():
    with pytest.raises(mismatch.CalibrationError, match="end of the range"):
        mismatch.sar_search(lambda trial, last: fraction(trial, 63.8, last))
    with pytest.raises(mismatch.CalibrationError, match="end of the range"):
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


@pytest.mark.parametrize("nulls, codes", [((20.3, 44.6), [20, 45]), ((44.6, 20.3), [45, 20])])
def test_searches_in_step_keep_their_own_votes(nulls, codes):
    calls = []

    def decide(trials, last):
        calls.append(trials)
        return [fraction(trial, null, last) for trial, null in zip(trials, nulls)]
    assert mismatch.sar_searches(decide, 2) == codes
    assert len(calls) == 6
    assert calls[0] == (32, 32)


def test_a_search_past_its_top_is_never_tried():
    asked = []

    def decide(nulls):
        def votes(trials, last):
            asked.extend(trials)
            return [None if trial is None else fraction(trial, null, last) for trial, null in zip(trials, nulls)]
        return votes
    # 63 values (0 to 62), null between 61 and 62
    assert mismatch.sar_searches(decide([61.7]), 1, top=62) == [62]
    assert max(asked) == 62
    asked.clear()
    # a null above the top value, where the other search ends normally
    with pytest.raises(mismatch.CalibrationError, match="odd search ended at code 62"):
        mismatch.sar_searches(decide([20.2, 62.4]), 2, top=62, names=["even search", "odd search"])
    assert 63 not in asked and None in asked


def test_one_search_at_its_end_fails_both():
    def decide(trials, last):
        return [fraction(trials[0], 20.2, last), fraction(trials[1], 70.0, last)]
    with pytest.raises(mismatch.CalibrationError, match="odd trim ended at code 63"):
        mismatch.sar_searches(decide, 2, names=["even trim", "odd trim"])


def test_a_wrong_number_of_fractions_fails():
    with pytest.raises(SimulationError):
        mismatch.sar_searches(lambda trials, last: [0.0], 2)
    with pytest.raises(SimulationError):
        mismatch.sar_searches(lambda trials, last: [0.0, None], 2)


def test_vote_fraction():
    assert mismatch.vote_fraction([1, 0, 1]) == pytest.approx(2 / 3)
    assert mismatch.vote_fraction([0]) == 0
    with pytest.raises(SimulationError):
        mismatch.vote_fraction([])
    with pytest.raises(SimulationError):
        mismatch.vote_fraction([0, 2])


# dac codes and table

@pytest.mark.parametrize("value, code", [(0, 0), (5, 5), (31, 31), (-1, 33), (-5, 37), (-31, 63)])
def test_dac_code_is_sign_and_magnitude(value, code):
    assert mismatch.dac_code(value) == code


@pytest.mark.parametrize("value", [32, -32, 1.5])
def test_dac_code_out_of_range_fails(value):
    with pytest.raises(SimulationError):
        mismatch.dac_code(value)


def shifts_of(lsb=9.8e-3, bow=0.0):
    values = np.arange(-31, 32)
    return values * lsb + bow * values ** 3 / 31 ** 2


def test_dac_table_accepts_a_rising_table():
    values, shifts = mismatch.dac_table(mismatch.dac_values(), shifts_of())
    assert values[0] == -31 and values[-1] == 31 and len(values) == 63
    assert shifts[values.index(10)] == pytest.approx(0.098)


def test_dac_table_accepts_flat_ends_within_the_reading_accuracy():
    shifts = shifts_of()
    shifts[:3] = shifts[2]
    shifts[-2] = shifts[-1] + 0.4e-3
    values, checked = mismatch.dac_table(mismatch.dac_values(), shifts)
    assert checked[0] == checked[2] and checked[-1] < checked[-2]


@pytest.mark.parametrize("change", ["falls", "end", "swapped", "flat", "missing", "nan", "offset", "order"])
def test_bad_dac_tables_fail(change):
    values, shifts = mismatch.dac_values(), shifts_of()
    if change == "falls":
        shifts[40] = shifts[39] - 0.6e-3
    elif change == "end":
        shifts[-1] = shifts[-2] - 0.6e-3
    elif change == "swapped":
        # the sign bit read the wrong way on the negative half
        shifts[:31] = -shifts[:31]
    elif change == "flat":
        shifts = np.zeros(63)
    elif change == "missing":
        values, shifts = values[1:], shifts[1:]
    elif change == "nan":
        shifts[5] = np.nan
    elif change == "offset":
        shifts = shifts + 1e-3
    else:
        values = values[::-1]
    with pytest.raises(SimulationError):
        mismatch.dac_table(values, shifts)


def test_dac_midpoint_is_taken_in_volts():
    # on a bowed table values 0 and 20 sit at 0 and 146.6 mV, whose midpoint 73.3 mV is nearest
    # value 13 (70.3 mV) where the midpoint in values is 10, and 5 and 15 (21.0 and 88.1 mV) give
    # 54.6 mV, nearest 11 (55.1 mV)
    table = mismatch.dac_table(mismatch.dac_values(), shifts_of(4e-3, 8e-3))
    assert mismatch.dac_midpoint(table, (0, 20)) == 13
    assert mismatch.dac_midpoint(table, (20, 0)) == 13
    assert mismatch.dac_midpoint(table, (-20, 0)) == -13
    assert mismatch.dac_midpoint(table, (15, 5)) == 11
    with pytest.raises(SimulationError):
        mismatch.dac_midpoint(table, (0, 32))


def test_dac_midpoint_tie_goes_to_the_lower_value():
    table = mismatch.dac_table(mismatch.dac_values(), shifts_of())
    assert mismatch.dac_midpoint(table, (-2, -1)) == -2
    assert mismatch.dac_midpoint(table, (3, 4)) == 3
    # on this table rounding alone left (-4, -3) and (-7, -6) nearer the upper value
    for low in range(-30, 30):
        assert mismatch.dac_midpoint(table, (low, low + 1)) == low
        assert mismatch.dac_midpoint(table, (low + 1, low)) == low
    # nulls three apart tie between the two values inside, unless one is really nearer
    assert mismatch.dac_midpoint(table, (-4, -1)) == -3
    values, shifts = table
    shifts = shifts.copy()
    shifts[values.index(-2)] -= 4e-6
    assert mismatch.dac_midpoint((values, shifts), (-4, -1)) == -2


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


def test_a_missed_ramp_is_no_calibration_failure():
    with pytest.raises(mismatch.RampError) as caught:
        mismatch.flip_level(np.arange(5.0) * 1e-3, [0] * 5)
    assert not isinstance(caught.value, mismatch.CalibrationError)
    assert caught.value.higher
    with pytest.raises(mismatch.RampError) as caught:
        mismatch.flip_level(np.arange(5.0) * 1e-3, [1] * 5)
    assert not caught.value.higher
    copy = pickle.loads(pickle.dumps(caught.value))
    assert str(copy) == str(caught.value) and copy.higher is False


def test_worst_in_both_orders():
    assert mismatch.worst([0.001, -0.006, 0.004]) == (pytest.approx(0.006), 1)
    assert mismatch.worst([0.004, 0.001, -0.006]) == (pytest.approx(0.006), 2)
    with pytest.raises(SimulationError):
        mismatch.worst([])
    with pytest.raises(SimulationError):
        mismatch.worst([0.001, np.nan])


# bench schedule

def test_schedule_waits_after_every_change():
    phases = [{"dac": -3, "trims": {"even": 32, "odd": 0}, "levels": {"even": [0.001, 0.002]}},
              {"dac": -3, "trims": {"even": 32, "odd": 63}, "levels": {"even": [0.003], "odd": [0.004]}}]
    levels, changes, spans = bench.schedule(phases)
    start = bench.SETTLE + 2 + bench.WAIT
    assert spans == [slice(bench.SETTLE, bench.SETTLE + 2), slice(start, start + 1)]
    assert levels["even"] == [0.0] * bench.SETTLE + [0.001, 0.002] + [0.0] * bench.WAIT + [0.003]
    assert levels["odd"][-1] == 0.004 and len(levels["odd"]) == start + 1
    moment = bench.FIRST_EDGE + (bench.SETTLE + 2 - 0.25) * bench.PERIOD
    assert changes == {"even": [(0.0, 32)], "odd": [(0.0, 0), (moment, 63)], "dac": [(0.0, 35)]}
    # the change falls after the odd slicer's last decision of the first phase and before the
    # even slicer's next one
    assert bench.first_edge("odd") + (bench.SETTLE + 1) * bench.PERIOD < moment
    assert moment < bench.first_edge("even") + (bench.SETTLE + 2) * bench.PERIOD


@pytest.mark.parametrize("phases", [
    [],
    [{"dac": 0, "trims": {"even": 32, "odd": 32}, "levels": {"even": [0.0], "odd": [0.0, 0.0]}}],
    [{"dac": 0, "trims": {"even": 32, "odd": 32}, "levels": {"even": []}}],
    [{"dac": 0, "trims": {"even": 64, "odd": 32}, "levels": {"even": [0.0]}}],
    [{"dac": 40, "trims": {"even": 32, "odd": 32}, "levels": {"even": [0.0]}}],
    [{"dac": 0, "trims": {"even": 32}, "levels": {"even": [0.0]}}],
])
def test_bad_schedules_fail(phases):
    with pytest.raises(SimulationError):
        bench.schedule(phases)


# bench on model slicers

class ModelCircuit:
    """Stands in for bench.simulate: two slicers, a shared DAC and the tap between them.

    Each slicer decides 1 when its input rises above its offset less (code - 31.5) steps. The
    input is the DAC shift, the test level at 95% and, in data mode only, the tap, up while the
    other slicer's last decision is 0. A code change takes effect 3.5 periods late, so a run
    that counts decisions too soon after it goes wrong. After a 1 the threshold is lower by
    memory.
    """

    def __init__(self, offsets, step=2.2e-3, tap=0.021, lsb=9.8e-3, bow=0.0, lag=3.5, gain=0.95, memory=0.0):
        self.offsets, self.step, self.tap, self.lag, self.gain = offsets, step, tap, lag, gain
        self.memory = memory
        self.table = mismatch.dac_table(mismatch.dac_values(), shifts_of(lsb, bow))
        self.runs = []

    def code_at(self, changes, moment):
        return [code for start, code in changes if start == 0.0 or start + self.lag * bench.PERIOD <= moment][-1]

    def shift(self, code):
        value = (code & 31) * (-1 if code & 32 else 1)
        return self.table[1][self.table[0].index(value)]

    def __call__(self, folder, name, header, netlist, values, levels, changes, calibrating, sides=bench.SLICERS,
                 until=None):
        self.runs.append((name, calibrating))
        cycles = len(levels["even"])
        assert len(levels["odd"]) == cycles
        last = {"even": 0, "odd": int(changes["odd"][0][1] == bench.TOP)}
        found = {side: ([], []) for side in bench.SLICERS}
        for index in range(cycles):
            for side, other in (("even", "odd"), ("odd", "even")):
                moment = bench.first_edge(side) + index * bench.PERIOD
                tap = 0.0 if calibrating else (self.tap if last[other] == 0 else -self.tap)
                dac = self.shift(self.code_at(changes["dac"], moment))
                value = dac + self.gain * levels[side][index] + tap
                code = self.code_at(changes[side], moment)
                threshold = self.offsets[side] - (code - 31.5) * self.step - self.memory * last[side]
                decision = int(value > threshold)
                found[side][0].append(decision)
                found[side][1].append(value)
                last[side] = decision
        found = {key: (np.array(value[0]), np.array(value[1])) for key, value in found.items()}
        if until:
            # the run ends on the first 1 from index on, after the other slicer's decisions read by then
            slicer, index = until
            ones = np.flatnonzero(found[slicer][0][index:])
            if ones.size:
                end = index + ones[0]
                counts = {slicer: end + 1, "odd" if slicer == "even" else "even": end + (slicer == "odd")}
                found = {key: (found[key][0][:counts[key]], found[key][1][:counts[key]]) for key in bench.SLICERS}
        return {side: found[side] for side in sides}


def expected_codes(circuit):
    """DAC value and trims that the procedure must reach on a model circuit, worked out apart."""
    values, shifts = circuit.table
    nulls = []
    for side in bench.SLICERS:
        # the DAC shift that balances the offset at mid code 32, to the nearest value
        needed = circuit.offsets[side] - 0.5 * circuit.step
        nulls.append(values[int(np.argmin(np.abs(shifts - needed)))])
    middle = 0.5 * (shifts[values.index(nulls[0])] + shifts[values.index(nulls[1])])
    value = values[int(np.argmin(np.abs(shifts - middle)))]
    left = {side: circuit.offsets[side] - shifts[values.index(value)] for side in bench.SLICERS}
    trims = [int(round(31.5 + left[side] / circuit.step)) for side in bench.SLICERS]
    return tuple(nulls), value, trims, left


def seed_netlist():
    return """.subckt dfe_summer a b vdd vss
N1 a b vss vss nmos_slvt nfin=2
.ends dfe_summer
.subckt slicer a b vdd vss
N1 a b vss vss nmos_slvt nfin=2
.ends slicer
"""


@pytest.mark.parametrize("offsets", [{"even": 0.0731, "odd": 0.0262}, {"even": 0.0262, "odd": 0.0731},
                                     {"even": -0.1437, "odd": -0.0911}])
def test_seed_is_calibrated_and_measured(monkeypatch, offsets):
    circuit = ModelCircuit(offsets)
    monkeypatch.setattr(bench, "simulate", circuit)
    characterised = {"table": circuit.table, "taps": {"even": 0.0195, "odd": 0.0226}}
    result = bench.trim_seed(3, seed_netlist(), None, "unused", {}, characterised)
    nulls, value, trims, left = expected_codes(circuit)
    assert result["nulls"] == nulls
    assert result["dac"] == value
    assert list(result["trims"]) == trims
    for side, code in zip(bench.SLICERS, trims):
        found = result["slicers"][side]
        # threshold against the tap-neutral input at the chosen code, to a quarter fine step
        assert found["residual"] == pytest.approx(left[side] - (code - 31.5) * circuit.step, abs=1.3e-4)
        assert abs(found["residual"]) <= 0.5 * circuit.step + 1.3e-4
        assert found["step"] == pytest.approx(circuit.step, abs=2.6e-4)
        assert found["flips"][1] - found["flips"][0] == pytest.approx(2 * circuit.tap, abs=2.6e-4)
    # calibration runs with the tap off and the measurement in data mode
    modes = dict(circuit.runs)
    assert all(modes[name] for name in modes if name.startswith(("dac", "trim")))
    assert not any(modes[name] for name in modes if name.startswith(("even", "odd")))
    assert result["runs"] + 10 == len(circuit.runs)


def test_ramps_are_read_after_a_decision_0(monkeypatch):
    # the quiescent decision before the low ramp is 1, which would move the fine flip by 1.6 mV
    circuit = ModelCircuit({"even": 0.0412, "odd": -0.0335}, memory=1.6e-3)
    monkeypatch.setattr(bench, "simulate", circuit)
    characterised = {"table": circuit.table, "taps": {"even": 0.021, "odd": 0.021}}
    result = bench.trim_seed(6, seed_netlist(), None, "unused", {}, characterised)
    left = expected_codes(circuit)[3]
    for side, code in zip(bench.SLICERS, result["trims"]):
        found = result["slicers"][side]
        assert found["residual"] == pytest.approx(left[side] - (code - 31.5) * circuit.step, abs=1.3e-4)
        assert found["flips"][1] - found["flips"][0] == pytest.approx(2 * circuit.tap, abs=2.6e-4)


def test_ramps_that_end_at_their_first_1_measure_the_same(monkeypatch):
    results = []
    for honour in (True, False):
        circuit = ModelCircuit({"even": 0.0412, "odd": -0.0335}, memory=1.6e-3)

        def simulate(*args):
            # until is the last argument run_phases passes
            return circuit(*args) if honour else circuit(*args[:9])

        monkeypatch.setattr(bench, "simulate", simulate)
        characterised = {"table": circuit.table, "taps": {"even": 0.021, "odd": 0.021}}
        results.append(bench.trim_seed(6, seed_netlist(), None, "unused", {}, characterised)["slicers"])
    for side in bench.SLICERS:
        assert results[0][side] == results[1][side]


@pytest.mark.parametrize("above, higher", [(1e-3, False), (-30e-3, True)])
def test_a_ramp_that_starts_past_its_flip_is_a_miss(monkeypatch, above, higher):
    # the flip lies between the lead and the first point, or above the whole ramp
    circuit = ModelCircuit({"even": 0.0155, "odd": 0.0})
    monkeypatch.setattr(bench, "simulate", circuit)
    threshold = (0.0155 - (30 - 31.5) * circuit.step - circuit.tap) / circuit.gain
    centre = threshold + 0.5 * (bench.FINE[0] - 1) * bench.FINE[1] + above
    codes = {"even": 30, "odd": 0}
    with pytest.raises(mismatch.RampError) as caught:
        bench.flip("unused", "fine", None, None, {}, "even", 0, codes, centre, bench.FINE)
    assert caught.value.higher is higher
    # a ramp just below it finds it
    volts, placed = bench.flip("unused", "fine", None, None, {}, "even", 0, codes, centre - 2e-3 - above,
                               bench.FINE)
    assert placed == pytest.approx(threshold, abs=0.13e-3)
    assert volts == pytest.approx(circuit.gain * threshold, abs=0.13e-3)


def test_dac_search_follows_the_signed_value(monkeypatch):
    # both nulls below zero: a search on the raw code would meet the sign bit first and end at
    # a positive value
    circuit = ModelCircuit({"even": -0.0842, "odd": -0.0512})
    monkeypatch.setattr(bench, "simulate", circuit)
    found, runs = bench.searches("unused", None, None, {}, circuit.table)
    assert found["nulls"] == (-9, -5)
    assert found["dac"] == -7
    assert runs == len(circuit.runs)


@pytest.mark.parametrize("offsets, nulls, value", [({"even": 0.0012, "odd": 0.1451}, (0, 20), 13),
                                                   ({"even": 0.1451, "odd": 0.0012}, (20, 0), 13)])
def test_a_bowed_dac_is_set_in_volts(monkeypatch, offsets, nulls, value):
    circuit = ModelCircuit(offsets, step=3e-3, lsb=4e-3, bow=8e-3)
    monkeypatch.setattr(bench, "simulate", circuit)
    found, _ = bench.searches("unused", None, None, {}, circuit.table)
    assert expected_codes(circuit)[:3] == (nulls, value, list(found["trims"]))
    assert found["nulls"] == nulls
    assert found["dac"] == value


def test_a_short_wait_would_be_caught(monkeypatch):
    # with the codes taking effect 9 periods late the odd slicer still holds its old decision
    circuit = ModelCircuit({"even": 0.01, "odd": 0.02}, lag=9.5)
    monkeypatch.setattr(bench, "simulate", circuit)
    with pytest.raises(SimulationError, match="did not hold"):
        bench.nominal_tap("unused", None, None, {})


def test_nominal_tap_on_a_model(monkeypatch):
    circuit = ModelCircuit({"even": 0.0, "odd": 0.0}, lsb=9.1e-3, tap=0.0187, lag=1.5)
    monkeypatch.setattr(bench, "simulate", circuit)
    taps = bench.nominal_tap("unused", None, None, {})
    assert taps["even"] == pytest.approx(0.0187, abs=1e-9)
    assert taps["odd"] == pytest.approx(0.0187, abs=1e-9)


def test_dac_shifts_follow_the_ctle_through_the_summer_gain():
    # CTLE output 6.1 mV a value, summers of gain 1.5 that saturate at 120 mV; the table must
    # follow the CTLE output through the small-signal gain, not bend with the summers
    values = np.array(mismatch.dac_values())
    ctle = 6.1e-3 * values + 0.8e-3
    even = 0.12 * np.tanh(1.5 * ctle / 0.12) + 2e-3
    odd = 0.12 * np.tanh(1.5 * ctle / 0.12) - 2e-3
    table, shifts = bench.dac_shifts(ctle, even, odd)
    gain = 0.12 * (np.tanh(1.5 * 6.9e-3 / 0.12) - np.tanh(1.5 * -5.3e-3 / 0.12)) / 12.2e-3
    assert shifts[values.tolist().index(0)] == 0.0
    assert shifts[-1] == pytest.approx(31 * 6.1e-3 * gain, rel=1e-9)
    assert shifts[0] == pytest.approx(-31 * 6.1e-3 * gain, rel=1e-9)
    assert shifts[-1] > 0.2 > 0.12
    # the summers swapped or the DAC's sign reversed both fail
    with pytest.raises(SimulationError, match="gain"):
        bench.dac_shifts(ctle, -even, -odd)
    with pytest.raises(SimulationError, match="CTLE output"):
        bench.dac_shifts(-ctle, even, odd)


@pytest.mark.parametrize("change", ["short", "nan"])
def test_bad_dac_readings_fail(change):
    values = np.array(mismatch.dac_values())
    ctle = 6.1e-3 * values
    if change == "short":
        ctle = ctle[1:]
    else:
        ctle[3] = np.nan
    with pytest.raises(SimulationError):
        bench.dac_shifts(ctle, 1.5 * ctle, 1.5 * ctle)


def test_dac_sweep_reads_one_operating_point_a_value(monkeypatch, tmp_path):
    written = {}

    def run(deck, folder, name):
        written["deck"] = deck
        rows = [[1.0, 6.1e-3 * value, 0.4, 9e-3 * value, 0.4, 9.2e-3 * value] for value in mismatch.dac_values()]
        np.savetxt(tmp_path / "dac_sweep.txt", rows)

    monkeypatch.setattr(bench.spice, "run", run)
    ctle, even, odd = bench.dac_sweep(tmp_path, "header.spice", "", {"vdd": 0.7})
    assert ctle[0] == pytest.approx(-31 * 6.1e-3) and even[-1] == pytest.approx(31 * 9e-3)
    assert odd[-1] == pytest.approx(31 * 9.2e-3)
    deck = written["deck"]
    assert deck.count("\nop\n") == 63 and ".tran" not in deck
    # value -1 is code 33, with the sign bit and bit 0 set
    index = deck.index("alter vco0 dc = 0.7\nalter vco1 dc = 0\nalter vco2 dc = 0\nalter vco3 dc = 0\n"
                       "alter vco4 dc = 0\nalter vco5 dc = 0.7\nop")
    assert deck.index("alter vco0 dc = 0\nalter vco1 dc = 0\nalter vco2 dc = 0\nalter vco3 dc = 0\n"
                      "alter vco4 dc = 0\nalter vco5 dc = 0\nop") > index


@pytest.mark.parametrize("text", [None, "1 2 3\nnot numbers\n", "1 2 3 4 5 6\n"])
def test_a_missing_or_garbled_dac_sweep_fails(monkeypatch, tmp_path, text):
    def run(deck, folder, name):
        if text is not None:
            (tmp_path / "dac_sweep.txt").write_text(text)

    monkeypatch.setattr(bench.spice, "run", run)
    with pytest.raises(SimulationError):
        bench.dac_sweep(tmp_path, "header.spice", "", {"vdd": 0.7})


def test_a_tap_that_is_not_held_fails_the_run(monkeypatch):
    circuit = ModelCircuit({"even": 0.03, "odd": -0.02})

    def simulate(*args, **options):
        found = circuit(*args, **options)
        if not args[7]:
            found["odd"][0][-1] = 1 - found["odd"][0][-1]
        return found

    monkeypatch.setattr(bench, "simulate", simulate)
    characterised = {"table": circuit.table, "taps": {"even": 0.021, "odd": 0.021}}
    with pytest.raises(SimulationError, match="did not hold") as caught:
        bench.run_seed(4, seed_netlist(), None, "unused", {}, characterised)
    assert not isinstance(caught.value, mismatch.CalibrationError)


def test_a_coarse_ramp_that_misses_is_moved_to_the_flip(monkeypatch):
    # the seed's tap is 24 mV from the nominal one that places the first coarse ramps
    # a coarser trim holds the other slicer against the larger tap
    circuit = ModelCircuit({"even": 0.0312, "odd": -0.0207}, step=4e-3, tap=0.045)
    monkeypatch.setattr(bench, "simulate", circuit)
    characterised = {"table": circuit.table, "taps": {"even": 0.021, "odd": 0.021}}
    result = bench.run_seed(4, seed_netlist(), None, "unused", {}, characterised)
    _, value, _, left = expected_codes(circuit)
    assert result["dac"] == value
    for side, code in zip(bench.SLICERS, result["trims"]):
        found = result["slicers"][side]
        assert found["residual"] == pytest.approx(left[side] - (code - 31.5) * circuit.step, abs=1.3e-4)
        assert found["flips"][1] - found["flips"][0] == pytest.approx(0.09, abs=2.6e-4)
    names = [name for name, _ in circuit.runs]
    assert "even_low_coarse1" in names and "even_low_coarse2" not in names


def test_a_missed_ramp_fails_the_run(monkeypatch):
    # the flip lies further than the moves of the coarse ramp reach
    circuit = ModelCircuit({"even": 0.03, "odd": -0.02}, tap=0.15)
    monkeypatch.setattr(bench, "simulate", circuit)
    characterised = {"table": circuit.table, "taps": {"even": 0.021, "odd": 0.021}}
    with pytest.raises(mismatch.RampError, match="seed 4: .*(does not flip|below its ramp)"):
        bench.run_seed(4, seed_netlist(), None, "unused", {}, characterised)


@pytest.mark.parametrize("offsets, where", [({"even": 0.40, "odd": 0.02}, "even DAC search"),
                                            ({"even": 0.02, "odd": -0.40}, "odd DAC search"),
                                            ({"even": 0.20, "odd": -0.20}, "trim search")])
def test_a_seed_out_of_reach_is_counted_failed(monkeypatch, offsets, where):
    circuit = ModelCircuit(offsets, step=1.5e-3)
    monkeypatch.setattr(bench, "simulate", circuit)
    characterised = {"table": circuit.table, "taps": {"even": 0.021, "odd": 0.021}}
    result = bench.run_seed(5, seed_netlist(), None, "unused", {}, characterised)
    assert result["seed"] == 5 and where in result["failed"]


def calibrated(seed, even, odd, dac=2):
    return {"seed": seed, "dac": dac, "nulls": (1, 3), "trims": (30, 35), "runs": 20,
            "slicers": {"even": {"residual": even, "step": 2e-3}, "odd": {"residual": odd, "step": 2.1e-3}}}


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_report_gives_the_worst_in_both_orders(capsys):
    table = mismatch.dac_table(mismatch.dac_values(), shifts_of())
    assert bench.report([calibrated(1, 0.002, -0.0071), calibrated(2, 0.0065, 0.001, dac=-9)], table) == 0
    first = capsys.readouterr().out
    assert bench.report([calibrated(2, 0.0065, 0.001, dac=-9), calibrated(1, 0.002, -0.0071)], table) == 0
    second = capsys.readouterr().out
    for text in (first, second):
        found = figures(text)
        assert found["residual_mv"] == "7.100"
        assert found["seeds"] == "2" and found["failed_seeds"] == "0"
        assert found["dac_max"] == "9"
        assert found["dac_step_mv"] == "9.800"
        assert "# worst seed 1 odd" in text


def test_report_counts_a_failed_seed(capsys):
    table = mismatch.dac_table(mismatch.dac_values(), shifts_of())
    results = [calibrated(1, 0.002, -0.003), {"seed": 2, "failed": "odd trim search ended at code 63, the end"}]
    assert bench.report(results, table) == 0
    text = capsys.readouterr().out
    found = figures(text)
    assert found["seeds"] == "1" and found["failed_seeds"] == "1"
    assert "seed  2 failed: odd trim search" in text
    assert bench.report([results[1]], table) == 1
    text = capsys.readouterr().out
    assert "residual_mv" not in text and figures(text)["failed_seeds"] == "1"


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
    lines = bench.code_sources("to", [(0.0, 5), (1e-9, 6)]).splitlines()
    assert "vto5 to5 0 0" in lines and "vto2 to2 0 {vdd}" in lines
    assert "vto0 to0 0 pwl(0 {vdd} 9.95000e-10 {vdd} 1.00500e-09 0)" in lines
    assert "vto1 to1 0 pwl(0 0 9.95000e-10 0 1.00500e-09 {vdd})" in lines
    # dac value -3 is code 35, sign bit set
    lines = bench.code_sources("co", [(0.0, mismatch.dac_code(-3))]).splitlines()
    assert lines == ["vco0 co0 0 {vdd}", "vco1 co1 0 {vdd}", "vco2 co2 0 0", "vco3 co3 0 0", "vco4 co4 0 0",
                     "vco5 co5 0 {vdd}"]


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


def fake_run(tmp_path, flip, end, vdd=0.7):
    """Stands in for spice.run: a table of clocks, the even slicer deciding 1 from decision flip
    on and the odd one 0, ending at end, with the even input at the decision index in mV."""
    written = {}

    def run(deck, folder, name):
        written["deck"] = deck
        time = np.arange(0.0, end, 1e-12)
        phase = {side: (time - bench.first_edge(side)) / bench.PERIOD for side in bench.SLICERS}
        clocks = {side: np.where((phase[side] % 1.0 < 0.5) & (phase[side] > -1e-9), vdd, 0.0) for side in phase}
        index = np.floor(phase["even"] + 0.5)
        q_even = np.where(phase["even"] - np.floor(phase["even"]) > 0.2, index, index - 1) >= flip
        columns = [clocks["even"], clocks["odd"], q_even * vdd, 0 * time, 1e-3 * index, 0 * time]
        rows = np.column_stack([value for column in columns for value in (time, column)])
        np.savetxt(tmp_path / f"{name}.txt", rows)
        return ""

    return run, written


def test_a_ramp_run_ends_at_its_first_1(monkeypatch, tmp_path):
    # the even slicer decides 1 from decision 5 on, and the table ends 50 ps after that edge
    end = bench.first_edge("even") + 5 * bench.PERIOD + 50e-12
    run, written = fake_run(tmp_path, 5, end)
    monkeypatch.setattr(bench.spice, "run", run)
    levels = {"even": [0.0] * 9, "odd": [0.0] * 9}
    changes = {"even": [(0.0, 30)], "odd": [(0.0, 0)], "dac": [(0.0, 0)]}
    found = bench.simulate(tmp_path, "ramp", "header.spice", "", {"vdd": 0.7, "process": "tt", "res_scale": 1.0},
                           levels, changes, False, until=("even", 3))
    # the stop time is the corner of the even clock after decision 2 is read, before decision 3
    moment = bench.first_edge("even") + 2.5 * bench.PERIOD - 5e-12
    assert 2 + bench.READ < (moment - bench.first_edge("even")) / bench.PERIOD < 3
    assert f"stop when time > {moment:.8e} when v(q_even) > 0.6300" in written["deck"]
    assert f"vclk clk0 0 pulse(0 {{vdd}} {bench.FIRST_EDGE - 20e-12:.5e} 15p 15p {bench.PERIOD / 2 - 15e-12:.5e}" \
        in written["deck"]
    assert list(found["even"][0]) == [0, 0, 0, 0, 0, 1]
    # inputs are read before each edge, where the fake input is the decision index in mV
    assert found["even"][1] == pytest.approx(1e-3 * np.arange(6), abs=1e-9)
    # the odd decision after the even 1 is not read yet
    assert list(found["odd"][0]) == [0] * 5


def test_a_run_stopped_by_a_late_decision_is_repeated(monkeypatch, tmp_path):
    # the first run stops 95 ps after decision 5, whose q rose only after its read, as at ss
    decks = []
    late = bench.first_edge("even") + 5 * bench.PERIOD + 95e-12
    full = bench.first_edge("odd") + 8.5 * bench.PERIOD

    def run(deck, folder, name):
        decks.append(deck)
        fake_run(tmp_path, 6, late if len(decks) == 1 else full)[0](deck, folder, name)
        if len(decks) == 1:
            path = tmp_path / f"{name}.txt"
            rows = np.loadtxt(path)
            rows[-5:, 5] = 0.7
            np.savetxt(path, rows)

    monkeypatch.setattr(bench.spice, "run", run)
    levels = {"even": [0.0] * 9, "odd": [0.0] * 9}
    changes = {"even": [(0.0, 30)], "odd": [(0.0, 0)], "dac": [(0.0, 0)]}
    found = bench.simulate(tmp_path, "ramp", "header.spice", "", {"vdd": 0.7, "process": "tt", "res_scale": 1.0},
                           levels, changes, False, until=("even", 3))
    assert len(decks) == 2 and "when v(q_even)" in decks[0] and "when v(q_even)" not in decks[1]
    assert list(found["even"][0]) == [0] * 6 + [1] * 3


def test_a_run_that_ends_early_without_a_1_fails(monkeypatch, tmp_path):
    end = bench.first_edge("even") + 5 * bench.PERIOD + 50e-12
    run, _ = fake_run(tmp_path, 20, end)
    monkeypatch.setattr(bench.spice, "run", run)
    levels = {"even": [0.0] * 9, "odd": [0.0] * 9}
    changes = {"even": [(0.0, 30)], "odd": [(0.0, 0)], "dac": [(0.0, 0)]}
    values = {"vdd": 0.7, "process": "tt", "res_scale": 1.0}
    with pytest.raises(SimulationError, match="ends at"):
        bench.simulate(tmp_path, "ramp", "header.spice", "", values, levels, changes, False, until=("even", 3))
    # and a run without until must reach its end
    with pytest.raises(SimulationError):
        bench.simulate(tmp_path, "ramp", "header.spice", "", values, levels, changes, False)


def test_runs_stop_at_a_clock_corner_after_the_last_read(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        fake_run(tmp_path, 20, bench.first_edge("odd") + 2 * bench.PERIOD)[0](deck, folder, name)

    monkeypatch.setattr(bench.spice, "run", run)
    levels = {"even": [0.0] * 2, "odd": [0.0] * 2}
    changes = {"even": [(0.0, 30)], "odd": [(0.0, 30)], "dac": [(0.0, 0)]}
    values = {"vdd": 0.7, "process": "tt", "res_scale": 1.0}
    found = bench.simulate(tmp_path, "vote", "header.spice", "", values, levels, changes, True, sides=("even",))
    assert set(found) == {"even"} and len(found["even"][0]) == 2
    bench.simulate(tmp_path, "vote", "header.spice", "", values, levels, changes, True)
    ends = [float(deck.split("stop when time > ")[1].split()[0]) for deck in decks]
    # the end of the clock fall after decision 1, which the pulse source places itself
    fall = {side: bench.first_edge(side) - 20e-12 + bench.PERIOD + 15e-12 + (bench.PERIOD / 2 - 15e-12) + 15e-12
            for side in bench.SLICERS}
    assert ends == pytest.approx([fall["even"], fall["odd"]], rel=1e-9)
    # both past the read of decision 1 and before decision 2
    assert bench.first_edge("even") + (1 + bench.READ) * bench.PERIOD < ends[0] < bench.first_edge("even") + 2 * bench.PERIOD
    # the transient keeps the length it had without the stop
    assert all(f".tran 5p {bench.FIRST_EDGE + 2.45 * bench.PERIOD:.5e}" in deck for deck in decks)
    with pytest.raises(SimulationError):
        bench.simulate(tmp_path, "vote", "header.spice", "", values, levels, changes, True, sides=("left",))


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
    def fail(*args):
        raise mismatch.CalibrationError("even trim search ended at code 0, the end of the range")
    monkeypatch.setattr(bench, "trim_seed", fail)
    assert bench.run_seed(7, "", None, "unused", {}, {}) == {
        "seed": 7, "failed": "even trim search ended at code 0, the end of the range"}

    def crashed(*args):
        raise SimulationError("run.sp: Timestep too small")
    monkeypatch.setattr(bench, "trim_seed", crashed)
    with pytest.raises(SimulationError):
        bench.run_seed(7, "", None, "unused", {}, {})

    def broken(*args):
        raise KeyError("process")
    monkeypatch.setattr(bench, "trim_seed", broken)
    with pytest.raises(KeyError):
        bench.run_seed(7, "", None, "unused", {}, {})


@pytest.mark.parametrize("code, moved", [(0, 1), (10, 11), (31, 32), (32, 31), (40, 39), (63, 62)])
def test_the_step_is_taken_towards_mid_range(code, moved):
    assert bench.neighbour(code) == moved
