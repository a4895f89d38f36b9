import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from sharpread import model, prbs, training  # noqa: E402

RESPONSES = ROOT / "tests" / "cases" / "responses_tt.json"
RESET_BENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
TABLE = training.RTL / "ctle_offset_table.svh"
MAIN_SEED = 11
SHIFT_SEED = 12
FAULT_SEED = 13
BEYOND_SEED = 14
TAP_SEED = 15
OFFCENTRE_SEED = 16
SWEEP_SEED = 17
TAP_CODE = 6
MID_SHIFT_V = 0.024
OFFCENTRE_EYE_V = 0.044
OFFCENTRE_V = 0.030
BEYOND_RANGE_V = 0.08
BEYOND_OFFSET_V = 0.15
SMALL_EYE_V = 0.09
TIMEOUT_CYCLES = 200
LOCK_TIMEOUT_CYCLES = 400
LOSS_IN_READ_CYCLES = 200
LOSS_IN_OFFSET_CYCLES = 40
LOSS_AFTER_CYCLES = 30
SWEPT_WORDS = 1000
RESIDUAL_LIMIT_V = 0.010
NOISE_ALLOWANCE_V = 0.003
REACH_MARGIN_V = 0.012
MINIMUM_LANES = 5
PATTERN_PERIODS = 3
WORKERS = 2


def source_responses(folder, given=None):
    """The transistor tt responses when they exist, else the synthetic set with known answers."""
    if given:
        return Path(given).resolve(), f"responses from {Path(given).name}"
    if RESPONSES.exists():
        return RESPONSES, "transistor responses at tt"
    from model_synthetic import write_responses

    path = folder / "synthetic_responses.json"
    write_responses(path)
    return path, "synthetic responses (the transistor tt file is absent)"


def table_entries(path=TABLE):
    """The DAC table as the RTL holds it, in lsb, by index (value + 31)."""
    text = Path(path).read_text()
    entries = {int(index): int(sign + count) for index, sign, count in
               re.findall(r"6'd(\d+): ctle_offset_shift = (-?)16'sd(\d+);", text)}
    if sorted(entries) != list(range(2 * model.DAC_VALUES + 1)):
        raise training.TrainingError(f"{path} does not hold 63 table entries")
    return [entries[index] for index in sorted(entries)]


def scaled(path, folder, name, scale):
    """The same responses with the swing scaled about its mid-level."""
    data = json.loads(Path(path).read_text())
    for setting in data["settings"]:
        middle = (setting["baseline_v"] + setting["top_v"]) / 2
        half = (setting["top_v"] - setting["baseline_v"]) / 2 * scale
        setting["baseline_v"] = middle - half
        setting["top_v"] = middle + half
        setting["pulse_v"] = [value * scale for value in setting["pulse_v"]]
        setting["crosstalk_v"] = [[value * scale for value in wave] for wave in setting["crosstalk_v"]]
        setting["tap_v"] = [value * scale for value in setting["tap_v"]]
    target = folder / f"{name}_responses.json"
    target.write_text(json.dumps(data))
    return target


def small_eye(path, folder):
    """Responses whose worst-case eye fits inside the trim range."""
    data = model.load(path)
    ctle, dfe = model.choose_settings(data)
    scale = min(1.0, SMALL_EYE_V / model.worst_eye(data, ctle, dfe)["height_v"])
    return scaled(path, folder, "small_eye", scale), scale


def prbs_pattern():
    return np.tile(prbs.prbs(7, 127), PATTERN_PERIODS)


def pattern_eye_at(responses, ctle, dfe, pi_code, mid_shift_v=0.0):
    """(height, centre) of the PRBS7 eye at the summer at one code, the worse slicer's height."""
    levels = model.pattern_levels(responses, ctle, dfe, pi_code, prbs_pattern(), mid_shift_v)
    height = min(one - zero for one, zero in levels)
    centre = sum(one + zero for one, zero in levels) / 4
    return height, centre


def offcentre_eye(path, folder):
    """Responses with a PRBS7 eye of OFFCENTRE_EYE_V at its best code, and the mid-level shift that puts
    its centre OFFCENTRE_V below the calibration level."""
    data = model.load(path)
    ctle, dfe = model.choose_settings(data)
    height = max(pattern_eye_at(data, ctle, dfe, code)[0] for code in range(model.CODES))
    target = scaled(path, folder, "offcentre", OFFCENTRE_EYE_V / height)
    small = model.load(target)
    ctle, dfe = model.choose_settings(small)
    best = max(range(model.CODES), key=lambda code: pattern_eye_at(small, ctle, dfe, code)[0])
    centre = pattern_eye_at(small, ctle, dfe, best)[1]
    return target, -OFFCENTRE_V - (centre - model.Corner(small).cal[ctle])


