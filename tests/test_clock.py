import numpy as np
import pytest

from sharpread import clock
from sharpread.spice import SimulationError, read_table
import scripts

bench = scripts.load("benches/clock.py", "clock_bench")

PERIOD = 1 / 6e9
STEP = 0.25e-12
BIAS = ".subckt bias_gen nbias vdd vss\n.ends bias_gen\n"


def square(time, delay, duty=0.5, period=PERIOD, vdd=0.7, edge=15e-12):
    """A trapezoid clock with its rising mid-point at delay and every period after."""
    phase = np.mod(time - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return vdd * (rise - fall)


@pytest.fixture
def time():
    return np.arange(0, 20 * PERIOD, STEP)


def test_edges_land_on_the_mid_points(time):
    wave = square(time, 30e-12, duty=0.45)
    rises = clock.edges(time, wave, 0.35, True)
    falls = clock.edges(time, wave, 0.35, False)
    assert rises[0] == pytest.approx(30e-12, abs=0.05e-12)
    assert np.diff(rises) == pytest.approx(np.full(len(rises) - 1, PERIOD), abs=0.05e-12)
    assert falls[0] - rises[0] == pytest.approx(0.45 * PERIOD, abs=0.05e-12)


def test_edges_known_crossing_in_each_direction():
    time = np.array([0, 1, 2, 3, 4]) * 1e-12
    wave = np.array([0, 0.2, 0.6, 0.6, 0.1])
    assert clock.edges(time, wave, 0.35, True) == pytest.approx([1.375e-12], abs=1e-18)
    assert clock.edges(time, wave, 0.35, False) == pytest.approx([3.5e-12], abs=1e-18)


def test_edges_keep_the_later_of_repeated_time_points():
    # a step at a breakpoint crosses at 0.5 ps with the later sample kept, 1.5 ps with the
    # earlier one and exactly 1 ps with both
    time = np.array([0, 1, 1, 2]) * 1e-12
    assert clock.edges(time, [0, 0, 0.7, 0.7], 0.35, True) == pytest.approx([0.5e-12], abs=1e-18)
    assert clock.edges(time, [0.7, 0.7, 0, 0], 0.35, False) == pytest.approx([0.5e-12], abs=1e-18)
    time = np.array([0, 1, 1, 2, 3]) * 1e-12
    assert clock.edges(time, [0, 0.2, 0.2, 0.5, 0.7], 0.35) == pytest.approx([1.5e-12], abs=1e-18)


@pytest.mark.parametrize("time, wave", [
    ([0, 1, 2], [0, 1]),
    ([0, 1], [0, 1, 0]),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]]),
    ([0], [0]),
    ([1, 1, 1], [0, 1, 0]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0, 1, 2], [0, np.inf, 1]),
    ([0, 1, 2, np.inf], [0, 1, 0, 1]),
])
def test_edges_reject_garbled_input(time, wave):
    with pytest.raises(clock.ClockError):
        clock.edges(time, wave, 0.5)


def test_clock_errors_are_simulation_errors():
    assert issubclass(clock.ClockError, SimulationError)


def taps(time, spacing, offsets=(0, 0, 0, 0), rising=True, duty=0.45):
    waves = [square(time, 20e-12 + index * spacing + offsets[index], duty) for index in range(4)]
    return [clock.edges(time, wave, 0.35, rising) for wave in waves]


def test_exact_quadrature_has_no_phase_error(time):
    error = clock.phase_error(taps(time, PERIOD / 4), PERIOD, 5 * PERIOD, 15 * PERIOD)
    assert error == pytest.approx(0, abs=0.05e-12)


def test_one_late_tap_is_caught_on_both_of_its_sides(time):
    found = taps(time, PERIOD / 4, offsets=(0, 3e-12, 0, 0))
    assert clock.phase_error(found, PERIOD, 5 * PERIOD, 15 * PERIOD) == pytest.approx(3e-12, abs=0.05e-12)
    spacings = clock.phase_spacings(found, 5 * PERIOD, 15 * PERIOD)
    assert spacings[0][0] - PERIOD / 4 == pytest.approx(3e-12, abs=0.05e-12)
    assert spacings[0][1] - PERIOD / 4 == pytest.approx(-3e-12, abs=0.05e-12)


