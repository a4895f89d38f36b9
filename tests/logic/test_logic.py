import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import run as bench  # noqa: E402
from model_synthetic import synthetic_responses, write_responses  # noqa: E402
from sharpread import dac_table, model, training  # noqa: E402


def test_reset_leaves_no_output_unknown(tmp_path):
    unknown, samples = bench.reset_test(tmp_path)
    assert unknown == 0
    assert samples == 400


@pytest.mark.parametrize("code", [0, 1, 8, 24])
def test_even_slicer_lands_on_data0(code):
    # in cal mode with the even slicer forced to 1 and the odd one to 0, every byte reads 0x55
    responses = model.Corner(synthetic_responses())
    case = training.Case(name="unit", responses="", ctle=2, dfe=8, lanes=training.lane_setups(3))
    lane = training.LaneModel(responses, case, 0, case.lanes[0])
    assert {lane.byte(period, (code, 63, 0, 1, 0, 0)) for period in range(8)} == {0x55}
    assert {lane.byte(period, (code, 0, 63, 1, 0, 0)) for period in range(8)} == {0xAA}


def test_dac_code_moves_the_calibration_vote():
    # cal_v 0 against trim 31 (1.9 mV): value +1 (9.5 mV) reads ones, value -1 zeros, on both slicers
    responses = model.Corner(synthetic_responses())
    case = training.Case(name="unit", responses="", ctle=2, dfe=8, lanes=training.lane_setups(3, ideal_lanes=range(8)))
    lane = training.LaneModel(responses, case, 0, case.lanes[0])
    assert {lane.byte(period, (8, 31, 31, 1, 1, 0)) for period in range(8)} == {0xFF}
    assert {lane.byte(period, (8, 31, 31, 1, 33, 0)) for period in range(8)} == {0x00}


def test_word_position_in_prbs7():
    setup = training.LaneSetup(phase_fs=0, start_cycles=0, divider=0, skew_bits=0, prbs_phase=5)
    lane = type("Lane", (), {"setup": setup})()
    bits = training.PRBS_BITS[(np.arange(40, 56) + 5) % 127]
    word = int(sum(int(bit) << index for index, bit in enumerate(bits)))
    assert training._ui_of(word, lane) == 40
    assert training._ui_of(word ^ 0x0100, lane) is None
    assert training._ui_of(0, lane) is None


def test_missing_responses_raise(tmp_path):
    with pytest.raises(model.ModelError):
        training.run(tmp_path / "absent.json", tmp_path / "run")


def test_read_centring_finds_the_open_run_and_flags_a_dead_lane(tmp_path):
    path = tmp_path / "responses.json"
    responses = write_responses(path)
    ctle, dfe = model.choose_settings(responses)
    best = model.best_code(responses, ctle, dfe)
    lanes = training.lane_setups(5, ideal_lanes=range(8))
    lanes[3].stuck_low = True
    case = training.Case(name="unit", responses=str(path), ctle=ctle, dfe=dfe, lanes=lanes, skip=0b1101)
    record = training.simulate(case, tmp_path / "sim")

    assert record["status"]["failed_lanes"] == 1 << 3
    assert not record["status"]["timed_out"]
    for lane in (0, 1, 2, 4, 5, 6, 7):
        pi = record["lanes"][lane]["pi"]
        assert min((pi - best) % 16, (best - pi) % 16) <= 1
        assert record["prbs_errors"][lane] == 0
    assert record["prbs_errors"][3] > 0


@pytest.mark.parametrize("shift_v", [0.024, -0.024, 0.0])
def test_error_free_middle_follows_the_mid_level(shift_v):
    # the synthetic levels lie symmetric about 0 V, so the trims' +-1.9 mV cancel and a mid-level
    # moved up needs the same shift down
    responses = synthetic_responses()
    lanes = training.lane_setups(2, ideal_lanes=range(8))
    case = training.Case(name="unit", responses="", ctle=2, dfe=8, lanes=lanes, mid_shift_v=shift_v)
    low, high = bench.error_free_window(model.Corner(responses), case, 0, 8, (31, 32))
    assert (low + high) / 2 == pytest.approx(-shift_v, abs=1e-4)
    assert high - low == pytest.approx(0.094, abs=0.002)


