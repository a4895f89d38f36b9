import numpy as np
import pytest

from sharpread import characterise, clock
from sharpread.deck import LAUNCH
from sharpread.characterise import CharacteriseError
from sharpread.clock import ClockError, PERIOD
import scripts


def load_bench():
    return scripts.load("benches/dcc.py", "dcc_bench")


def square(time, delay, edge=10e-12, vdd=0.7):
    local = np.mod(time - delay + PERIOD / 4, PERIOD) - PERIOD / 4
    rise = np.clip(local / edge + 0.5, 0, 1)
    fall = np.clip((local - PERIOD / 2) / edge + 0.5, 0, 1)
    return vdd * (rise - fall)


def clock_pair(offset, cycles=60, step=0.5e-12):
    time = np.arange(0, cycles * PERIOD, step)
    return time, square(time, 20e-12), square(time, 20e-12 + (0.5 + offset) * PERIOD)


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_duty_error_early_and_late_clkb(offset):
    clk = np.arange(10) * PERIOD
    clkb = clk + (0.5 + offset) * PERIOD
    errors = clock.duty_error(clk, clkb)
    assert np.allclose(errors, offset)
    assert clock.worst(errors) == pytest.approx(0.03)


def test_duty_error_catches_a_swapped_edge():
    clk = np.arange(10) * PERIOD
    with pytest.raises(ClockError):
        clock.duty_error(clk, clk + 0.02 * PERIOD)


def test_duty_error_catches_a_missing_clkb_edge():
    clk = np.arange(10) * PERIOD
    clkb = np.delete(clk + 0.5 * PERIOD, 4)
    with pytest.raises(ClockError):
        clock.duty_error(clk, clkb)


def test_duty_error_without_edges_fails():
    with pytest.raises(ClockError):
        clock.duty_error([], [1e-9])


@pytest.mark.parametrize("values, expected", [([0.01, -0.025], 0.025), ([-0.01, 0.025], 0.025)])
def test_worst_drops_the_sign_in_either_order(values, expected):
    assert clock.worst(values) == pytest.approx(expected)


