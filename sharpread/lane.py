import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from sharpread import characterise, clock, eye, model, prbs, spice, training
from sharpread.deck import PERIOD, RATE, REST, UNIT, Deck, LaneError

# the DCC integrates the standing clock until the first WCK edges arrive, swings up to 210 mV
# about its settled control voltage and is within 1 mV of it after about 8 ns at ss, so the
# lane's clock starts early and the PRBS follows 40 periods later; the compared window opens
# SKIP_BITS after that, and a DCC control voltage (averaged over a period) still more than
# DCC_WINDOW away from its level at the end of the run fails the run
CLOCK_START = 50e-12
SETTLE_CYCLES = 40
DCC_WINDOW = 5e-3
DCC_FINAL = 2e-9
# two PRBS7 periods and 30 bits: the demultiplexer delivers about 268 of them after the first
# SKIP_BITS, with 14 more to spare over MIN_BITS for a longer latency
LANE_BITS = 2 * 127 + 30
SKIP_BITS = 24
MIN_BITS = 254
TAIL = 0.7e-9


def trim_threshold(trim, code):
    """Slicer threshold at a trim code, interpolated in the characterised trim table."""
    try:
        codes = np.asarray(trim["code"], dtype=float)
        levels = np.asarray(trim["threshold_v"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise LaneError(f"trim table is garbled: {error}") from error
    if codes.ndim != 1 or codes.shape != levels.shape or codes.size < 2:
        raise LaneError("trim table needs two or more codes, each with one threshold")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(levels))) or np.any(np.diff(codes) <= 0):
        raise LaneError("trim table codes must rise and every entry must be finite")
    if not codes[0] <= code <= codes[-1]:
        raise LaneError(f"trim code {code} lies outside the table ({codes[0]:g} to {codes[-1]:g})")
    return float(np.interp(code, codes, levels))


def model_eye_error(model_height, lane_height):
    """Model eye height against the transistor eye height, in percent of the latter."""
    if not (np.isfinite(model_height) and np.isfinite(lane_height)):
        raise LaneError("an eye height to compare is not finite")
    if lane_height <= 0:
        raise LaneError(f"the transistor eye is shut ({lane_height * 1e3:.1f} mV), so the model cannot be held to it")
    return 100 * abs(model_height - lane_height) / lane_height


def patterns():
    """Victim PRBS7 and the two aggressors' PRBS9 and PRBS11, LANE_BITS each."""
    victim = np.tile(prbs.prbs(7, 127), 3)[:LANE_BITS]
    first = prbs.prbs(9, LANE_BITS, seed=0x1A5)
    second = prbs.prbs(11, LANE_BITS, seed=0x2C3)
    return victim, first, second


def run_lane(values, folder, codes, delays, settled, plot=None):
    """The byte lane with static register values and the DLL and DCC started where they settle.

    settled holds dll_ctrl_v and dcc_ctrl_v, the latter at the interpolator code of codes.
    """
    vdd = values["vdd"]
    deck = Deck(folder, values, "sharpread lane, PRBS7 through the route with both aggressors")
    deck.common()
    launch = CLOCK_START + SETTLE_CYCLES * PERIOD
    victim, first, second = patterns()
    deck.data_channel(victim, first, second, delays, start=launch)
    stop = launch + LANE_BITS * UNIT + TAIL
    deck.clock_channel(int((stop - CLOCK_START) / PERIOD) + 2, start=CLOCK_START)
    deck.clock_path(reset_until=0)
    deck.lane(codes)
    deck.settled_clock(settled["dll_ctrl_v"], settled["dcc_ctrl_v"])
    summers = ["v(xlane.sum_even_p)", "v(xlane.sum_even_n)", "v(xlane.sum_odd_p)", "v(xlane.sum_odd_n)"]
    data = [f"v(data{index})" for index in range(8)]
    deck.save(*summers, "v(xlane.clk)", "v(xlane.clkb)", "v(clk_div)", *data, "i(vdd)", "i(vshared)",
              "v(locked)", "v(dll_ctrl)", "v(dcc_ctrl)", "v(xclock.ref)", "v(xclock.fb)")
    deck.rest(REST)
    table = deck.run("lane", stop)
    if plot:
        from sharpread import plots
        title = (f"summer outputs, transistor lane at {values['name']}, {LANE_BITS} PRBS7 bits sent with both "
                 f"aggressors (schematic, python3 -m sharpread.lane)")
        plots.eye_plot(plot, table, vdd, UNIT, launch + SKIP_BITS * UNIT, title)
    return table, launch, stop


