import numpy as np
import pytest

from sharpread import clock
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


@pytest.mark.parametrize("offset", [0.025, -0.025])
def test_bench_measure_gives_the_magnitude_in_percent(offset):
    bench = load_bench()
    time, clk, clkb = clock_pair(offset)
    table = {"time": time, "clk": clk, "clkb": clkb, "vctrl": np.full_like(time, 0.3)}
    result = bench.measure(table, 100e-6, time[-1], 0.7)
    assert result["duty_error_pct"] == pytest.approx(2.5, abs=0.02)
    assert result["vctrl_v"] == pytest.approx(0.3)
    assert result["idd_ua"] == pytest.approx(100)


def test_bench_measure_fails_when_clkb_stops():
    bench = load_bench()
    time, clk, clkb = clock_pair(0.0)
    clkb[time > 0.8 * time[-1]] = 0.0
    table = {"time": time, "clk": clk, "clkb": clkb, "vctrl": np.full_like(time, 0.3)}
    with pytest.raises(ClockError):
        bench.measure(table, 100e-6, time[-1], 0.7)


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
