import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sharpread import clock, spice, stimulus
from sharpread.deck import EDGE, LAUNCH, PERIOD, RECEIVER, UNIT, Deck as LaneDeck, ics_lines

GRID = 1e-12
GENERATOR = "written by sharpread.characterise (make responses); do not edit"

SETTINGS = 4
DFE_CODES = 16
PI_CODES = 32
TRIM_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)

# summer run
# the CTLE's undershoot loses only about a tenth each UI. At tt it is still 0.74 mV at 24 UI and
# 0.22 mV at 40 UI (setting 0), so each response is recorded over 40 UI. The ones run is two UI
# shorter, so the period over which the all-ones level is averaged ends inside the pulse record.
PULSE_UNITS = 40
ONES_UNITS = PULSE_UNITS - 2
TAP_SEGMENT = 2 * PERIOD
# levels are averaged over the clock period that ends this long before a pause
GUARD = 2e-12
PULSE_DFE = 8
SUMMER_TRIM = 32
CAL_CYCLES = 3
# the offset dac, sign and magnitude
OFFSET_BITS = 6
OFFSET_TOP = (1 << OFFSET_BITS - 1) - 1
OFFSET_VALUES = tuple(range(-OFFSET_TOP, OFFSET_TOP + 1))

# clock run
# At the locked corners the DLL starts at the control voltage that the clock bench locks to, with
# the lock detector charged, because a lock from reset took 112 of the run's 508 cycles. Other
# loads and resistor scales move the lock point a little and the loop settles from there. The
# sweep fails unless the lock flag is up and the fourth tap within TAP_ERROR_LIMIT before the first
# code step. The flag, which needs 32 reference edges in a row inside its window, rose 35 to 38
# cycles after the WCK launch at tt, ss and ff, at ss with resistors low and at tt with doubled
# loads. Any other corner starts from reset_dll, whose flag rose at most 14.6 ns after the release
# in the clock bench (ss, 45% WCK)
LOCK_START = {"tt": 0.347, "ss": 0.368, "ff": 0.335}
LOCK_CYCLES = 48
RESET_UNTIL = 2e-9
RESET_LOCK_CYCLES = 112
# the DCC control starts here and settles during the lock stretch
DCC_START = 0.55
# every node of the clock run but the channel's starts where its rest left it
CLOCK_NODES = RECEIVER + ("xpi.", "xdcc.", "xbuf.", "xslice_", "xdemux_", "pi", "dcc_out", "clk", "q_", "qb_", "sum_",
                          "demux_", "trim")
# with the integrating corrector and the interpolator's faster self-bias, 8 cycles a code and 12 at
# a quadrant step left 23 codes at ss with the duty cycle moving up to 0.41 point or an edge 0.48 ps
# between the two measured cycles (the limits are 0.1 point and 0.5 ps). With 12 and 16 the worst
# code step moved 0.055 point and the quadrant step into code 24 0.096, so a quadrant step stands
# 20; the motion falls by about 0.6 a cycle
CODE_CYCLES = 12
QUADRANT_CYCLES = 20
# The corrector settles faster at tt and ff. Within 80% of both limits it took up to 7 cycles a
# code and 10 at a quadrant step at tt, and 8 and 8 at ff, against 12 and 13 at ss
SWEEP_CYCLES = {"tt": (10, 15), "ss": (CODE_CYCLES, QUADRANT_CYCLES), "ff": (10, 15)}
MEASURED = 2
LOCK_WINDOW = 8
TAP_ERROR_LIMIT = 3e-12
SETTLED_DUTY = 1e-3
SETTLED_PHASE = 0.5e-12

# trim run
# a coarse rising ramp of 10 mV a cycle over the trim range (thresholds reach 152 mV at ff), then
# a fine ramp up and down about each coarse flip, reaching further down because a run of ones can
# lower the threshold
TRIM_COARSE = (-0.22, 0.22, 44)
TRIM_FINE = (-0.04, 0.012, 36)
TRIM_WARMUP = 4
TRIM_GUARD = 5e-12


class CharacteriseError(RuntimeError):
    pass


class Deck(LaneDeck):
    """A lane deck whose transient pauses at several times to change dc levels."""

    options = ".options klu"

    def _run(self, name, stop, cold, step, pause):
        lines = list(self.lines)
        lines += ics_lines(self.ics)
        # only the saved vectors are kept in memory
        lines += [".save " + " ".join(self.saves), self.options, ".control"]
        pauses = pause or []
        lines += [f"stop when time = {moment:.6e}" for moment, _ in pauses]
        lines.append(f"tran {step:.3g} {stop:.9g}" + (" uic" if cold else ""))
        for _, actions in pauses:
            lines += [*actions, "resume"]
        lines += ["rusage time", f"wrdata {name}.txt " + " ".join(self.saves), ".endc", ".end"]
        self.write_cells(lines)
        log = spice.run("\n".join(lines) + "\n", self.folder, name, minutes=75)
        table = spice.read_table(self.folder / f"{name}.txt", self.saves, final_time=stop)
        table["log"] = log
        return table

    def levels(self, prefix, code, width):
        """Static register levels, one source per bit, named {prefix}{bit} with bit 0 the lsb."""
        for bit in range(width):
            self.lines.append(f"v_{prefix}{bit} {prefix}{bit} 0 {self.values['vdd'] if code >> bit & 1 else 0}")
        return " ".join(f"{prefix}{bit}" for bit in reversed(range(width)))

    def alter(self, prefix, code, width, previous=None):
        """Control lines that set a register to code while the transient is paused."""
        lines = []
        for bit in range(width):
            if previous is None or (code ^ previous) >> bit & 1:
                lines.append(f"alter v_{prefix}{bit} dc = {self.values['vdd'] if code >> bit & 1 else 0}")
        return lines

    def slicer_clocks(self, stop):
        """clk and clkb from pwl sources through two inverters, so their edges are real."""
        vdd = self.values["vdd"]
        cycles = int(stop / PERIOD) + 2
        wave = stimulus.clock_pwl(cycles, PERIOD, 0.5, EDGE)
        self.source("vclk_src", "clk_src", [(moment, level * vdd) for moment, level in wave])
        self.source("vclkb_src", "clkb_src", [(moment, (1 - level) * vdd) for moment, level in wave])
        self.lines += [
            ".subckt characterise_driver in out vdd vss",
            "N1 mid in vss vss nmos_lvt nfin=4",
            "N2 mid in vdd vdd pmos_lvt nfin=4",
            "N3 out mid vss vss nmos_lvt nfin=8",
            "N4 out mid vdd vdd pmos_lvt nfin=8",
            "Cmid mid vss {wire_cap}",
            ".ends characterise_driver",
            "xclk_drive clk_src clk_drive vdd 0 characterise_driver",
            "xclkb_drive clkb_src clkb_drive vdd 0 characterise_driver",
        ]