def vertical_record(values):
    lanes = [{"pi": 8, "trim_even": 31, "trim_odd": 32, "ctle_offset": model.dac_code(value)} for value in values]
    return {"status": {"failed_lanes": 0, "failed_slicers": 0}, "lanes": lanes}


def test_vertical_check_judges_the_dac_in_volts():
    # 24 mV up wants -24 mV, which value -3 (-28.5 mV) meets within a step and -6 or 0 do not
    responses = model.Corner(synthetic_responses())
    lanes = training.lane_setups(2, ideal_lanes=range(8))
    case = training.Case(name="unit", responses="", ctle=2, dfe=8, lanes=lanes, mid_shift_v=0.024)
    checks = bench.Checks()
    assert bench.check_vertical(checks, case, vertical_record([-3] * 8), responses, range(8)) == list(range(8))
    assert checks.failures == []
    for wrong in (-6, 0, 3):
        checks = bench.Checks()
        bench.check_vertical(checks, case, vertical_record([-3] * 7 + [wrong]), responses, range(8))
        assert len(checks.failures) == 1 and "lane 7 DAC" in checks.failures[0]


def test_vertical_check_wants_a_flag_past_the_dac():
    # a common offset of 270 mV puts the upper edge of the 94 mV window past the DAC's 294.5 mV
    responses = model.Corner(synthetic_responses())
    lanes = training.lane_setups(2, ideal_lanes=range(8))
    lanes[2].offsets_v = (0.27, 0.27)
    case = training.Case(name="unit", responses="", ctle=2, dfe=8, lanes=lanes)
    record = vertical_record([0, 0, 28, 0, 0, 0, 0, 0])
    checks = bench.Checks()
    assert 2 not in bench.check_vertical(checks, case, record, responses, range(8))
    assert any("lane 2 not flagged" in message for message in checks.failures)
    record["status"]["failed_lanes"] = 1 << 2
    checks = bench.Checks()
    bench.check_vertical(checks, case, record, responses, range(8))
    assert checks.failures == []


def test_checks_catch_lanes_on_different_words():
    case = training.Case(name="unit", responses="", ctle=0, dfe=0, lanes=training.lane_setups(2))
    lanes = [{"word_slip": lane} for lane in range(8)]
    record = {"status": {"failed_lanes": 0, "failed_slicers": 0}, "prbs_errors": [0] * 8, "prbs_sticky": [0] * 8,
              "lanes": lanes,
              "word_ui": [[(16 * row) % 127] * 8 for row in range(20)]}
    checks = bench.Checks()
    bench.check_trained(checks, case, record, range(8))
    assert checks.failures == []

    record["prbs_sticky"][2] = 1
    checks = bench.Checks()
    bench.check_trained(checks, case, record, range(8))
    assert len(checks.failures) == 1 and "lane 2 set its PRBS7 error flag" in checks.failures[0]
    record["prbs_sticky"][2] = 0

    for row in record["word_ui"][5:]:
        row[3] = (row[3] + 16) % 127
    checks = bench.Checks()
    bench.check_trained(checks, case, record, range(8))
    assert any("different UIs" in message for message in checks.failures)


@pytest.mark.parametrize("offset_v", [0.25, -0.25])
def test_calibration_reach_judges_the_dac_and_each_slicer(offset_v):
    # DAC +-294.5 mV and trims +-118 mV: slicers 500 mV apart leave each 250 mV at the midpoint, while
    # a common 350 mV leaves the DAC at its end and the trims 55 mV
    responses = synthetic_responses()
    lanes = training.lane_setups(2, ideal_lanes=range(8))
    lanes[3].offsets_v = (offset_v, -offset_v)
    lanes[4].offsets_v = (0.2, 0.0)
    lanes[5].offsets_v = (1.4 * offset_v, 1.4 * offset_v)
    lanes[6].stuck_low = True
    lanes[7].offsets_v = (0.0, 0.2945 - 0.0019)
    case = training.Case(name="unit", responses="", ctle=2, dfe=8, lanes=lanes)
    reachable, unreachable = ["reachable"] * 2, ["unreachable"] * 2
    assert bench.calibration_reach(responses, case, 0) == {"dac": "reachable", "slicers": reachable}
    assert bench.calibration_reach(responses, case, 3) == {"dac": "reachable", "slicers": unreachable}
    assert bench.calibration_reach(responses, case, 4) == {"dac": "reachable", "slicers": reachable}
    assert bench.calibration_reach(responses, case, 5) == {"dac": "unreachable", "slicers": reachable}
    assert bench.calibration_reach(responses, case, 6) == {"dac": "unreachable", "slicers": unreachable}
    assert bench.calibration_reach(responses, case, 7)["dac"] == "borderline"


