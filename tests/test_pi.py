import numpy as np
import pytest

from sharpread import clock, clock_deck
from sharpread.clock import ClockError, PERIOD, STEP_DEG
from sharpread.spice import SimulationError


def ideal(offset=30.0):
    return np.mod(offset + STEP_DEG * np.arange(32), 360)


def test_window_takes_the_first_edges_from_its_start():
    times = [1e-9, 2e-9, 3e-9, 4e-9]
    assert list(clock.window(times, 1.5e-9, 2)) == [2e-9, 3e-9]
    assert list(clock.window(times, 2e-9, 2)) == [2e-9, 3e-9]


def test_window_reports_a_missing_edge():
    with pytest.raises(ClockError):
        clock.window([1e-9, 2e-9], 0.5e-9, 3)


def test_phase_of_a_known_lag():
    reference = np.arange(10) * PERIOD
    edge = reference + 0.3 * PERIOD
    assert clock.phase_deg(reference, edge[5:]) == pytest.approx(108.0, abs=1e-6)
    assert clock.phase_deg(reference, edge[5:] + 0.8 * PERIOD) == pytest.approx(36.0, abs=1e-6)


def test_phase_without_edges_fails():
    reference = np.arange(10) * PERIOD
    with pytest.raises(ClockError):
        clock.phase_deg(reference, [])
    with pytest.raises(ClockError):
        clock.phase_deg(reference[5:], reference[:3])


def test_phase_that_wanders_fails():
    reference = np.arange(10) * PERIOD
    edge = reference[5:] + np.array([0.1, 0.1, 0.3, 0.1, 0.1]) * PERIOD
    with pytest.raises(ClockError):
        clock.phase_deg(reference, edge)


def test_linearity_of_an_ideal_sweep_across_the_wrap():
    result = clock.linearity(ideal(350.0))
    assert result["codes"] == 32
    assert result["inl_deg"] == pytest.approx(0, abs=1e-9)
    assert result["dnl_deg"] == pytest.approx(0, abs=1e-9)
    assert result["step_deg"] == pytest.approx(STEP_DEG)


def test_linearity_of_a_known_bow():
    bow = 4.0 * np.sin(2 * np.pi * np.arange(32) / 32)
    result = clock.linearity(np.mod(ideal() + bow, 360))
    assert result["codes"] == 32
    assert result["inl_deg"] == pytest.approx(4.0, rel=1e-6)
    assert result["dnl_deg"] == pytest.approx(4.0 * np.sin(np.pi / 16), rel=1e-6)


@pytest.mark.parametrize("late, early", [(6.0, -3.0), (3.0, -6.0)])
def test_linearity_picks_the_worst_code_in_either_order(late, early):
    phases = ideal()
    phases[5] += late
    phases[20] += early
    mean = (late + early) / 32
    expected = max(abs(late - mean), abs(early - mean))
    assert clock.linearity(phases)["inl_deg"] == pytest.approx(expected, rel=1e-6)


def test_a_code_out_of_order_is_not_counted():
    phases = ideal()
    phases[[5, 6]] = phases[[6, 5]]
    result = clock.linearity(phases)
    assert result["codes"] == 31
    assert result["step_min_deg"] == pytest.approx(-STEP_DEG)


def test_a_sweep_that_does_not_close_one_turn_counts_nothing():
    phases = np.mod(30.0 + 5.0 * np.arange(32), 360)
    assert clock.linearity(phases)["codes"] == 0


@pytest.mark.parametrize("phases", [[10.0], [10.0, np.nan, 30.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_linearity_rejects_garbled_lists(phases):
    with pytest.raises(ClockError):
        clock.linearity(phases)


def test_clock_source_folds_the_delay_and_checks_the_duty():
    line = clock_deck.clock_source("V1", "a", 0.7, PERIOD + 20e-12, 0.45, 18e-12)
    fields = line.split("PULSE(")[1].rstrip(")").split()
    assert float(fields[2]) == pytest.approx(20e-12)
    assert float(fields[5]) + float(fields[3]) == pytest.approx(0.45 * PERIOD)
    with pytest.raises(SimulationError):
        clock_deck.clock_source("V1", "a", 0.7, 0, 0.95, 18e-12)


def test_code_sources_set_the_bits_and_reject_a_bad_code():
    text = clock_deck.code_sources(18, 0.7)
    assert "Vpi4 pi4 0 0.7" in text and "Vpi1 pi1 0 0.7" in text and "Vpi0 pi0 0 0" in text
    with pytest.raises(SimulationError):
        clock_deck.code_sources(32, 0.7)


def test_stepped_run_retries_only_a_stall(monkeypatch, tmp_path):
    from sharpread import spice

    tried = []

    def fake_run(deck, folder, name="run", **options):
        tried.append(deck)
        if deck == "2p":
            raise SimulationError("pi.sp: doAnalyses: TRAN:  Timestep too small; time = 2e-09")
        return f"log of {deck}"

    monkeypatch.setattr(spice, "run", fake_run)
    assert spice.run_stepped(str, ["2p", "1.5p", "1p"], tmp_path) == ("1.5p", "log of 1.5p")
    assert tried == ["2p", "1.5p"]


def test_stepped_run_keeps_other_failures_and_the_last_stall(monkeypatch, tmp_path):
    from sharpread import spice

    def stalls(deck, folder, name="run", **options):
        raise SimulationError("Timestep too small")

    def breaks(deck, folder, name="run", **options):
        raise SimulationError("pi.sp exited 1")

    monkeypatch.setattr(spice, "run", stalls)
    with pytest.raises(SimulationError, match="too small"):
        spice.run_stepped(str, ["2p", "1p"], tmp_path)
    tried = []
    monkeypatch.setattr(spice, "run", lambda deck, *args, **kw: tried.append(deck) or breaks(deck, None))
    with pytest.raises(SimulationError, match="exited 1"):
        spice.run_stepped(str, ["2p", "1p"], tmp_path)
    assert tried == ["2p"]
    with pytest.raises(SimulationError):
        spice.run_stepped(str, [], tmp_path)


def test_pi_steps_start_at_the_corner_step_and_only_shrink():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "pi.py"
    spec = importlib.util.spec_from_file_location("pi_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    assert bench.steps({"process": "ss"}) == ["2p", "1.5p", "1p"]
    assert bench.steps({"process": "ff"}) == ["1p"]