def build_cases(path, small_path, offcentre_path, offcentre_shift_v):
    responses = model.load(path)
    corner = corner_of(responses)
    ctle, dfe = model.choose_settings(responses)
    best = model.best_code(responses, ctle, dfe)

    main = training.Case(name="main", responses=str(path), ctle=ctle, dfe=dfe,
                         lanes=training.lane_setups(MAIN_SEED, block=0), seed=MAIN_SEED)

    # a live tap would make the slicers hold each other during calibration
    tap = training.Case(name="tap", responses=str(path), ctle=ctle, dfe=TAP_CODE,
                        lanes=training.lane_setups(TAP_SEED, block=0), seed=TAP_SEED)

    small = model.load(small_path)
    small_ctle, small_dfe = model.choose_settings(small)
    shifted = training.Case(name="shifted", responses=str(small_path), ctle=small_ctle, dfe=small_dfe,
                            lanes=training.lane_setups(SHIFT_SEED, block=1), seed=SHIFT_SEED,
                            mid_shift_v=MID_SHIFT_V)

    centre_ctle, centre_dfe = model.choose_settings(model.load(offcentre_path))
    offcentre = training.Case(name="offcentre", responses=str(offcentre_path), ctle=centre_ctle, dfe=centre_dfe,
                              lanes=training.lane_setups(OFFCENTRE_SEED, block=1), seed=OFFCENTRE_SEED,
                              mid_shift_v=offcentre_shift_v)

    # late errors on lane 1 split both runs of open codes, lane 5 has a common offset beyond the DAC,
    # lane 6 is stuck low, and the slicers of lane 7 lie so far apart that no trim reaches either
    faults = training.lane_setups(FAULT_SEED, block=0)
    faults[1].late_error_codes = tuple(sorted({(best + step) % 32 for step in (-1, 0, 1, 15, 16, 17)}))
    middle = corner.threshold(32)
    beyond_dac = float(corner.dac_shifts[-1]) + BEYOND_RANGE_V - middle + corner.cal[ctle]
    faults[5].offsets_v = (beyond_dac, beyond_dac)
    faults[6].stuck_low = True
    apart = max(corner.threshold(0) - middle, middle - corner.threshold(63)) + BEYOND_RANGE_V
    faults[7].offsets_v = (apart, -apart)
    faulty = training.Case(name="faults", responses=str(path), ctle=ctle, dfe=dfe, lanes=faults, seed=FAULT_SEED)

    # thresholds beyond the signal, trims at the range ends and offsets that calibration, skipped here,
    # would have removed
    beyond_lanes = training.lane_setups(BEYOND_SEED, block=1, ideal_lanes=range(8))
    beyond_lanes[0].trims = (0, 0)
    beyond_lanes[0].offsets_v = (BEYOND_OFFSET_V, BEYOND_OFFSET_V)
    beyond_lanes[1].trims = (63, 63)
    beyond_lanes[1].offsets_v = (-BEYOND_OFFSET_V, -BEYOND_OFFSET_V)
    beyond = training.Case(name="beyond", responses=str(path), ctle=ctle, dfe=dfe,
                           lanes=beyond_lanes, seed=BEYOND_SEED, skip=0b0101)

    expired = training.Case(name="timeout", responses=str(path), ctle=ctle, dfe=dfe,
                            lanes=training.lane_setups(MAIN_SEED, block=0), seed=MAIN_SEED,
                            timeout=TIMEOUT_CYCLES)

    # clk_div of the eight lanes spread over the lane period, then every code after training
    sweep_lanes = training.lane_setups(SWEEP_SEED, block=0)
    for lane, setup in enumerate(sweep_lanes):
        setup.phase_fs = 1 + lane * training.LANE_PERIOD_FS // training.LANES
    sweep = training.Case(name="sweep", responses=str(path), ctle=ctle, dfe=dfe, lanes=sweep_lanes,
                          seed=SWEEP_SEED, sweep_codes=True)

    # the DLL: no lock at all, lock lost in read centring, lost four times, lost after training
    never = training.Case(name="lock_never", responses=str(path), ctle=ctle, dfe=dfe,
                          lanes=training.lane_setups(MAIN_SEED, block=0), seed=MAIN_SEED,
                          lock_cycles=None, timeout=LOCK_TIMEOUT_CYCLES)
    restart = training.Case(name="lock_lost_read", responses=str(path), ctle=ctle, dfe=dfe,
                            lanes=training.lane_setups(MAIN_SEED, block=0), seed=MAIN_SEED,
                            lock_losses=((training.STEP_READ, LOSS_IN_READ_CYCLES),))
    four = training.Case(name="lock_lost_four", responses=str(path), ctle=ctle, dfe=dfe,
                         lanes=training.lane_setups(MAIN_SEED, block=0), seed=MAIN_SEED,
                         lock_losses=((training.STEP_OFFSET, LOSS_IN_OFFSET_CYCLES),) * 4)
    after = training.Case(name="lock_lost_after", responses=str(path), ctle=ctle, dfe=dfe,
                          lanes=training.lane_setups(MAIN_SEED, block=0, ideal_lanes=range(8)), seed=MAIN_SEED,
                          skip=0b1101,
                          lock_losses=((0, LOSS_AFTER_CYCLES),))
    return [main, tap, shifted, offcentre, faulty, beyond, expired, sweep, never, restart, four, after]


