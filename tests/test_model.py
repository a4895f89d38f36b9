import json
import math

import numpy as np
import pytest

from sharpread import model, prbs
from model_synthetic import GRID, PERIOD, UNIT, synthetic_responses, tail_wave, write_responses

STEP = PERIOD / 32
PEAK = 300e-12
# trims 31 and 32 sit 1.9 mV either side of the synthetic mid-level, with the DAC at value 0
TRAINED = {"trims": (31, 32), "ctle_offset": 0}


def quiet(**options):
    """Synthetic responses without crosstalk."""
    options.setdefault("crosstalk_v", (0.0, 0.0))
    return synthetic_responses(**options)


def triangle(amplitude=0.2, aggressor_v=0.0, **options):
    """Responses whose pulse is a triangle of amplitude at PEAK on a base of 2 UI.

    At x UI from the peak the worst one sits amplitude*(1 - |x|) and the worst zero amplitude*|x|
    over a baseline of -amplitude/2, so the eye at threshold t with clearance c is open for
    |x| < 1/2 - (|t| + c)/amplitude. The first aggressor is a negative triangle of aggressor_v, whose
    cursors sum to -aggressor_v at every phase. Trim code 32 sits at 0 V, and each code moves the
    threshold 5 mV.
    """
    options.setdefault("trim_centre", 32)
    options.setdefault("trim_step_v", 5e-3)
    responses = synthetic_responses(crosstalk_v=(0.0, 0.0), **options)
    # a grid of UNIT/160 puts the corners of the triangle on samples, so no cursor leaks past them
    responses["grid_s"] = UNIT / 160
    time = np.arange(24 * 160) * responses["grid_s"]
    shape = np.maximum(0.0, 1 - np.abs(time - PEAK) / UNIT)
    for entry in responses["settings"]:
        entry["pulse_v"] = (amplitude * shape).tolist()
        entry["baseline_v"] = -amplitude / 2
        entry["top_v"] = amplitude / 2
        entry["crosstalk_v"] = [(-aggressor_v * shape).tolist(), np.zeros(time.size).tolist()]
    return responses


def open_ui(threshold, clearance=model.Q * model.NOISE_V, amplitude=0.2):
    return 1 - 2 * (abs(threshold) + clearance) / amplitude


def peak_levels(responses, ctle, dfe):
    """Worst-case levels where the cursors were placed, which is not the pulse maximum."""
    eye = model.Eye(responses, ctle, dfe)
    index = int(np.argmin(np.abs(eye.offsets + eye.peak - PEAK)))
    return eye.one_low[index], eye.zero_high[index]


# peak distortion

def test_two_cursor_pulse_has_hand_computed_halves():
    main, post = 0.10, 0.03
    responses = quiet(cursors={0: main, 1: post}, mid_v=0.01)
    baseline = 0.01 - (main + post) / 2
    one_low, zero_high = peak_levels(responses, 2, 0)
    assert one_low == pytest.approx(baseline + main, abs=1e-4)
    assert zero_high == pytest.approx(baseline + post, abs=1e-4)

    # trim 31 sits 1.9 mV above 0 V, so the lower half (threshold less highest zero) limits the eye
    threshold = 0.5 * 3.8e-3
    upper = baseline + main - threshold
    lower = threshold - baseline - post
    assert upper == pytest.approx(0.0431) and lower == pytest.approx(0.0269)
    height, _ = model.pattern_eye(responses, 2, 0, 8, (31, 31), prbs.prbs(7, 300), ctle_offset=0)
    assert height == pytest.approx(2 * lower, abs=2e-4)

    assert model.worst_eye(responses, 2, 0, (31, 31), (0.0, 0.0), ctle_offset=0)["height_v"] == \
        pytest.approx(2 * lower, abs=2e-4)

    # the same signal 10 mV below 0 V: now the upper half limits
    low = quiet(cursors={0: main, 1: post}, mid_v=-0.01)
    upper = -0.01 - (main + post) / 2 + main - threshold
    assert model.worst_eye(low, 2, 0, (31, 31), (0.0, 0.0), ctle_offset=0)["height_v"] == \
        pytest.approx(2 * upper, abs=2e-4)
    assert 2 * upper == pytest.approx(0.0462)

    # centred threshold: the opening main - post
    eye = model.worst_eye(responses, 2, 0, delays=(0.0, 0.0))
    assert eye["height_v"] == pytest.approx(main - post, rel=0.01)
    assert eye["thresholds_v"][0] == pytest.approx(0.01, abs=1e-3)


def test_gaussian_tail_at_q():
    assert model.error_rate(model.Q) == pytest.approx(1e-12, rel=0.05)
    assert model.error_rate(model.Q / 2) > 1e-4
    terms = model.margin(quiet(), 2, 8, 8, **TRAINED)
    assert terms["margin_rj_ui"] == pytest.approx(2 * 7.03 * 0.7e-12 / UNIT)


def test_tap_of_right_sign_opens_the_eye():
    cursors = {0: 0.10, 1: 0.04}
    right = quiet(cursors=cursors, tap_step_v=2.5e-3)
    wrong = quiet(cursors=cursors, tap_step_v=-2.5e-3)
    # code 8 gives 20 mV, half the post-cursor, so the right tap cancels it and the wrong one doubles it
    openings = {}
    for name, responses in (("right", right), ("wrong", wrong), ("none", quiet(cursors=cursors))):
        one_low, zero_high = peak_levels(responses, 2, 8 if name != "none" else 0)
        openings[name] = one_low - zero_high
    assert openings["right"] == pytest.approx(0.10, abs=5e-4)
    assert openings["none"] == pytest.approx(0.06, abs=5e-4)
    assert openings["wrong"] == pytest.approx(0.02, abs=5e-4)


