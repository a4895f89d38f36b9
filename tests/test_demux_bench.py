import numpy as np
import pytest

from sharpread import spice
import scripts

bench = scripts.load("benches/demux.py", "demux_bench")

VDD = 0.7
STEP = 1e-12


def square(transitions, stop, start_level=0, edge=10e-12):
    """Rail-to-rail wave toggling at the given mid-edge times, on a 1 ps grid."""
    time = np.arange(0, stop, STEP)
    wave = np.full_like(time, start_level * VDD)
    level = start_level
    for at in transitions:
        level = 1 - level
        ramp = np.clip((time - at) / edge + 0.5, 0, 1)
        wave = np.where(time >= at - edge / 2, (1 - level) * VDD + (2 * level - 1) * VDD * ramp, wave)
    return time, wave


def test_prbs7_period_and_balance():
    bits = bench.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_recover_known_stream():
    sent = bench.prbs7(300)
    words = sent[40:200].reshape(-1, 8)
    assert bench.recover(words, sent) == {"errors": 0, "bits": 160, "offset": 40}


def test_recover_counts_one_flipped_bit_once():
    sent = bench.prbs7(300)
    words = sent[40:200].reshape(-1, 8).copy()
    words[7, 3] ^= 1
    assert bench.recover(words, sent) == {"errors": 1, "bits": 160, "offset": 40}


@pytest.mark.parametrize("offset", [6, 10, 122])
def test_recover_finds_rotation(offset):
    sent = bench.prbs7(300)
    words = sent[offset:offset + 128].reshape(-1, 8)
    assert bench.recover(words, sent)["offset"] == offset


def test_recover_rejects_odd_bits_on_even_outputs():
    # shorter than a period past the stream, so the pattern cannot realign at 41 + 127
    sent = bench.prbs7(200)
    words = sent[41:169].reshape(-1, 8)
    assert bench.recover(words, sent)["errors"] > 20


def test_recover_rejects_garbled_words():
    sent = bench.prbs7(300)
    with pytest.raises(ValueError):
        bench.recover(np.full((4, 8), 2), sent)
    with pytest.raises(ValueError):
        bench.recover(np.zeros((4, 7), dtype=int), sent)
    with pytest.raises(ValueError):
        bench.recover(np.zeros((0, 8), dtype=int), sent)
    with pytest.raises(ValueError):
        bench.recover(sent[:320].reshape(-1, 8), sent[:300])


def clock_and_data(first_lag, second_lag):
    period = 1000e-12
    stop = 6e-9
    falls = np.arange(period, stop - period / 2, period)
    clock_edges = np.sort(np.concatenate([falls, falls + period / 2]))
    time, clock = square(clock_edges, stop, start_level=1)
    _, first = square(falls + first_lag, stop)
    _, second = square(falls[::2] + second_lag, stop)
    return time, clock, [first, second]


@pytest.mark.parametrize("lags", [(40e-12, 90e-12), (90e-12, 40e-12)])
def test_margins_pick_the_worst_of_either_column(lags):
    time, clock, data = clock_and_data(*lags)
    found = bench.margins(time, data, clock, VDD, 1.2e-9)
    assert found["setup"] == pytest.approx(410e-12, abs=1e-12)
    assert found["hold"] == pytest.approx(540e-12, abs=1e-12)
    assert found["delay_min"] == pytest.approx(40e-12, abs=1e-12)
    assert found["delay_max"] == pytest.approx(90e-12, abs=1e-12)


def test_margins_fail_without_clock():
    time, _, data = clock_and_data(40e-12, 90e-12)
    with pytest.raises(ValueError):
        bench.margins(time, data, np.zeros_like(time), VDD, 1.2e-9)


def test_margins_fail_without_data_changes():
    time, clock, data = clock_and_data(40e-12, 90e-12)
    with pytest.raises(ValueError):
        bench.margins(time, [np.zeros_like(time)] * 2, clock, VDD, 1.2e-9)


def latch_clock_and_data(lag, shift=0.0):
    """Clock toggling every 500 ps from 1 ns, data toggling once a period, lag after each rising edge."""
    stop = 6e-9
    rising = np.arange(1000e-12, stop - 500e-12, 1000e-12) + shift
    time, clock = square(np.sort(np.concatenate([rising, rising + 500e-12])), stop)
    _, data = square(rising + lag, stop)
    return time, clock, data


def test_latch_margins_use_both_clock_edges():
    time, clock, data = latch_clock_and_data(120e-12)
    setup, hold = bench.latch_margins(time, clock, [data], VDD, 1.2e-9)
    assert setup == pytest.approx(380e-12, abs=1e-12)
    assert hold == pytest.approx(120e-12, abs=1e-12)


@pytest.mark.parametrize("lags", [(120e-12, 200e-12), (200e-12, 120e-12)])
def test_input_margins_take_the_worse_path(lags):
    time, pa, even = latch_clock_and_data(lags[0])
    _, pb, odd = latch_clock_and_data(lags[1], shift=250e-12)
    waves = {"time": time, "pa": pa, "pb": pb, "d_even": even, "d_odd": odd}
    setup, hold = bench.input_margins(waves, VDD, 1.2e-9)
    assert setup == pytest.approx(300e-12, abs=1e-12)
    assert hold == pytest.approx(120e-12, abs=1e-12)


def test_input_margins_fail_with_a_dead_path():
    time, pa, even = latch_clock_and_data(120e-12)
    waves = {"time": time, "pa": pa, "pb": pa, "d_even": even, "d_odd": np.zeros_like(time)}
    with pytest.raises(ValueError):
        bench.input_margins(waves, VDD, 1.2e-9)


def test_input_lag_from_rising_edges():
    time, clock, data = latch_clock_and_data(30e-12)
    assert bench.input_lag(time, clock, data, VDD) == pytest.approx(30e-12, abs=0.5e-12)
    with pytest.raises(ValueError):
        bench.input_lag(time, clock, np.zeros_like(time), VDD)


def test_mean_current_over_whole_periods():
    time, clock, _ = latch_clock_and_data(0.0)
    # a surge before the first edge after the start must stay out of the mean
    current = np.where(time < 1.5e-9, -100e-6, -2e-6)
    assert bench.mean_current(time, current, clock, VDD, 1.2e-9) == pytest.approx(2e-6, rel=0.01)
    with pytest.raises(ValueError):
        bench.mean_current(time, current, clock, VDD, 4.2e-9)


def test_sample_reads_levels_at_rising_edges():
    time, clock = square([100e-12, 600e-12, 1100e-12, 1600e-12], 2e-9)
    _, data = square([300e-12], 2e-9)
    assert bench.sample(time, [data], clock, VDD, 0).tolist() == [[0], [1]]


def test_pin_capacitance_from_charge():
    time, voltage = square(np.arange(100e-12, 2e-9, 200e-12), 2e-9)
    current = 0.3e-15 * np.gradient(voltage, time)
    assert bench.pin_capacitance(time, voltage, current, VDD) == pytest.approx(0.3e-15, rel=0.02)
    with pytest.raises(ValueError):
        bench.pin_capacitance(time, np.zeros_like(time), current, VDD)


def test_edge_time():
    time, wave = square([100e-12, 300e-12, 500e-12], 1e-9, edge=20e-12)
    assert bench.edge_time(time, wave, VDD) == pytest.approx(12e-12, abs=0.5e-12)
    with pytest.raises(ValueError):
        bench.edge_time(time, np.zeros_like(time), VDD)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "demux.txt", bench.COLUMNS)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.7 0 0.1\n1e-12 nan\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(garbled, bench.COLUMNS)