# checks

def corner_of(responses):
    return responses if isinstance(responses, model.Corner) else model.Corner(responses)


class Checks:
    def __init__(self):
        self.failures = []
        self.flagged = 0
        self.rotations = set()

    def expect(self, condition, message):
        if not condition:
            self.failures.append(message)
        return bool(condition)


def _reach(low, high, lowest, highest):
    """Whether the interval low..high lies inside lowest..highest by REACH_MARGIN_V, beyond it, or neither."""
    if low < lowest - REACH_MARGIN_V or high > highest + REACH_MARGIN_V:
        return "unreachable"
    if low > lowest + REACH_MARGIN_V and high < highest - REACH_MARGIN_V:
        return "reachable"
    return "borderline"


def calibration_reach(responses, case, lane):
    """Whether calibration can null the lane, in volts: {"dac": reach, "slicers": [even, odd]}.

    The DAC must reach both slicers' nulls with the trims at mid code, and each trim the rest at the
    DAC's midpoint. A reach is "reachable" inside the range by REACH_MARGIN_V, "unreachable" beyond
    it by as much, and "borderline" (not judged) between. A lane stuck low reaches nothing.
    """
    corner = corner_of(responses)
    setup = case.lanes[lane]
    if setup.stuck_low:
        return {"dac": "unreachable", "slicers": ["unreachable", "unreachable"]}
    level = corner.cal[case.ctle]
    lowest, highest = float(corner.dac_shifts[0]), float(corner.dac_shifts[-1])
    nulls = [corner.threshold(32) + offset - level for offset in setup.offsets_v]
    middle = float(np.clip(np.mean(np.clip(nulls, lowest, highest)), lowest, highest))
    slicers = []
    for offset in setup.offsets_v:
        needed = level + middle - offset
        slicers.append(_reach(needed, needed, corner.threshold(63), corner.threshold(0)))
    return {"dac": _reach(min(nulls), max(nulls), lowest, highest), "slicers": slicers}


def good_lanes(responses, case, excluded=()):
    """Lanes that calibration can null, less those excluded."""
    return [lane for lane in range(training.LANES) if lane not in excluded
            and calibration_reach(responses, case, lane) == {"dac": "reachable", "slicers": ["reachable"] * 2}]


def after_step(record, step):
    """The registers as the first step after the given one began."""
    for later in range(step + 1, 6):
        if str(later) in record["snapshots"]:
            return record["snapshots"][str(later)]
    return record["snapshots"].get("0")


def check_calibration_flags(checks, case, record, responses):
    """Every slicer flagged exactly when no trim reaches its null, every lane when the DAC does not."""
    slicer_flags = record["status"]["failed_slicers"]
    calibrated = after_step(record, training.STEP_OFFSET)
    if not checks.expect(calibrated is not None, f"{case.name}: offset calibration never ended"):
        return
    for lane in range(training.LANES):
        reach = calibration_reach(responses, case, lane)
        flagged = (calibrated["failed_lanes"] >> lane) & 1
        if reach["dac"] == "reachable":
            checks.expect(not flagged, f"{case.name}: lane {lane} flagged by calibration, though the DAC reaches both nulls")
        elif reach["dac"] == "unreachable":
            if checks.expect(flagged, f"{case.name}: lane {lane} not flagged, though a null lies beyond the DAC"):
                checks.flagged += 1
        for path, slicer_reach in enumerate(reach["slicers"]):
            flagged = (slicer_flags >> (2 * lane + path)) & 1
            slicer = f"{case.name}: lane {lane} {('even', 'odd')[path]} slicer"
            if slicer_reach == "reachable":
                checks.expect(not flagged, f"{slicer} flagged, though its trim reaches the null")
            elif slicer_reach == "unreachable":
                if checks.expect(flagged, f"{slicer} not flagged, though its null lies beyond the trim range"):
                    checks.flagged += 1


