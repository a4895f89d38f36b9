import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sharpread import characterise, clock, clock_deck, spice, stimulus
from sharpread.characterise import CharacteriseError, PERIOD, PI_CODES
from sharpread.deck import LAUNCH

DUTIES = (0.45, 0.55)
# the sweep starts the DLL near lock as the characterisation's does, and its lock flag is checked
# at the end of the first code stretch that ends FLAG_CYCLES after the WCK launch
LOCK_CYCLES = characterise.LOCK_CYCLES
FLAG_CYCLES = LOCK_CYCLES
# the filters pass this fraction of each latch output's swing to the preamplifier
DIVIDER = 2 / 3
DETECTOR = ("v(xdcc.fa)", "v(xdcc.fb)", "v(xdcc.tg)", "v(xdcc.dmb)")

# range run: the control voltage forced in steps on bench phases at code 0
RANGE_CELLS = ["circuits/pi.sp", "circuits/dcc.sp", "circuits/clk_buffer.sp", "circuits/slicer.sp", "circuits/demux.sp"]
RANGE_LEVELS = tuple(round(0.10 + 0.05 * index, 2) for index in range(12))
RANGE_CYCLES = 6
RANGE_START = 10
RANGE_STEPS = ("2p", "1.5p", "1p")
# the transconductor counts as saturated while each output device keeps this much across it
SATURATION = 0.1


def flag_code(steps):
    """The first code whose stretch ends FLAG_CYCLES or more after the WCK launch."""
    ends = np.asarray([end for _, end in steps])
    later = np.flatnonzero(ends >= LAUNCH + FLAG_CYCLES * PERIOD)
    if later.size == 0:
        raise CharacteriseError(f"the sweep ends before {FLAG_CYCLES} cycles, so the lock flag cannot be checked")
    return int(later[0])


def simulate(values, folder, duty):
    """One transient through every interpolator code at one WCK duty, the DLL started as the
    characterisation's clock run starts it."""
    folder = Path(folder) / f"duty{round(duty * 100)}"
    deck, steps, pauses = characterise.clock_deck(values, folder, duty)
    deck.save(*DETECTOR)
    table = characterise.run_sweep(deck, "dcc", steps, pauses)
    edges, checks = characterise.clock_fields(table, steps, values["vdd"], flag_code(steps))
    checks.update(detector(table, steps))
    checks["cpu_s"] = characterise.analysis_seconds(table["log"])
    return edges, checks


def detector(table, steps):
    """Per code, over its last period: the filtered latch outputs' difference, the control
    voltage, and the source of the output nmos and the drain of the output pmos of the
    transconductor."""
    time = table["time"]
    found = {"detector_v": [], "control_v": [], "source_v": [], "top_v": []}
    for _, end in steps:
        start, stop = end - characterise.GUARD - PERIOD, end - characterise.GUARD
        mean = lambda name: characterise.window_mean(time, table[name], start, stop)
        found["detector_v"].append(mean("v(xdcc.fa)") - mean("v(xdcc.fb)"))
        found["control_v"].append(mean("v(dcc_ctrl)"))
        found["source_v"].append(mean("v(xdcc.tg)"))
        found["top_v"].append(mean("v(xdcc.dmb)"))
    return found


def range_deck(values, folder, duty, step):
    """Interpolator, corrector and splitter from bench phases of the given duty at code 0, with the
    control voltage forced through RANGE_LEVELS."""
    vdd = values["vdd"]
    header = spice.prepare(folder, values)
    ends = [(RANGE_START + (index + 1) * RANGE_CYCLES) * PERIOD for index in range(len(RANGE_LEVELS))]
    points = []
    for index, level in enumerate(RANGE_LEVELS):
        points += [(ends[index - 1] + 5e-12 if index else 0.0, level), (ends[index], level)]
    lines = [
        clock_deck.lane_clock_deck(header, spice.cells(RANGE_CELLS), vdd, duty, 0),
        f"Vforce vctrl 0 {stimulus.pwl_text(points)}",
        ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in
                          {"xdcc.fa": DIVIDER * vdd, "xdcc.fb": DIVIDER * vdd, "xpi.mix": 0.45 * vdd,
                           "xpi.rin": 0.48 * vdd}.items()),
        ".options reltol=2e-3",
        ".control",
        f"tran {step} {ends[-1]:.9g} uic",
        "rusage time",
        "wrdata range.txt v(clk) v(clkb)",
        ".endc",
    ]
    return "\n".join(lines), ends


