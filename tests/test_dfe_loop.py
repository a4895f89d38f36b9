import numpy as np
import pytest

from sharpread.spice import SimulationError
import scripts

bench = scripts.load("benches/dfe_loop.py", "dfe_loop_bench")

VDD = 0.7
PERIOD = bench.PERIOD
STEP = 0.25e-12
FIRST = 40e-12
EDGES = 24
CLOCK_TO_Q = 30e-12
TAP_START = 15e-12
TAP_RAMP = 40e-12
TAP = 0.06


def ramp(time, start, width):
    return np.clip((time - start) / width, 0, 1)


@pytest.fixture
def waves():
    """clk rising at FIRST + n * PERIOD, q crossing CLOCK_TO_Q later, the tap ramping linearly."""
    time = np.arange(0, FIRST + (EDGES + 0.5) * PERIOD, STEP)
    phase = np.mod(time - FIRST + 7.5e-12, PERIOD)
    clk = VDD * (np.clip(phase / 15e-12, 0, 1) - np.clip((phase - PERIOD / 2) / 15e-12, 0, 1))
    bits = np.random.default_rng(3).integers(0, 2, EDGES)
    q = np.zeros_like(time)
    tap = np.full_like(time, -TAP)
    for index in range(1, EDGES):
        edge = FIRST + index * PERIOD
        change = 2 * bits[index] - 1 - (2 * bits[index - 1] - 1)
        q += VDD / 2 * change * ramp(time, edge + CLOCK_TO_Q - 2e-12, 4e-12)
        tap += TAP * change * ramp(time, edge + TAP_START, TAP_RAMP)
    q += VDD * bits[0]
    tap += 2 * TAP * bits[0]
    return time, clk, q, tap, bits


def test_loop_time_of_a_linear_tap(waves):
    time, clk, q, tap, bits = waves
    delays, step = bench.loop_times(time, clk, q, tap, VDD)
    assert delays.size == np.count_nonzero(np.diff(bits[bench.WARMUP - 1:]))
    assert delays == pytest.approx(TAP_START + 0.9 * TAP_RAMP, abs=0.3e-12)
    assert step == pytest.approx(2 * TAP, rel=1e-3)


def test_loop_time_follows_the_sign_of_the_tap(waves):
    time, clk, q, tap, _ = waves
    delays, step = bench.loop_times(time, clk, q, -tap, VDD)
    assert delays == pytest.approx(TAP_START + 0.9 * TAP_RAMP, abs=0.3e-12)
    assert step == pytest.approx(-2 * TAP, rel=1e-3)


def test_loop_time_from_the_falling_edge_is_not_taken(waves):
    time, clk, q, tap, _ = waves
    with pytest.raises(SimulationError):
        bench.loop_times(time, VDD - clk, q, tap, VDD)


def test_loop_time_fails_when_the_tap_is_late(waves):
    time, clk, q, tap, _ = waves
    late = np.interp(time - 40e-12, time, tap)
    with pytest.raises(SimulationError):
        bench.loop_times(time, clk, q, late, VDD)


def test_loop_time_fails_on_a_still_or_garbled_tap(waves):
    time, clk, q, tap, _ = waves
    with pytest.raises(SimulationError):
        bench.loop_times(time, clk, q, np.zeros_like(tap), VDD)
    with pytest.raises(SimulationError):
        bench.loop_times(time, clk, q, tap[:-5], VDD)
    garbled = tap.copy()
    garbled[1000] = np.nan
    with pytest.raises(SimulationError):
        bench.loop_times(time, clk, q, garbled, VDD)


def test_clock_to_q_of_known_delay(waves):
    time, clk, q, _, bits = waves
    delays = bench.clock_to_q(time, clk, q, VDD)
    assert delays.size == np.count_nonzero(np.diff(bits[bench.WARMUP - 1:]))
    assert delays == pytest.approx(CLOCK_TO_Q, abs=0.1e-12)


def test_clock_to_q_ignores_the_falling_edge(waves):
    time, clk, q, _, _ = waves
    with pytest.raises(SimulationError):
        bench.clock_to_q(time, VDD - clk, q, VDD)


def test_clock_to_q_fails_without_a_change(waves):
    time, clk, q, _, _ = waves
    with pytest.raises(SimulationError):
        bench.clock_to_q(time, clk, np.zeros_like(q), VDD)
    with pytest.raises(SimulationError):
        bench.clock_to_q(time, clk, q[:-1], VDD)


def test_decision_errors():
    sent = np.array([1, 0, 1, 1, 0, 0])
    assert bench.decision_errors(sent, sent) == (0, 4)
    assert bench.decision_errors(sent, np.array([0, 1, 1, 0, 0, 1])) == (2, 4)
    with pytest.raises(SimulationError):
        bench.decision_errors(sent, sent[:-1])
    with pytest.raises(SimulationError):
        bench.decision_errors(sent[:2], sent[:2])


