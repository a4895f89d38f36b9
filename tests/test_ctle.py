import numpy as np
import pytest

import scripts

ctle = scripts.load("benches/ctle.py", "ctle_bench")


def first_order(freq, zero, pole):
    return np.abs((1 + 1j * freq / zero) / (1 + 1j * freq / pole))


def test_boost_of_a_zero_pole_pair():
    freq = np.logspace(6, 10.5, 400)
    gain = 0.9 * first_order(freq, 2e9, 5e9)
    expected = 20 * np.log10(abs(1 + 3j) / abs(1 + 1.2j))
    assert ctle.boost_db(freq, gain) == pytest.approx(expected, abs=0.02)


def test_boost_is_negative_for_a_low_pass():
    freq = np.logspace(6, 10.5, 400)
    gain = 1 / np.abs(1 + 1j * freq / 6e9)
    assert ctle.boost_db(freq, gain) == pytest.approx(-3.01, abs=0.02)


@pytest.mark.parametrize("freq, gain", [
    (np.logspace(6, 9, 50), np.ones(50)),
    (np.logspace(10.5, 6, 50), np.ones(50)),
    (np.logspace(6, 10.5, 50), np.r_[np.ones(49), np.nan]),
    (np.logspace(6, 10.5, 50), np.zeros(50)),
    (np.logspace(6, 10.5, 50), np.ones(49)),
    ([], []),
])
def test_boost_rejects_bad_curves(freq, gain):
    with pytest.raises(ValueError):
        ctle.boost_db(freq, gain)


def test_incremental_gain_and_compression():
    vin = np.linspace(-0.2, 0.2, 401)
    vout = 0.9 * vin - 5 * vin ** 3
    assert ctle.incremental_gain(vin, vout, 0.0) == pytest.approx(0.9, abs=1e-3)
    assert ctle.incremental_gain(vin, vout, -0.1) == pytest.approx(0.75, abs=1e-3)
    assert ctle.compression_pct(vin, vout, 0.1) == pytest.approx(100 * 0.15 / 0.9, abs=0.2)


def test_compression_sees_which_end_compresses():
    vin = np.linspace(-0.2, 0.2, 401)
    vout = vin - 2 * vin ** 2
    assert ctle.compression_pct(vin, vout, 0.14) == pytest.approx(56, abs=0.1)
    assert ctle.compression_pct(vin, vout, -0.18) == pytest.approx(-72, abs=0.1)
    mirrored = vin + 2 * vin ** 2
    assert ctle.compression_pct(vin, mirrored, 0.14) == pytest.approx(-56, abs=0.1)
    assert ctle.compression_pct(vin, mirrored, -0.18) == pytest.approx(72, abs=0.1)


def test_compression_rejects_levels_outside_the_sweep():
    vin = np.linspace(-0.1, 0.1, 101)
    with pytest.raises(ValueError):
        ctle.compression_pct(vin, vin, -0.18)
    with pytest.raises(ValueError):
        ctle.compression_pct(vin[::-1], vin, 0.05)


def waveform(bits, ui, delay, one, zero):
    time = np.arange(0, (len(bits) + 1) * ui, ui / 100)
    index = np.clip(((time - delay) // ui).astype(int), 0, len(bits) - 1)
    return time, np.where(np.asarray(bits)[index] == 1, one, zero)


def test_eye_levels_find_the_levels_and_delay():
    bits = ctle.prbs7(40)
    ui = 1 / 12e9
    time, diff = waveform(bits, ui, 20e-12, 0.15, -0.10)
    eye = ctle.eye_levels(time, diff, bits, ui, 4)
    assert eye["one"] == pytest.approx(0.15)
    assert eye["zero"] == pytest.approx(-0.10)
    assert eye["eye"] == pytest.approx(0.25)
    assert 20e-12 < eye["phase"] < 20e-12 + ui


def test_eye_levels_keep_the_worst_bit():
    bits = ctle.prbs7(40)
    ui = 1 / 12e9
    time, diff = waveform(bits, ui, 0.0, 0.15, -0.10)
    ones = np.flatnonzero(bits == 1)
    zeros = np.flatnonzero(bits == 0)
    for low_one, high_zero in ((ones[5], zeros[9]), (ones[9], zeros[5])):
        shaped = diff.copy()
        shaped[(time >= low_one * ui) & (time < (low_one + 1) * ui)] = 0.05
        shaped[(time >= high_zero * ui) & (time < (high_zero + 1) * ui)] = -0.02
        eye = ctle.eye_levels(time, shaped, bits, ui, 4)
        assert eye["one_min"] == pytest.approx(0.05)
        assert eye["zero_max"] == pytest.approx(-0.02)
        assert eye["eye"] == pytest.approx(0.07)


def test_eye_levels_reject_a_short_or_broken_waveform():
    bits = ctle.prbs7(40)
    ui = 1 / 12e9
    time, diff = waveform(bits, ui, 0.0, 0.15, -0.10)
    with pytest.raises(ValueError):
        ctle.eye_levels(time[: len(time) // 2], diff[: len(time) // 2], bits, ui, 4)
    broken = diff.copy()
    broken[50] = np.nan
    with pytest.raises(ValueError):
        ctle.eye_levels(time, broken, bits, ui, 4)
    with pytest.raises(ValueError):
        ctle.eye_levels(time, diff, np.ones(40, int), ui, 4)


def test_prbs7_repeats_after_127_bits_with_64_ones():
    bits = ctle.prbs7(254)
    assert bits[:127].sum() == 64
    assert np.array_equal(bits[:127], bits[127:])
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_pattern_source_levels_and_edges():
    ui = 1 / 12e9
    text = ctle.pattern_source([1, 0, 0, 1], -0.48, ui, 15e-12)
    values = [float(item) for item in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 0.0 and min(levels) == pytest.approx(-0.48)
    assert all(b >= a for a, b in zip(times, times[1:]))
    assert times[2] - times[1] == pytest.approx(15e-12, rel=1e-3)
    assert (times[1] + times[2]) / 2 == pytest.approx(ui, rel=1e-3)


def test_missing_summer_schematic_fails(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "rx_term.sp").write_text(".subckt rx_term pad vtt\n.ends rx_term\n")
    with pytest.raises(ctle.spice.SimulationError, match="dfe_summer"):
        ctle.with_loads(".subckt ctle in out\n.ends ctle\n", root=tmp_path)
    (tmp_path / "circuits" / "dfe_summer.sp").write_text(".subckt dfe_summer a b\n.ends dfe_summer\n")
    netlist = ctle.with_loads(".subckt ctle in out\n.ends ctle\n", root=tmp_path)
    assert ".subckt rx_term " in netlist and ".subckt dfe_summer " in netlist


def test_summer_given_by_the_netlist_is_not_read_again(tmp_path):
    given = ".subckt rx_term pad vtt\n.ends rx_term\n.subckt dfe_summer a b\n.ends dfe_summer\n"
    assert ctle.with_loads(given, root=tmp_path) == given