def test_worst_tap_is_picked_in_either_order(time):
    first = taps(time, PERIOD / 4, offsets=(0, 2e-12, 0, -5e-12))
    second = taps(time, PERIOD / 4, offsets=(0, -5e-12, 0, 2e-12))
    for found in (first, second):
        assert clock.phase_error(found, PERIOD, 5 * PERIOD, 15 * PERIOD) == pytest.approx(5e-12, abs=0.05e-12)


def test_swapped_taps_are_caught(time):
    found = taps(time, PERIOD / 4)
    found[1], found[2] = found[2], found[1]
    assert clock.phase_error(found, PERIOD, 5 * PERIOD, 15 * PERIOD) > 20e-12


def test_half_period_line_is_caught(time):
    # a line locked to half a period puts the taps a factor of 2 too close
    error = clock.phase_error(taps(time, PERIOD / 8), PERIOD, 5 * PERIOD, 15 * PERIOD)
    assert error == pytest.approx(3 * PERIOD / 8, abs=0.1e-12)


def test_falling_edges_follow_the_duty_cycle(time):
    found = taps(time, PERIOD / 4, rising=False, duty=0.45)
    assert clock.phase_error(found, PERIOD, 5 * PERIOD, 15 * PERIOD) == pytest.approx(0, abs=0.05e-12)


def test_tap_error_measures_the_line_against_one_period(time):
    reference = clock.edges(time, square(time, 20e-12), 0.35)
    late = clock.edges(time, square(time, 20e-12 + PERIOD + 4e-12), 0.35)
    early = clock.edges(time, square(time, 20e-12 + PERIOD - 6e-12), 0.35)
    assert clock.tap_error(reference, late, PERIOD, 5 * PERIOD) == pytest.approx(4e-12, abs=0.05e-12)
    assert clock.tap_error(reference, early, PERIOD, 5 * PERIOD) == pytest.approx(6e-12, abs=0.05e-12)
    half = clock.edges(time, square(time, 20e-12 + PERIOD / 2), 0.35)
    assert clock.tap_error(reference, half, PERIOD, 5 * PERIOD) > 0.4 * PERIOD


@pytest.mark.parametrize("late, early", [(8, 12), (12, 8)])
def test_tap_error_picks_the_worst_cycle_in_either_order(late, early):
    reference = 20e-12 + np.arange(20) * PERIOD
    feedback = reference + PERIOD
    feedback[late] += 4e-12
    assert clock.tap_error(reference, feedback, PERIOD, 5 * PERIOD) == pytest.approx(4e-12, abs=1e-15)
    feedback[early] -= 6e-12
    assert clock.tap_error(reference, feedback, PERIOD, 5 * PERIOD) == pytest.approx(6e-12, abs=1e-15)


def test_tap_error_without_feedback_edges_fails(time):
    reference = clock.edges(time, square(time, 20e-12), 0.35)
    with pytest.raises(SimulationError):
        clock.tap_error(reference, np.array([]), PERIOD, 5 * PERIOD)


def test_lock_time_is_the_last_rise_after_release(time):
    flag = np.where((time > 1e-9) & (time < 1.2e-9) | (time > 2e-9), 0.7, 0.0)
    assert clock.lock_time(time, flag, 0.35, 0.5e-9) == pytest.approx(1.5e-9, abs=STEP)


def test_lock_time_fails_when_the_flag_ends_low(time):
    flag = np.where((time > 1e-9) & (time < 2e-9), 0.7, 0.0)
    with pytest.raises(SimulationError):
        clock.lock_time(time, flag, 0.35, 0.5e-9)


