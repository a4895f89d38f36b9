import argparse
import dataclasses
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
MAIN_SEED = 11
SHIFT_SEED = 12
FAULT_SEED = 13
BEYOND_SEED = 14
MID_SHIFT_V = 0.024
BEYOND_RANGE_V = 0.08
BEYOND_OFFSET_V = 0.15
SMALL_EYE_V = 0.09
TIMEOUT_CYCLES = 200
RESIDUAL_LIMIT_V = 0.010
CENTRING_TOLERANCE = 1
REACH_MARGIN = 2
MINIMUM_LANES = 5
REFERENCE_BITS = 2048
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


def small_eye(path, folder):
    """The same responses with the swing scaled about its mid-level so the eye fits inside the trim range."""
    data = json.loads(Path(path).read_text())
    ctle, dfe = model.choose_settings(data)
    height = model.worst_eye(data, ctle, dfe)["height_v"]
    scale = min(1.0, SMALL_EYE_V / height)
    for setting in data["settings"]:
        middle = (setting["baseline_v"] + setting["top_v"]) / 2
        half = (setting["top_v"] - setting["baseline_v"]) / 2 * scale
        setting["baseline_v"] = middle - half
        setting["top_v"] = middle + half
        setting["pulse_v"] = [value * scale for value in setting["pulse_v"]]
        setting["crosstalk_v"] = [[value * scale for value in wave] for wave in setting["crosstalk_v"]]
        setting["tap_v"] = [value * scale for value in setting["tap_v"]]
    target = folder / "small_eye_responses.json"
    target.write_text(json.dumps(data))
    return target, scale


def build_cases(path, small_path):
    responses = model.load(path)
    ctle, dfe = model.choose_settings(responses)
    small = model.load(small_path)
    small_ctle, small_dfe = model.choose_settings(small)
    best = model.best_code(responses, ctle, dfe)

    main = training.Case(name="main", responses=str(path), ctle=ctle, dfe=dfe,
                         lanes=training.lane_setups(MAIN_SEED, block=0), seed=MAIN_SEED)

    shifted = training.Case(name="shifted", responses=str(small_path), ctle=small_ctle, dfe=small_dfe,
                            lanes=training.lane_setups(SHIFT_SEED, block=1), seed=SHIFT_SEED,
                            mid_shift_v=MID_SHIFT_V)

    # late errors on lane 1 split both runs of open codes, lane 6 is stuck low, and the even slicer of
    # lane 7 has an offset 80 mV beyond the trim range
    faults = training.lane_setups(FAULT_SEED, block=0)
    faults[1].late_error_codes = tuple(sorted({(best + step) % 32 for step in (-1, 0, 1, 15, 16, 17)}))
    faults[6].stuck_low = True
    faults[7].offsets_v = (model.Corner(responses).threshold(0) + BEYOND_RANGE_V, faults[7].offsets_v[1])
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
    return [main, shifted, faulty, beyond, expired]


# checks

class Checks:
    def __init__(self):
        self.failures = []
        self.flagged = 0
        self.rotations = set()

    def expect(self, condition, message):
        if not condition:
            self.failures.append(message)
        return bool(condition)


def calibration_reach(responses, case, lane):
    """Per slicer, whether calibration can find its null with the tap held both ways.

    Each null must lie inside the trim range by REACH_MARGIN codes ("reachable") or beyond its
    ends ("unreachable"). Nulls closer than that to an end are "borderline" and not judged.
    """
    corner = model.Corner(responses)
    tap = corner.tap[case.ctle][case.dfe]
    level = corner.cal[case.ctle]
    step = abs(corner.threshold(1) - corner.threshold(0))
    highest = corner.threshold(0)
    lowest = corner.threshold(63)
    reach = []
    for offset in case.lanes[lane].offsets_v:
        nulls = (level + tap - offset, level - tap - offset)
        if case.lanes[lane].stuck_low or min(nulls) < lowest or max(nulls) > highest:
            reach.append("unreachable")
        elif min(nulls) > lowest + REACH_MARGIN * step and max(nulls) < highest - REACH_MARGIN * step:
            reach.append("reachable")
        else:
            reach.append("borderline")
    return reach


def good_lanes(responses, case, excluded=()):
    """Lanes whose slicers calibration can trim, less those excluded."""
    return [lane for lane in range(training.LANES)
            if lane not in excluded and calibration_reach(responses, case, lane) == ["reachable"] * 2]


