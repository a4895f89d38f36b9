import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import run as bench  # noqa: E402
from model_synthetic import synthetic_responses, write_responses  # noqa: E402
from sharpread import model, training  # noqa: E402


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
    assert {lane.byte(period, (code, 63, 0, 1)) for period in range(8)} == {0x55}
    assert {lane.byte(period, (code, 0, 63, 1)) for period in range(8)} == {0xAA}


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


@pytest.mark.parametrize("shift_v, sign", [(0.024, -1), (-0.024, 1)])
def test_error_free_middle_follows_the_mid_level(shift_v, sign):
    # a mid-level 24 mV up needs the threshold 24 mV up, which is about 6 codes lower at 3.8 mV a code
    responses = synthetic_responses()
    ctle, dfe = model.choose_settings(responses)
    best = model.best_code(responses, ctle, dfe)
    lanes = training.lane_setups(2, ideal_lanes=range(8))
    case = training.Case(name="unit", responses="", ctle=ctle, dfe=dfe, lanes=lanes, mid_shift_v=shift_v)
    shifts = bench.error_free_shifts(model.Corner(responses), case, 0, best, (31, 31))
    middle = (shifts[0] + shifts[-1]) / 2
    assert 4.5 <= sign * middle <= 8.0


def test_checks_catch_lanes_on_different_words():
    case = training.Case(name="unit", responses="", ctle=0, dfe=0, lanes=training.lane_setups(2))
    lanes = [{"word_slip": lane} for lane in range(8)]
    record = {"status": {"failed_lanes": 0, "failed_slicers": 0}, "prbs_errors": [0] * 8, "lanes": lanes,
              "word_ui": [[(16 * row) % 127] * 8 for row in range(20)]}
    checks = bench.Checks()
    bench.check_trained(checks, case, record, range(8))
    assert checks.failures == []

    for row in record["word_ui"][5:]:
        row[3] = (row[3] + 16) % 127
    checks = bench.Checks()
    bench.check_trained(checks, case, record, range(8))
    assert any("different UIs" in message for message in checks.failures)


@pytest.mark.parametrize("offset_v", [0.2, -0.2])
def test_calibration_reach_judges_each_slicer(offset_v):
    responses = synthetic_responses()
    lanes = training.lane_setups(2, ideal_lanes=range(8))
    lanes[4].offsets_v = (offset_v, 0.0)
    lanes[5].offsets_v = (0.0, offset_v)
    lanes[6].stuck_low = True
    case = training.Case(name="unit", responses="", ctle=2, dfe=8, lanes=lanes)
    assert bench.calibration_reach(responses, case, 0) == ["reachable", "reachable"]
    assert bench.calibration_reach(responses, case, 4) == ["unreachable", "reachable"]
    assert bench.calibration_reach(responses, case, 5) == ["reachable", "unreachable"]
    assert bench.calibration_reach(responses, case, 6) == ["unreachable", "unreachable"]
