import json

import numpy as np
import pytest

from sharpread import characterise, spice
from sharpread.characterise import CharacteriseError, LAUNCH, PERIOD, UNIT

VDD = 0.7


def bump(time, centre, height, width=30e-12):
    return height * np.exp(-(((time - centre) / width) ** 2))


def ripple(time):
    return 3e-3 * np.sin(2 * np.pi * time / PERIOD) + 1e-3 * np.cos(4 * np.pi * time / PERIOD)


def square(time, rise, duty=0.5, edge=8e-12):
    local = np.mod(time - rise + PERIOD / 4, PERIOD) - PERIOD / 4
    up = np.clip(local / edge + 0.5, 0, 1)
    down = np.clip((local - duty * PERIOD) / edge + 0.5, 0, 1)
    return VDD * (up - down)


def test_response_recovers_a_delayed_pulse_under_kickback():
    time = np.arange(0, 4e-9, 0.5e-12)
    launch = 1.2e-9
    wave = -0.08 + ripple(time) + bump(time, launch + 180e-12, 0.12)
    found = characterise.response(time, wave, launch, 0.5e-9, 24 * UNIT)
    offsets = np.arange(found.size) * characterise.GRID
    assert found.size == round(24 * UNIT / characterise.GRID)
    assert np.max(np.abs(found - bump(offsets, 180e-12, 0.12))) < 2e-5
    assert offsets[np.argmax(found)] == pytest.approx(180e-12, abs=1e-12)


def test_response_window_outside_the_run_fails():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(CharacteriseError):
        characterise.response(time, np.zeros_like(time), 1.5e-9, 0.2e-9, 24 * UNIT)
    with pytest.raises(CharacteriseError):
        characterise.response(time, np.zeros_like(time), 0.1e-9, 1.9e-9, 0.5e-9)


def test_tap_sign_follows_the_other_slicer():
    time = np.arange(0, 1e-9, 1e-12)
    base = 0.01 + ripple(time)
    assert characterise.tap_amplitude(time, base - 0.03, base + 0.03, 0.2e-9, 0.2e-9 + PERIOD) == pytest.approx(0.03, abs=1e-6)
    assert characterise.tap_amplitude(time, base + 0.02, base - 0.02, 0.2e-9, 0.2e-9 + PERIOD) == pytest.approx(-0.02, abs=1e-6)


def test_edge_phase_wraps_around_the_period():
    edges = LAUNCH + 37e-12 + np.arange(3) * PERIOD
    assert characterise.edge_phase(edges, LAUNCH) == pytest.approx(37e-12, abs=1e-15)
    edges = LAUNCH + np.array([PERIOD - 0.2e-12, 2 * PERIOD + 0.2e-12])
    phase = characterise.edge_phase(edges, LAUNCH)
    assert min(phase, PERIOD - phase) < 0.01e-12
    with pytest.raises(CharacteriseError):
        characterise.edge_phase(LAUNCH + np.array([10e-12, PERIOD + 12e-12]), LAUNCH, spread=0.5e-12)


def test_duty_errors_and_swapped_edges():
    clk = np.array([10e-12, 150e-12])
    errors = characterise.duty_errors(clk, np.mod(clk + 0.52 * PERIOD, PERIOD))
    assert errors == pytest.approx([0.02, 0.02], abs=1e-9)
    errors = characterise.duty_errors(clk, np.mod(clk + 0.47 * PERIOD, PERIOD))
    assert errors == pytest.approx([-0.03, -0.03], abs=1e-9)
    with pytest.raises(CharacteriseError):
        characterise.duty_errors(clk, clk)


def synthetic_clock(phase, duty=0.51, lock_at=6e-9, feedback_skew=0.0, drop=None):
    """A clock run whose clk phase (from the WCK launch) per code is phase(code)."""
    plan = characterise.clock_plan()
    stop = plan[-1][1]
    time = np.arange(0, stop + 1e-12, 1e-12)
    clk = np.zeros_like(time)
    clkb = np.zeros_like(time)
    dcc = np.zeros_like(time)
    for code, (start, end) in enumerate(plan):
        inside = (time >= start) & (time < end) if code < len(plan) - 1 else time >= start
        rise = LAUNCH + phase(code)
        clk[inside] = square(time[inside], rise)
        clkb[inside] = square(time[inside], rise + duty * PERIOD)
        dcc[inside] = 0.3 + 0.002 * code
    if drop is not None:
        clk[(time > drop - 0.25 * PERIOD) & (time < drop + 0.6 * PERIOD)] = 0.0
    reference = square(time, LAUNCH + 20e-12)
    return plan, {
        "time": time, "v(clk)": clk, "v(clkb)": clkb, "v(dcc_ctrl)": dcc,
        "v(dll_ctrl)": np.full_like(time, 0.41),
        "v(locked)": np.where(time > lock_at, VDD, 0.0),
        "v(xclock.ref)": reference,
        "v(xclock.fb)": square(time, LAUNCH + 20e-12 + feedback_skew),
    }


