import numpy as np
import pytest

from sharpread import eye, prbs, spice

UNIT = 83.333e-12


def test_prbs7_period_and_balance():
    bits = prbs.prbs(7, 254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    run = max(len(part) for part in "".join(map(str, bits[:127])).split("1"))
    assert run == 6


def test_prbs_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs.prbs(7, 10, seed=0)


def test_align_finds_latency_and_counts_one_flip_once():
    sent = prbs.prbs(7, 300)
    received = sent[37:37 + 254].copy()
    assert prbs.align(received, sent) == (37, 0, 254)
    received[100] ^= 1
    offset, errors, compared = prbs.align(received, sent)
    assert (offset, errors, compared) == (37, 1, 254)


def test_align_rejects_garbage():
    with pytest.raises(ValueError):
        prbs.align([0, 1, 2, 1], [0, 1, 1, 0, 1])
    with pytest.raises(ValueError):
        prbs.align([], [0, 1])


def nrz(bits, amplitude, post, edge, time, launch):
    """Linear-edged NRZ of +-amplitude with a first post-cursor of +-post."""
    def wave(level_bits, shift):
        levels = 2.0 * np.asarray(level_bits) - 1.0
        position = (time - launch - shift) / UNIT
        index = np.clip(np.floor(position).astype(int), 0, len(levels) - 1)
        out = levels[index]
        fraction = position - np.floor(position)
        rising = fraction < edge / UNIT / 2
        previous = levels[np.clip(index - 1, 0, len(levels) - 1)]
        blend = 0.5 + fraction / (edge / UNIT)
        out = np.where(rising, previous + (out - previous) * blend, out)
        falling = fraction > 1 - edge / UNIT / 2
        following = levels[np.clip(index + 1, 0, len(levels) - 1)]
        blend = (fraction - (1 - edge / UNIT / 2)) / (edge / UNIT)
        out = np.where(falling, out + (following - out) * blend, out)
        return out
    return amplitude * wave(bits, 0.0) + post * wave(bits, UNIT)


def synthetic(amplitude=0.05, post=0.0, edge=20e-12, skew=0.0):
    bits = prbs.prbs(7, 200)
    launch = 100e-12
    time = np.arange(0, launch + 200 * UNIT, 0.5e-12)
    wave = nrz(bits, amplitude, post, edge, time, launch)
    # even path decides the even bits, at their centres
    edges = launch + (np.arange(20, 180, 2) + 0.5) * UNIT + skew
    return time, wave, edges, bits, launch


def test_eye_height_and_width_of_clean_nrz():
    time, wave, edges, bits, launch = synthetic()
    height, width, latency, offset = eye.eye(time, wave, edges, bits, launch, UNIT)
    assert height == pytest.approx(0.1, rel=0.01)
    assert width == pytest.approx(1.0, abs=0.02)
    assert latency == 0


def test_eye_with_post_cursor_and_skewed_edges():
    time, wave, edges, bits, launch = synthetic(amplitude=0.05, post=0.02, skew=20e-12)
    height, width, latency, offset = eye.eye(time, wave, edges, bits, launch, UNIT)
    assert height == pytest.approx(2 * (0.05 - 0.02), rel=0.02)
    assert offset == pytest.approx(-20e-12, abs=12e-12)
    # crossings spread over 0.4 of the 10 ps half-edge, so 4 ps comes off the unit interval
    assert width == pytest.approx(1 - 4e-12 / UNIT, abs=0.005)


def test_eye_takes_the_bit_at_the_edge_not_a_taller_neighbour():
    time, wave, edges, bits, launch = synthetic()
    index = np.clip(np.floor((time - launch) / UNIT).astype(int), 0, None)
    # odd bits are 60% taller, and the even path samples the even bits
    gain = np.where(index % 2 == 1, 1.6, 1.0)
    height, width, latency, offset = eye.eye(time, wave * gain, edges, bits, launch, UNIT)
    assert latency == 0
    assert height == pytest.approx(0.1, rel=0.02)
    assert offset == pytest.approx(0.0, abs=3e-12)


def test_eye_inverted_data_is_closed():
    time, wave, edges, bits, launch = synthetic()
    height, width, _, _ = eye.eye(time, -wave, edges, bits, launch, UNIT, span=1)
    assert height < 0 and width == 0.0


def test_eye_rejects_edges_outside_waveform():
    time, wave, edges, bits, launch = synthetic()
    with pytest.raises(ValueError):
        eye.eye(time, wave, edges + 1e-6, bits, launch, UNIT)


def test_crossings_direction():
    time = np.linspace(0, 1, 1001)
    wave = np.cos(2 * np.pi * 2 * time)
    rising = eye.crossings(time, wave, 0.0, rising=True)
    falling = eye.crossings(time, wave, 0.0, rising=False)
    assert rising == pytest.approx([0.375, 0.875], abs=1e-5)
    assert falling == pytest.approx([0.125, 0.625], abs=1e-5)


def test_energy_of_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    value = eye.energy_per_bit(time, current, 0.7, 0.0, 10e-9, 12e9)
    assert value == pytest.approx(0.7 * 2e-3 / 12e9, rel=1e-3)
    value = eye.energy_per_bit(time, current, 0.7, 5e-9, 10e-9, 12e9)
    assert value == pytest.approx(0.7 * 3e-3 / 12e9, rel=1e-3)
    with pytest.raises(ValueError):
        eye.energy_per_bit(time, current, 0.7, 0.0, 20e-9, 12e9)


def test_read_table_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "none.txt", ["a"])
    path = tmp_path / "bad.txt"
    path.write_text("0 1\n1e-12 x\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["a"])
    path.write_text("0 1\n1e-12 2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["a"], final_time=1e-9)
    table = spice.read_table(path, ["a"])
    assert table["a"].tolist() == [1.0, 2.0]


def test_measures_must_be_present():
    log = "td = 1.5e-12\nother = 3\n"
    assert spice.measures(log, ["td"]) == {"td": 1.5e-12}
    with pytest.raises(spice.SimulationError):
        spice.measures(log, ["missing"])


def test_fatal_lines_of_a_log():
    assert spice.fatal_line("Warning: singular matrix:  check node n4\nNo. of Data Rows : 10\n") is None
    assert spice.fatal_line("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n") is None
    assert "Timestep too small" in spice.fatal_line("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert spice.fatal_line("Error: Transient op failed, timestep too small\n") is not None
    assert spice.fatal_line("Error: unknown subckt: x1 a b inv\n") is not None
    paused = "condition met: stop at 1e-9\ndoAnalyses: Simulation interrupted\nNo. of Data Rows : 5\n"
    assert spice.fatal_line(paused) is None
