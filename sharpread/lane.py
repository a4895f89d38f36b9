import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from sharpread import clock, eye, prbs, spice, stimulus

RATE = 12e9
UNIT = 1 / RATE
PERIOD = 2 * UNIT
EDGE = 20e-12
# largest time step at every corner; ngspice can stall on a clk edge where the splitter's
# cross-coupled pairs switch, so a stalled run is repeated with the smaller steps
STEP = 2e-12
RETRY_STEPS = (1.5e-12, 1e-12)

LEAVES = [
    "circuits/rx_term.sp", "circuits/vref_gen.sp", "circuits/bias_gen.sp", "circuits/ctle.sp",
    "circuits/dfe_summer.sp", "circuits/slicer.sp", "circuits/demux.sp", "circuits/clock_rx.sp",
    "circuits/dll_delay.sp", "circuits/dll_pfd.sp", "circuits/dll_cp.sp", "circuits/dll_buffer.sp", "circuits/dll_lock.sp", "circuits/pi.sp",
    "circuits/dcc.sp", "circuits/clk_buffer.sp",
]
LEVELS = ["circuits/rx_clock.sp", "circuits/rx_lane.sp"]
CHANNEL = "benches/channel_model.sp"

# phase loads of the seven other lanes' interpolators and the byte routing
PHASE_LOAD = 7 * 0.63e-15 + 5e-15

# far-end launch of the first WCK rising edge
LAUNCH = 400e-12
VREF_RATIO = 0.829

# the DCC integrates the standing clock until the first WCK edges arrive, swings up to 210 mV
# about its settled control voltage and is within 1 mV of it after about 8 ns at ss, so the
# lane's clock starts early and the PRBS follows 40 periods later; the compared window opens
# SKIP_BITS after that, and a DCC control voltage still more than DCC_WINDOW away from its level
# at the end of the run fails the run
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
# the lane stands this long with its inputs idle and reset_dll asserted to find its resting state
REST = 1e-9
# a relative tolerance of 2e-3 moves the summer eye by about 1 mV and saves a fifth of the run
OPTIONS = ".options klu reltol=2e-3"
RECEIVER = ("xclock.", "xlane.", "xvref.", "xbias.", "vref", "nbias", "ph0", "ph90", "ph180", "ph270", "locked",
            "dll_ctrl", "dcc_ctrl", "data", "clk_div")

REGISTERS = (("pi", "pi", 5), ("ctle", "ctle", 2), ("dfe", "dfe", 4), ("trim_even", "te", 6), ("trim_odd", "to", 6),
             ("ctle_offset", "co", 6))


class LaneError(RuntimeError):
    pass


def code_bits(value, width):
    return [(value >> (width - 1 - index)) & 1 for index in range(width)]


def register_levels(codes, vdd):
    """Static level of every register bit of the lane, keyed by its port name (pi4 ... to0)."""
    levels = {}
    for key, prefix, width in REGISTERS:
        if key not in codes:
            raise LaneError(f"register value {key} is missing")
        value = codes[key]
        if int(value) != value or not 0 <= value < 1 << width:
            raise LaneError(f"{key} = {value} does not fit {width} bits")
        for index, bit in enumerate(code_bits(int(value), width)):
            levels[f"{prefix}{width - 1 - index}"] = vdd * bit
    return levels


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