def test_worst_setting_picked_in_both_orders():
    good = {-1: 0.01, 0: 0.12, 1: 0.04}
    poor = {-1: 0.03, 0: 0.09, 1: 0.05}
    forward = quiet(settings=[poor, good, poor, poor])
    backward = quiet(settings=[poor, poor, good, poor])
    assert model.choose_settings(forward) == (1, 8)
    assert model.choose_settings(backward) == (2, 8)


# aggressors

def test_worst_aggressor_phases_follow_the_aggressors():
    forward = synthetic_responses(crosstalk_v=(0.008, 0.003), crosstalk_peak_s=(PEAK, PEAK + 20e-12))
    backward = synthetic_responses(crosstalk_v=(0.003, 0.008), crosstalk_peak_s=(PEAK + 20e-12, PEAK))
    first, clean, closed = model.worst_phases(forward, 2, 8)
    second, clean_again, closed_again = model.worst_phases(backward, 2, 8)
    assert first[0] != first[1]
    assert second == (first[1], first[0])
    assert closed == pytest.approx(closed_again) and clean == pytest.approx(clean_again)

    # doublets of peak a close the opening by at least 2a each
    assert clean == pytest.approx(0.098, abs=1e-3)
    assert clean - closed >= 2 * (0.008 + 0.003) - 1e-4
    percent = model.crosstalk_closure(forward, 2, 8)
    assert percent == pytest.approx(100 * (clean - closed) / clean)
    assert model.crosstalk_closure(quiet(), 2, 8) == pytest.approx(0.0, abs=1e-9)


def test_stronger_aggressor_closes_more():
    weak = model.crosstalk_closure(synthetic_responses(crosstalk_v=(0.002, 0.0)), 2, 8)
    strong = model.crosstalk_closure(synthetic_responses(crosstalk_v=(0.008, 0.0)), 2, 8)
    assert strong == pytest.approx(4 * weak, rel=0.05)


# clock terms

def test_clock_delay_moves_the_chosen_code():
    assert model.best_code(quiet(), 2, 8) == 8
    # a later clock needs an earlier code: a quarter UI is four codes, and c and c + 16 sample alike
    assert model.best_code(quiet(clock_delay_s=UNIT / 4), 2, 8) % 16 == 4
    assert model.best_code(quiet(peak_s=PEAK + UNIT / 4, clock_delay_s=-UNIT / 4), 2, 8) % 16 == 12


def test_clock_delayed_by_one_unit_interval():
    # codes c and c + 16 sample the same eye, so the even slicer's bit parity picks the run
    plain, late = quiet(), quiet(clock_delay_s=UNIT)
    assert np.allclose(np.mod(np.array(late["clock"]["clk_s"]) - plain["clock"]["clk_s"], PERIOD), UNIT)
    assert model.best_code(late, 2, 8) == (model.best_code(plain, 2, 8) + 16) % 32
    assert model.best_code(quiet(clock_delay_s=-UNIT), 2, 8) == (model.best_code(plain, 2, 8) + 16) % 32
    bits = prbs.prbs(7, 254)
    paths = []
    for responses in (plain, late):
        receiver = model.Receiver(responses, ctle=2, dfe=8)
        assert np.array_equal(receiver.decide(bits, 8, trims=(31, 32)), bits)
        paths.append(receiver.first_path)
    assert sorted(paths) == ["even", "odd"]


def test_sampling_offset_of_a_code_off_centre():
    responses = quiet()
    assert model.sampling_offset(responses, 2, 8, 8) < 0.5e-12
    offset = model.margin(responses, 2, 8, 10, **TRAINED)["sampling_offset_ui"]
    assert offset == pytest.approx(2 * STEP / UNIT, abs=0.01)


def test_duty_error_counts_as_its_size():
    early = model.margin(quiet(duty_error=-0.02), 2, 8, 8, **TRAINED)
    late = model.margin(quiet(duty_error=0.02), 2, 8, 8, **TRAINED)
    plain = model.margin(quiet(), 2, 8, 8, **TRAINED)
    assert early["margin_dce_ui"] == pytest.approx(0.04, abs=1e-6)
    assert late["margin_dce_ui"] == pytest.approx(0.04, abs=1e-6)
    assert early["margin_ui"] == pytest.approx(late["margin_ui"], abs=1e-6)
    assert plain["margin_ui"] - late["margin_ui"] == pytest.approx(0.04, abs=1e-6)
    assert model.duty_errors(quiet(duty_error=-0.02)) == pytest.approx(np.full(32, -0.02))


def test_interpolator_inl_and_step():
    # edges that wrap past the period must not count as a full-period error
    responses = quiet(inl_s=3e-12, clock_delay_s=0.9 * PERIOD)
    assert model.interpolator_inl(responses) == pytest.approx(3e-12, rel=1e-6)
    terms = model.margin(responses, 2, 8, 8, **TRAINED)
    assert terms["margin_inl_ui"] == pytest.approx(6e-12 / UNIT, rel=1e-6)
    # the sine's steepest step, from code 31 to code 0, adds 3 ps * sin(pi/16) to the ideal step
    assert terms["margin_step_ui"] == pytest.approx(2 * (STEP + 3e-12 * math.sin(math.pi / 16)) / UNIT, rel=1e-6)
    total = terms["margin_eye_width_ui"] - sum(terms[name] for name in
                                               ("margin_rj_ui", "margin_dce_ui", "margin_inl_ui", "margin_step_ui"))
    assert terms["margin_ui"] == pytest.approx(total)