def test_calibration_check_judges_the_residual_in_volts():
    # offsets of 20 and 40 mV: the DAC at +3 (28.5 mV) and trims 29 and 34 (+9.5 and -9.5 mV) null both
    responses = model.Corner(synthetic_responses())
    lanes = training.lane_setups(2, ideal_lanes=range(8))
    for setup in lanes:
        setup.offsets_v = (0.020, 0.040)
    case = training.Case(name="unit", responses="", ctle=2, dfe=0, lanes=lanes)
    snapshot = {"trim_even": [29] * 8, "trim_odd": [34] * 8, "ctle_offset": [3] * 8, "failed_lanes": 0}
    record = {"cal_cycles": [10, 20, 11], "offset_cycles": [10, 19, 10], "cal_taps": [0], "data_taps": [0],
              "snapshots": {"2": snapshot}}
    checks = bench.Checks()
    bench.check_calibration(checks, case, record, responses, range(8))
    assert checks.failures == []
    for key, value in (("ctle_offset", 6), ("ctle_offset", 0), ("trim_even", 23), ("trim_odd", 40)):
        changed = {**snapshot, key: [value] + snapshot[key][1:]}
        checks = bench.Checks()
        bench.check_calibration(checks, case, {**record, "snapshots": {"2": changed}}, responses, range(8))
        assert checks.failures and all("lane 0" in message for message in checks.failures)
    checks = bench.Checks()
    bench.check_calibration(checks, case, {**record, "cal_taps": [0, 8]}, responses, range(8))
    assert any("tap codes [0, 8]" in message for message in checks.failures)


def test_dac_table_round_trip(tmp_path):
    responses = synthetic_responses(dac_bow_v=0.004)
    counts = dac_table.entries(responses)
    assert counts[31] == 0 and counts[32] == 95 and counts[0] == -(31 * 95 + 40)
    target = tmp_path / "table.svh"
    target.write_text(dac_table.render(counts, "synthetic", "tt"))
    assert "generated by python -m sharpread.dac_table" in target.read_text()
    assert bench.table_entries(target) == counts
    target.write_text(target.read_text().replace("6'd40:", "6'd70:"))
    with pytest.raises(training.TrainingError):
        bench.table_entries(target)


def test_dac_table_needs_the_field():
    responses = synthetic_responses()
    del responses["ctle_offset"]
    with pytest.raises(model.ModelError):
        dac_table.entries(responses)


def test_clk_div_moves_with_the_code_within_one_period():
    # synthetic clk_s: 91.67 ps at code 0, 5.21 ps a code, wrapping past one WCK period at code 15
    shifts = training.clock_shifts(model.Corner(synthetic_responses()))
    assert shifts[0] == 0
    assert shifts[1] == pytest.approx(5208, abs=2)
    assert shifts[14] == pytest.approx(14 * 5208.3, abs=2)
    assert shifts[15] == pytest.approx(15 * 5208.3 - 166667, abs=2)
    assert max(shifts) - min(shifts) == pytest.approx(31 * 5208.3, abs=2)


def sweep_bench():
    bench = type("Bench", (), {})()
    bench.sweep = {"cycles": training.SWEEP_SETTLE, "last": [None] * 8, "words": [0] * 8, "slips": [0] * 8,
                   "gaps": [0] * 8}
    return bench


def counting_words(starts):
    return sum((((start + 1) & 0xFF) << 8 | (start & 0xFF)) << (16 * lane) for lane, start in enumerate(starts))