def known_phase(code):
    return np.mod(10e-12 + code * PERIOD / 32, PERIOD)


def test_clock_edges_per_code_from_the_launch():
    plan, table = synthetic_clock(known_phase)
    edges, checks = characterise.clock_fields(table, plan, VDD)
    assert np.allclose(edges["clk_s"], [known_phase(code) for code in range(32)], atol=0.05e-12)
    expected_b = [np.mod(known_phase(code) + 0.51 * PERIOD, PERIOD) for code in range(32)]
    assert np.allclose(edges["clkb_s"], expected_b, atol=0.05e-12)
    assert edges["dcc_ctrl_v"] == pytest.approx([0.3 + 0.002 * code for code in range(32)], abs=1e-6)
    assert edges["dll_ctrl_v"] == pytest.approx(0.41)
    assert characterise.duty_errors(edges["clk_s"], edges["clkb_s"]) == pytest.approx(np.full(32, 0.01), abs=1e-6)
    linearity = characterise.clock_linearity(edges["clk_s"])
    assert linearity["codes"] == 32
    assert linearity["inl_deg"] < 0.05
    assert checks["lock_error_s"] < 0.1e-12


def test_clock_inl_of_a_bent_sweep():
    bent = lambda code: np.mod(10e-12 + code * PERIOD / 32 + 3e-12 * np.sin(2 * np.pi * code / 32), PERIOD)
    plan, table = synthetic_clock(bent)
    edges, _ = characterise.clock_fields(table, plan, VDD)
    assert characterise.clock_linearity(edges["clk_s"])["inl_deg"] == pytest.approx(3e-12 / PERIOD * 360, rel=0.05)


def test_clock_fails_unlocked_or_off_by_a_tap():
    plan, table = synthetic_clock(known_phase, lock_at=30e-9)
    with pytest.raises(CharacteriseError, match="not locked"):
        characterise.clock_fields(table, plan, VDD)
    plan, table = synthetic_clock(known_phase, feedback_skew=5e-12)
    with pytest.raises(CharacteriseError, match="fourth tap"):
        characterise.clock_fields(table, plan, VDD)


def test_clock_lists_a_code_whose_duty_cycle_still_moves():
    plan, table = synthetic_clock(known_phase)
    assert characterise.clock_fields(table, plan, VDD)[1]["unsettled_codes"] == []
    # the last measured clkb edge of code 12 comes 0.3% of a period later than the one before
    end = plan[12][1]
    time = table["time"]
    last = (time > end - characterise.GUARD - 0.6 * PERIOD) & (time < end)
    table["v(clkb)"][last] = square(time[last], LAUNCH + known_phase(12) + 0.513 * PERIOD)
    edges, checks = characterise.clock_fields(table, plan, VDD)
    assert checks["unsettled_codes"] == [12]
    assert checks["duty_drift"] == pytest.approx(0.003, abs=2e-4)
    assert checks["edge_wander_s"] == pytest.approx(0.003 * PERIOD, rel=0.1)
    assert len(edges["clk_s"]) == 32


@pytest.mark.parametrize("late, early", [(0.513, 0.507), (0.507, 0.513)])
def test_clock_per_code_duty_error_keeps_the_larger_of_the_measured_cycles(late, early):
    plan, table = synthetic_clock(known_phase)
    end = plan[5][1]
    time = table["time"]
    last = (time > end - characterise.GUARD - 0.6 * PERIOD) & (time < end)
    before = (time > end - characterise.GUARD - 1.6 * PERIOD) & (time <= end - characterise.GUARD - 0.6 * PERIOD)
    table["v(clkb)"][last] = square(time[last], LAUNCH + known_phase(5) + late * PERIOD)
    table["v(clkb)"][before] = square(time[before], LAUNCH + known_phase(5) + early * PERIOD)
    _, checks = characterise.clock_fields(table, plan, VDD)
    assert checks["duty_error"][5] == pytest.approx(0.013, abs=2e-4)
    assert checks["code_duty_drift"][5] == pytest.approx(0.006, abs=2e-4)
    assert checks["duty_error"][4] == pytest.approx(0.01, abs=2e-4)
    assert len(checks["duty_error"]) == len(checks["code_edge_wander_s"]) == 32