def test_margin_follows_the_trained_threshold():
    responses = triangle()
    centred = model.margin(responses, 2, 0, 8, (32, 32), ctle_offset=0)
    assert centred["margin_eye_width_ui"] == pytest.approx(open_ui(0.0), abs=1e-3)
    # 10 mV off the middle narrows the eye at 1e-12 by 2*10/200 UI, either way and on either slicer
    for trims, slicer in (((30, 32), "even"), ((34, 32), "even"), ((32, 30), "odd"), ((32, 34), "odd")):
        off = model.margin(responses, 2, 0, 8, trims, ctle_offset=0)
        assert off["margin_eye_width_ui"] == pytest.approx(open_ui(0.01), abs=1e-3)
        assert centred["margin_ui"] - off["margin_ui"] == pytest.approx(0.1, abs=1e-3)
        other = "odd" if slicer == "even" else "even"
        assert off[f"margin_{slicer}_ui"] == pytest.approx(off["margin_ui"])
        assert off[f"margin_{other}_ui"] == pytest.approx(centred["margin_ui"], abs=1e-6)
    # the DAC raises the signal by 9.5 mV at value 1, so the threshold sits 9.5 mV low in signal terms
    shifted = model.margin(responses, 2, 0, 8, (32, 32), ctle_offset=1)
    assert shifted["thresholds_v"] == pytest.approx((-0.0095, -0.0095))
    assert centred["margin_ui"] - shifted["margin_ui"] == pytest.approx(0.095, abs=1e-3)


def test_margin_and_eye_are_taken_at_the_chosen_code():
    responses = triangle()
    # code 8 samples on the peak, code 12 a quarter UI and code 15 7/16 UI after it, code 16 half a UI
    for code, offset in ((8, 0.0), (12, 0.25), (15, 0.4375)):
        figures = model.margin(responses, 2, 0, code, (32, 32), ctle_offset=0)
        assert figures["eye_height_v"] == pytest.approx(0.2 * (1 - 2 * offset), abs=2e-4)
        # the instant lies inside the eye, so the width is the whole span
        assert figures["margin_eye_width_ui"] == pytest.approx(open_ui(0.0), abs=1e-3)
        off = model.margin(responses, 2, 0, code, (30, 32), ctle_offset=0)
        assert off["eye_height_v"] == pytest.approx(0.2 * (1 - 2 * offset) - 0.02, abs=2e-4)
        assert off["eye_width_ui"] == pytest.approx(open_ui(0.01, 0.0), abs=1e-3)
    shut = model.margin(responses, 2, 0, 16, (32, 32), ctle_offset=0)
    assert shut["margin_eye_width_ui"] == 0.0 and shut["margin_ui"] < 0
    printed = dict(line.split(" = ") for line in model.report(responses, 2, 0, 12, (30, 32), 0))
    assert float(printed["eye_height_mv"]) == pytest.approx(2 * (50 - 10), abs=0.2)
    assert float(printed["threshold_even_mv"]) == pytest.approx(10.0)
    assert float(printed["threshold_odd_mv"]) == pytest.approx(0.0, abs=1e-9)


def test_crosstalk_closure_at_the_chosen_code():
    # the aggressor takes 10 mV off the opening at every phase, which is 200 mV at the peak and
    # 100 mV a quarter UI after it
    responses = triangle(aggressor_v=0.01)
    assert model.crosstalk_closure(responses, 2, 0) == pytest.approx(5.0, abs=0.05)
    assert model.crosstalk_closure(responses, 2, 0, pi_code=8) == pytest.approx(5.0, abs=0.05)
    assert model.crosstalk_closure(responses, 2, 0, pi_code=12) == pytest.approx(10.0, abs=0.1)
    printed = dict(line.split(" = ") for line in model.report(responses, 2, 0, 12, (32, 32), 0))
    assert float(printed["crosstalk_closure_pct"]) == pytest.approx(10.0, abs=0.1)


def test_figures_at_a_code_take_the_worst_aggressor_pair():
    forward = synthetic_responses(crosstalk_v=(0.008, 0.003), crosstalk_peak_s=(PEAK, PEAK + 20e-12))
    backward = synthetic_responses(crosstalk_v=(0.003, 0.008), crosstalk_peak_s=(PEAK + 20e-12, PEAK))
    found = [model.margin(responses, 2, 8, 10, **TRAINED) for responses in (forward, backward)]
    assert found[0]["margin_ui"] == pytest.approx(found[1]["margin_ui"], abs=1e-9)
    assert found[0]["eye_height_v"] == pytest.approx(found[1]["eye_height_v"], abs=1e-9)
    assert found[0]["margin_delays_s"] == found[1]["margin_delays_s"][::-1]
    assert found[0]["height_delays_s"] == found[1]["height_delays_s"][::-1]
    assert found[0]["margin_delays_s"][0] != found[0]["margin_delays_s"][1]

    # no pair, the best-phase one included, leaves less, and the pair found gives the figure itself
    searched = found[0]
    pairs = [model.worst_phases(forward, 2, 8)[0], searched["margin_delays_s"], searched["height_delays_s"]]
    pairs += [(first * 1e-12, second * 1e-12) for first in range(0, 83, 7) for second in range(3, 83, 11)]
    corner = model.Corner(forward)
    fixed = [model.margin(corner, 2, 8, 10, delays=pair, **TRAINED) for pair in pairs]
    assert min(item["margin_ui"] for item in fixed) == pytest.approx(searched["margin_ui"], abs=1e-12)
    assert min(item["eye_height_v"] for item in fixed) == pytest.approx(searched["eye_height_v"], abs=1e-12)
    assert fixed[1]["margin_ui"] == pytest.approx(searched["margin_ui"], abs=1e-12)
    assert fixed[2]["eye_height_v"] == pytest.approx(searched["eye_height_v"], abs=1e-12)
    assert fixed[0]["eye_height_v"] > searched["eye_height_v"] + 1e-4

    # closure at the chosen code, searched there, is at least that at the best phase's pair
    closure = model.crosstalk_closure(forward, 2, 8, pi_code=10)
    assert closure > model.crosstalk_closure(forward, 2, 8, pi_code=10, delays=pairs[0]) - 1e-9
    assert closure == pytest.approx(model.crosstalk_closure(backward, 2, 8, pi_code=10), abs=1e-9)


