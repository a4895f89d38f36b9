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


def test_dac_code_is_sign_and_magnitude():
    assert ctle.dac_code(0) == 0
    assert ctle.dac_code(5) == 5
    assert ctle.dac_code(-5) == 32 + 5
    assert ctle.dac_code(31) == 31
    assert ctle.dac_code(-31) == 63


@pytest.mark.parametrize("value", [32, -32, 1.5])
def test_dac_code_rejects_values_out_of_range(value):
    with pytest.raises(ValueError):
        ctle.dac_code(value)


def test_dac_shift_orders_and_references_value_zero():
    values = np.arange(-31, 32)
    outputs = 0.1 + 0.01 * values
    shuffled = np.random.default_rng(3).permutation(63)
    shift = ctle.dac_shift(values[shuffled], outputs[shuffled])
    assert shift[31] == 0
    assert shift[-1] == pytest.approx(0.31)
    assert shift[0] == pytest.approx(-0.31)


@pytest.mark.parametrize("values, outputs", [
    (np.arange(-31, 31), np.zeros(62)),
    (np.r_[np.arange(-31, 31), 30], np.zeros(63)),
    (np.arange(-31, 32), np.r_[np.zeros(62), np.nan]),
    (np.arange(-31, 32), np.zeros(62)),
])
def test_dac_shift_rejects_missing_or_garbled_values(values, outputs):
    with pytest.raises(ValueError):
        ctle.dac_shift(values, outputs)


def test_dac_steps_of_a_compressing_curve():
    values = np.arange(-31, 32)
    shift = 0.3 * np.tanh(values / 20)
    steps = ctle.dac_steps(shift)
    assert steps["mean"] == pytest.approx(0.6 * np.tanh(31 / 20) / 62)
    assert steps["largest"] == pytest.approx(0.3 * np.tanh(1 / 20), rel=1e-9)
    assert steps["smallest"] == pytest.approx(0.3 * (np.tanh(31 / 20) - np.tanh(30 / 20)), rel=1e-9)
    assert steps["smallest"] > 0


def test_dac_steps_see_a_swapped_sign_and_a_step_back():
    values = np.arange(-31, 32)
    falling = ctle.dac_steps(-0.01 * values)
    assert falling["mean"] == pytest.approx(-0.01) and falling["smallest"] < 0
    kinked = 0.01 * values.astype(float)
    kinked[40] -= 0.015
    steps = ctle.dac_steps(kinked)
    assert steps["smallest"] == pytest.approx(-0.005)
    assert steps["largest"] == pytest.approx(0.025)
    assert steps["dnl"] == pytest.approx(1.5)


@pytest.mark.parametrize("shift", [np.zeros(63), np.linspace(0, 1, 62), np.r_[np.linspace(-1, 1, 62), np.inf]])
def test_dac_steps_reject_flat_short_or_broken_shifts(shift):
    with pytest.raises(ValueError):
        ctle.dac_steps(shift)


def test_largest_excursion_keeps_sign_in_either_order():
    assert ctle.largest_excursion([0.500, 0.504, 0.493], 0.5) == pytest.approx(-0.007)
    assert ctle.largest_excursion([0.493, 0.504, 0.500], 0.5) == pytest.approx(-0.007)
    assert ctle.largest_excursion([0.509, 0.496, 0.500], 0.5) == pytest.approx(0.009)
    assert ctle.largest_excursion([0.496, 0.509], 0.5) == pytest.approx(0.009)


@pytest.mark.parametrize("levels, reference", [([], 0.5), ([0.5, np.nan], 0.5), ([0.5], np.nan)])
def test_largest_excursion_rejects_broken_input(levels, reference):
    with pytest.raises(ValueError):
        ctle.largest_excursion(levels, reference)


def test_dac_deck_sets_every_value_once(tmp_path):
    values = {"vdd": 0.7, "res_scale": 1.0}
    text = ctle.deck(values, tmp_path / "header.spice", ".subckt ctle\n.ends ctle\n", mode="dac")
    assert text.count("\nop\n") == 63
    assert "print dac_diff0 dac_cm0 dac_out0" in text and "print dac_diff62 dac_cm62 dac_out62" in text
    first = text.index("print dac_diff0 ")
    block = text[:first].splitlines()[-10:]
    assert "alter voff5 dc = 0.7" in block and "alter voff0 dc = 0.7" in block
    zero = text.index("print dac_diff31 ")
    block = text[:zero].splitlines()[-10:]
    assert all(f"alter voff{bit} dc = 0" in block for bit in range(6))