def test_clock_lock_flag_checked_at_a_later_code():
    plan, table = synthetic_clock(known_phase, lock_at=plan_end(2) - 2 * PERIOD)
    with pytest.raises(CharacteriseError, match="not locked by the end of code 0"):
        characterise.clock_fields(table, plan, VDD)
    assert characterise.clock_fields(table, plan, VDD, flag_code=2)[1]["unsettled_codes"] == []


def test_clock_fails_when_the_lock_flag_drops():
    plan, table = synthetic_clock(known_phase)
    time = table["time"]
    table["v(locked)"][(time > plan[20][0]) & (time < plan[20][0] + PERIOD)] = 0.0
    with pytest.raises(CharacteriseError, match="lost lock"):
        characterise.clock_fields(table, plan, VDD)


def plan_end(code):
    return characterise.clock_plan()[code][1]


def test_edge_wander_across_the_period_wrap():
    edges = LAUNCH + np.array([PERIOD - 0.2e-12, 10 * PERIOD + 0.3e-12, 20 * PERIOD])
    assert characterise.edge_wander(edges, LAUNCH) == pytest.approx(0.5e-12, abs=1e-15)
    assert characterise.edge_wander(edges[::-1], LAUNCH) == pytest.approx(0.5e-12, abs=1e-15)
    with pytest.raises(CharacteriseError):
        characterise.edge_wander([np.nan], LAUNCH)


def test_clock_fails_on_a_missing_edge_late_in_the_sweep():
    plan = characterise.clock_plan()
    rises = LAUNCH + known_phase(31) + np.arange(1000) * PERIOD
    measured = rises[rises + 0.51 * PERIOD <= plan[-1][1] - characterise.GUARD][-1]
    _, table = synthetic_clock(known_phase, drop=measured)
    with pytest.raises(CharacteriseError, match="code 31: a clock edge is missing"):
        characterise.clock_fields(table, plan, VDD)


def test_flip_level_of_a_known_ramp():
    levels = np.linspace(-0.02, 0.02, 41)
    decisions = (levels > 0.0023).astype(int)
    assert characterise.flip_level(levels, decisions) == pytest.approx(0.0025, abs=1e-9)
    decisions = (levels > -0.0101).astype(int)
    assert characterise.flip_level(levels, decisions) == pytest.approx(-0.0105, abs=1e-9)


@pytest.mark.parametrize("decisions", [
    [0, 0, 1, 0, 1, 1, 1, 1],
    [1, 1, 1, 1, 0, 0, 0, 0],
    [0, 0, 0, 0, 0, 0, 0, 0],
    [0, 0, 0, 0, 0, 0, 0, 1],
    [0, 0, 0],
])
def test_flip_level_rejects_a_garbled_ramp(decisions):
    levels = np.linspace(-0.01, 0.01, len(decisions))
    with pytest.raises(CharacteriseError):
        characterise.flip_level(levels, decisions)


def test_flip_level_needs_a_rising_ramp():
    with pytest.raises(CharacteriseError):
        characterise.flip_level(np.linspace(0.01, -0.01, 8), [0, 0, 0, 0, 1, 1, 1, 1])