def moved_edges(clk=(), clkb=()):
    """quiet() with (code, seconds) moves of single clk and clkb edges."""
    responses = quiet()
    for name, moves in (("clk_s", clk), ("clkb_s", clkb)):
        for code, move in moves:
            responses["clock"][name][code] = (responses["clock"][name][code] + move) % PERIOD
    return responses


@pytest.mark.parametrize("clk, clkb, largest", [
    ([(20, 1.5e-12)], [(5, 2.5e-12)], (1.5e-12, 2.5e-12)),
    ([(20, 2.5e-12)], [(5, 1.5e-12)], (2.5e-12, 1.5e-12)),
    ([(0, 2e-12)], [], (2e-12, 0.0)),
    ([], [(31, -2e-12)], (0.0, 2e-12)),
])
def test_step_term_is_the_largest_measured_step(clk, clkb, largest):
    responses = moved_edges(clk, clkb)
    steps = tuple(STEP + extra for extra in largest)
    assert model.largest_steps(responses) == pytest.approx(steps, abs=1e-16)
    figures = model.margin(responses, 2, 8, 8, (32, 32), ctle_offset=0)
    assert figures["steps_s"] == pytest.approx(steps, abs=1e-16)
    # both slicers see the same eye at the same threshold, so the larger step decides
    worse = int(np.argmax(steps))
    assert figures["margin_step_ui"] == pytest.approx(2 * steps[worse] / UNIT)
    assert figures["margin_even_ui"] - figures["margin_odd_ui"] == pytest.approx(2 * (steps[1] - steps[0]) / UNIT)
    assert figures["margin_ui"] == pytest.approx(min(figures["margin_even_ui"], figures["margin_odd_ui"]))
    printed = dict(line.split(" = ") for line in model.report(responses, 2, 8, 8, (32, 32), 0))
    assert float(printed["step_even_ps"]) == pytest.approx(steps[0] * 1e12, abs=0.01)
    assert float(printed["step_odd_ps"]) == pytest.approx(steps[1] * 1e12, abs=0.01)
    assert float(printed["margin_step_ui"]) == pytest.approx(2 * steps[worse] / UNIT, abs=1e-4)


@pytest.mark.parametrize("trims", [None, (31,), (31, 32, 33), (31, 64), (-1, 31), (31.5, 32), ("31", 32),
                                   (True, 31), "ab"])
def test_missing_or_garbled_trims_fail(trims):
    responses = quiet()
    with pytest.raises(model.ModelError):
        model.margin(responses, 2, 8, 8, trims, ctle_offset=0)
    with pytest.raises(model.ModelError):
        model.report(responses, 2, 8, 8, trims, 0)


@pytest.mark.parametrize("ctle_offset", [None, 64, -1, 2.5])
def test_missing_or_garbled_dac_code_fails(ctle_offset):
    with pytest.raises(model.ModelError):
        model.margin(quiet(), 2, 8, 8, (31, 32), ctle_offset=ctle_offset)
    with pytest.raises(model.ModelError):
        model.report(quiet(), 2, 8, 8, (31, 32), ctle_offset)


@pytest.mark.parametrize("damage", ["missing clk", "missing clkb", "flat clk", "clk turns twice", "nan clkb",
                                    "short clkb", "clkb outside the period"])
def test_missing_or_garbled_clock_fails(damage):
    responses = quiet()
    clock = responses["clock"]
    if damage == "missing clk":
        del clock["clk_s"]
    elif damage == "missing clkb":
        del clock["clkb_s"]
    elif damage == "flat clk":
        clock["clk_s"] = [clock["clk_s"][0]] * 32
    elif damage == "clk turns twice":
        clock["clk_s"] = list(np.mod(np.arange(32) * 2 * STEP, PERIOD))
    elif damage == "nan clkb":
        clock["clkb_s"][3] = float("nan")
    elif damage == "short clkb":
        clock["clkb_s"] = clock["clkb_s"][:31]
    else:
        clock["clkb_s"][3] = 1.2 * PERIOD
    with pytest.raises(model.ModelError):
        model.report(responses, 2, 8, 8, (31, 32), 0)


def test_widest_run_in_both_orders():
    flags = np.zeros(32, dtype=bool)
    flags[2:6] = True
    flags[20:27] = True
    assert model.widest_run(flags) == (20, 7)
    assert model.widest_run(flags[::-1]) == (5, 7)
    # a run through code 31 into code 0, broken late by code 31 being shut
    wrapped = np.zeros(32, dtype=bool)
    wrapped[28:] = True
    wrapped[:5] = True
    assert model.widest_run(wrapped) == (28, 9)
    wrapped[31] = False
    assert model.widest_run(wrapped) == (0, 5)
    # equal runs: the one that ends first in a scan from code 0, so a run through code 0 loses
    equal = np.zeros(32, dtype=bool)
    equal[[30, 31, 0, 1]] = True
    equal[10:14] = True
    assert model.widest_run(equal) == (10, 4)
    assert model.widest_run(np.roll(equal, 8)) == (6, 4)
    assert model.widest_run(np.ones(32, dtype=bool)) == (0, 32)
    with pytest.raises(model.ModelError):
        model.widest_run(np.zeros(32, dtype=bool))