@pytest.mark.parametrize("values", [[], [0.01, np.nan]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(ClockError):
        clock.worst(values)


def checks_with(errors, controls=None, sources=None, tops=None, detector=None, unsettled=()):
    codes = len(errors)
    return {
        "duty_error": list(errors),
        "unsettled_codes": list(unsettled),
        "detector_v": list(detector if detector is not None else -2 * 0.7 * (2 / 3) * np.asarray(errors)),
        "control_v": list(controls if controls is not None else np.full(codes, 0.40)),
        "source_v": list(sources if sources is not None else np.full(codes, 0.15)),
        "top_v": list(tops if tops is not None else np.full(codes, 0.60)),
    }


@pytest.fixture(scope="module")
def bench():
    return load_bench()


# a shift curve falling 10 points per 100 mV through zero at 0.40 V
LEVELS = np.round(0.10 + 0.05 * np.arange(12), 2)
LINEAR_CURVE = -(LEVELS - 0.40)


def test_linear_curve_spans_the_bench_levels(bench):
    assert np.allclose(bench.RANGE_LEVELS, LEVELS)


@pytest.mark.parametrize("sign", [1, -1])
def test_measure_picks_the_worst_code_with_its_sign(bench, sign):
    errors = np.full(32, 0.004 * sign)
    errors[5] = -0.012 * sign
    errors[20] = 0.009 * sign
    result = bench.measure(checks_with(errors), LINEAR_CURVE, 0.7)
    assert result["worst_code"] == 5
    assert result["worst_error"] == pytest.approx(-0.012 * sign)
    assert result["duty_error_pct"] == pytest.approx(1.2)


@pytest.mark.parametrize("codes", [31, 33])
def test_measure_needs_every_code(bench, codes):
    with pytest.raises(CharacteriseError):
        bench.measure(checks_with(np.zeros(codes)), LINEAR_CURVE, 0.7)


def test_measure_refuses_a_garbled_error(bench):
    errors = np.zeros(32)
    errors[3] = np.nan
    with pytest.raises(CharacteriseError):
        bench.measure(checks_with(errors), LINEAR_CURVE, 0.7)


def test_measure_without_a_range_run_keeps_the_duty_figures(bench):
    errors = np.full(32, 0.002)
    errors[11] = -0.007
    ranged = bench.measure(checks_with(errors), LINEAR_CURVE, 0.7)
    bare = bench.measure(checks_with(errors), None, 0.7)
    assert "spare_pct" in ranged and "spare_pct" not in bare
    assert bare["worst_code"] == 11
    assert bare["duty_error_pct"] == pytest.approx(0.7)
    assert bare["balance_mv"] == pytest.approx(ranged["balance_mv"])


def test_measure_lists_the_unsettled_codes(bench):
    result = bench.measure(checks_with(np.zeros(32), unsettled=[4, 17]), LINEAR_CURVE, 0.7)
    assert result["unsettled"] == [4, 17]


@pytest.mark.parametrize("detector", [[0.4e-3, -1.3e-3], [-1.3e-3, 0.4e-3]])
def test_detector_balance_is_the_largest_magnitude(bench, detector):
    values = np.zeros(32)
    values[[7, 9]] = detector
    result = bench.measure(checks_with(np.zeros(32), detector=values), LINEAR_CURVE, 0.7)
    assert result["balance_mv"] == pytest.approx(1.3)


def test_detector_balance_leaves_out_what_the_duty_error_explains(bench):
    # a +1% error at the pins gives -2 * 2/3 * 7 mV = -9.33 mV between the filtered outputs,
    # and 1 mV more is the detector's own
    errors = np.zeros(32)
    errors[4] = 0.01
    difference = np.zeros(32)
    difference[4] = -9.333e-3 + 1e-3
    result = bench.measure(checks_with(errors, detector=difference), LINEAR_CURVE, 0.7)
    assert result["balance_mv"] == pytest.approx(1.0, abs=1e-3)


def test_range_spare_of_a_linear_curve(bench):
    # settled at 0.40 V and 0.30 V, saturated from 0.25 V (source 0.15 V) to 0.50 V (top 0.60 V)
    late, early = bench.range_spare(LINEAR_CURVE, [0.40, 0.30], [0.15, 0.15], [0.60, 0.60])
    assert late == pytest.approx([0.15, 0.05])
    assert early == pytest.approx([0.10, 0.20])


def test_range_spare_goes_negative_outside_the_saturated_range(bench):
    late, early = bench.range_spare(LINEAR_CURVE, [0.52], [0.15], [0.60])
    assert early[0] == pytest.approx(-0.02)
    assert late[0] == pytest.approx(0.27)


def test_range_spare_refuses_limits_past_the_forced_levels(bench):
    with pytest.raises(CharacteriseError):
        bench.range_spare(LINEAR_CURVE, [0.40], [-0.05], [0.60])
    with pytest.raises(CharacteriseError):
        bench.range_spare(LINEAR_CURVE, [0.40], [0.15], [0.80])
    with pytest.raises(CharacteriseError):
        bench.range_spare(LINEAR_CURVE[:-1], [0.40], [0.15], [0.60])


@pytest.mark.parametrize("low", [3, 11])
def test_measure_reports_the_smaller_spare(bench, low):
    controls = np.full(32, 0.40)
    controls[low] = 0.28
    controls[30 - low] = 0.47
    result = bench.measure(checks_with(np.zeros(32), controls=controls), LINEAR_CURVE, 0.7)
    assert result["spare_pct"] == pytest.approx(3.0)
    assert result["headroom_mv"] == pytest.approx(130)


def forced_clock(bench, errors, step=0.5e-12):
    """clk and clkb for the range run, each forced level giving its own duty error."""
    ends = [(bench.RANGE_START + (index + 1) * bench.RANGE_CYCLES) * PERIOD for index in range(len(errors))]
    time = np.arange(0, ends[-1] + step, step)
    clk = square(time, 20e-12)
    clkb = np.zeros_like(time)
    start = 0.0
    for error, end in zip(errors, ends):
        inside = (time >= start) & (time < end + step)
        clkb[inside] = square(time[inside], 20e-12 + (0.5 + error) * PERIOD)
        start = end
    return {"time": time, "clk": clk, "clkb": clkb}, ends


def test_shift_curve_reads_each_level(bench):
    errors = np.linspace(0.05, -0.05, len(LEVELS))
    table, ends = forced_clock(bench, errors)
    curve = bench.shift_curve(table, ends, 0.7)
    assert curve == pytest.approx(errors, abs=2e-4)


def test_shift_curve_refuses_a_rising_curve(bench):
    errors = np.linspace(-0.05, 0.05, len(LEVELS))
    table, ends = forced_clock(bench, errors)
    with pytest.raises(CharacteriseError):
        bench.shift_curve(table, ends, 0.7)


def test_shift_curve_fails_when_clkb_stops(bench):
    errors = np.linspace(0.05, -0.05, len(LEVELS))
    table, ends = forced_clock(bench, errors)
    table["clkb"][table["time"] > ends[-3]] = 0.0
    with pytest.raises(CharacteriseError):
        bench.shift_curve(table, ends, 0.7)


def test_detector_means_over_the_last_period(bench):
    steps = [(0.0, 2e-9), (2e-9, 4e-9)]
    time = np.linspace(0, 4e-9, 4001)
    first = time < 2e-9
    table = {
        "time": time,
        "v(xdcc.fa)": np.where(first, 0.4672, 0.4657),
        "v(xdcc.fb)": np.full_like(time, 0.4667),
        "v(dcc_ctrl)": np.where(first, 0.38, 0.42),
        "v(xdcc.tg)": np.full_like(time, 0.06),
        "v(xdcc.dmb)": np.full_like(time, 0.61),
    }
    found = bench.detector(table, steps)
    assert found["detector_v"] == pytest.approx([0.5e-3, -1.0e-3], abs=1e-6)
    assert found["control_v"] == pytest.approx([0.38, 0.42])
    assert found["source_v"] == pytest.approx([0.06, 0.06])
    assert found["top_v"] == pytest.approx([0.61, 0.61])


def test_detector_fails_on_a_missing_node(bench):
    time = np.linspace(0, 4e-9, 4001)
    table = {"time": time, "v(xdcc.fa)": np.zeros_like(time), "v(dcc_ctrl)": np.zeros_like(time)}
    with pytest.raises(KeyError):
        bench.detector(table, [(0.0, 2e-9)])


def test_settling_of_a_known_exponential():
    time = np.linspace(0, 20e-9, 4001)
    wave = 0.3 + 0.1 * np.exp(-time / 2e-9)
    assert clock.settling(time, wave, 0.005) == pytest.approx(2e-9 * np.log(20), abs=0.02e-9)


def test_settling_fails_on_a_ramp():
    time = np.linspace(0, 20e-9, 401)
    with pytest.raises(ClockError):
        clock.settling(time, time * 1e7, 0.005)


def test_settling_rejects_a_garbled_wave():
    time = np.linspace(0, 20e-9, 401)
    wave = 0.3 + 0.1 * np.exp(-time / 2e-9)
    with pytest.raises(ClockError):
        clock.settling(time[::-1], wave, 0.005)
    wave[100] = np.nan
    with pytest.raises(ClockError):
        clock.settling(time, wave, 0.005)


def test_settling_ignores_a_ripple_at_the_clock_rate():
    time = np.linspace(0, 20e-9, 40001)
    wave = 0.3 + 0.1 * np.exp(-time / 2e-9) + 0.02 * np.sin(2 * np.pi * time / PERIOD)
    assert clock.settling(time, wave, 0.005, PERIOD) == pytest.approx(2e-9 * np.log(20), abs=0.05e-9)


@pytest.mark.parametrize("code, quadrant", [(3, 3), (8, 12)])
def test_lock_flag_is_checked_once_the_flag_cycles_have_passed(bench, code, quadrant):
    steps = characterise.clock_plan(bench.LOCK_CYCLES, code, quadrant)
    found = bench.flag_code(steps)
    cycles = lambda index: (steps[index][1] - LAUNCH) / PERIOD
    assert cycles(found) >= bench.FLAG_CYCLES - 1e-6
    assert found == 0 or cycles(found - 1) < bench.FLAG_CYCLES


def test_lock_flag_check_refuses_a_short_sweep(bench):
    with pytest.raises(CharacteriseError):
        bench.flag_code([(0.0, LAUNCH + 10 * PERIOD)])