def synthetic_summer():
    """A summer run whose every field is known, with a distinct tap per code."""
    plan = characterise.summer_plan()
    time = np.arange(0, plan["stop"] + 0.25e-12, 0.5e-12)
    launch = lambda index: LAUNCH + index * UNIT
    code = np.full(time.shape, characterise.PULSE_DFE)
    table = {"time": time}
    known = []
    for setting in range(4):
        base = -0.09 + 0.002 * setting
        height = 0.1 + 0.02 * setting
        neutral = base + ripple(time)
        neutral += bump(time, launch(plan["victim"]) + 200e-12, height)
        neutral += bump(time, launch(plan["aggressors"][0]) + 210e-12, 0.01)
        neutral -= bump(time, launch(plan["aggressors"][1]) + 190e-12, 0.02)
        step = np.clip((time - launch(plan["ones"]) - 150e-12) / 200e-12, 0, 1)
        neutral += 0.17 * step
        code = np.full(time.shape, characterise.PULSE_DFE, dtype=float)
        for segment, (start, end) in enumerate(plan["taps"]):
            code[(time >= start) & (time < end)] = characterise.tap_code(segment, setting)
        tap = 0.005 * code
        for name, wave in (("one", neutral - tap), ("zero", neutral + tap), ("c", neutral / 2)):
            plus, minus = ("cp", "cn") if name == "c" else (f"{name}_p", f"{name}_n")
            table[f"v(s{setting}_{plus})"] = 0.5 + wave / 2
            table[f"v(s{setting}_{minus})"] = 0.5 - wave / 2
        known.append({"base": base, "height": height, "top": base + 0.17})
    return plan, table, known


def test_summer_fields_of_known_waves():
    plan, table, known = synthetic_summer()
    settings, operating = characterise.summer_fields(table, plan)
    offsets = np.arange(len(settings[0]["pulse_v"])) * characterise.GRID
    for entry, truth in zip(settings, known):
        assert entry["baseline_v"] == pytest.approx(truth["base"], abs=1e-4)
        assert entry["top_v"] == pytest.approx(truth["top"], abs=1e-4)
        assert np.max(np.abs(entry["pulse_v"] - bump(offsets, 200e-12, truth["height"]))) < 1e-4
        assert np.max(np.abs(entry["crosstalk_v"][0] - bump(offsets, 210e-12, 0.01))) < 1e-4
        assert np.max(np.abs(entry["crosstalk_v"][1] + bump(offsets, 190e-12, 0.02))) < 1e-4
        assert entry["tap_v"] == pytest.approx(0.005 * np.arange(16), abs=1e-6)
    assert operating["gain"] == pytest.approx(2.0, rel=1e-3)
    assert operating["ctle_cm"] == pytest.approx(0.5, abs=1e-6)


def test_summer_fields_fail_when_the_summer_does_not_follow():
    plan, table, _ = synthetic_summer()
    table["v(s2_one_p)"], table["v(s2_one_n)"] = table["v(s2_one_n)"], table["v(s2_one_p)"]
    table["v(s2_zero_p)"], table["v(s2_zero_n)"] = table["v(s2_zero_n)"], table["v(s2_zero_p)"]
    with pytest.raises(CharacteriseError, match="setting 2"):
        characterise.summer_fields(table, plan)


def good_responses(length_ui=24):
    length = round(length_ui * UNIT / characterise.GRID)
    setting = lambda code: {"ctle": code, "baseline_v": -0.09, "top_v": 0.08, "cal_v": 0.001,
                            "pulse_v": np.linspace(0, 0.1, length), "crosstalk_v": [np.zeros(length)] * 2,
                            "tap_v": 0.005 * np.arange(16)}
    settings = [setting(code) for code in range(4)]
    edges = {"clk_s": known_phase(np.arange(32)), "clkb_s": np.mod(known_phase(np.arange(32)) + PERIOD / 2, PERIOD),
             "dll_ctrl_v": 0.4, "dcc_ctrl_v": np.full(32, 0.3)}
    trim = {"code": [0, 32, 63], "threshold_v": [0.11, 0.0, -0.11]}
    offset = {"value": list(range(-31, 32)), "shift_v": [0.0095 * value for value in range(-31, 32)]}
    return characterise.assemble(spice.corner("tt"), settings, edges, trim, offset)


def test_assembled_responses_round_trip(tmp_path):
    responses = good_responses()
    assert responses["generator"].startswith("written by sharpread.characterise")
    path = tmp_path / "responses.json"
    path.write_text(json.dumps(responses))
    loaded = characterise.load(path)
    assert len(loaded["settings"][3]["pulse_v"]) == round(24 * UNIT / characterise.GRID)
    assert loaded["clock"]["clk_s"][5] == pytest.approx(known_phase(5), abs=1e-16)