def test_best_code_is_the_centre_of_the_run(monkeypatch):
    flags = np.zeros(32, dtype=bool)
    monkeypatch.setattr(model, "open_codes", lambda *args: flags)
    flags[[10, 11, 12, 13, 26, 27, 28, 29]] = True
    assert model.best_code(quiet(), 2, 8) % 16 == 12
    # open one UI but not the next, so it does not widen the run
    flags[14] = True
    assert model.best_code(quiet(), 2, 8) % 16 == 12
    flags[30] = True
    assert model.best_code(quiet(), 2, 8) % 16 == 12
    flags[:] = False
    flags[[13, 14, 15, 0, 1, 29, 30, 31, 16, 17]] = True
    assert model.best_code(quiet(), 2, 8) % 16 == 15


def test_a_code_open_in_one_unit_interval_does_not_join_the_runs(monkeypatch):
    flags = np.zeros(32, dtype=bool)
    monkeypatch.setattr(model, "open_codes", lambda *args: flags)
    # two runs of six, and code 8 open only in the first UI, where it would join them into thirteen
    flags[[2, 3, 4, 5, 6, 7, 18, 19, 20, 21, 22, 23]] = True
    flags[[9, 10, 11, 12, 13, 14, 25, 26, 27, 28, 29]] = True
    flags[8] = True
    assert model.best_code(quiet(), 2, 8) % 16 == 5


def test_shut_eye_has_no_best_code():
    responses = quiet(cursors={0: 0.05, 1: 0.06}, tap_step_v=0.0)
    with pytest.raises(model.ModelError):
        model.best_code(responses, 2, 0)


# responses files

def test_trim_table_is_extended_past_its_ends():
    corner = model.Corner(quiet(trim_codes=[8, 16, 24, 40, 56]))
    for code in (0, 5, 31, 63):
        assert corner.threshold(code) == pytest.approx(-(code - 31.5) * 3.8e-3)


def test_good_file_loads(tmp_path):
    path = tmp_path / "responses.json"
    write_responses(path)
    assert model.load(path)["unit_s"] == pytest.approx(UNIT)


@pytest.mark.parametrize("damage", ["missing key", "wrong length", "nan", "short pulse", "settings", "rising trim"])
def test_garbled_responses_fail(tmp_path, damage):
    responses = synthetic_responses(length_ui=12 if damage == "short pulse" else 24)
    if damage == "missing key":
        del responses["clock"]["clkb_s"]
    elif damage == "wrong length":
        responses["settings"][1]["tap_v"] = responses["settings"][1]["tap_v"][:15]
    elif damage == "nan":
        responses["settings"][3]["pulse_v"][100] = float("nan")
    elif damage == "settings":
        responses["settings"] = responses["settings"][:3]
    elif damage == "rising trim":
        responses["trim"]["threshold_v"] = responses["trim"]["threshold_v"][::-1]
    path = tmp_path / "responses.json"
    path.write_text(json.dumps(responses))
    with pytest.raises(model.ModelError):
        model.load(path)
    with pytest.raises(model.ModelError):
        model.Receiver(responses)


def test_pulse_records_of_24_and_40_unit_intervals_load(tmp_path):
    eyes = []
    for length in (24, 40):
        path = tmp_path / f"responses_{length}.json"
        write_responses(path, length_ui=length)
        eyes.append(model.worst_eye(model.load(path), 2, 8, delays=(0.0, 0.0)))
    assert eyes[1]["height_v"] == pytest.approx(eyes[0]["height_v"], abs=1e-5)


def test_a_longer_record_counts_the_tail_that_a_short_one_cuts():
    levels = []
    for length in (24, 40):
        responses = quiet(tail_v=3e-3, length_ui=length)
        eye = model.Eye(responses, 2, 0)
        middle = int(np.argmin(np.abs(eye.offsets)))
        baseline = responses["settings"][2]["baseline_v"]
        levels.append((eye.one_low[middle] - baseline, eye.zero_high[middle] - baseline))

    # the tail's cursors between the ends of the two records lower the worst one
    samples = round(40 * UNIT / GRID)
    axis = np.arange(samples) * GRID
    times = PEAK + np.arange(1, 60) * UNIT
    cut = times[(times > (round(24 * UNIT / GRID) - 1) * GRID) & (times <= axis[-1])]
    missing = float(np.interp(cut, axis, tail_wave(3e-3, 9.8, PEAK, samples)).sum())
    assert missing == pytest.approx(-2.9e-3, abs=0.2e-3)
    assert levels[1][0] - levels[0][0] == pytest.approx(missing, abs=2e-5)
    assert levels[1][1] - levels[0][1] == pytest.approx(0.0, abs=2e-5)


def test_missing_and_bad_json_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "absent.json")
    path = tmp_path / "bad.json"
    path.write_text('{"unit_s": 8.3e-11, "settings": [')
    with pytest.raises(model.ModelError):
        model.load(path)


# receiver