def control_error(time, wave, start, stop, final=DCC_FINAL, period=PERIOD):
    """Largest departure of a control voltage after start from its mean over the last final
    seconds before stop, both averaged over one clock period, because the loop ripples at the
    clock rate by several mV."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if not start < stop - final or time[0] > start - period or time[-1] < stop - 1e-12:
        raise LaneError("the control voltage does not cover its window")
    grid = np.arange(time[0], time[-1], period / 50)
    average = np.convolve(np.interp(grid, time, wave), np.ones(50) / 50, mode="valid")
    centres = grid[:average.size] + 24.5 * period / 50
    settled = np.mean(average[centres >= stop - final])
    return float(np.max(np.abs(average[centres >= start] - settled)))


def recover(table, vdd, settle_from):
    """Bits of the demultiplexer, sampled at the rising edges of clk_div, in time order."""
    edges = clock.edges(table["time"], table["v(clk_div)"], vdd / 2)
    edges = edges[edges > settle_from]
    if edges.size < 4:
        raise LaneError("clk_div has too few edges")
    words = np.array([np.interp(edges, table["time"], table[f"v(data{index})"]) for index in range(8)]).T
    return (words > vdd / 2).astype(np.int8).reshape(-1)


def measure(table, vdd, victim, launch, stop, thresholds):
    """Figures of one lane run. thresholds holds the even and the odd slicer's threshold (V)."""
    settle_from = launch + SKIP_BITS * UNIT
    if table["v(locked)"][-1] < vdd / 2:
        raise LaneError("the DLL lock flag is low at the end of the lane run")
    time = table["time"]
    reference = clock.edges(time, table["v(xclock.ref)"], vdd / 2)
    feedback = clock.edges(time, table["v(xclock.fb)"], vdd / 2)
    tap_error = clock.tap_error(reference, feedback, PERIOD, settle_from)
    dcc_error = control_error(time, table["v(dcc_ctrl)"], settle_from, stop)
    if dcc_error > DCC_WINDOW:
        raise LaneError(f"the DCC control voltage is {dcc_error * 1e3:.1f} mV off its final level inside the compared "
                        "window, so the window opens before the clock path has settled")
    received = recover(table, vdd, settle_from)
    _, errors, compared = prbs.align(received, victim, period=127, minimum=MIN_BITS)
    heights, widths, openings, centres = [], [], [], {}
    for path, edge, threshold in (("even", "v(xlane.clk)", thresholds[0]), ("odd", "v(xlane.clkb)", thresholds[1])):
        edges = clock.edges(time, table[edge], vdd / 2)
        edges = edges[(edges > settle_from) & (edges < launch + victim.size * UNIT)]
        wave = table[f"v(xlane.sum_{path}_p)"] - table[f"v(xlane.sum_{path}_n)"]
        height, width, _ = eye.sampled_eye(time, wave, edges, victim, launch, UNIT, threshold)
        centre, opening = eye.eye_centre(time, wave, edges, victim, launch, UNIT, threshold)
        heights.append(height)
        widths.append(width)
        openings.append(opening)
        centres[f"eye_centre_{path}_mv"] = (centre - threshold) * 1e3
        centres[f"eye_upper_{path}_mv"] = (centre + opening / 2 - threshold) * 1e3
        centres[f"eye_lower_{path}_mv"] = (threshold - centre + opening / 2) * 1e3
    own = eye.energy_per_bit(time, -table["i(vdd)"], vdd, settle_from, stop - UNIT, RATE)
    shared = eye.energy_per_bit(time, -table["i(vshared)"], vdd, settle_from, stop - UNIT, RATE)
    return {
        "prbs_errors": errors,
        "prbs_bits": compared,
        "eye_height_mv": min(heights) * 1e3,
        "eye_width_ui": min(widths),
        "eye_height_even_mv": heights[0] * 1e3,
        "eye_height_odd_mv": heights[1] * 1e3,
        "eye_opening_mv": min(openings) * 1e3,
        **centres,
        "energy_pj_per_bit": (own + shared) * 1e12,
        "energy_byte_pj_per_bit": (own + shared / 8) * 1e12,
        "dll_tap_error_ps": tap_error * 1e12,
        "dcc_ctrl_window_mv": dcc_error * 1e3,
    }