@pytest.mark.parametrize("damage", [
    lambda data: data["settings"][1]["pulse_v"].__setitem__(slice(None), data["settings"][1]["pulse_v"][:100]),
    lambda data: data["settings"][2]["tap_v"].pop(),
    lambda data: data["settings"][0].__setitem__("cal_v", float("nan")),
    lambda data: data["clock"]["clkb_s"].__setitem__(4, data["period_s"] * 1.01),
    lambda data: data["clock"].pop("dcc_ctrl_v"),
    lambda data: data["settings"].pop(),
    lambda data: data["settings"][0]["crosstalk_v"].pop(),
    lambda data: data["trim"].__setitem__("code", [0, 63, 32]),
    lambda data: data.pop("ctle_offset"),
    lambda data: data["ctle_offset"]["shift_v"].pop(),
    lambda data: data["ctle_offset"]["shift_v"].__setitem__(31, 0.001),
    lambda data: data["ctle_offset"]["shift_v"].__setitem__(40, data["ctle_offset"]["shift_v"][38]),
    lambda data: data["ctle_offset"]["value"].reverse(),
])
def test_damaged_responses_fail(damage):
    data = json.loads(json.dumps(good_responses()))
    damage(data)
    with pytest.raises(CharacteriseError):
        characterise.validate(data)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(CharacteriseError):
        characterise.load(tmp_path / "absent.json")
    path = tmp_path / "garbled.json"
    path.write_text('{"settings": [1, 2')
    with pytest.raises(CharacteriseError):
        characterise.load(path)
    path.write_text("[]")
    with pytest.raises(CharacteriseError):
        characterise.load(path)


def test_short_pulse_fails_even_when_every_list_agrees():
    data = json.loads(json.dumps(good_responses()))
    for entry in data["settings"]:
        entry["pulse_v"] = entry["pulse_v"][:1000]
        entry["crosstalk_v"] = [wave[:1000] for wave in entry["crosstalk_v"]]
    with pytest.raises(CharacteriseError, match="20 unit"):
        characterise.validate(data)


@pytest.mark.parametrize("length_ui", [24, 40])
def test_records_of_24_and_40_unit_intervals_pass(length_ui):
    data = characterise.validate(json.loads(json.dumps(good_responses(length_ui))))
    assert len(data["settings"][2]["crosstalk_v"][1]) == round(length_ui * UNIT / characterise.GRID)


def test_crosstalk_record_shorter_than_the_pulse_fails():
    data = json.loads(json.dumps(good_responses(40)))
    data["settings"][1]["crosstalk_v"][0] = data["settings"][1]["crosstalk_v"][0][:2000]
    with pytest.raises(CharacteriseError, match="crosstalk"):
        characterise.validate(data)


def test_slow_tail_stays_in_the_pulse_record():
    # an undershoot of 3 mV decaying over 9.8 UI, as the CTLE leaves at tt
    plan, table, _ = synthetic_summer()
    time = table["time"]
    start = LAUNCH + plan["victim"] * UNIT + 200e-12
    after = np.maximum(time - start, 0.0) / UNIT
    tail = -3e-3 * (1 - np.exp(-after)) * np.exp(-after / 9.8)
    for setting in range(4):
        for name in ("one", "zero"):
            table[f"v(s{setting}_{name}_p)"] = table[f"v(s{setting}_{name}_p)"] + tail / 2
            table[f"v(s{setting}_{name}_n)"] = table[f"v(s{setting}_{name}_n)"] - tail / 2
    settings, _ = characterise.summer_fields(table, plan)
    offsets = np.arange(len(settings[0]["pulse_v"])) * characterise.GRID
    expected = bump(offsets, 200e-12, 0.1) + np.interp(offsets + LAUNCH + plan["victim"] * UNIT, time, tail)
    assert np.max(np.abs(settings[0]["pulse_v"] - expected)) < 1e-5
    # 30 UI after the launch the tail is still 0.18 mV, and what is left of it when the first
    # aggressor's record starts stays under 0.1 mV
    assert offsets[-1] > 30 * UNIT
    assert settings[0]["pulse_v"][round(30 * UNIT / characterise.GRID)] == pytest.approx(-0.18e-3, abs=0.01e-3)
    assert np.max(np.abs(settings[0]["crosstalk_v"][0] - bump(offsets, 210e-12, 0.01))) < 1e-4