def flags_after_read(record):
    """Lanes flagged by the end of read centring, from the registers as the next step began."""
    snapshot = after_step(record, training.STEP_READ)
    return snapshot["failed_lanes"] if snapshot else 0


def check_trained(checks, case, record, lanes, unflagged=None):
    """Lanes error-free on PRBS7 and delivering words of one UI, and those of unflagged not flagged."""
    status = record["status"]
    name = case.name
    unflagged = lanes if unflagged is None else unflagged
    checks.expect(len(lanes) >= MINIMUM_LANES, f"{name}: only lanes {list(lanes)} can be judged")
    for lane in lanes:
        if lane in unflagged:
            checks.expect(not (status["failed_lanes"] >> lane) & 1, f"{name}: lane {lane} flagged")
        checks.expect(record["prbs_errors"][lane] == 0,
                      f"{name}: lane {lane} counted {record['prbs_errors'][lane]} PRBS7 errors after training")
    rows = record["word_ui"]
    checks.expect(len(rows) >= 16, f"{name}: only {len(rows)} valid words sampled after training")
    for lane in lanes:
        checks.expect(not record["prbs_sticky"][lane], f"{name}: lane {lane} set its PRBS7 error flag after training")
    for index, row in enumerate(rows):
        values = [row[lane] for lane in lanes]
        if not checks.expect(None not in values, f"{name}: word {index} of a lane is not PRBS7 as sent: {row}"):
            break
        if not checks.expect(len(set(values)) == 1, f"{name}: lanes deliver different UIs in word {index}: {row}"):
            break
        if index:
            checks.expect((values[0] - rows[index - 1][lanes[0]]) % 127 == 16,
                          f"{name}: words {index - 1} and {index} are not consecutive")
    for lane in lanes:
        checks.rotations.add(record["lanes"][lane]["word_slip"])


def dac_step(corner):
    return float(np.max(np.diff(corner.dac_shifts)))


def check_calibration(checks, case, record, responses, lanes):
    """cal_en over the whole offset step with the tap off, and every slicer nulled in volts.

    The residual of a slicer is its threshold (trim threshold plus its own offset) less the
    calibration level raised by the DAC shift, from the codes that calibration committed.
    """
    name = case.name
    cal, offset = record["cal_cycles"], record["offset_cycles"]
    if checks.expect(cal and offset, f"{name}: no offset calibration was seen"):
        checks.expect(cal[2] == cal[1] - cal[0] + 1, f"{name}: cal_en dropped during calibration")
        checks.expect(cal[0] <= offset[0] + 1 and cal[1] >= offset[1] + 1 and cal[1] <= offset[1] + 2,
                      f"{name}: cal_en {cal} does not cover the offset step {offset}")
    checks.expect(record["cal_taps"] == [0], f"{name}: the lanes received tap codes {record['cal_taps']} under cal_en")
    checks.expect(record["data_taps"] == [case.dfe],
                  f"{name}: the lanes received tap codes {record['data_taps']} outside calibration, not {case.dfe}")
    corner = corner_of(responses)
    calibrated = after_step(record, training.STEP_OFFSET)
    if not checks.expect(calibrated is not None, f"{name}: offset calibration never ended"):
        return
    level = corner.cal[case.ctle]
    for lane in lanes:
        offsets = case.lanes[lane].offsets_v
        shift = corner.dac_shift(calibrated["ctle_offset"][lane])
        nulls = [corner.threshold(32) + value - level for value in offsets]
        checks.expect(abs(shift - np.mean(nulls)) <= dac_step(corner) + NOISE_ALLOWANCE_V,
                      f"{name}: lane {lane} DAC at {1e3 * shift:.1f} mV, the nulls' midpoint is "
                      f"{1e3 * np.mean(nulls):.1f} mV")
        for path, key in enumerate(("trim_even", "trim_odd")):
            residual = corner.threshold(calibrated[key][lane]) + offsets[path] - level - shift
            checks.expect(abs(residual) <= RESIDUAL_LIMIT_V,
                          f"{name}: lane {lane} {key} leaves {1e3 * residual:.1f} mV after calibration")