def check_slicer_flags(checks, case, record, responses):
    """Every slicer flagged exactly when calibration cannot reach its null."""
    flags = record["status"]["failed_slicers"]
    for lane in range(training.LANES):
        for path, reach in enumerate(calibration_reach(responses, case, lane)):
            flagged = (flags >> (2 * lane + path)) & 1
            slicer = f"{case.name}: lane {lane} {('even', 'odd')[path]} slicer"
            if reach == "reachable":
                checks.expect(not flagged, f"{slicer} flagged, though its null is inside the trim range")
            elif reach == "unreachable":
                if checks.expect(flagged, f"{slicer} not flagged, though its null is beyond the trim range"):
                    checks.flagged += 1


def flags_after_read(record):
    """Lanes flagged by the end of read centring, from the registers as the next step began."""
    for step in ("3", "4", "0"):
        if step in record["snapshots"]:
            return record["snapshots"][step]["failed_lanes"]
    return 0


def check_trained(checks, case, record, lanes):
    """Lanes error-free on PRBS7, not flagged, and delivering words of one UI."""
    status = record["status"]
    name = case.name
    checks.expect(len(lanes) >= MINIMUM_LANES, f"{name}: only lanes {list(lanes)} can be judged")
    for lane in lanes:
        checks.expect(not (status["failed_lanes"] >> lane) & 1, f"{name}: lane {lane} flagged")
        checks.expect(record["prbs_errors"][lane] == 0,
                      f"{name}: lane {lane} counted {record['prbs_errors'][lane]} PRBS7 errors after training")
    rows = record["word_ui"]
    checks.expect(len(rows) >= 16, f"{name}: only {len(rows)} valid words sampled after training")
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


def check_calibration(checks, case, record, responses, lanes):
    """cal_en held through the whole offset step, and every slicer trimmed to its null within the limit.

    The null is the calibration level (the tap cancels between the two holds), and the trims are those
    committed by calibration, before vertical centring moves them together.
    """
    name = case.name
    cal, offset = record["cal_cycles"], record["offset_cycles"]
    if checks.expect(cal and offset, f"{name}: no offset calibration was seen"):
        checks.expect(cal[2] == cal[1] - cal[0] + 1, f"{name}: cal_en dropped during calibration")
        checks.expect(cal[0] <= offset[0] + 1 and cal[1] >= offset[1] + 1 and cal[1] <= offset[1] + 2,
                      f"{name}: cal_en {cal} does not cover the offset step {offset}")
    corner = model.Corner(responses)
    calibrated = record["snapshots"].get("2")
    if not checks.expect(calibrated is not None, f"{name}: read centring never started"):
        return
    level = corner.cal[case.ctle]
    for lane in lanes:
        for path, key in enumerate(("trim_even", "trim_odd")):
            residual = corner.threshold(calibrated[key][lane]) + case.lanes[lane].offsets_v[path] - level
            checks.expect(abs(residual) <= RESIDUAL_LIMIT_V,
                          f"{name}: lane {lane} {key} leaves {1e3 * residual:.1f} mV after calibration")


def error_free_shifts(responses, case, lane, pi_code, base):
    """Common trim shifts at which the model decides PRBS7 without error, for one lane."""
    setup = case.lanes[lane]
    bits = prbs.prbs(7, REFERENCE_BITS)
    shifts = []
    for shift in range(-63, 64):
        trims = (base[0] + shift, base[1] + shift)
        if min(trims) < 0 or max(trims) > 63:
            continue
        receiver = model.Receiver(responses, ctle=case.ctle, dfe=case.dfe, offsets=setup.offsets_v,
                                  noise_v=case.noise_v, seed=lane, mid_shift_v=case.mid_shift_v)
        decisions = receiver.decide(bits, pi_code, trims=trims)
        if np.array_equal(decisions[64:], bits[64:]):
            shifts.append(shift)
    return shifts