def test_decks_carry_every_pause_and_probe(tmp_path):
    values = spice.corner("tt")
    deck, plan, pauses = characterise.summer_deck(values, tmp_path / "summer")
    assert len(pauses) == 4
    # setting 0 ends the tap sweep at code 12 and goes to the common code 8
    assert pauses[-1][1][0] == "alter v_s0_dfe2 dc = 0"
    assert "vr_cal cal_en 0 0" in deck.lines
    assert sum(line.startswith("xslice_") for line in deck.lines) == 8
    assert len(deck.saves) == 24
    deck, stop = characterise.calibration_deck(values, tmp_path / "calibration")
    assert "vr_cal cal_en 0 {vdd}" in deck.lines and stop == pytest.approx(3 * PERIOD)
    deck, plan, pauses = characterise.clock_deck(values, tmp_path / "clock")
    assert len(pauses) == 31 and len(plan) == 32
    assert pauses[7][1] == ["alter v_pi0 dc = 0", "alter v_pi1 dc = 0", "alter v_pi2 dc = 0", "alter v_pi3 dc = 0.7"]
    operating = {"gain": 1.4, "ctle_cm": 0.52, "tap": 0.04}
    centres = dict.fromkeys(characterise.TRIM_CODES, 0.01)
    deck, plan = characterise.trim_deck(values, tmp_path / "trim", operating, centres, (-0.04, 0.012), 36, True)
    assert plan["end"] - plan["turn"] == pytest.approx(36 * PERIOD)
    ramp = next(line for line in deck.lines if line.startswith("vin_8_p "))
    assert ramp.endswith("12666.667p 0.5236)")
    assert any(line.startswith("xslice_63 ") and "t63_5 t63_4" in line for line in deck.lines)


def test_calibration_level_is_the_mean_of_both_tap_states():
    time = np.arange(0, 3 * PERIOD, 0.5e-12)
    table = {"time": time}
    for setting in range(4):
        level = 0.002 * setting - 0.003
        for name, sign in (("one", -1), ("zero", 1)):
            wave = level + sign * 0.04 + ripple(time)
            table[f"v(s{setting}_{name}_p)"] = 0.45 + wave / 2
            table[f"v(s{setting}_{name}_n)"] = 0.45 - wave / 2
    levels = characterise.calibration_levels(table, 3 * PERIOD)
    assert levels == pytest.approx([-0.003, -0.001, 0.001, 0.003], abs=5e-5)


def synthetic_trim(up, down, both_ways=True):
    """A trim run whose slicer at every code turns to 1 above up on the way up and back to 0
    below down on the way down."""
    plan = characterise.trim_plan(20, both_ways)
    time = np.arange(0, plan["stop"], 0.5e-12)
    clk = square(time, PERIOD / 4)
    table = {"time": time, "v(clk_drive)": clk}
    ramp = np.interp(time, [0, plan["start"], plan["turn"], plan["end"]],
                     [-0.02, -0.02, 0.02, -0.02 if both_ways else 0.02])
    edges = LAUNCH * 0 + PERIOD / 4 + np.arange(int(plan["stop"] / PERIOD) + 1) * PERIOD
    state, q = 0, np.zeros_like(time)
    for edge in edges:
        level = np.interp(edge, time, ramp)
        state = int(level > (down if state else up))
        q[time >= edge + 30e-12] = VDD * state
    for code in characterise.TRIM_CODES:
        table[f"v(sum_{code}_p)"] = 0.5 + ramp / 2
        table[f"v(sum_{code}_n)"] = 0.5 - ramp / 2
        table[f"v(q_{code})"] = q
    return plan, table


def test_trim_threshold_is_the_middle_of_the_hysteresis():
    plan, table = synthetic_trim(0.006, -0.004)
    found = characterise.trim_fields(table, plan, VDD, dict.fromkeys(characterise.TRIM_CODES, 0.0))
    step = 0.04 / 20
    assert found["threshold_v"] == pytest.approx(np.full(9, 0.001), abs=step)
    assert found["hysteresis_v"] == pytest.approx(np.full(9, 0.010), abs=2 * step)


def test_trim_rising_ramp_alone():
    plan, table = synthetic_trim(-0.007, -0.007, both_ways=False)
    found = characterise.trim_fields(table, plan, VDD, dict.fromkeys(characterise.TRIM_CODES, 0.0))
    assert found["threshold_v"] == pytest.approx(np.full(9, -0.007), abs=0.04 / 20)
    assert found["hysteresis_v"] == pytest.approx(np.zeros(9))