def error_free_window(responses, case, lane, pi_code, trims, mid_shift_v=None):
    """DAC shifts (low, high) in volts between which both slicers decide PRBS7 without error.

    From the model's levels over every PRBS7 pattern at the code, each slicer's threshold being its
    trim threshold plus its own offset. low > high when no shift opens both.
    """
    corner = corner_of(responses)
    setup = case.lanes[lane]
    shift = case.mid_shift_v if mid_shift_v is None else mid_shift_v
    levels = model.pattern_levels(corner, case.ctle, case.dfe, pi_code, prbs_pattern(), shift)
    thresholds = [corner.threshold(trim) + offset for trim, offset in zip(trims, setup.offsets_v)]
    low = max(threshold - one for threshold, (one, _) in zip(thresholds, levels))
    high = min(threshold - zero for threshold, (_, zero) in zip(thresholds, levels))
    return low, high


def vertical_reach(responses, case, record, lane):
    """Whether the error-free window at the trained code lies inside the DAC's range ("reachable"),
    past one of its ends ("unreachable", where fine centring must flag the lane) or neither."""
    corner = corner_of(responses)
    codes = record["lanes"][lane]
    low, high = error_free_window(responses, case, lane, codes["pi"], (codes["trim_even"], codes["trim_odd"]))
    if low >= high:
        return "shut"
    return _reach(low, high, float(corner.dac_shifts[0]), float(corner.dac_shifts[-1]))


def check_vertical(checks, case, record, responses, lanes):
    """The DAC ends in the middle of the model's error-free window, in volts, and lanes whose window runs
    past the DAC's range are flagged. Returns the lanes that must not be flagged."""
    name = case.name
    corner = corner_of(responses)
    tolerance = dac_step(corner) + NOISE_ALLOWANCE_V
    unflagged = []
    for lane in lanes:
        codes = record["lanes"][lane]
        reach = vertical_reach(responses, case, record, lane)
        flagged = (record["status"]["failed_lanes"] >> lane) & 1
        if reach == "unreachable":
            checks.expect(flagged, f"{name}: lane {lane} not flagged, though its error-free window runs past the DAC")
            continue
        if reach != "reachable":
            checks.expect(reach != "shut", f"{name}: lane {lane} has no error-free DAC shift at code {codes['pi']}")
            continue
        unflagged.append(lane)
        trims = (codes["trim_even"], codes["trim_odd"])
        low, high = error_free_window(responses, case, lane, codes["pi"], trims)
        middle = (low + high) / 2
        shift = corner.dac_shift(codes["ctle_offset"])
        checks.expect(abs(shift - middle) <= tolerance,
                      f"{name}: lane {lane} DAC at {1e3 * shift:.1f} mV, the error-free middle is "
                      f"{1e3 * middle:.1f} mV ({1e3 * low:.1f} to {1e3 * high:.1f} mV)")
        if case.mid_shift_v:
            # the shift must move the middle by most of its size, or the check has no teeth
            low_0, high_0 = error_free_window(responses, case, lane, codes["pi"], trims, 0.0)
            moved = middle - (low_0 + high_0) / 2
            checks.expect(abs(moved) >= 0.6 * abs(case.mid_shift_v) and abs(moved) > tolerance,
                          f"{name}: lane {lane} error-free middle moved {1e3 * moved:+.1f} mV for the mid-level shift")
    return unflagged


def check_offcentre(checks, case, record, responses, lanes):
    """At the calibrated codes no interpolator code may be error-free, so only coarse centring can train."""
    calibrated = after_step(record, training.STEP_OFFSET)
    if not checks.expect(calibrated is not None, f"{case.name}: offset calibration never ended"):
        return
    corner = corner_of(responses)
    for lane in lanes:
        trims = (calibrated["trim_even"][lane], calibrated["trim_odd"][lane])
        shift = corner.dac_shift(calibrated["ctle_offset"][lane])
        open_codes = [code for code in range(model.CODES)
                      if error_free_window(responses, case, lane, code, trims)[0] < shift
                      < error_free_window(responses, case, lane, code, trims)[1]]
        checks.expect(not open_codes, f"{case.name}: lane {lane} is error-free at the calibrated threshold at codes "
                                      f"{open_codes}, so the case does not need coarse centring")