def analysis_seconds(log):
    """CPU seconds that ngspice reports for its analyses, or nan when the log does not say."""
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    return float(found[-1]) if found else float("nan")


def _distinct(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise CharacteriseError("time and wave must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise CharacteriseError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise CharacteriseError("time runs backwards")
    # ngspice repeats a time point at breakpoints and pauses; keep the later sample
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], wave[keep]


def _inside(time, start, stop):
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-6)):
        raise CharacteriseError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")


def window_mean(time, wave, start, stop):
    """Mean of a waveform over [start, stop]."""
    time, wave = _distinct(time, wave)
    _inside(time, start, stop)
    grid = np.linspace(start, stop, 401)
    return float(np.mean(np.interp(grid, time, wave)))


def response(time, wave, launch, reference, length, grid=GRID, period=PERIOD):
    """Samples of wave at launch + i*grid over length, less the all-zero waveform.

    reference is the start of one clock period of the all-zero run. That period is repeated
    to make the all-zero waveform, so the slicers' kickback, which repeats with the clock, is
    taken out along with the baseline.
    """
    time, wave = _distinct(time, wave)
    moments = launch + np.arange(int(round(length / grid))) * grid
    _inside(time, reference, reference + period)
    _inside(time, moments[0], moments[-1])
    baseline = np.interp(reference + np.mod(moments - reference, period), time, wave)
    return np.interp(moments, time, wave) - baseline


def tap_amplitude(time, one, zero, start, stop):
    """Half of (summer output with the other slicer at 0) minus (output with it at 1)."""
    return (window_mean(time, zero, start, stop) - window_mean(time, one, start, stop)) / 2


def _circular(edges, launch, period):
    """Circular mean angle of (edge - launch) over the period, and each edge's deviation from it in seconds."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or not np.all(np.isfinite(edges)):
        raise CharacteriseError("no edges to take a phase from")
    angle = 2 * np.pi * (edges - launch) / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return mean, (np.mod(angle - mean + np.pi, 2 * np.pi) - np.pi) * period / (2 * np.pi)


def edge_wander(edges, launch, period=PERIOD):
    """Spread of the edges about their circular mean phase, in seconds."""
    return float(np.ptp(_circular(edges, launch, period)[1]))


def edge_phase(edges, launch, period=PERIOD, spread=None):
    """Circular mean of (edge - launch) modulo period, in [0, period).

    With spread, the edges must agree within it, or the clock has not settled.
    """
    mean, deviation = _circular(edges, launch, period)
    if spread is not None and np.ptp(deviation) > spread:
        raise CharacteriseError(f"edges wander {np.ptp(deviation) * 1e12:.2f} ps over the window")
    return float(np.mod(mean, 2 * np.pi) * period / (2 * np.pi))


def duty_errors(clk_s, clkb_s, period=PERIOD):
    """Per code (clkb - clk) / period - 0.5, with the interval taken modulo the period."""
    clk_s = np.asarray(clk_s, dtype=float)
    clkb_s = np.asarray(clkb_s, dtype=float)
    if clk_s.shape != clkb_s.shape or clk_s.size == 0:
        raise CharacteriseError("clk and clkb times must be equal lists")
    errors = np.mod(clkb_s - clk_s, period) / period - 0.5
    if np.any(np.abs(errors) >= 0.25):
        raise CharacteriseError("clkb is not between clk edges; an edge is missing or swapped")
    return errors


def clock_linearity(clk_s, period=PERIOD):
    """Code count, INL and steps of the clk edge times as an interpolator sweep, in degrees."""
    try:
        return clock.linearity(np.asarray(clk_s, dtype=float) / period * 360)
    except clock.ClockError as error:
        raise CharacteriseError(str(error)) from error


def flip_level(levels, decisions):
    """Summer output at which the slicer turns from 0 to 1 on a rising ramp.

    levels are the summer outputs at the clock edges in time order and decisions the slicer's
    answers there. The decisions must be zeros and then ones, with at least two of each, and the
    flip is the mean of the two levels either side of the turn.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.shape != decisions.shape or levels.size < 4 or not np.all(np.isfinite(levels)):
        raise CharacteriseError("levels and decisions must be equal finite lists of at least four")
    if np.any(np.diff(levels) <= 0):
        raise CharacteriseError("the ramp does not rise")
    turns = np.flatnonzero(np.diff(decisions.astype(int)))
    if turns.size != 1 or decisions[0] != 0:
        raise CharacteriseError(f"the slicer turned {turns.size} times on the ramp, expected once from 0 to 1")
    index = turns[0] + 1
    if index < 2 or levels.size - index < 2:
        raise CharacteriseError("the flip lies at the end of the ramp")
    return float((levels[index - 1] + levels[index]) / 2)


# summer responses