class Deck:
    """One ngspice run of the byte lane, written from pieces."""

    def __init__(self, folder, values, title):
        self.folder = Path(folder).resolve()
        self.values = values
        self.lines = [title]
        self.saves = []
        self.ics = {}
        self.idle = {}

    def source(self, name, plus, points):
        self.idle[name] = (len(self.lines), plus, points[0][1])
        self.lines.append(f"{name} {plus} 0 {stimulus.pwl_text(points)}")

    def common(self):
        header = spice.prepare(self.folder, self.values, self.values.get("overrides"))
        self.netlist = spice.cells(LEAVES)
        self.lines += [f".include {header}", f".include {self.folder / 'cells.spice'}"]
        self.lines += [f".include {spice.ROOT / path}" for path in LEVELS + [CHANNEL]]
        self.lines += [
            "vdd vdd 0 {vdd}",
            "vshared shared 0 {vdd}",
            "vtt vtt 0 {vdd}",
            "xvref vref shared 0 vref_gen",
            "xbias nbias shared 0 bias_gen",
        ]
        # the divider's decoupling capacitor would take tens of ns to charge in a cold start
        self.ics["vref"] = VREF_RATIO * self.values["vdd"]

    def data_channel(self, victim, first, second, aggressor_delay, start=LAUNCH):
        """Far-end drivers, coupled route and pads of the victim and both aggressors.

        aggressor_delay is one launch delay for both aggressors or a pair, one for each.
        """
        first_delay, second_delay = np.broadcast_to(np.asarray(aggressor_delay, dtype=float), 2)
        levels = {"v": (victim, 0.0), "a1": (first, first_delay), "a2": (second, second_delay)}
        for name, (bits, delay) in levels.items():
            # logical 1 leaves the open-drain driver off
            points = stimulus.nrz_pwl(1 - np.asarray(bits), UNIT, EDGE, start=start, delay=delay)
            self.source(f"vctl_{name}", f"ctl_{name}", points)
            self.lines.append(f"xdrv_{name} ctl_{name} far_{name} 0 far_driver")
        self.lines.append("xroute far_a1 far_v far_a2 pad_a1 pad pad_a2 0 channel_dq")
        self.lines += ["xesd_v pad 0 pad_esd", "xesd_a1 pad_a1 0 pad_esd", "xesd_a2 pad_a2 0 pad_esd",
                       "xterm_a1 pad_a1 vtt rx_term", "xterm_a2 pad_a2 vtt rx_term"]

    def clock_channel(self, cycles, duty=0.5, start=LAUNCH):
        """Forwarded clock from two far-end drivers over its own pair of the route.

        The true pad rises at start + k*PERIOD, when its driver lets go, and stays high for duty*PERIOD.
        """
        true_high = stimulus.clock_pwl(cycles, PERIOD, duty, EDGE, start=start)
        self.source("vctl_wt", "ctl_wt", [(time, 1 - level) for time, level in true_high])
        self.source("vctl_wc", "ctl_wc", true_high)
        self.lines += [
            "xdrv_wt ctl_wt far_wt 0 far_driver", "xdrv_wc ctl_wc far_wc 0 far_driver",
            "xwck far_wt far_wc wck_t wck_c 0 channel_wck",
            "xesd_wt wck_t 0 pad_esd", "xesd_wc wck_c 0 pad_esd",
        ]

    def clock_path(self, reset_until):
        self.source("vreset", "reset_dll", [(0.0, self.values["vdd"]), (reset_until, self.values["vdd"]),
                                            (reset_until + EDGE, 0.0)] if reset_until > 0 else [(0.0, 0.0)])
        self.lines.append("xclock wck_t wck_c vtt reset_dll ph0 ph90 ph180 ph270 locked dll_ctrl nbias shared 0 rx_clock")
        for phase in ("ph0", "ph90", "ph180", "ph270"):
            self.lines.append(f"cload_{phase} {phase} 0 {PHASE_LOAD:.4g}")

    def settled_clock(self, dll_ctrl, dcc_ctrl):
        """Start the DLL and the lane's DCC at the control voltages that the clock path settles to.

        The DCC's loop capacitor starts at its control voltage and its filters at three quarters of
        VDD, their level at a 50% duty cycle.
        """
        vdd = self.values["vdd"]
        self.ics.update({
            "dll_ctrl": dll_ctrl, "dcc_ctrl": dcc_ctrl, "xlane.xdcc.lz": dcc_ctrl,
            "xlane.xdcc.fa1": 0.75 * vdd, "xlane.xdcc.fa2": 0.75 * vdd,
            "xlane.xdcc.fb1": 0.75 * vdd, "xlane.xdcc.fb2": 0.75 * vdd,
        })

    def rest(self, until=REST):
        """Hold every source at its starting level and reset_dll asserted, and start the run from
        the node voltages reached at until, with the values already set in ics kept and reset_dll
        released.

        The whole lane has no operating point that ngspice finds, and a cold start with reset_dll
        released lets the phase detector's power-up edges pump the DLL control voltage 80 mV off.
        With every receiver node given, the operating point holds them and sets the channel's
        inductor currents, and the transient then starts without uic. The channel's nodes are left
        free, because two held ends of an inductor that disagree drive an unbounded current.
        """
        lines = list(self.lines)
        for name, (index, plus, level) in self.idle.items():
            level = self.values["vdd"] if plus == "reset_dll" else level
            lines[index] = f"{name} {plus} 0 {level:.6g}"
        lines += ics_lines(self.ics)
        lines += [OPTIONS, ".control", f"tran {STEP:.3g} {until:.6g} uic", "set filetype=binary",
                  "write rest.raw", ".endc", ".end"]
        self.write_cells(lines)
        spice.run("\n".join(lines) + "\n", self.folder, "rest", final_time=until)
        raw = self.folder / "rest.raw"
        nodes = {node: value for node, value in last_point(raw).items() if node.startswith(RECEIVER)}
        raw.unlink()
        vdd = self.values["vdd"]
        self.ics = {**nodes, "xclock.xpfd.resetb": vdd, "xclock.xcp.resetb": vdd, **self.ics}

    def lane(self, codes):
        """The victim lane with its register values as static levels."""
        levels = register_levels(codes, self.values["vdd"])
        for node, level in levels.items():
            self.lines.append(f"vr_{node} {node} 0 {level:.4g}")
        self.lines.append("vr_cal cal_en 0 0")
        data = " ".join(f"data{index}" for index in range(8))
        self.lines.append(f"xlane pad vtt vref nbias ph0 ph90 ph180 ph270 {' '.join(levels)} cal_en {data} clk_div dcc_ctrl vdd 0 rx_lane")
        for index in range(8):
            self.lines.append(f"cdata{index} data{index} 0 1f")
        self.lines.append("cclk_div clk_div 0 1f")

    def write_cells(self, lines):
        """The leaf cells that lines and the levels instantiate, in cells.spice."""
        levels = [Path(spice.ROOT, path).read_text() for path in LEVELS + [CHANNEL]]
        (self.folder / "cells.spice").write_text(spice.used_cells(self.netlist, "\n".join(lines), levels))

    def save(self, *nodes):
        self.saves += nodes

    def run(self, name, stop, cold=False, step=STEP, pause=None):
        """Simulate to stop. A cold run skips the operating point and powers up from the .ic values.
        pause is for decks that stop the transient to change levels, and the lane deck takes none.

        A run that stalls with a time step too small is repeated at each smaller step of
        RETRY_STEPS in turn, and the last stall stands.
        """
        steps = [step] + [retry for retry in RETRY_STEPS if retry < step]
        for attempt in steps:
            try:
                return self._run(name, stop, cold, attempt, pause)
            except spice.SimulationError as error:
                if "timestep too small" not in str(error).lower() or attempt == steps[-1]:
                    raise

    def _run(self, name, stop, cold, step, pause):
        if pause:
            raise LaneError("the lane deck runs its transient without pauses")
        lines = list(self.lines) + ics_lines(self.ics)
        # only the saved vectors are kept in memory
        lines += [".save " + " ".join(self.saves), OPTIONS, ".control"]
        lines.append(f"tran {step:.3g} {stop:.6g}" + (" uic" if cold else ""))
        lines += [f"wrdata {name}.txt " + " ".join(self.saves), ".endc", ".end"]
        self.write_cells(lines)
        # the limit only catches a hang
        log = spice.run("\n".join(lines) + "\n", self.folder, name, minutes=75)
        table = spice.read_table(self.folder / f"{name}.txt", self.saves, final_time=stop)
        table["log"] = log
        return table