def model_bench(values, folder):
    """Characterise the blocks, choose the settings and aggressor phases on the model and train the
    logic on it.

    Returns the responses (as written and as the model's corner), the lane's codes, the aggressor
    delays and the model's figures as "name = number" lines.
    """
    # blocks and model
    blocks = folder / "blocks"
    responses = characterise.characterise(values, blocks)
    path = blocks / "responses.json"
    corner = model.Corner(model.load(path))
    ctle, dfe = model.choose_settings(corner)
    delays, _, _ = model.worst_phases(corner, ctle, dfe)

    # training in rtl on the model
    trained = training.run(path, folder / "training")
    first = trained["lanes"][0]
    if (first["ctle"], first["dfe"]) != (ctle, dfe):
        raise LaneError(f"training used CTLE {first['ctle']} and DFE {first['dfe']}, the model chose {ctle} and {dfe}")
    codes = {"ctle": ctle, "dfe": dfe, "pi": first["pi"], "trim_even": first["trim_even"], "trim_odd": first["trim_odd"],
             "ctle_offset": first["ctle_offset"]}

    lines = model.report(corner, ctle, dfe, codes["pi"], (codes["trim_even"], codes["trim_odd"]),
                         ctle_offset=codes["ctle_offset"])
    lines.append(f"training_us = {trained['training_us']:.3f}")
    checks = json.loads((blocks / "checks.json").read_text())
    unsettled = checks["unsettled_codes"]
    lines.append(f"clock_unsettled_codes = {len(unsettled)}")
    if unsettled:
        lines.append(f"# the DCC had not settled at interpolator codes {unsettled} of the clock sweep")
    return responses, corner, codes, delays, lines


def lane_bench(values, folder, responses, corner, codes, delays, plot=None):
    """The transistor lane at the trained codes, and the model's eye on the same patterns."""
    unsettled = json.loads((folder / "blocks" / "checks.json").read_text())["unsettled_codes"]
    if unsettled:
        raise LaneError(f"the DCC had not settled at interpolator codes {unsettled} of the clock sweep, so the "
                        "trained codes rest on unsettled phases")
    trims = (codes["trim_even"], codes["trim_odd"])
    thresholds = tuple(trim_threshold(responses["trim"], code) for code in trims)
    settled = {"dll_ctrl_v": responses["clock"]["dll_ctrl_v"], "dcc_ctrl_v": responses["clock"]["dcc_ctrl_v"][codes["pi"]]}
    table, launch, stop = run_lane(values, folder / "lane", codes, delays, settled, plot)
    victim, first, second = patterns()
    figures = measure(table, values["vdd"], victim, launch, stop, thresholds)

    # the model on the lane's own patterns
    height, width, halves = model.pattern_eye(corner, codes["ctle"], codes["dfe"], codes["pi"], trims, victim,
                                              (first, second), delays, skip=SKIP_BITS,
                                              ctle_offset=codes["ctle_offset"], halves=True)
    for path, (upper, lower) in halves.items():
        figures[f"model_eye_upper_{path}_mv"] = upper * 1e3
        figures[f"model_eye_lower_{path}_mv"] = lower * 1e3
    figures["model_eye_height_mv"] = height * 1e3
    figures["model_eye_width_ui"] = width
    figures["model_eye_error_pct"] = model_eye_error(height, figures["eye_height_mv"] / 1e3)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench and transistor lane at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--until", choices=("model", "lane"), default="lane",
                        help="stop after the model's figures, or go on to the transistor lane")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--wire-cap", type=float, default=None)
    parser.add_argument("--res-scale", type=float, default=None)
    parser.add_argument("--plot", default=None, help="write the summer eye to this PNG")
    args = parser.parse_args(argv)
    values = spice.corner(args.corner)
    overrides = {}
    if args.wire_cap is not None:
        overrides["wire_cap"] = args.wire_cap
    if args.res_scale is not None:
        overrides["res_scale"] = args.res_scale
    values["overrides"] = overrides
    values.update(overrides)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "lane" / values["name"])

    responses, corner, codes, delays, lines = model_bench(values, folder)
    if args.until == "model":
        print("\n".join(lines))
        return 0

    print("\n".join(line for line in lines if line.startswith("#")))
    figures = lane_bench(values, folder, responses, corner, codes, delays, args.plot)
    record = {"corner": values["name"], "codes": codes, "aggressor_delays_ps": [delay * 1e12 for delay in delays],
              "figures": figures}
    (folder / "lane.json").write_text(json.dumps(record, indent=2, default=float))
    print(f"# codes: ctle {codes['ctle']} dfe {codes['dfe']} pi {codes['pi']} trims {codes['trim_even']} {codes['trim_odd']} "
          f"ctle offset {codes['ctle_offset']}, "
          f"aggressor delays {delays[0] * 1e12:.1f} and {delays[1] * 1e12:.1f} ps")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
