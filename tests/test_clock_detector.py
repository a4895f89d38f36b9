import numpy as np
import pytest

from sharpread import clock
from sharpread.spice import SimulationError
import scripts

pfd = scripts.load("benches/pfd.py", "pfd_bench")
line = scripts.load("benches/dll_range.py", "dll_range_bench")
bench = scripts.load("benches/clock.py", "clock_bench_detector")

PERIOD = 1 / 6e9


def test_blind_window_runs_from_the_later_edge_to_the_clear():
    ref = np.array([100e-12, 100e-12 + PERIOD])
    fb = np.array([110e-12, 95e-12 + PERIOD])
    clears = np.array([140e-12, 130e-12 + PERIOD])
    # 30 ps after the feedback, then 30 ps after the reference
    assert clock.blind_window(ref, fb, clears) == pytest.approx(30e-12)
    assert clock.blind_window(fb, ref, clears) == pytest.approx(30e-12)


def test_blind_window_picks_the_worst_clear_in_either_order():
    ref = np.array([0.0, PERIOD])
    fb = np.array([5e-12, PERIOD + 5e-12])
    for clears in ([45e-12, PERIOD + 25e-12], [25e-12, PERIOD + 45e-12]):
        assert clock.blind_window(ref, fb, np.array(clears)) == pytest.approx(40e-12)


def test_blind_window_without_a_pair_of_edges_fails():
    with pytest.raises(clock.ClockError):
        clock.blind_window(np.array([100e-12]), np.array([]), np.array([150e-12]))
    with pytest.raises(clock.ClockError):
        clock.blind_window(np.array([100e-12]), np.array([110e-12]), np.array([]))


OFFSETS = np.array([0, 1, -1, 2, -2, 10, -10]) * 1e-12


def test_a_linear_detector_has_no_dead_zone_with_either_sign_of_gain():
    assert clock.dead_zone(OFFSETS, 3e-3 * OFFSETS + 1e-17, 10e-12) == 0.0
    assert clock.dead_zone(OFFSETS, -3e-3 * OFFSETS, 10e-12) == 0.0


def test_dead_zone_is_the_largest_offset_that_gives_too_little_charge():
    gain = 3e-3
    charges = np.where(np.abs(OFFSETS) > 2.5e-12, gain * OFFSETS, 0.0)
    assert clock.dead_zone(OFFSETS, charges, 10e-12) == pytest.approx(2e-12)
    # a wrong sign on one side only
    charges = gain * OFFSETS
    charges[OFFSETS == -1e-12] = 1e-17
    assert clock.dead_zone(OFFSETS, charges, 10e-12) == pytest.approx(1e-12)


def test_dead_zone_rejects_missing_or_garbled_charges():
    with pytest.raises(clock.ClockError):
        clock.dead_zone(OFFSETS[1:], 3e-3 * OFFSETS[1:], 10e-12)
    with pytest.raises(clock.ClockError):
        clock.dead_zone(OFFSETS, np.full(OFFSETS.size, np.nan), 10e-12)
    with pytest.raises(clock.ClockError):
        clock.dead_zone(OFFSETS, np.zeros(OFFSETS.size), 10e-12)


def test_mean_lag_follows_each_edge_to_the_next():
    first = np.arange(10) * PERIOD
    assert clock.mean_lag(first, first + 12e-12, 0, 8 * PERIOD, PERIOD / 2) == pytest.approx(12e-12)
    # the other way round the next edge is a period less 12 ps on
    assert clock.mean_lag(first + 12e-12, first, 0, 8 * PERIOD, PERIOD) == pytest.approx(PERIOD - 12e-12)


def test_mean_lag_fails_on_a_missing_edge():
    first = np.arange(10) * PERIOD
    second = np.delete(first + 12e-12, 4)
    with pytest.raises(clock.ClockError):
        clock.mean_lag(first, second, 0, 8 * PERIOD, PERIOD / 2)
    with pytest.raises(clock.ClockError):
        clock.mean_lag(first, first, 20 * PERIOD, 30 * PERIOD, PERIOD)


def test_lock_point_interpolates_where_the_line_crosses_a_period():
    passing = {0.30: 250e-12, 0.35: 150e-12, 0.40: 120e-12}
    control, slope = line.lock_point(passing)
    assert control == pytest.approx(0.30 + 0.05 * (250 - 166.667) / 100, abs=1e-4)
    assert slope == pytest.approx(100e-12 / 0.05)
    assert line.lock_point({0.3: 150e-12, 0.4: 120e-12}) is None


def test_line_figures_take_the_reset_setting_as_shortest():
    found = line.figures({0.7: {"rise": 100e-12}, 0.3: {"rise": 300e-12}, 0.2: None, 0.4: {"rise": 140e-12}}, 0.7)
    assert found["shortest_ps"] == pytest.approx(100)
    assert found["longest_ps"] == pytest.approx(300)
    assert found["longest_vctrl_v"] == 0.3
    with pytest.raises(SimulationError):
        line.figures({0.7: None, 0.3: {"rise": 300e-12}}, 0.7)


def test_detector_bench_reads_the_window_and_the_gain_from_its_offsets():
    assert 0.0 in pfd.OFFSETS
    assert {pfd.SPAN, -pfd.SPAN, pfd.BLIND, -pfd.BLIND} <= set(np.round(pfd.OFFSETS, 15))


def test_restart_burst_starts_later_by_the_delay():
    source = bench.control(0, 1, 0.55, 40)
    moved = bench.delayed(source, 30e-9)
    assert float(moved[len("pulse("):-1].split()[2]) == pytest.approx(30e-9 + 20e-12)
    assert moved.split()[-1] == "40)"