def test_receiver_returns_the_sent_bits():
    bits = prbs.prbs(7, 1000)
    receiver = model.Receiver(synthetic_responses(), ctle=2, dfe=8, noise_v=1e-3, seed=3)
    aggressors = [(prbs.prbs(9, 1000, seed=0x1A5), 38e-12), (prbs.prbs(11, 1000, seed=0x2C3), 38e-12)]
    decisions = receiver.decide(bits, 8, trims=(31, 32), aggressors=aggressors)
    assert decisions.dtype == np.int8 and decisions.size == bits.size
    assert receiver.latency_bits == 0 and receiver.first_path in ("even", "odd")
    assert np.array_equal(decisions, bits)
    # trims at the ends of the range
    assert not receiver.decide(bits, 8, trims=(0, 0)).any()
    assert receiver.decide(bits, 8, trims=(63, 63)).all()


def test_receiver_fails_between_bits():
    bits = prbs.prbs(7, 1000)
    receiver = model.Receiver(quiet(), ctle=2, dfe=8, seed=3)
    errors = np.count_nonzero(receiver.decide(bits, 16, trims=(31, 32)) != bits)
    assert errors > 50


def test_receiver_path_trims_are_separate():
    bits = prbs.prbs(7, 254)
    receiver = model.Receiver(quiet(), ctle=2, dfe=8, noise_v=0.0)
    decisions = receiver.decide(bits, 8, trims=(0, 32))
    even = 0 if receiver.first_path == "even" else 1
    assert not decisions[even::2].any()
    assert np.array_equal(decisions[1 - even::2], bits[1 - even::2])


def test_mid_shift_moves_the_signal():
    bits = prbs.prbs(7, 254)
    # a zero decided after a one sits at baseline - tap, 111 mV below the mid-level
    assert receiver_with_shift(0.13).decide(bits, 8, trims=(31, 32)).all()
    assert not receiver_with_shift(-0.13).decide(bits, 8, trims=(31, 32)).any()
    assert np.array_equal(receiver_with_shift(0.03).decide(bits, 8, trims=(31, 32)), bits)


def receiver_with_shift(shift):
    return model.Receiver(quiet(), ctle=2, dfe=8, noise_v=0.0, mid_shift_v=shift)


def test_calibration_flips_at_the_matching_trim():
    # cal_v 21 mV and a 20 mV tap: held to 0 the null is at 41 mV, held to 1 at 1 mV, midpoint 21 mV
    responses = quiet(cal_v=0.021)
    receiver = model.Receiver(responses, ctle=2, dfe=8, noise_v=0.0)
    count = 64
    bits = np.zeros(count, dtype=np.int8)

    def votes(trim, other):
        decisions = receiver.decide(bits, 8, trims=(trim, other), cal=True)
        even = 0 if receiver.first_path == "even" else 1
        return decisions[even::2].mean()

    held_low = [votes(code, 0) for code in range(64)]
    held_high = [votes(code, 63) for code in range(64)]
    assert held_low[20] == 0 and held_low[21] == 1
    assert held_high[31] == 0 and held_high[32] == 1
    assert (20.5 + 31.5) / 2 == pytest.approx(31.5 - 0.021 / 3.8e-3, abs=0.1)

    # an offset of 9.5 mV on the even slicer raises its null by 2.5 codes of 3.8 mV
    shifted = model.Receiver(responses, ctle=2, dfe=8, offsets=(0.0095, 0.0), noise_v=0.0)
    decisions = [shifted.decide(bits, 8, trims=(code, 0), cal=True) for code in (23, 24)]
    even = 0 if shifted.first_path == "even" else 1
    assert not decisions[0][even::2].any() and decisions[1][even::2].all()


def test_calibration_with_noise_votes_half_at_the_null():
    responses = quiet(cal_v=0.0, tap_step_v=0.0)
    receiver = model.Receiver(responses, ctle=2, dfe=0, noise_v=1e-3, seed=5)
    decisions = receiver.decide(np.zeros(4000, dtype=np.int8), 8, trims=(31, 31), cal=True)
    # threshold 1.9 mV above the level with 1 mV of noise: about 3% ones
    assert decisions.mean() == pytest.approx(0.5 * math.erfc(1.9 / math.sqrt(2)), abs=0.01)


def test_receiver_rejects_bad_inputs():
    receiver = model.Receiver(quiet(), ctle=2, dfe=8)
    with pytest.raises(model.ModelError):
        receiver.decide([0, 1, 2], 8)
    with pytest.raises(model.ModelError):
        receiver.decide([0, 1, 1], 32)
    with pytest.raises(model.ModelError):
        model.Receiver(quiet(), ctle=4, dfe=8)


# ctle offset DAC

@pytest.mark.parametrize("code, value", [(0, 0), (32, 0), (1, 1), (31, 31), (33, -1), (63, -31)])
def test_dac_code_is_sign_and_magnitude(code, value):
    assert model.dac_value(code) == value
    assert model.dac_value(model.dac_code(value)) == value


def test_dac_rejects_codes_out_of_range():
    for code in (-1, 64, 1.5, True):
        with pytest.raises(model.ModelError):
            model.dac_value(code)
    with pytest.raises(model.ModelError):
        model.dac_code(32)


def test_dac_shift_lowers_the_threshold_in_signal_terms():
    # 9.5 mV a value plus a 4 mV bow at both ends
    corner = model.Corner(quiet(dac_bow_v=0.004))
    assert corner.dac_shift(5) == pytest.approx(5 * 9.5e-3 + 0.004 * (5 / 31) ** 2)
    assert corner.dac_shift(37) == pytest.approx(-5 * 9.5e-3 - 0.004 * (5 / 31) ** 2)
    assert corner.dac_shift(31) == pytest.approx(0.2985)
    assert corner.dac_shift(32) == 0.0
    even, odd = model.slicer_thresholds(corner, (31, 40), 5)
    assert even == pytest.approx(corner.threshold(31) - corner.dac_shift(5))
    assert odd == pytest.approx(corner.threshold(40) - corner.dac_shift(5))