def evaluate(case, record, responses, checks):
    status = record["status"]
    name = case.name
    if name in ("main", "shifted", "offcentre"):
        checks.expect(not status["timed_out"], f"{name}: a step timed out")
        lanes = good_lanes(responses, case)
        check_calibration_flags(checks, case, record, responses)
        if name == "main":
            check_calibration(checks, case, record, responses, lanes)
        if name == "offcentre":
            check_offcentre(checks, case, record, responses, lanes)
        unflagged = check_vertical(checks, case, record, responses, lanes)
        check_trained(checks, case, record, lanes, unflagged)
        if name == "main":
            checks.expect(not any(record["loopback_errors"]),
                          f"{name}: the checkers counted {record['loopback_errors']} errors on the PRBS7 generator")
    elif name == "tap":
        checks.expect(not status["timed_out"], f"{name}: a step timed out")
        check_calibration_flags(checks, case, record, responses)
        check_calibration(checks, case, record, responses, good_lanes(responses, case))
    elif name == "faults":
        checks.expect(not status["timed_out"], f"{name}: a step timed out")
        check_calibration_flags(checks, case, record, responses)
        lanes = good_lanes(responses, case, excluded=(5, 6, 7))
        check_trained(checks, case, record, lanes, check_vertical(checks, case, record, responses, lanes))
        checks.expect(calibration_reach(responses, case, 5) == {"dac": "unreachable", "slicers": ["reachable"] * 2},
                      f"{name}: lane 5 is not the DAC-only fault it is meant to be")
        checks.expect(calibration_reach(responses, case, 7)["slicers"] == ["unreachable"] * 2,
                      f"{name}: lane 7 is not the trim-only fault it is meant to be")
        late = case.lanes[1].late_error_codes
        checks.expect(record["lanes"][1]["pi"] not in late,
                      f"{name}: lane 1 centred on code {record['lanes'][1]['pi']}, which had errors late in its window")
        arrivals = record["late_arrivals"]
        checks.expect({code for _, code, _, _ in arrivals} == set(late),
                      f"{name}: late errors reached the checker for codes {sorted({a[1] for a in arrivals})} of {list(late)}")
        for lane, code, phase, count in arrivals:
            checks.expect(phase == training.PHASE_MEASURE and count >= training.READ_WORDS - 4,
                          f"{name}: late errors of code {code} arrived in phase {phase} at word {count}, not late in the window")
        checks.expect((flags_after_read(record) >> 6) & 1, f"{name}: read centring did not flag the stuck-low lane 6")
        checks.expect((status["failed_lanes"] >> 6) & 1, f"{name}: the stuck-low lane 6 was not flagged ({status})")
        checks.expect((status["failed_lanes"] >> 5) & 1, f"{name}: lane 5, beyond the DAC, was not flagged ({status})")
    elif name == "beyond":
        for lane in (0, 1):
            checks.expect((flags_after_read(record) >> lane) & 1,
                          f"{name}: lane {lane} with trims beyond the signal passed read centring")
            checks.expect(record["prbs_errors"][lane] > 0,
                          f"{name}: lane {lane} with trims beyond the signal counted no PRBS7 errors")
        check_trained(checks, case, record, good_lanes(responses, case, excluded=(0, 1)))
    elif name == "timeout":
        expired = status["timed_out"] and status["step_timed_out"] & 1 and status["failed_slicers"] == 0xFFFF
        if checks.expect(expired, f"{name}: offset calibration under a {TIMEOUT_CYCLES}-cycle time-out was not flagged ({status})"):
            checks.flagged += 1
    elif name == "sweep":
        checks.expect(not status["timed_out"], f"{name}: a step timed out")
        check_trained(checks, case, record, good_lanes(responses, case))
        check_sweep(checks, case, record)
    else:
        check_lock(checks, case, record, responses)


def check_sweep(checks, case, record):
    """No word lost, repeated or missing at any lane while every code moves clk_div."""
    sweep = record["sweep"]
    for lane in range(training.LANES):
        checks.expect(sweep["words"][lane] >= SWEPT_WORDS,
                      f"{case.name}: lane {lane} passed only {sweep['words'][lane]} words in the code sweep")
        checks.expect(sweep["slips"][lane] == 0,
                      f"{case.name}: lane {lane} lost or repeated {sweep['slips'][lane]} words in the code sweep")
        checks.expect(sweep["gaps"][lane] == 0,
                      f"{case.name}: lane {lane} had {sweep['gaps'][lane]} cycles without a word in the code sweep")