def check_vertical(checks, case, record, responses, lanes):
    """Vertical centring ends in the middle of the model's error-free range, and the shift moved it."""
    name = case.name
    before = record["snapshots"].get(str(3))
    if not checks.expect(before is not None, f"{name}: vertical centring never started"):
        return
    corner = model.Corner(responses)
    step = abs(corner.threshold(1) - corner.threshold(0))
    unshifted = dataclasses.replace(case, mid_shift_v=0.0)
    for lane in lanes:
        codes = record["lanes"][lane]
        base = (before["trim_even"][lane], before["trim_odd"][lane])
        shifts = error_free_shifts(responses, case, lane, codes["pi"], base)
        if not checks.expect(shifts, f"{name}: lane {lane} has no error-free trim shift on the model"):
            continue
        middle = (shifts[0] + shifts[-1]) / 2
        moved = codes["trim_even"] - base[0]
        checks.expect(codes["trim_odd"] - base[1] == moved, f"{name}: lane {lane} trims moved apart")
        checks.expect(abs(moved - middle) <= CENTRING_TOLERANCE,
                      f"{name}: lane {lane} trims moved {moved}, the error-free middle is {middle:+.1f}")
        if case.mid_shift_v:
            # the shift must move the middle by most of its size in codes, or the check has no teeth
            reference = error_free_shifts(responses, unshifted, lane, codes["pi"], base)
            moved_middle = middle - (reference[0] + reference[-1]) / 2 if reference else 0.0
            checks.expect(abs(moved_middle) >= 0.6 * case.mid_shift_v / step,
                          f"{name}: lane {lane} error-free middle moved {moved_middle:+.1f} codes for the mid-level shift")
            checks.expect(abs(moved_middle) > CENTRING_TOLERANCE,
                          f"{name}: lane {lane} mid-level shift of {moved_middle:+.1f} codes is within the centring tolerance")


def evaluate(case, record, responses, checks):
    status = record["status"]
    name = case.name
    if name == "main":
        checks.expect(not status["timed_out"], f"{name}: a step timed out")
        lanes = good_lanes(responses, case)
        check_slicer_flags(checks, case, record, responses)
        check_trained(checks, case, record, lanes)
        check_calibration(checks, case, record, responses, lanes)
        check_vertical(checks, case, record, responses, lanes)
        checks.expect(not any(record["loopback_errors"]),
                      f"{name}: the checkers counted {record['loopback_errors']} errors on the PRBS7 generator")
    elif name == "shifted":
        checks.expect(not status["timed_out"], f"{name}: a step timed out")
        lanes = good_lanes(responses, case)
        check_slicer_flags(checks, case, record, responses)
        check_trained(checks, case, record, lanes)
        check_vertical(checks, case, record, responses, lanes)
    elif name == "faults":
        checks.expect(not status["timed_out"], f"{name}: a step timed out")
        check_slicer_flags(checks, case, record, responses)
        check_trained(checks, case, record, good_lanes(responses, case, excluded=(6, 7)))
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
        checks.expect((status["failed_slicers"] >> 14) & 1,
                      f"{name}: the even slicer of lane 7, beyond the trim range, was not flagged ({status})")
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


# reset test

def reset_test(folder):
    target = folder / "reset.vvp"
    sources = sorted(str(path) for path in training.RTL.glob("*.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(target), *sources, str(RESET_BENCH)],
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
    figure, axes = plt.subplots(3, 1, figsize=(9, 7), sharex=True)
    axes[0].step(time_us, trace["pi"], where="post", color="tab:blue")
    axes[0].set_ylabel("pi_code")
    axes[1].step(time_us, trace["trim_even"], where="post", label="trim_even")
    axes[1].step(time_us, trace["trim_odd"], where="post", label="trim_odd")
    axes[1].set_ylabel("trim code")
    axes[1].legend(loc="upper right")
    # the checker reads calibration decisions and the alignment pattern too, so only its PRBS7 steps are drawn
    steps = np.array(trace["step"])
    errors = np.where((steps == 2) | (steps == 3), np.array(trace["errors"], dtype=float), np.nan)
    axes[2].plot(time_us, errors, color="tab:red", linewidth=0.8, label="PRBS7 checker errors per word")
    axes[2].step(time_us, np.array(trace["cal_en"]) * max(1, np.nanmax(errors)), where="post",
                 color="tab:gray", label="cal_en")
    axes[2].set_ylabel("errors")
    axes[2].set_xlabel("time from start (us)")
    axes[2].legend(loc="upper center")

    # step boundaries
    names = {1: "offset", 2: "read", 3: "vertical", 4: "word"}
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
        small_path, scale = small_eye(path, folder)
        cases = build_cases(path, small_path)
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
    print(f"cases = {len(cases)}")
    print(f"reset_samples = {samples}")
    print(f"rotations_reached = {len(checks.rotations)}")
    print(f"training_cycles = {main_record['cycles']}")
    print(f"training_us = {main_record['cycles'] / training.CLOCK_HZ * 1e6:.3f}")
    print(f"prbs_bits_checked = {main_record['prbs_bits']}")
    print(f"failures = {len(checks.failures)}")
    print(f"failed_calibrations_flagged = {checks.flagged}")
    print(f"unknown_outputs = {unknown}")
    (folder / "records.json").write_text(json.dumps(records))
    if args.plot:
        plot(main_record, cases[0], source, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