def levels_per_bit(time, bits, level):
    """level * (2 * bit - 1) for bit n from half a period before its clock edge to half a period after."""
    index = np.clip(np.floor((time - FIRST + PERIOD / 2) / PERIOD).astype(int), 0, len(bits) - 1)
    return level * (2 * np.asarray(bits)[index] - 1)


def test_data_step_of_known_levels(waves):
    time, clk, _, _, bits = waves
    summer = levels_per_bit(time, bits, 0.02)
    assert bench.data_step(time, clk, summer, bits, VDD) == pytest.approx(0.04, rel=1e-6)
    assert bench.data_step(time, clk, -summer, bits, VDD) == pytest.approx(-0.04, rel=1e-6)


def test_data_step_fails_on_short_or_garbled_input(waves):
    time, clk, _, _, bits = waves
    summer = levels_per_bit(time, bits, 0.02)
    with pytest.raises(SimulationError):
        bench.data_step(time, clk, summer, np.concatenate([bits, bits]), VDD)
    with pytest.raises(SimulationError):
        bench.data_step(time, clk, summer[:-3], bits, VDD)
    with pytest.raises(SimulationError):
        bench.data_step(time, clk, summer, np.ones_like(bits), VDD)
    garbled = summer.copy()
    garbled[500] = np.inf
    with pytest.raises(SimulationError):
        bench.data_step(time, clk, garbled, bits, VDD)


def test_tap_sign_of_each_step():
    assert bench.tap_sign(-0.15, 0.03) == 1
    assert bench.tap_sign(0.15, -0.03) == 1
    assert bench.tap_sign(0.15, 0.03) == -1
    assert bench.tap_sign(-0.15, -0.03) == -1
    for tap, data in ((0.001, 0.03), (-0.15, 0.002), (np.nan, 0.03), (-0.15, np.inf)):
        with pytest.raises(SimulationError):
            bench.tap_sign(tap, data)


def test_tap_sign_from_waveforms(waves):
    time, clk, q, tap, bits = waves
    summer = levels_per_bit(time, bits, 0.02)
    data = bench.data_step(time, clk, summer, bits, VDD)
    _, cancelling = bench.loop_times(time, clk, q, -tap, VDD)
    _, adding = bench.loop_times(time, clk, q, tap, VDD)
    assert bench.tap_sign(cancelling, data) == 1
    assert bench.tap_sign(adding, data) == -1
    assert bench.tap_sign(adding, -data) == 1


def test_tap_that_moves_before_its_decision_is_caught(waves):
    time, clk, q, tap, _ = waves
    early = np.interp(time + 60e-12, time, tap)
    with pytest.raises(SimulationError):
        bench.loop_times(time, clk, q, early, VDD)


def test_loop_time_takes_the_slowest_step_placed_late(waves):
    time, clk, q, tap, bits = waves
    changes = np.flatnonzero(np.diff(bits)) + 1
    last = changes[-1]
    edge = FIRST + last * PERIOD
    change = 2 * (2 * bits[last] - 1)
    slow = tap - TAP * change * ramp(time, edge + TAP_START, TAP_RAMP) + TAP * change * ramp(time, edge + TAP_START, 1.2 * TAP_RAMP)
    delays, _ = bench.loop_times(time, clk, q, slow, VDD)
    assert delays.max() == pytest.approx(TAP_START + 0.9 * 1.2 * TAP_RAMP, abs=0.3e-12)
    assert np.median(delays) == pytest.approx(TAP_START + 0.9 * TAP_RAMP, abs=0.3e-12)


def test_waves_fail_on_a_missing_or_garbled_file(tmp_path):
    stop = 1e-9
    with pytest.raises(SimulationError):
        bench.waves(tmp_path / "missing.txt", stop)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 0.2\nnot a number\n")
    with pytest.raises(SimulationError):
        bench.waves(garbled, stop)
    columns = 2 * len(bench.COLUMNS)
    short = tmp_path / "short.txt"
    short.write_text("".join(" ".join([f"{moment:.3e}", "0.1"] * len(bench.COLUMNS)) + "\n" for moment in (0, 0.5e-9)))
    with pytest.raises(SimulationError):
        bench.waves(short, stop)
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("".join(" ".join(["0"] * (columns - 2)) + "\n" for _ in range(3)))
    with pytest.raises(SimulationError):
        bench.waves(narrow, stop)
    whole = tmp_path / "whole.txt"
    whole.write_text("".join(" ".join([f"{moment:.3e}", "0.1"] * len(bench.COLUMNS)) + "\n" for moment in (0, stop)))
    assert set(bench.waves(whole, stop)) == {"time", *bench.COLUMNS}