def test_dac_moves_both_paths_by_its_shift():
    bits = prbs.prbs(7, 254)
    # the mid-level 130 mV up is all ones, and 14 values down (133 mV) bring the bits back
    assert np.array_equal(receiver_with_shift(0.13).decide(bits, 8, trims=(31, 32), ctle_offset=32 | 14), bits)
    assert np.array_equal(receiver_with_shift(-0.13).decide(bits, 8, trims=(31, 32), ctle_offset=14), bits)
    assert not receiver_with_shift(0.0).decide(bits, 8, trims=(31, 32), ctle_offset=32 | 14).any()
    assert receiver_with_shift(0.0).decide(bits, 8, trims=(31, 32), ctle_offset=14).all()


def test_calibration_level_follows_the_dac_with_the_tap_off():
    # cal_v 30 mV against the 1.9 mV threshold of trim 31: value -2 leaves 11 mV, value -3 leaves -1.5 mV
    receiver = model.Receiver(quiet(cal_v=0.030), ctle=2, dfe=8, noise_v=0.0)
    zeros = np.zeros(64, dtype=np.int8)
    assert receiver.decide(zeros, 8, trims=(31, 31), cal=True, ctle_offset=32 | 2, dfe=0).all()
    assert not receiver.decide(zeros, 8, trims=(31, 31), cal=True, ctle_offset=32 | 3, dfe=0).any()
    # with the 20 mV tap live the slicers hold each other instead
    held = receiver.decide(zeros, 8, trims=(31, 31), cal=True, ctle_offset=32 | 3)
    assert len(set(held[0::2])) == 1 and len(set(held[1::2])) == 1 and held[0] != held[1]


def test_trims_without_a_dac_code_fail():
    responses = quiet()
    with pytest.raises(model.ModelError):
        model.worst_eye(responses, 2, 0, (31, 31), (0.0, 0.0))
    with pytest.raises(model.ModelError):
        model.pattern_eye(responses, 2, 0, 8, (31, 31), prbs.prbs(7, 300))
    with pytest.raises(model.ModelError):
        model.report(responses, 2, 0, 8, (31, 31))


@pytest.mark.parametrize("damage", ["short", "not zero", "falling", "nan", "values"])
def test_garbled_dac_table_fails(tmp_path, damage):
    responses = quiet()
    table = responses["ctle_offset"]
    if damage == "short":
        table["shift_v"] = table["shift_v"][:62]
    elif damage == "not zero":
        table["shift_v"][31] = 1e-4
    elif damage == "falling":
        table["shift_v"] = table["shift_v"][::-1]
    elif damage == "nan":
        table["shift_v"][40] = float("nan")
    else:
        table["value"] = list(range(63))
    path = tmp_path / "responses.json"
    path.write_text(json.dumps(responses))
    with pytest.raises(model.ModelError):
        model.load(path)


def test_missing_dac_table_fails_when_the_dac_is_used():
    responses = quiet()
    del responses["ctle_offset"]
    corner = model.Corner(responses)
    with pytest.raises(model.ModelError):
        corner.dac_shift(0)
    with pytest.raises(model.ModelError):
        model.Receiver(corner, ctle=2, dfe=8).decide(prbs.prbs(7, 64), 8, ctle_offset=0)
    with pytest.raises(model.ModelError):
        model.worst_eye(corner, 2, 0, (31, 31), (0.0, 0.0), ctle_offset=0)
    assert model.worst_eye(corner, 2, 0, delays=(0.0, 0.0))["height_v"] > 0


def test_pattern_levels_of_a_two_cursor_pulse():
    main, post = 0.10, 0.03
    responses = quiet(cursors={0: main, 1: post}, mid_v=0.01)
    baseline = 0.01 - (main + post) / 2
    bits = np.tile(prbs.prbs(7, 127), 3)
    for one_low, zero_high in model.pattern_levels(responses, 2, 0, 8, bits):
        assert one_low == pytest.approx(baseline + main, abs=1e-4)
        assert zero_high == pytest.approx(baseline + post, abs=1e-4)
    for one_low, zero_high in model.pattern_levels(responses, 2, 0, 8, bits, mid_shift_v=-0.02):
        assert one_low == pytest.approx(baseline - 0.02 + main, abs=1e-4)
        assert zero_high == pytest.approx(baseline - 0.02 + post, abs=1e-4)


# the transistor lane's pattern

def test_pattern_eye_shrinks_with_an_aggressor():
    responses = synthetic_responses()
    victim = np.tile(prbs.prbs(7, 127), 3)[:318]
    first, second = prbs.prbs(9, 318, seed=0x1A5), prbs.prbs(11, 318, seed=0x2C3)
    height, width = model.pattern_eye(responses, 2, 8, 8, (31, 32), victim, ctle_offset=0)
    closed, narrower = model.pattern_eye(responses, 2, 8, 8, (31, 32), victim, (first, second), (38e-12, 38e-12),
                                         ctle_offset=0)
    assert 0 < closed < height and 0 < narrower < width < 1
    # a slicer clock half a UI away samples between bits
    shut, none = model.pattern_eye(responses, 2, 8, 16, (31, 32), victim, ctle_offset=0)
    assert shut < 0 and none == 0