def test_sweep_counts_lost_repeated_and_missing_words():
    # byte pairs counting on by two a word: lane 1 loses a word, lane 2 repeats one, lane 3 misses a
    # cycle and then goes on, and lane 4 wraps through 255
    base = [0, 40, 80, 120, 248, 10, 20, 30]
    lost = [0, 2, 4, 8, 10, 12]
    repeated = [0, 2, 4, 4, 6, 8]
    missing = [0, 2, None, 4, 6, 8]
    bench = sweep_bench()
    for cycle in range(6):
        starts = [start + 2 * cycle for start in base]
        starts[1] = base[1] + lost[cycle]
        starts[2] = base[2] + repeated[cycle]
        starts[3] = base[3] + (missing[cycle] or 0)
        valid = 0xFF & ~(1 << 3) if missing[cycle] is None else 0xFF
        training.ByteBench.sweep_sample(bench, counting_words(starts), valid)
    sweep = bench.sweep
    assert sweep["slips"] == [0, 1, 1, 0, 0, 0, 0, 0]
    assert sweep["gaps"] == [0, 0, 0, 1, 0, 0, 0, 0]
    assert sweep["words"] == [6, 6, 6, 5, 6, 6, 6, 6]


def test_sweep_check_flags_each_fault():
    case = training.Case(name="sweep", responses="", ctle=0, dfe=0, lanes=training.lane_setups(2))
    clean = {"codes": 32, "words": [bench.SWEPT_WORDS] * 8, "slips": [0] * 8, "gaps": [0] * 8}
    checks = bench.Checks()
    bench.check_sweep(checks, case, {"sweep": clean})
    assert checks.failures == []
    for key, value in (("words", bench.SWEPT_WORDS - 1), ("slips", 1), ("gaps", 1)):
        faulty = {**clean, key: [value] + clean[key][1:]}
        checks = bench.Checks()
        bench.check_sweep(checks, case, {"sweep": faulty})
        assert len(checks.failures) == 1 and "lane 0" in checks.failures[0]


def lock_record(steps, resets, losses, **status):
    flags = {"done": True, "busy": False, "timed_out": False, "dll_timed_out": False, "dll_failed": False,
             "dll_lost": False, "failed_lanes": 0, "failed_slicers": 0}
    return {"status": {**flags, **status}, "final_status": {**flags, **status}, "steps": steps,
            "dll_resets": resets, "losses_fired": losses, "busy_after": 0,
            "prbs_sticky": [0] * 8, "prbs_errors": [0] * 8}


def test_lock_checks():
    case = training.Case(name="lock_never", responses="", ctle=0, dfe=0, lanes=training.lane_setups(2))
    checks = bench.Checks()
    bench.check_lock(checks, case, lock_record([6, 0], 1, 0, dll_timed_out=True, timed_out=True,
                                               failed_lanes=0xFF), None)
    assert checks.failures == []
    checks = bench.Checks()
    bench.check_lock(checks, case, lock_record([6, 1, 0], 1, 0, dll_timed_out=True, timed_out=True,
                                               failed_lanes=0xFF), None)
    assert len(checks.failures) == 1 and "without lock" in checks.failures[0]

    case.name = "lock_lost_four"
    checks = bench.Checks()
    bench.check_lock(checks, case, lock_record([6, 1, 6, 1, 6, 1, 6, 1, 0], 4, 4, dll_failed=True,
                                               failed_lanes=0xFF), None)
    assert checks.failures == []
    checks = bench.Checks()
    bench.check_lock(checks, case, lock_record([6, 1, 6, 1, 6, 1, 6, 1, 0], 4, 4, failed_lanes=0xFF), None)
    assert len(checks.failures) == 1 and "DLL failure" in checks.failures[0]

    case.name = "lock_lost_after"
    record = lock_record([6, 3, 0], 1, 1)
    record["final_status"]["dll_lost"] = True
    checks = bench.Checks()
    bench.check_lock(checks, case, record, None)
    assert checks.failures == []
    record["busy_after"] = 100
    record["dll_resets"] = 2
    checks = bench.Checks()
    bench.check_lock(checks, case, record, None)
    assert len(checks.failures) == 1 and "retrained" in checks.failures[0]