def ics_lines(ics, per_line=8):
    pairs = [f"v({node})={value:.6g}" for node, value in ics.items()]
    return [".ic " + " ".join(pairs[start:start + per_line]) for start in range(0, len(pairs), per_line)]


def last_point(path):
    """Node voltages at the last point of a binary raw file, keyed by node name."""
    data = Path(path).read_bytes()
    header, found, values = data.partition(b"Binary:\n")
    variables = re.findall(r"(?m)^\t\d+\t(\S+)\t(\S+)$", header.decode(errors="replace"))
    if not found or not variables or len(values) < 8 * len(variables) or len(values) % (8 * len(variables)):
        raise spice.SimulationError(f"{path} is not a whole raw file of real values")
    last = np.frombuffer(values, dtype="<f8").reshape(-1, len(variables))[-1]
    nodes = {}
    for (name, kind), value in zip(variables, last):
        matched = re.fullmatch(r"v\(([^#()]+)\)", name)
        if kind == "voltage" and matched and np.isfinite(value):
            nodes[matched.group(1)] = float(value)
    if not nodes:
        raise spice.SimulationError(f"{path} holds no node voltage")
    return nodes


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


def control_error(time, wave, start, stop, final=DCC_FINAL):
    """Largest departure of a control voltage after start from its mean over the last final
    seconds before stop."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if not start < stop - final or time[0] > start or time[-1] < stop * (1 - 1e-6):
        raise LaneError("the control voltage does not cover its window")
    settled = np.mean(wave[(time >= stop - final) & (time <= stop)])
    return float(np.max(np.abs(wave[time >= start] - settled)))


def recover(table, vdd, settle_from):
    """Bits of the demultiplexer, sampled at the rising edges of clk_div, in time order."""
    edges = eye.crossings(table["time"], table["v(clk_div)"], vdd / 2, rising=True)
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
    reference = eye.crossings(time, table["v(xclock.ref)"], vdd / 2)
    feedback = eye.crossings(time, table["v(xclock.fb)"], vdd / 2)
    tap_error = clock.tap_error(reference, feedback, PERIOD, settle_from)
    dcc_error = control_error(time, table["v(dcc_ctrl)"], settle_from, stop)
    if dcc_error > DCC_WINDOW:
        raise LaneError(f"the DCC control voltage is {dcc_error * 1e3:.1f} mV off its final level inside the compared "
                        "window, so the window opens before the clock path has settled")
    received = recover(table, vdd, settle_from)
    _, errors, compared = prbs.align(received, victim, period=127, minimum=MIN_BITS)
    heights, widths, openings, centres = [], [], [], {}
    for path, edge, threshold in (("even", "v(xlane.clk)", thresholds[0]), ("odd", "v(xlane.clkb)", thresholds[1])):
        edges = eye.crossings(time, table[edge], vdd / 2, rising=True)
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
    from sharpread import characterise, model, training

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
    cpu = json.loads((blocks / "checks.json").read_text())["cpu_s"]
    copied = [name for name, seconds in cpu.items() if seconds == 0.0]
    lines.append(f"# characterisation runs copied from the run store: {', '.join(copied) or 'none'}")
    return responses, corner, codes, delays, lines


def lane_bench(values, folder, responses, corner, codes, delays, plot=None):
    """The transistor lane at the trained codes, and the model's eye on the same patterns."""
    from sharpread import model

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