def test_lock_time_rejects_a_garbled_flag(time):
    flag = np.where(time > 2e-9, 0.7, 0.0)
    with pytest.raises(clock.ClockError):
        clock.lock_time(time, flag, 0.35, time[-1] + 1e-9)
    flag[100] = np.nan
    with pytest.raises(clock.ClockError):
        clock.lock_time(time, flag, 0.35, 0.5e-9)
    with pytest.raises(clock.ClockError):
        clock.lock_time(time[:-1], flag[1:], 0.35, 0.5e-9)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "absent.txt", ["ph0"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 0.2\n1e-12 zz 1e-12 0.3\n")
    with pytest.raises(SimulationError):
        read_table(garbled, ["ph0", "ph90"])


def test_bench_deck_drives_the_channel_model():
    deck = bench.deck({"vdd": 0.7}, "header.spice", BIAS, 0.45, 10e-9)
    assert f".include {bench.CHANNEL}" in deck
    assert "xch far_t far_c wck_t wck_c 0 channel_wck" in deck
    assert "xbias nbias vbias 0 bias_gen" in deck


def test_bench_without_the_channel_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "CHANNEL", tmp_path / "channel_model.sp")
    with pytest.raises(SimulationError, match="channel_model.sp is missing"):
        bench.deck({"vdd": 0.7}, "header.spice", BIAS, 0.45, 10e-9)


def test_bench_without_the_bias_generator_fails():
    with pytest.raises(SimulationError, match="bias_gen"):
        bench.deck({"vdd": 0.7}, "header.spice", ".subckt clock_rx a b\n.ends clock_rx\n", 0.45, 10e-9)


def test_bench_driver_control_has_the_far_end_edges():
    first, second, delay, rise, fall, width, period = (
        float(item) for item in bench.control(0, 1, 0.55)[len("pulse("):-1].split())
    assert (rise, fall) == pytest.approx((20e-12, 20e-12))
    # the 50% points are half an edge from the corners, so the high time is the fraction given
    assert width + rise == pytest.approx(0.55 * PERIOD, rel=1e-3)
    assert period == pytest.approx(PERIOD, rel=1e-6)


def test_unlock_time_counts_from_the_last_pad_edge(time):
    pad = np.where(time < 10 * PERIOD, square(time, 20e-12) - 0.35, 0.35)
    last = clock.edges(time, pad, 0.0, True).max()
    flag = np.where(time < last + 1e-9, 0.7, 0.0)
    assert bench.unlock_time(time, pad, flag, 0.35) == pytest.approx(1e-9, abs=2 * STEP)


def test_unlock_time_is_nan_while_the_flag_stays_high(time):
    pad = np.where(time < 10 * PERIOD, square(time, 20e-12) - 0.35, 0.35)
    assert np.isnan(bench.unlock_time(time, pad, np.full_like(time, 0.7), 0.35))


def test_unlock_time_rejects_garbled_input(time):
    pad = np.where(time < 10 * PERIOD, square(time, 20e-12) - 0.35, 0.35)
    with pytest.raises(SimulationError):
        bench.unlock_time(time, np.full_like(time, 0.35), np.full_like(time, 0.7), 0.35)
    with pytest.raises(SimulationError, match="already low"):
        bench.unlock_time(time, pad, np.zeros_like(time), 0.35)
    garbled = np.full_like(time, 0.7)
    garbled[5] = np.nan
    with pytest.raises(SimulationError):
        bench.unlock_time(time, pad, garbled, 0.35)


def test_idle_flag_catches_a_rise_after_reset(time):
    assert bench.idle_flag(time, np.full_like(time, 0.02), 0.35, 1e-9) == 0
    assert bench.idle_flag(time, np.where(time > 2e-9, 0.7, 0.0), 0.35, 1e-9) == 1
    # held high by reset only, before the release
    assert bench.idle_flag(time, np.where(time < 0.5e-9, 0.7, 0.0), 0.35, 1e-9) == 0


def test_idle_flag_rejects_garbled_input(time):
    with pytest.raises(SimulationError):
        bench.idle_flag(time, np.full_like(time, np.nan), 0.35, 1e-9)
    with pytest.raises(SimulationError):
        bench.idle_flag(time, np.zeros_like(time), 0.35, time[-1] + 1e-9)


def test_bench_deck_holds_the_drivers():
    held = bench.deck({"vdd": 0.7}, "header.spice", BIAS, None, 10e-9)
    assert "vctl_t ctl_t 0 0\n" in held and "vctl_c ctl_c 0 1\n" in held
    assert "xch far_t far_c wck_t wck_c 0 channel_wck" in held
    stopped = bench.deck({"vdd": 0.7}, "header.spice", BIAS, 0.45, 10e-9, pulses=40)
    assert bench.control(0, 1, 0.55, 40) in stopped
    assert bench.control(0, 1, 0.55, 40).endswith(" 40)")