def test_offset_code_is_sign_and_magnitude():
    assert characterise.offset_code(0) == 0
    assert characterise.offset_code(5) == 5
    assert characterise.offset_code(-5) == 32 + 5
    assert characterise.offset_code(-31) == 63
    for bad in (32, -32, 1.5):
        with pytest.raises(CharacteriseError):
            characterise.offset_code(bad)


def offset_log(level, gain=lambda value: 1.5):
    """A log of the offset sweep: CTLE output level(value), summers gain(value) times it, off by 2 and -4 mV."""
    lines = []
    for value in characterise.OFFSET_VALUES:
        name = f"{'m' if value < 0 else 'p'}{abs(value):02d}"
        out = gain(value) * level(value)
        lines += [f"one_{name} = {out + 0.002:.6e}", f"zero_{name} = {out - 0.004:.6e}",
                  f"ctle_{name} = {level(value):.6e}"]
    return "\n".join(lines) + "\n"


def test_offset_shifts_are_referred_through_the_small_signal_gain():
    # 6 mV a step with a 2 mV bump at the sign change, on a level of -1 mV, through a summer of gain
    # 1.5 that saturates beyond value 10, which must not show in the table
    level = lambda value: -0.001 + 0.006 * value + (0.002 if value > 0 else 0.0)
    saturating = lambda value: 1.5 if abs(value) <= 10 else 1.5 * 10 / abs(value)
    table = characterise.offset_shifts(offset_log(level, saturating))
    assert table["value"][0] == -31 and table["value"][-1] == 31
    assert table["summer_gain"] == pytest.approx(1.5, abs=1e-4)
    assert table["shift_v"][31] == 0.0
    assert table["shift_v"][32] == pytest.approx(1.5 * 0.008, abs=1e-6)
    assert table["shift_v"][0] == pytest.approx(-1.5 * 0.186, abs=1e-5)
    assert table["shift_v"][-1] == pytest.approx(1.5 * 0.188, abs=1e-5)


def test_offset_shifts_fail_when_the_dac_turns_back_or_a_value_is_missing():
    with pytest.raises(CharacteriseError, match="not monotonic"):
        characterise.offset_shifts(offset_log(lambda value: 0.009 * value - (0.02 if value == 7 else 0.0)))
    with pytest.raises(CharacteriseError, match="CTLE output up"):
        characterise.offset_shifts(offset_log(lambda value: -0.009 * value))
    with pytest.raises(CharacteriseError, match="gain"):
        characterise.offset_shifts(offset_log(lambda value: 0.009 * value, lambda value: -1.0))
    log = offset_log(lambda value: 0.009 * value)
    with pytest.raises(spice.SimulationError, match="p17"):
        characterise.offset_shifts(log.replace("ctle_p17", "ctle_q17"))


@pytest.mark.parametrize("name, process, lock, cycles", [("tt", "tt", 48, 373), ("ss", "ss", 48, 444),
                                                         ("ff", "ff", 48, 373), ("ss_cold", "ss", 112, 508)])
def test_sweep_plan_by_corner(name, process, lock, cycles):
    values = {**spice.corner(process), "name": name}
    plan = characterise.sweep_plan(values)
    assert len(plan) == 32
    assert (plan[0][1] - LAUNCH) / PERIOD == pytest.approx(lock)
    assert (plan[-1][1] - LAUNCH) / PERIOD == pytest.approx(cycles)


def test_sweep_plan_refuses_an_unknown_process():
    with pytest.raises(CharacteriseError):
        characterise.sweep_plan({**spice.corner("tt"), "process": "nokit"})


def test_clock_deck_starts_near_lock_at_a_locked_corner_and_from_reset_elsewhere(tmp_path):
    warm, _, _ = characterise.clock_deck(spice.corner("ss"), tmp_path / "warm")
    assert warm.ics["dll_ctrl"] == pytest.approx(characterise.LOCK_START["ss"])
    assert warm.ics["xclock.xlock.active"] == pytest.approx(0.665)
    assert next(line for line in warm.lines if line.startswith("vreset ")).endswith("pwl(0.000p 0)")
    cold, _, _ = characterise.clock_deck({**spice.corner("ss"), "name": "ss_cold", "temp": 0}, tmp_path / "cold")
    assert "dll_ctrl" not in cold.ics
    reset = next(line for line in cold.lines if line.startswith("vreset "))
    assert "2000.000p 0.665" in reset