def summer_plan():
    """Times of the summer run.

    The sixteen DFE codes are spread over the four front ends, four at a time, because the
    summers' operating point with the pad at rest does not depend on the boost setting.
    """
    taps = [(index * TAP_SEGMENT, (index + 1) * TAP_SEGMENT) for index in range(DFE_CODES // SETTINGS)]
    reference = taps[-1][1] + PERIOD
    victim = math.ceil((reference + PERIOD - LAUNCH) / UNIT)
    first, second = victim + PULSE_UNITS, victim + 2 * PULSE_UNITS
    ones = victim + 3 * PULSE_UNITS
    top = LAUNCH + (ones + ONES_UNITS) * UNIT
    return {
        "taps": taps, "reference": reference, "victim": victim, "aggressors": (first, second), "ones": ones,
        "top": top, "stop": top, "bits": ones + ONES_UNITS + 4,
    }


def tap_code(segment, setting):
    return SETTINGS * segment + setting


def offset_code(value):
    """Register code of a signed offset dac value: sign in the top bit, magnitude below."""
    if int(value) != value or abs(value) > OFFSET_TOP:
        raise CharacteriseError(f"offset dac value {value} is outside -{OFFSET_TOP}..{OFFSET_TOP}")
    value = int(value)
    return (1 << OFFSET_BITS - 1 if value < 0 else 0) | abs(value)


def front_end(deck, setting, dfe, trim, offset="0 0 0 0 0 0", route=True):
    """Route, pad, termination, CTLE and both summers with their slicers for one CTLE setting.

    The far-end drivers follow ctl_v, ctl_a1 and ctl_a2. One summer has its tap held as if the
    other slicer had decided 1 and the other as if it had decided 0. offset names the CTLE offset
    dac's six pins, msb first, at value 0 unless given. Without route the pad idles on its
    termination alone.
    """
    prefix = f"s{setting}"
    ctle = deck.levels(f"{prefix}_ctle", setting, 2) + " " + offset
    if route:
        for line in ("v", "a1", "a2"):
            deck.lines.append(f"xdrv_{prefix}_{line} ctl_{line} {prefix}_far_{line} 0 far_driver")
        deck.lines += [
            f"xroute_{prefix} {prefix}_far_a1 {prefix}_far_v {prefix}_far_a2 {prefix}_pad_a1 {prefix}_pad "
            f"{prefix}_pad_a2 0 channel_dq",
            f"xesd_{prefix}_v {prefix}_pad 0 pad_esd",
            f"xesd_{prefix}_a1 {prefix}_pad_a1 0 pad_esd",
            f"xesd_{prefix}_a2 {prefix}_pad_a2 0 pad_esd",
            f"xterm_{prefix}_a1 {prefix}_pad_a1 vtt rx_term",
            f"xterm_{prefix}_a2 {prefix}_pad_a2 vtt rx_term",
        ]
    deck.lines += [
        f"xterm_{prefix}_v {prefix}_pad vtt rx_term",
        f"xctle_{prefix} {prefix}_pad vref {prefix}_cp {prefix}_cn {ctle} cal_en nbias vdd 0 ctle",
        f"xone_{prefix} {prefix}_cp {prefix}_cn tap_high tap_low {prefix}_one_p {prefix}_one_n {dfe} "
        "cal_en nbias vdd 0 dfe_summer",
        f"xzero_{prefix} {prefix}_cp {prefix}_cn tap_low tap_high {prefix}_zero_p {prefix}_zero_n {dfe} "
        "cal_en nbias vdd 0 dfe_summer",
        f"xslice_{prefix}_one {prefix}_one_p {prefix}_one_n clk_drive {prefix}_q1 {prefix}_qb1 {trim} vdd 0 slicer",
        f"xslice_{prefix}_zero {prefix}_zero_p {prefix}_zero_n clkb_drive {prefix}_q0 {prefix}_qb0 {trim} "
        "vdd 0 slicer",
    ]
    deck.save(f"v({prefix}_one_p)", f"v({prefix}_one_n)", f"v({prefix}_zero_p)", f"v({prefix}_zero_n)",
              f"v({prefix}_cp)", f"v({prefix}_cn)")


def summer_deck(values, folder):
    plan = summer_plan()
    deck = Deck(folder, values, "sharpread summer responses for every CTLE setting")
    deck.common()
    deck.slicer_clocks(plan["stop"])

    # far-end launches
    patterns = {line: np.zeros(plan["bits"], dtype=int) for line in ("v", "a1", "a2")}
    patterns["v"][plan["victim"]] = 1
    patterns["v"][plan["ones"]:] = 1
    patterns["a1"][plan["aggressors"][0]] = 1
    patterns["a2"][plan["aggressors"][1]] = 1
    for line, bits in patterns.items():
        # logical 1 leaves the open-drain driver off
        deck.source(f"vctl_{line}", f"ctl_{line}", stimulus.nrz_pwl(1 - bits, UNIT, EDGE, start=LAUNCH))

    deck.lines += ["vr_cal cal_en 0 0", "vr_tap_high tap_high 0 {vdd}", "vr_tap_low tap_low 0 0"]
    trim = deck.levels("trim", SUMMER_TRIM, 6)
    for setting in range(SETTINGS):
        front_end(deck, setting, deck.levels(f"s{setting}_dfe", tap_code(0, setting), 4), trim)

    # tap codes, then the common code
    pauses = []
    for segment, (_, end) in enumerate(plan["taps"]):
        actions = []
        for setting in range(SETTINGS):
            following = tap_code(segment + 1, setting) if segment + 1 < len(plan["taps"]) else PULSE_DFE
            actions += deck.alter(f"s{setting}_dfe", following, 4, tap_code(segment, setting))
        pauses.append((end, actions))
    return deck, plan, pauses


def calibration_deck(values, folder):
    """The four front ends with cal_en asserted from the operating point on, the pads idle and the
    tap at code 0, as the logic calibrates.

    Asserting cal_en in the middle of the summer run steps the CTLE input by half the swing, and
    the boost networks then settle over nanoseconds, so the level is taken in a run of its own.
    """
    stop = CAL_CYCLES * PERIOD
    deck = Deck(folder, values, "sharpread summer outputs in calibration")
    deck.common()
    deck.slicer_clocks(stop)
    deck.lines += ["vctl_v ctl_v 0 0", "vctl_a1 ctl_a1 0 0", "vctl_a2 ctl_a2 0 0", "vr_cal cal_en 0 {vdd}",
                   "vr_tap_high tap_high 0 {vdd}", "vr_tap_low tap_low 0 0"]
    trim = deck.levels("trim", SUMMER_TRIM, 6)
    dfe = deck.levels("dfe", 0, 4)
    for setting in range(SETTINGS):
        front_end(deck, setting, dfe, trim)
    return deck, stop


def offset_deck(values, folder):
    """One front end in calibration with an operating point at every offset dac value.

    The dac moves only dc levels, so operating points serve. Each point starts from the one
    before, and the slicers sit in whatever state the solver leaves them, which the summer
    outputs do not see with the tap at code 0. The CTLE outputs are printed beside the summer
    outputs.
    """
    deck = Deck(folder, values, "sharpread summer outputs against the CTLE offset dac")
    deck.common()
    deck.slicer_clocks(CAL_CYCLES * PERIOD)
    deck.lines += ["vr_cal cal_en 0 {vdd}", "vr_tap_high tap_high 0 {vdd}", "vr_tap_low tap_low 0 0"]
    trim = deck.levels("trim", SUMMER_TRIM, 6)
    dfe = deck.levels("dfe", 0, 4)
    offset = deck.levels("off", 0, OFFSET_BITS)
    # cal_en opens the pad from the CTLE, so the route is left out
    front_end(deck, SETTINGS - 1, dfe, trim, offset, route=False)
    prefix = f"s{SETTINGS - 1}"
    control = [".options klu", ".control"]
    previous = None
    for value in OFFSET_VALUES:
        code = offset_code(value)
        control += deck.alter("off", code, OFFSET_BITS, previous)
        previous = code
        name = f"{'m' if value < 0 else 'p'}{abs(value):02d}"
        control += ["op", f"let one_{name} = v({prefix}_one_p)-v({prefix}_one_n)",
                    f"let zero_{name} = v({prefix}_zero_p)-v({prefix}_zero_n)",
                    f"let ctle_{name} = v({prefix}_cp)-v({prefix}_cn)", f"print one_{name} zero_{name} ctle_{name}"]
    control += [".endc", ".end"]
    return deck, control


def offset_shifts(log):
    """Shift of every offset dac value against value 0, referred to the slicer input.

    Each shift is the CTLE output's change times the summers' small-signal gain about value 0
    (mean of both summers, from values -1 and +1). In use the dac cancels an offset and leaves the
    summers near balance, so this is the step it makes there. The nominal summer outputs
    themselves saturate within ten values of 0, because nothing opposes the dac.
    """
    names = []
    for value in OFFSET_VALUES:
        name = f"{'m' if value < 0 else 'p'}{abs(value):02d}"
        names += [f"one_{name}", f"zero_{name}", f"ctle_{name}"]
    found = spice.measures(log, names)
    summer, ctle = [], []
    for value in OFFSET_VALUES:
        name = f"{'m' if value < 0 else 'p'}{abs(value):02d}"
        summer.append((found[f"one_{name}"] + found[f"zero_{name}"]) / 2)
        ctle.append(found[f"ctle_{name}"])
    summer, ctle = np.asarray(summer), np.asarray(ctle)
    middle = OFFSET_VALUES.index(0)
    spread = ctle[middle + 1] - ctle[middle - 1]
    if spread <= 0:
        raise CharacteriseError("the offset dac does not move the CTLE output up with its value")
    gain = (summer[middle + 1] - summer[middle - 1]) / spread
    if gain <= 0:
        raise CharacteriseError(f"the summers' gain about dac value 0 is {gain:.3f}, not positive")
    shifts = (ctle - ctle[middle]) * gain
    if np.any(np.diff(shifts) <= 0):
        worst = int(np.argmin(np.diff(shifts)))
        raise CharacteriseError(f"the offset dac is not monotonic: {shifts[worst] * 1e3:.2f} mV at value "
                                f"{OFFSET_VALUES[worst]}, {shifts[worst + 1] * 1e3:.2f} mV at the next")
    return {"value": list(OFFSET_VALUES), "shift_v": [float(value) for value in shifts], "summer_gain": float(gain)}


def calibration_levels(table, stop):
    """Summer output with cal_en asserted per setting, the mean of both summers."""
    levels = []
    for setting in range(SETTINGS):
        prefix = f"s{setting}"
        one = table[f"v({prefix}_one_p)"] - table[f"v({prefix}_one_n)"]
        zero = table[f"v({prefix}_zero_p)"] - table[f"v({prefix}_zero_n)"]
        levels.append(window_mean(table["time"], (one + zero) / 2, stop - GUARD - PERIOD, stop - GUARD))
    return levels


def summer_fields(table, plan):
    """Per CTLE setting: baseline, top, pulse, crosstalk and tap per code."""
    time = table["time"]
    launch = lambda index: LAUNCH + index * UNIT
    length = PULSE_UNITS * UNIT
    reference = plan["reference"]
    taps = np.full(DFE_CODES, np.nan)
    settings = []
    extra = []
    for setting in range(SETTINGS):
        prefix = f"s{setting}"
        one = table[f"v({prefix}_one_p)"] - table[f"v({prefix}_one_n)"]
        zero = table[f"v({prefix}_zero_p)"] - table[f"v({prefix}_zero_n)"]
        neutral = (one + zero) / 2
        for segment, (_, end) in enumerate(plan["taps"]):
            taps[tap_code(segment, setting)] = tap_amplitude(time, one, zero, end - GUARD - PERIOD, end - GUARD)
        baseline = window_mean(time, neutral, reference, reference + PERIOD)
        top = window_mean(time, neutral, plan["top"] - GUARD - PERIOD, plan["top"] - GUARD)
        pulse = response(time, neutral, launch(plan["victim"]), reference, length)
        crosstalk = [response(time, neutral, launch(index), reference, length) for index in plan["aggressors"]]
        if top - baseline <= 0 or pulse.max() <= 0:
            raise CharacteriseError(f"CTLE setting {setting}: the summer does not follow the pad")
        settings.append({
            "ctle": setting,
            "baseline_v": baseline,
            "top_v": top,
            "pulse_v": pulse,
            "crosstalk_v": crosstalk,
        })

        # operating point for the trim run
        ctle = table[f"v({prefix}_cp)"] - table[f"v({prefix}_cn)"]
        ctle_mean = (table[f"v({prefix}_cp)"] + table[f"v({prefix}_cn)"]) / 2
        ctle_step = window_mean(time, ctle, plan["top"] - GUARD - PERIOD, plan["top"] - GUARD) - \
            window_mean(time, ctle, reference, reference + PERIOD)
        extra.append({
            "gain": (top - baseline) / ctle_step,
            "ctle_cm": window_mean(time, ctle_mean, reference, reference + PERIOD),
        })
    if taps[-1] <= 0:
        raise CharacteriseError(f"the tap at code {DFE_CODES - 1} is {taps[-1] * 1e3:.2f} mV; it does not follow its inputs")
    for entry in settings:
        entry["tap_v"] = taps.copy()
    return settings, extra[0]


# clock edges

def clock_plan(lock=None, code=None, quadrant=None):
    """Start and end of each interpolator code's stretch; code 0 also covers reset and lock.

    The cycle counts default to LOCK_CYCLES, CODE_CYCLES and QUADRANT_CYCLES."""
    lock = LOCK_CYCLES if lock is None else lock
    code = CODE_CYCLES if code is None else code
    quadrant = QUADRANT_CYCLES if quadrant is None else quadrant
    cycles = [lock] + [quadrant if index % 8 == 0 else code for index in range(1, PI_CODES)]
    ends = LAUNCH + np.cumsum(cycles) * PERIOD
    starts = np.concatenate([[0.0], ends[:-1]])
    return list(zip(starts, ends))


def sweep_plan(values):
    """The clock run's plan at a corner: its lock stretch by how the DLL starts, its code stretches
    by process."""
    if values["process"] not in SWEEP_CYCLES:
        raise CharacteriseError(f"no sweep plan for process {values['process']}")
    lock = LOCK_CYCLES if values["name"] in LOCK_START else RESET_LOCK_CYCLES
    return clock_plan(lock, *SWEEP_CYCLES[values["process"]])


def clock_deck(values, folder, duty=0.5, deck_type=None, plan=None):
    """The clock path from a WCK of the given duty to the loaded slicer clock pins, with the
    interpolator code stepped through plan (sweep_plan of the corner by default) in one transient.
    The deck is run by run_sweep."""
    plan = plan or sweep_plan(values)
    stop = plan[-1][1]
    vdd = values["vdd"]
    deck = (deck_type or Deck)(folder, values, "sharpread slicer clock edges for every interpolator code")
    deck.common()
    deck.clock_channel(int((stop - LAUNCH) / PERIOD) + 2, duty=duty)
    start = LOCK_START.get(values["name"])
    deck.clock_path(reset_until=RESET_UNTIL if start is None else 0)
    code = deck.levels("pi", 0, 5)
    deck.lines += [
        f"xpi ph0 ph90 ph180 ph270 {code} pi_out vdd 0 pi",
        "xdcc pi_out dcc_out clk clkb dcc_ctrl vdd 0 dcc",
        "xbuf dcc_out clk clkb vdd 0 clk_buffer",
    ]

    # slicer clock loads
    # the slicers sit on summer-like sources and decide a steady 1. The demultiplexer is
    # represented by its two clock input inverters, because its other 430 devices never touch
    # clk or clkb and would double the cost of the run.
    trim = deck.levels("trim", SUMMER_TRIM, 6)
    deck.lines += [
        f"vsum_p sum_src_p 0 {0.73 * vdd:.4f}",
        f"vsum_n sum_src_n 0 {0.70 * vdd:.4f}",
        "rsum_p sum_src_p sum_p {600*res_scale}",
        "rsum_n sum_src_n sum_n {600*res_scale}",
        "csum_p sum_p 0 {wire_cap}",
        "csum_n sum_n 0 {wire_cap}",
        f"xslice_even sum_p sum_n clk q_even qb_even {trim} vdd 0 slicer",
        f"xslice_odd sum_p sum_n clkb q_odd qb_odd {trim} vdd 0 slicer",
        "xdemux_clk clk demux_ck vdd 0 demux_inv nf=2",
        "xdemux_clkb clkb demux_ckb vdd 0 demux_inv nf=2",
        "cdemux_ck demux_ck 0 {wire_cap}",
        "cdemux_ckb demux_ckb 0 {wire_cap}",
    ]
    if start is None:
        deck.ics.update({"dcc_ctrl": DCC_START * vdd, "xdcc.fa": 2 / 3 * vdd, "xdcc.fb": 2 / 3 * vdd})
    else:
        deck.settled_clock(start, DCC_START * vdd, dcc="xdcc")
    # the lane's relative tolerance, which moved no edge by 0.01 ps at tt
    deck.options = ".options klu reltol=2e-3"
    deck.save("v(clk)", "v(clkb)", "v(locked)", "v(dll_ctrl)", "v(dcc_ctrl)", "v(xclock.ref)", "v(xclock.fb)")
    pauses = [(end, deck.alter("pi", index + 1, 5, index)) for index, (_, end) in enumerate(plan[:-1])]
    return deck, plan, pauses


def clock_fields(table, plan, vdd, flag_code=0):
    """Edge times per code referred to the WCK launch, with the lock and settling checks.

    The lock flag must be high one period before the end of code flag_code's stretch and stay
    high to the end of the run.

    A code whose duty cycle still moves more than SETTLED_DUTY, or whose clk or clkb edge still
    moves more than SETTLED_PHASE, over its measured cycles is listed
    in the checks as unsettled, so that a bench can print the count and its other figures; the
    lane refuses to run on such a sweep.
    """
    time = table["time"]
    half = vdd / 2
    sweep = plan[0][1]
    flagged = plan[flag_code][1] - PERIOD
    if np.interp(flagged, time, table["v(locked)"]) <= half:
        raise CharacteriseError(f"the DLL had not locked by the end of code {flag_code}")
    if np.min(table["v(locked)"][time >= flagged]) <= half:
        raise CharacteriseError("the DLL lost lock during the interpolator sweep")
    reference = clock.edges(time, table["v(xclock.ref)"], half)
    feedback = clock.edges(time, table["v(xclock.fb)"], half)
    lock_error = clock.tap_error(reference[reference < sweep - PERIOD], feedback, PERIOD,
                                 sweep - (LOCK_WINDOW + 2) * PERIOD)
    if lock_error > TAP_ERROR_LIMIT:
        raise CharacteriseError(f"the DLL's fourth tap is {lock_error * 1e12:.2f} ps off before the sweep")
    end_error = clock.tap_error(reference, feedback, PERIOD, plan[-1][1] - (LOCK_WINDOW + 2) * PERIOD)

    rising = clock.edges(time, table["v(clk)"], half)
    rising_b = clock.edges(time, table["v(clkb)"], half)
    clk_s, clkb_s, dcc, duty, duty_drift, wander = [], [], [], [], [], []
    for code, (_, end) in enumerate(plan):
        # the last clkb edges of the stretch, each with the clk edge before it
        picked_b = rising_b[rising_b <= end - GUARD][-MEASURED:]
        index = np.searchsorted(rising, picked_b) - 1
        if picked_b.size < MEASURED or np.any(index < 0):
            raise CharacteriseError(f"code {code}: clock edges missing before {end:.4g} s")
        picked = rising[index]
        errors = (picked_b - picked) / PERIOD - 0.5
        for edges in (picked, picked_b):
            if np.any(np.abs(np.diff(edges) - PERIOD) > PERIOD / 4) or np.any(np.abs(errors) >= 0.25):
                raise CharacteriseError(f"code {code}: a clock edge is missing near {edges[0]:.4g} s")
        clk_s.append(edge_phase(picked, LAUNCH))
        clkb_s.append(edge_phase(picked_b, LAUNCH))
        duty.append(float(errors[np.argmax(np.abs(errors))]))
        duty_drift.append(float(np.ptp(errors)))
        wander.append(max(edge_wander(picked, LAUNCH), edge_wander(picked_b, LAUNCH)))
        dcc.append(window_mean(time, table["v(dcc_ctrl)"], end - GUARD - PERIOD, end - GUARD))
    return {
        "clk_s": clk_s,
        "clkb_s": clkb_s,
        "dll_ctrl_v": window_mean(time, table["v(dll_ctrl)"], sweep, plan[-1][1]),
        "dcc_ctrl_v": dcc,
    }, {"lock_error_s": lock_error, "end_lock_error_s": end_error, "duty_drift": max(duty_drift),
        "edge_wander_s": max(wander), "duty_error": duty, "code_duty_drift": duty_drift,
        "code_edge_wander_s": wander,
        "unsettled_codes": [code for code, (drift, moved) in enumerate(zip(duty_drift, wander))
                            if drift > SETTLED_DUTY or moved > SETTLED_PHASE]}


# slicer threshold against trim code

def trim_plan(cycles, both_ways):
    start = TRIM_WARMUP * PERIOD
    turn = start + cycles * PERIOD
    end = turn + cycles * PERIOD if both_ways else turn
    return {"start": start, "turn": turn, "end": end, "stop": end + PERIOD}


def trim_deck(values, folder, operating, centres, window, cycles, both_ways):
    """Slicers on summers at several trim codes. Each summer output is ramped slowly from
    centre + window[0] to centre + window[1] over cycles clock periods, and back again when
    both_ways, by a ramp at the summer input from the CTLE output common mode through the CTLE
    load resistance."""
    plan = trim_plan(cycles, both_ways)
    deck = Deck(folder, values, "sharpread slicer threshold against trim code")
    deck.common()
    deck.slicer_clocks(plan["stop"])
    gain, cm, tap = operating["gain"], operating["ctle_cm"], operating["tap"]
    deck.lines += ["vr_cal cal_en 0 0", "vr_tap_high tap_high 0 {vdd}", "vr_tap_low tap_low 0 0"]
    dfe = deck.levels("dfe", PULSE_DFE, 4)
    for code in TRIM_CODES:
        # the held tap pulls the output down by tap
        low = (centres[code] + window[0] + tap) / gain
        high = (centres[code] + window[1] + tap) / gain
        points = [(0.0, low), (plan["start"], low), (plan["turn"], high)]
        if both_ways:
            points.append((plan["end"], low))
        deck.source(f"vin_{code}_p", f"in_{code}_p", [(moment, cm + level / 2) for moment, level in points])
        deck.source(f"vin_{code}_n", f"in_{code}_n", [(moment, cm - level / 2) for moment, level in points])
        trim = deck.levels(f"t{code}_", code, 6)
        deck.lines += [
            f"rin_{code}_p in_{code}_p sin_{code}_p {{1k*res_scale}}",
            f"rin_{code}_n in_{code}_n sin_{code}_n {{1k*res_scale}}",
            f"xsum_{code} sin_{code}_p sin_{code}_n tap_high tap_low sum_{code}_p sum_{code}_n {dfe} "
            "cal_en nbias vdd 0 dfe_summer",
            f"xslice_{code} sum_{code}_p sum_{code}_n clk_drive q_{code} qb_{code} {trim} vdd 0 slicer",
        ]
        deck.save(f"v(sum_{code}_p)", f"v(sum_{code}_n)", f"v(q_{code})")
    deck.save("v(clk_drive)")
    return deck, plan


def trim_fields(table, plan, vdd, centres):
    """Flip level per trim code on the rising ramp and, when the plan turns back, on the falling
    one. The threshold is the mean of the two and the hysteresis their difference."""
    time = table["time"]
    edges = clock.edges(time, table["v(clk_drive)"], vdd / 2)
    edges = edges[(edges >= plan["start"]) & (edges + PERIOD <= plan["stop"])]
    rising = edges < plan["turn"]
    falling = (edges >= plan["turn"]) & (edges < plan["end"])
    thresholds, hysteresis = [], []
    for code in TRIM_CODES:
        wave = table[f"v(sum_{code}_p)"] - table[f"v(sum_{code}_n)"]
        levels = np.interp(edges - TRIM_GUARD, time, wave)
        # read q just before the next evaluation, while the latch holds the decision
        decisions = (np.interp(edges + PERIOD - TRIM_GUARD, time, table[f"v(q_{code})"]) > vdd / 2).astype(int)
        try:
            up = flip_level(levels[rising], decisions[rising])
            down = flip_level(levels[falling][::-1], decisions[falling][::-1]) if falling.any() else up
        except CharacteriseError as error:
            raise CharacteriseError(f"trim code {code} (ramp about {centres[code] * 1e3:.1f} mV): {error}") from error
        thresholds.append((up + down) / 2)
        hysteresis.append(up - down)
    return {"code": list(TRIM_CODES), "threshold_v": thresholds, "hysteresis_v": hysteresis}


# responses file

def _check_list(name, values, length):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size != length:
        raise CharacteriseError(f"{name} holds {values.size} values, expected {length}")
    if not np.all(np.isfinite(values)):
        raise CharacteriseError(f"{name} holds a value that is not finite")


def validate(responses):
    """Raise CharacteriseError unless responses has the contract's shape, lengths and finite values."""
    try:
        for key in ("unit_s", "period_s", "grid_s"):
            if not (math.isfinite(float(responses[key])) and float(responses[key]) > 0):
                raise CharacteriseError(f"{key} is not a positive number")
        settings = responses["settings"]
        length = len(settings[0]["pulse_v"])
        if length * float(responses["grid_s"]) < 20 * float(responses["unit_s"]):
            raise CharacteriseError("pulses are shorter than 20 unit intervals")
        if [entry["ctle"] for entry in settings] != list(range(SETTINGS)):
            raise CharacteriseError("settings must hold CTLE codes 0 to 3 in order")
        for entry in settings:
            name = f"setting {entry['ctle']}"
            for key in ("baseline_v", "top_v", "cal_v"):
                _check_list(f"{name} {key}", [entry[key]], 1)
            _check_list(f"{name} pulse_v", entry["pulse_v"], length)
            if len(entry["crosstalk_v"]) != 2:
                raise CharacteriseError(f"{name} needs the crosstalk of exactly two aggressors")
            for index, wave in enumerate(entry["crosstalk_v"]):
                _check_list(f"{name} crosstalk_v[{index}]", wave, length)
            _check_list(f"{name} tap_v", entry["tap_v"], DFE_CODES)
        edges = responses["clock"]
        for key in ("clk_s", "clkb_s", "dcc_ctrl_v"):
            _check_list(f"clock {key}", edges[key], PI_CODES)
        _check_list("clock dll_ctrl_v", [edges["dll_ctrl_v"]], 1)
        period = float(responses["period_s"])
        for key in ("clk_s", "clkb_s"):
            if np.any(np.asarray(edges[key]) < 0) or np.any(np.asarray(edges[key]) >= period):
                raise CharacteriseError(f"clock {key} is not reduced into one period")
        offset = responses["ctle_offset"]
        if [int(value) for value in offset["value"]] != list(OFFSET_VALUES):
            raise CharacteriseError(f"ctle_offset values must run from -{OFFSET_TOP} to {OFFSET_TOP} in order")
        _check_list("ctle_offset shift_v", offset["shift_v"], len(OFFSET_VALUES))
        shifts = np.asarray(offset["shift_v"], dtype=float)
        if shifts[OFFSET_VALUES.index(0)] != 0 or np.any(np.diff(shifts) <= 0):
            raise CharacteriseError("ctle_offset shift_v must be 0 at value 0 and rise with the value")
        trim = responses["trim"]
        _check_list("trim code", trim["code"], len(trim["code"]))
        _check_list("trim threshold_v", trim["threshold_v"], len(trim["code"]))
        if len(trim["code"]) < 2 or np.any(np.diff(trim["code"]) <= 0):
            raise CharacteriseError("trim codes must rise and hold at least two entries")
    except (KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"responses are garbled: {error!r}") from error
    return responses


def _rounded(value, digits):
    if isinstance(value, (list, tuple, np.ndarray)):
        return [_rounded(item, digits) for item in value]
    return round(float(value), digits)


def assemble(values, settings, edges, trim, offset):
    corner = {key: values[key] for key in ("name", "process", "vdd", "temp", "res_scale", "cap_scale", "wire_cap")}
    responses = {
        "generator": GENERATOR,
        "corner": corner,
        "unit_s": UNIT,
        "period_s": PERIOD,
        "grid_s": GRID,
        "settings": [{
            "ctle": entry["ctle"],
            "baseline_v": _rounded(entry["baseline_v"], 6),
            "top_v": _rounded(entry["top_v"], 6),
            "cal_v": _rounded(entry["cal_v"], 6),
            "pulse_v": _rounded(entry["pulse_v"], 5),
            "crosstalk_v": _rounded(entry["crosstalk_v"], 6),
            "tap_v": _rounded(entry["tap_v"], 6),
        } for entry in settings],
        "clock": {
            "clk_s": _rounded(edges["clk_s"], 16),
            "clkb_s": _rounded(edges["clkb_s"], 16),
            "dll_ctrl_v": _rounded(edges["dll_ctrl_v"], 5),
            "dcc_ctrl_v": _rounded(edges["dcc_ctrl_v"], 5),
        },
        "trim": {"code": [int(code) for code in trim["code"]], "threshold_v": _rounded(trim["threshold_v"], 6)},
        "ctle_offset": {"value": list(offset["value"]), "shift_v": _rounded(offset["shift_v"], 6)},
    }
    return validate(responses)


def load(path):
    """Read and validate a responses file."""
    try:
        responses = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CharacteriseError(f"{path} cannot be read: {error}") from error
    return validate(responses)


# runs

def run_summer(values, folder, cpu):
    deck, plan, pauses = summer_deck(values, Path(folder) / "summer")
    table = deck.run("summer", plan["stop"], pause=pauses)
    cpu["summer"] = analysis_seconds(table["log"])
    return summer_fields(table, plan)


def run_sweep(deck, name, plan, pauses):
    """Run a clock deck: from a rest with the DLL near lock, or powered up cold from reset when the
    deck gives the DLL no starting control voltage."""
    cold = "dll_ctrl" not in deck.ics
    if not cold:
        deck.rest(keep=CLOCK_NODES)
    return deck.run(name, plan[-1][1], cold=cold, pause=pauses)


def run_clock(values, folder, cpu):
    deck, plan, pauses = clock_deck(values, Path(folder) / "clock")
    table = run_sweep(deck, "clock", plan, pauses)
    cpu["clock"] = analysis_seconds(table["log"])
    return clock_fields(table, plan, values["vdd"])


def run_calibration(values, folder, cpu):
    deck, stop = calibration_deck(values, Path(folder) / "calibration")
    table = deck.run("calibration", stop)
    cpu["calibration"] = analysis_seconds(table["log"])
    return calibration_levels(table, stop)


def run_offset(values, folder, cpu):
    deck, control = offset_deck(values, Path(folder) / "offset")
    deck.write_cells(deck.lines + control)
    log = spice.run("\n".join(deck.lines + control) + "\n", deck.folder, "offset")
    cpu["offset"] = analysis_seconds(log)
    return offset_shifts(log)


def run_trim(values, folder, operating, cpu):
    centres = dict.fromkeys(TRIM_CODES, 0.0)
    for name, (low, high, cycles), both_ways in (("coarse", TRIM_COARSE, False), ("fine", TRIM_FINE, True)):
        deck, plan = trim_deck(values, Path(folder) / f"trim_{name}", operating, centres, (low, high), cycles,
                               both_ways)
        table = deck.run("trim", plan["stop"])
        cpu[f"trim_{name}"] = analysis_seconds(table["log"])
        found = trim_fields(table, plan, values["vdd"], centres)
        centres = dict(zip(found["code"], found["threshold_v"]))
    return found


def characterise(values, folder, jobs=None):
    """Run the summer, calibration, offset, trim and clock benches at one corner and write
    responses.json in folder.

    The runs are separate ngspice processes, each in a folder of its own. Up to jobs of them go
    side by side, each as a core comes free: the clock run, the summer run followed by the two trim
    runs that take its operating point, the calibration run and the offset run. Two unless given,
    because the clock run outlasts the others put end to end.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = jobs or 2
    cpu = {}

    def summer_and_trim():
        settings, operating = run_summer(values, folder, cpu)
        operating["tap"] = float(settings[0]["tap_v"][PULSE_DFE])
        return settings, run_trim(values, folder, operating, cpu)

    # one init file for every run, so they do not race to write it
    os.environ.setdefault("SPICE_USERINIT_DIR", spice._init_dir())
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        clocked = pool.submit(run_clock, values, folder, cpu)
        front = pool.submit(summer_and_trim)
        calibrated = pool.submit(run_calibration, values, folder, cpu)
        shifted = pool.submit(run_offset, values, folder, cpu)
        # every run is waited for, so a failed one never leaves another running unseen
        failures = [job.exception() for job in (clocked, front, calibrated, shifted)]
        for failure in failures:
            if failure is not None:
                raise failure
        settings, trim = front.result()
        edges, checks = clocked.result()
        offset = shifted.result()
        for entry, level in zip(settings, calibrated.result()):
            entry["cal_v"] = level

    responses = assemble(values, settings, edges, trim, offset)
    (folder / "responses.json").write_text(json.dumps(responses, separators=(",", ":")) + "\n")
    checks["trim_hysteresis_v"] = trim["hysteresis_v"]
    (folder / "checks.json").write_text(json.dumps({**checks, "cpu_s": cpu}, indent=1) + "\n")
    return responses


def summary(responses):
    """Figures worth printing: pulse peaks, full tap, duty error, INL and trim step."""
    edges = responses["clock"]
    duty = duty_errors(edges["clk_s"], edges["clkb_s"], responses["period_s"])
    linearity = clock_linearity(edges["clk_s"], responses["period_s"])
    trim = responses["trim"]
    steps = np.diff(trim["threshold_v"]) / np.diff(trim["code"])
    lines = []
    for entry in responses["settings"]:
        lines.append(f"ctle {entry['ctle']}: pulse peak {max(entry['pulse_v']) * 1e3:.1f} mV, "
                     f"baseline {entry['baseline_v'] * 1e3:.1f} mV, top {entry['top_v'] * 1e3:.1f} mV, "
                     f"cal {entry['cal_v'] * 1e3:.2f} mV, tap at code 15 {entry['tap_v'][-1] * 1e3:.1f} mV, "
                     f"crosstalk peaks {max(np.abs(entry['crosstalk_v'][0])) * 1e3:.1f} and "
                     f"{max(np.abs(entry['crosstalk_v'][1])) * 1e3:.1f} mV")
    lines.append(f"clock: duty error worst {np.max(np.abs(duty)) * 100:.2f} %, codes {linearity['codes']}, "
                 f"INL {linearity['inl_deg']:.2f} deg, DNL {linearity['dnl_deg']:.2f} deg, "
                 f"clk at code 0 {edges['clk_s'][0] * 1e12:.2f} ps, dll_ctrl {edges['dll_ctrl_v']:.4f} V")
    offset = np.asarray(responses["ctle_offset"]["shift_v"])
    lines.append(f"ctle offset dac: {offset[0] * 1e3:.1f} to {offset[-1] * 1e3:.1f} mV at the slicer input, "
                 f"step {np.min(np.diff(offset)) * 1e3:.2f} to {np.max(np.diff(offset)) * 1e3:.2f} mV")
    lines.append(f"trim: step {np.mean(steps) * 1e3:.2f} mV per code (from {np.min(steps) * 1e3:.2f} to "
                 f"{np.max(steps) * 1e3:.2f}), threshold {trim['threshold_v'][0] * 1e3:.1f} mV at code "
                 f"{trim['code'][0]} to {trim['threshold_v'][-1] * 1e3:.1f} mV at code {trim['code'][-1]}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor responses for the peak-distortion model")
    parser.add_argument("--corner", choices=sorted(spice.MODELS))
    parser.add_argument("--out", default=None, help="copy responses.json to this path")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--jobs", type=int, choices=(1, 2, 3, 4), default=None)
    args = parser.parse_args(argv)
    given = os.environ.get("SIGNOFF_CORNER")
    if args.corner and given and args.corner != given:
        parser.error(f"--corner {args.corner} disagrees with SIGNOFF_CORNER={given}")
    values = spice.corner(args.corner)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "characterise" / values["name"])
    responses = characterise(values, folder, jobs=args.jobs)
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text((folder / "responses.json").read_text())
    for line in summary(responses):
        print(f"# {line}")
    checks = json.loads((folder / "checks.json").read_text())
    print(f"# DLL fourth-tap error {checks['lock_error_s'] * 1e12:.2f} ps before the sweep, "
          f"{checks['end_lock_error_s'] * 1e12:.2f} ps at its end; duty drift {checks['duty_drift'] * 100:.3f} %, "
          f"unsettled codes {checks['unsettled_codes'] or 'none'}")
    print("# trim hysteresis (rising less falling flip) " +
          ", ".join(f"{value * 1e3:.1f}" for value in checks["trim_hysteresis_v"]) + " mV")
    print("# CPU s: " + ", ".join(f"{name} {value:.0f}" for name, value in checks["cpu_s"].items()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, spice.SimulationError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        sys.exit(1)