def test_pattern_eye_width_is_the_span_about_the_edge():
    # two codes (0.125 UI) off the peak the height falls to 150 mV, and the edge still lies inside
    # the eye, so the width stays the whole unit interval
    responses = triangle()
    victim = np.tile(prbs.prbs(7, 127), 3)[:318]
    height, width = model.pattern_eye(responses, 2, 0, 8, (32, 32), victim, ctle_offset=0)
    late_height, late_width = model.pattern_eye(responses, 2, 0, 10, (32, 32), victim, ctle_offset=0)
    assert height == pytest.approx(0.2, abs=2e-4) and late_height == pytest.approx(0.15, abs=2e-4)
    assert width == pytest.approx(1.0, abs=2e-3) and late_width == pytest.approx(1.0, abs=2e-3)
    # 10 mV off the middle takes 2*10/200 UI off, whichever slicer it is on
    for trims in ((30, 32), (32, 30)):
        _, narrow = model.pattern_eye(responses, 2, 0, 10, trims, victim, ctle_offset=0)
        assert narrow == pytest.approx(0.9, abs=2e-3)


def test_report_prints_signoff_names(capsys, tmp_path):
    path = tmp_path / "responses.json"
    write_responses(path)
    assert model.main([str(path), "--code", "8", "--trims", "31", "32", "--ctle-offset", "0"]) == 0
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.strip().splitlines())
    for name in ("margin_ui", "margin_eye_width_ui", "margin_rj_ui", "margin_dce_ui", "margin_inl_ui",
                 "margin_step_ui", "margin_even_ui", "margin_odd_ui", "step_even_ps", "step_odd_ps",
                 "crosstalk_closure_pct", "eye_height_mv", "eye_width_ui"):
        float(figures[name])
    assert figures["pi_code"] == "8"
    assert float(figures["threshold_even_mv"]) == pytest.approx(1.9)
    assert float(figures["threshold_odd_mv"]) == pytest.approx(-1.9)
    assert model.main([str(tmp_path / "absent.json"), "--trims", "31", "32", "--ctle-offset", "0"]) == 1
    with pytest.raises(SystemExit):
        model.main([str(path), "--code", "8"])


# compression of the ones

def compressed(fraction, cursors=None):
    """Synthetic responses whose measured all-ones level lies fraction of the swing below the summed pulse."""
    data = synthetic_responses(cursors=cursors or {0: 0.2, 1: 0.04, -1: 0.01, 2: 0.01})
    for entry in data["settings"]:
        swing = entry["top_v"] - entry["baseline_v"]
        entry["top_v"] -= fraction * swing
    return data


def test_linear_top_leaves_the_model_linear():
    # the pulse's sampled peak sits 1 ps from the synthetic one, which leaves under 0.1 mV at the top
    corner = model.Corner(synthetic_responses(cursors={0: 0.2, 1: 0.04, -1: 0.01, 2: 0.01}))
    assert max(abs(factor) for factor in corner.compression) * 0.26 ** 2 < 1e-4


def test_compressed_top_lowers_the_ones_to_the_measured_level():
    # a run of ones sums to 0.26 V linear; with 10% compression the all-ones level is 0.234 V
    corner = model.Corner(compressed(0.10))
    linear = 0.26
    assert corner.compression[3] == pytest.approx(0.026 / linear ** 2, rel=1e-2)
    assert float(corner.compressed(3, linear)) == pytest.approx(0.234, abs=1e-4)
    assert float(corner.compressed(3, -0.05)) == pytest.approx(-0.05, abs=1e-12)
    bits = np.asarray(prbs.prbs(7, 160))
    plain = model.pattern_levels(synthetic_responses(cursors={0: 0.2, 1: 0.04, -1: 0.01, 2: 0.01}), 3, 0, 8, bits)
    squeezed = model.pattern_levels(corner, 3, 0, 8, bits)
    for (one_plain, zero_plain), (one_squeezed, zero_squeezed) in zip(plain, squeezed):
        assert one_squeezed < one_plain - 0.005
        assert zero_squeezed == pytest.approx(zero_plain, abs=2e-3)


def test_worst_case_eye_shrinks_from_the_top_with_compression():
    plain = model.Eye(synthetic_responses(cursors={0: 0.2, 1: 0.04, -1: 0.01, 2: 0.01}), 3, 0)
    squeezed = model.Eye(compressed(0.10), 3, 0)
    middle = int(np.argmin(np.abs(plain.offsets)))
    assert squeezed.one_low[middle] < plain.one_low[middle] - 0.005
    assert squeezed.zero_high[middle] == pytest.approx(plain.zero_high[middle], abs=2e-3)


@pytest.mark.parametrize("fraction", [0.6, -0.8])
def test_top_far_from_the_summed_pulse_fails(fraction):
    with pytest.raises(model.ModelError, match="compression"):
        model.Corner(compressed(fraction))


def test_pattern_eye_halves_follow_each_slicer_threshold():
    # trim 30 puts the even slicer's threshold 10 mV up, which takes 10 mV off its upper half and
    # gives it to the lower half; the odd slicer keeps 100 mV each side
    responses = triangle()
    victim = np.tile(prbs.prbs(7, 127), 3)[:318]
    for trims, moved, still in (((30, 32), "even", "odd"), ((32, 30), "odd", "even")):
        height, _, halves = model.pattern_eye(responses, 2, 0, 8, trims, victim, ctle_offset=0, halves=True)
        assert halves[moved] == pytest.approx((0.09, 0.11), abs=2e-4)
        assert halves[still] == pytest.approx((0.1, 0.1), abs=2e-4)
        assert height == pytest.approx(0.18, abs=4e-4)