def check_lock(checks, case, record, responses):
    """Training waits for lock, restarts on its loss at most three times, and after training only reports it."""
    name = case.name
    status, final = record["status"], record["final_status"]
    checks.expect(status["done"] and not status["busy"], f"{name}: training did not end ({status})")
    steps = record["steps"]
    checks.expect(steps[:1] == [training.STEP_DLL], f"{name}: training did not begin with the DLL: steps {steps}")
    if name == "lock_never":
        checks.expect(status["dll_timed_out"] and status["timed_out"] and status["failed_lanes"] == 0xFF,
                      f"{name}: a DLL that never locks was not flagged ({status})")
        checks.expect(set(steps) <= {0, training.STEP_DLL} and record["dll_resets"] == 1,
                      f"{name}: training went on without lock: steps {steps}, {record['dll_resets']} resets")
    elif name == "lock_lost_read":
        checks.expect(record["losses_fired"] == 1 and record["dll_resets"] == 2,
                      f"{name}: {record['losses_fired']} losses gave {record['dll_resets']} DLL resets, not 1 and 2")
        read = steps.index(training.STEP_READ) if training.STEP_READ in steps else len(steps)
        checks.expect(steps[read + 1:read + 3] == [training.STEP_DLL, training.STEP_OFFSET],
                      f"{name}: a loss in read centring did not restart training from the DLL: steps {steps}")
        checks.expect(not status["dll_failed"] and not status["timed_out"],
                      f"{name}: a single loss of lock failed training ({status})")
        lanes = good_lanes(responses, case)
        check_calibration_flags(checks, case, record, responses)
        check_trained(checks, case, record, lanes, check_vertical(checks, case, record, responses, lanes))
    elif name == "lock_lost_four":
        checks.expect(record["losses_fired"] == 4 and record["dll_resets"] == 4,
                      f"{name}: {record['losses_fired']} losses gave {record['dll_resets']} DLL resets, not 4 and 4")
        checks.expect(status["dll_failed"] and status["failed_lanes"] == 0xFF,
                      f"{name}: a fourth loss of lock was not reported as a DLL failure ({status})")
        checks.expect(training.STEP_COARSE not in steps,
                      f"{name}: training went past calibration after the DLL failed: steps {steps}")
    elif name == "lock_lost_after":
        checks.expect(record["losses_fired"] == 1, f"{name}: the loss after training never came")
        checks.expect(final["dll_lost"] and not final["busy"] and final["done"],
                      f"{name}: a loss after training was not reported ({final})")
        checks.expect(record["dll_resets"] == 1 and record["busy_after"] == 0,
                      f"{name}: a loss after training retrained ({record['dll_resets']} DLL resets, "
                      f"{record['busy_after']} busy cycles after the first end)")
        checks.expect(not status["dll_lost"], f"{name}: lock was reported lost during training ({status})")
        for lane in range(training.LANES):
            checks.expect(not record["prbs_sticky"][lane] and not record["prbs_errors"][lane],
                          f"{name}: lane {lane} counted PRBS7 errors after read centring")


# reset test