def shift_curve(table, ends, vdd):
    """Duty error at the slicer pins in the last period of each forced level."""
    clk = clock.edges(table["time"], table["clk"], vdd / 2)
    clkb = clock.edges(table["time"], table["clkb"], vdd / 2)
    curve = []
    for end in ends:
        # the ends of the range may leave clkb a quarter period or more off, so the edges are
        # paired here rather than through clock.duty_error, which refuses that
        picked = clkb[(clkb > end - PERIOD) & (clkb <= end)]
        before = clk[(clk < picked[0]) & (clk > picked[0] - PERIOD)] if picked.size == 1 else []
        if picked.size != 1 or len(before) != 1:
            raise CharacteriseError(f"range run: clock edges missing in the last period before {end:.4g} s")
        curve.append(float((picked[0] - before[0]) / PERIOD - 0.5))
    # the weak end of the range is flat and may rise by a little from one level to the next
    if np.any(np.diff(curve) > 3e-3):
        raise CharacteriseError("range run: the duty error does not fall as the control voltage rises")
    return np.asarray(curve)


def simulate_range(values, folder, duty):
    folder = Path(folder) / f"range{round(duty * 100)}"
    ends = range_deck(values, folder, duty, RANGE_STEPS[0])[1]
    # ngspice can stall where the splitter's cross-coupled pairs switch
    _, log = spice.run_stepped(lambda step: range_deck(values, folder, duty, step)[0], RANGE_STEPS, folder,
                               "range", final_time=ends[-1])
    table = spice.read_table(folder / "range.txt", ["clk", "clkb"], final_time=ends[-1])
    return shift_curve(table, ends, values["vdd"]), characterise.analysis_seconds(log)


def range_spare(curve, controls, sources, tops, levels=RANGE_LEVELS):
    """Duty points that the corrector can still move towards a later and an earlier clkb at each
    code, from its settled control voltage to the ends of the transconductor's saturated range.

    The lower end is the output nmos source plus SATURATION, the upper end the output pmos drain
    less SATURATION. The shift curve, measured on bench phases at code 0, is taken to hold at
    every code.
    """
    levels = np.asarray(levels, dtype=float)
    curve = np.asarray(curve, dtype=float)
    controls = np.asarray(controls, dtype=float)
    lower = np.asarray(sources, dtype=float) + SATURATION
    upper = np.asarray(tops, dtype=float) - SATURATION
    if not (controls.shape == lower.shape == upper.shape) or curve.shape != levels.shape or controls.size == 0:
        raise CharacteriseError("range: controls, sources, tops, curve and levels disagree in length")
    if np.any(lower < levels[0]) or np.any(upper > levels[-1]):
        raise CharacteriseError("range: the saturated range reaches past the forced levels")
    late = np.interp(lower, levels, curve) - np.interp(controls, levels, curve)
    early = np.interp(controls, levels, curve) - np.interp(upper, levels, curve)
    return late, early


def measure(checks, curve, vdd):
    """Worst code and its signed duty error, the unsettled codes, the detector balance and, with a
    shift curve from a range run, the range left each way."""
    errors = np.asarray(checks["duty_error"], dtype=float)
    if errors.shape != (PI_CODES,) or not np.all(np.isfinite(errors)):
        raise CharacteriseError(f"expected {PI_CODES} finite duty errors, got {errors.shape}")
    worst = int(np.argmax(np.abs(errors)))
    # a duty error e at the slicer pins leaves -2 * DIVIDER * vdd * e between the filtered latch
    # outputs, so what remains is the detector's own imbalance, which the loop cannot see
    balance = np.asarray(checks["detector_v"], dtype=float) + 2 * DIVIDER * vdd * errors
    headroom = np.minimum(np.asarray(checks["control_v"]) - np.asarray(checks["source_v"]),
                          np.asarray(checks["top_v"]) - np.asarray(checks["control_v"]))
    result = {
        "worst_code": worst,
        "worst_error": float(errors[worst]),
        "duty_error_pct": 100 * float(np.abs(errors[worst])),
        "unsettled": list(checks["unsettled_codes"]),
        "balance_v": balance,
        "balance_mv": 1e3 * float(np.max(np.abs(balance))),
        "headroom_mv": 1e3 * float(np.min(headroom)),
    }
    if curve is not None:
        late, early = range_spare(curve, checks["control_v"], checks["source_v"], checks["top_v"])
        result.update({"late_pct": 100 * late, "early_pct": 100 * early,
                       "spare_pct": 100 * float(min(np.min(late), np.min(early)))})
    return result


def report(duty, edges, checks, result):
    ranged = "spare_pct" in result
    for code in range(PI_CODES):
        spare = f", range {result['late_pct'][code]:.1f} and {result['early_pct'][code]:.1f} points" if ranged else ""
        print(f"# duty {duty}: code {code:2d} duty error {checks['duty_error'][code] * 100:+.3f} %, "
              f"drift {checks['code_duty_drift'][code] * 100:.3f} points, "
              f"wander {checks['code_edge_wander_s'][code] * 1e12:.2f} ps, dcc_ctrl {edges['dcc_ctrl_v'][code]:.4f} V, "
              f"balance {result['balance_v'][code] * 1e3:+.2f} mV{spare}")
    spare = f"range spare {result['spare_pct']:.2f} points, " if ranged else ""
    print(f"# duty {duty}: worst code {result['worst_code']} at {result['worst_error'] * 100:+.3f} %, "
          f"DLL tap error {checks['lock_error_s'] * 1e12:.2f} ps, detector balance {result['balance_mv']:.2f} mV, "
          f"{spare}transconductor headroom {result['headroom_mv']:.0f} mV, "
          f"unsettled codes {result['unsettled'] or 'none'}, {checks['cpu_s']:.0f} CPU s")


def main():
    values, folder = spice.development_bench("dcc")
    given = os.environ.get("SIGNOFF_CLOCK_DUTY")
    if os.environ.get("SIGNOFF_NETLIST") and not given:
        # sign-off runs the bench without an input duty only for the mismatch rows, whose sweep
        # over fixed seeds is not built; make crossed and hand runs give no netlist and run both duties
        print("dcc bench: the mismatch sweep over fixed seeds is not built, so there are no mismatch figures",
              file=sys.stderr)
        return 1
    duties = [float(given)] if given else list(DUTIES)
    # inside sign-off the bench holds one slot and gives only the duty row's figures, so it runs its
    # one sweep and no range run, which serves a design aim that no row holds. By hand the runs go
    # side by side with one init file, so that they do not race to write it
    signed = bool(os.environ.get("SIGNOFF_DIR"))
    workers = 1 if signed else min(3, 2 * len(duties))
    os.environ.setdefault("SPICE_USERINIT_DIR", spice._init_dir())
    with ThreadPoolExecutor(max_workers=workers) as pool:
        sweeps = [pool.submit(simulate, values, folder, duty) for duty in duties]
        ranges = [] if signed else [pool.submit(simulate_range, values, folder, duty) for duty in duties]
        # every run is waited for, so a failed one never leaves another running unseen
        failures = [job.exception() for job in sweeps + ranges]
        for failure in failures:
            if failure is not None:
                raise failure
        runs = [(sweep.result(), ranges[index].result() if ranges else (None, 0.0))
                for index, sweep in enumerate(sweeps)]
    results, cpu = [], 0.0
    for duty, ((edges, checks), (curve, range_cpu)) in zip(duties, runs):
        if curve is not None:
            print(f"# duty {duty}: duty error at code 0 against the forced control voltage: " +
                  ", ".join(f"{level:.2f} V {100 * error:+.2f} %" for level, error in zip(RANGE_LEVELS, curve)))
        result = measure(checks, curve, values["vdd"])
        report(duty, edges, checks, result)
        results.append(result)
        cpu += checks["cpu_s"] + range_cpu
    worst = max(results, key=lambda result: result["duty_error_pct"])
    unsettled = sum(len(result["unsettled"]) for result in results)
    print(f"duty_error_pct = {worst['duty_error_pct']:.4g}")
    print(f"worst_code = {worst['worst_code']}")
    print(f"unsettled_codes = {unsettled}")
    print(f"detector_balance_mv = {max(result['balance_mv'] for result in results):.4g}")
    if not signed:
        print(f"range_spare_pct = {min(result['spare_pct'] for result in results):.4g}")
    print(f"transconductor_headroom_mv = {min(result['headroom_mv'] for result in results):.4g}")
    print(f"cpu_s = {cpu:.0f}")
    if unsettled:
        print(f"dcc bench: {unsettled} codes did not settle", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, spice.SimulationError) as error:
        print(f"dcc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