def reset_test(folder):
    target = folder / "reset.vvp"
    sources = sorted(str(path) for path in training.RTL.glob("*.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-I", str(training.RTL), "-s", "reset_tb", "-o", str(target), *sources,
                             str(RESET_BENCH)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise training.TrainingError(f"iverilog failed on the reset test:\n{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    unknown = re.search(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    samples = re.search(r"^reset_samples = (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not unknown or not samples or int(samples.group(1)) == 0:
        raise training.TrainingError(f"the reset test did not finish:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return int(unknown.group(1)), int(samples.group(1))


# trace figure

def plot(record, case, source, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = record["trace"]
    cycles = np.array(trace["cycle"])
    time_us = (cycles - cycles[0]) / training.CLOCK_HZ * 1e6
    figure, axes = plt.subplots(4, 1, figsize=(9, 9), sharex=True)
    axes[0].step(time_us, trace["pi"], where="post", color="tab:blue")
    axes[0].set_ylabel("pi_code")
    axes[1].step(time_us, trace["trim_even"], where="post", label="trim_even")
    axes[1].step(time_us, trace["trim_odd"], where="post", label="trim_odd")
    axes[1].set_ylabel("trim code")
    axes[1].legend(loc="upper right")
    axes[2].step(time_us, trace["ctle_offset"], where="post", color="tab:green")
    axes[2].set_ylabel("ctle_offset value")
    # the checker reads calibration decisions and the alignment pattern too, so only its PRBS7 steps are drawn
    steps = np.array(trace["step"])
    prbs_steps = (training.STEP_COARSE, training.STEP_READ, training.STEP_FINE)
    errors = np.where(np.isin(steps, prbs_steps), np.array(trace["errors"], dtype=float), np.nan)
    axes[3].plot(time_us, errors, color="tab:red", linewidth=0.8, label="PRBS7 checker error flag")
    axes[3].step(time_us, np.array(trace["cal_en"]) * max(1, np.nanmax(errors)), where="post",
                 color="tab:gray", label="cal_en")
    axes[3].set_ylabel("error flag")
    axes[3].set_xlabel("time from start (us)")
    axes[3].legend(loc="upper center")

    # step boundaries
    names = {1: "offset", 2: "coarse", 3: "read", 4: "fine", 5: "word", 6: "dll"}
    changes = np.flatnonzero(np.diff(steps)) + 1
    edges = np.concatenate([[0], changes, [steps.size]])
    for begin, end in zip(edges[:-1], edges[1:]):
        step = int(steps[begin])
        for axis in axes:
            axis.axvline(time_us[begin], color="black", linewidth=0.5, linestyle=":")
        if step in names:
            middle = (time_us[begin] + time_us[end - 1]) / 2
            axes[0].text(middle, 1.02, names[step], transform=axes[0].get_xaxis_transform(),
                         ha="center", va="bottom", fontsize=8)
    lane = case.trace_lane
    figure.suptitle(f"RTL training on the model, case {case.name}, lane {lane}, seed {case.seed}\n"
                    f"{source}, CTLE {case.ctle}, DFE {case.dfe}, {record['cycles']} cycles at 750 MHz",
                    fontsize=10)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", help="write the training trace of the main case to this PNG")
    parser.add_argument("--only", help="run this case alone")
    parser.add_argument("--responses", help="responses file in place of the transistor tt one")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        unknown, samples = reset_test(folder)
        path, source = source_responses(folder, args.responses)
        if model.Corner(model.load(path)).dac_shifts is None:
            raise model.ModelError(f"{path} holds no ctle_offset table")
        small_path, scale = small_eye(path, folder)
        offcentre_path, offcentre_shift = offcentre_eye(path, folder)
        cases = build_cases(path, small_path, offcentre_path, offcentre_shift)
        from sharpread import dac_table
        table_matches = table_entries() == dac_table.entries(model.load(path))
        if args.only:
            cases = [case for case in cases if case.name == args.only]
        simulation = training.build(folder / "sim")
        with ThreadPoolExecutor(WORKERS) as pool:
            records = list(pool.map(lambda case: training.simulate(case, folder / case.name, simulation), cases))
    except (training.TrainingError, model.ModelError, OSError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    checks = Checks()
    checks.expect(unknown == 0, f"reset: {unknown} output samples unknown")
    checks.expect(table_matches, f"{TABLE.name} was not generated from {path.name}: run python -m sharpread.dac_table")
    for case, record in zip(cases, records):
        responses = model.load(case.responses)
        evaluate(case, record, responses, checks)
    if not args.only:
        checks.expect(len(checks.rotations) == 16,
                      f"rotations reached: {sorted(checks.rotations)}, not all 16")

    for message in checks.failures:
        print(f"check failed: {message}")
    main_record = records[0]
    print(f"responses: {source}")
    print(f"small_eye_scale = {scale:.3f}")
    print(f"offcentre_mid_shift_mv = {1e3 * offcentre_shift:.1f}")
    print(f"cases = {len(cases)}")
    print(f"reset_samples = {samples}")
    print(f"rotations_reached = {len(checks.rotations)}")
    print(f"training_cycles = {main_record['cycles']}")
    print(f"training_us = {main_record['cycles'] / training.CLOCK_HZ * 1e6:.3f}")
    print(f"prbs_bits_checked = {main_record['prbs_bits']}")
    for case, record in zip(cases, records):
        if case.sweep_codes:
            sweep = record["sweep"]
            print(f"sweep_codes = {sweep['codes']}")
            print(f"sweep_words = {sum(sweep['words'])}")
            print(f"sweep_word_faults = {sum(sweep['slips']) + sum(sweep['gaps'])}")
    print(f"failures = {len(checks.failures)}")
    print(f"failed_calibrations_flagged = {checks.flagged}")
    print(f"unknown_outputs = {unknown}")
    (folder / "records.json").write_text(json.dumps(records))
    if args.plot:
        plot(main_record, cases[0], source, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
