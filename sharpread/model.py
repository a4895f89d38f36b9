"""Peak-distortion model of the receiver lane, built from the responses that sharpread.characterise
writes at one corner.

A bit launched at n*unit_s reaches the summer as pulse(t - n*unit_s) on top of baseline_v. The tap
adds +tap_v[dfe] while the other slicer's last decision is 0 and -tap_v[dfe] while it is 1, so the
first post-cursor h1 is left with h1 - 2*tap_v[dfe] and the eye moves up by tap_v[dfe]. At a sampling
offset the lowest one and the highest zero are

    one_low   = baseline + tap + h0 + sum(min(0, h_k)) + sum(min(0, g))
    zero_high = baseline + tap      + sum(max(0, h_k)) + sum(max(0, g))

over the victim cursors h_k (k != 0, h1 less twice the tap) and every aggressor cursor g, and the two halves of the eye against a threshold are one_low - threshold and threshold - zero_high.
They are kept apart, so a signal mid-level away from the threshold costs margin. The lane's CTLE
offset DAC raises both paths' levels by its shift from the responses' "ctle_offset" table, so a
threshold in signal terms is the trim threshold less that shift.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.special import erfc

from sharpread.eye import EyeError, eye_width

Q = 7.03
JITTER_S = 0.7e-12
NOISE_V = 1e-3
CODES = 32
TAPS = 16
SETTINGS = 4
AGGRESSORS = 2
MIN_PULSE_UI = 20
DAC_VALUES = 31
PHASE_STEP_S = 1e-12
PATTERN_STEP_S = 0.25e-12
WARM_UP_BITS = 8


class ModelError(RuntimeError):
    pass


def error_rate(q=Q):
    """One-sided Gaussian tail beyond q sigma."""
    return 0.5 * float(erfc(q / math.sqrt(2)))


# reading and checking

def load(path):
    """Read and check a responses file. Raises ModelError on a missing, garbled or short file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read the responses file {path}: {error}") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from error
    return check(data)


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ModelError(f"{name} must be positive")
    return float(value)


def _array(value, name, length=None, minimum=None):
    if not isinstance(value, list):
        raise ModelError(f"{name} must be a list")
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} holds something that is not a number") from error
    if array.ndim != 1:
        raise ModelError(f"{name} must be a flat list")
    if length is not None and array.size != length:
        raise ModelError(f"{name} has {array.size} values, not {length}")
    if minimum is not None and array.size < minimum:
        raise ModelError(f"{name} has {array.size} values, fewer than {minimum}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    return array


def _field(record, key, name):
    if not isinstance(record, dict) or key not in record:
        raise ModelError(f"{name} is missing {key!r}")
    return record[key]


def dac_value(code):
    """Signed value of a 6-bit sign-and-magnitude ctle_offset code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 63:
        raise ModelError(f"ctle_offset code {code!r} is not a 6-bit code")
    return -(code & 31) if code & 32 else code & 31


def dac_code(value):
    """6-bit sign-and-magnitude code of a signed DAC value."""
    if not -DAC_VALUES <= value <= DAC_VALUES:
        raise ModelError(f"DAC value {value} is outside -{DAC_VALUES}..{DAC_VALUES}")
    return 32 | -value if value < 0 else value


def _dac_table(table):
    values = _array(_field(table, "value", "ctle_offset"), "ctle_offset.value", length=2 * DAC_VALUES + 1)
    shifts = _array(_field(table, "shift_v", "ctle_offset"), "ctle_offset.shift_v", length=values.size)
    if np.any(values != np.arange(-DAC_VALUES, DAC_VALUES + 1)):
        raise ModelError(f"ctle_offset.value must run from -{DAC_VALUES} to {DAC_VALUES} in steps of one")
    if shifts[DAC_VALUES] != 0:
        raise ModelError("ctle_offset.shift_v must be 0 at value 0")
    if np.any(np.diff(shifts) <= 0):
        raise ModelError("ctle_offset.shift_v must rise with the value")
    return shifts


def check(data):
    """Check a responses dict against the format and return it unchanged. Raises ModelError."""
    Corner(data)
    return data


class Corner:
    """The responses of one corner as arrays."""

    def __init__(self, data):
        if not isinstance(data, dict):
            raise ModelError("the responses must be a JSON object")
        self.unit = _number(_field(data, "unit_s", "responses"), "unit_s", positive=True)
        self.period = _number(_field(data, "period_s", "responses"), "period_s", positive=True)
        self.grid = _number(_field(data, "grid_s", "responses"), "grid_s", positive=True)
        if abs(self.period - 2 * self.unit) > 1e-3 * self.period:
            raise ModelError("period_s must be two unit intervals")
        if self.grid > self.unit / 10:
            raise ModelError("grid_s is too coarse for the unit interval")
        shortest = int(math.floor(MIN_PULSE_UI * self.unit / self.grid * (1 - 1e-9)))

        settings = _field(data, "settings", "responses")
        if not isinstance(settings, list) or len(settings) != SETTINGS:
            raise ModelError(f"settings must list {SETTINGS} CTLE settings")
        self.baseline, self.top, self.cal, self.pulse, self.crosstalk, self.tap = [], [], [], [], [], []
        for index, setting in enumerate(settings):
            name = f"settings[{index}]"
            if _field(setting, "ctle", name) != index:
                raise ModelError(f"{name} is not CTLE setting {index}")
            self.baseline.append(_number(_field(setting, "baseline_v", name), f"{name}.baseline_v"))
            self.top.append(_number(_field(setting, "top_v", name), f"{name}.top_v"))
            self.cal.append(_number(_field(setting, "cal_v", name), f"{name}.cal_v"))
            pulse = _array(_field(setting, "pulse_v", name), f"{name}.pulse_v", minimum=shortest)
            if pulse.max() <= 0:
                raise ModelError(f"{name}.pulse_v never rises above the baseline")
            self.pulse.append(pulse)
            crosstalk = _field(setting, "crosstalk_v", name)
            if not isinstance(crosstalk, list) or len(crosstalk) != AGGRESSORS:
                raise ModelError(f"{name}.crosstalk_v must hold {AGGRESSORS} responses")
            self.crosstalk.append([_array(wave, f"{name}.crosstalk_v[{aggressor}]", minimum=shortest)
                                   for aggressor, wave in enumerate(crosstalk)])
            self.tap.append(_array(_field(setting, "tap_v", name), f"{name}.tap_v", length=TAPS))

        clock = _field(data, "clock", "responses")
        self.clk = _array(_field(clock, "clk_s", "clock"), "clock.clk_s", length=CODES)
        self.clkb = _array(_field(clock, "clkb_s", "clock"), "clock.clkb_s", length=CODES)
        for name, edges in (("clk_s", self.clk), ("clkb_s", self.clkb)):
            if edges.min() < -1e-15 or edges.max() > self.period + 1e-15:
                raise ModelError(f"clock.{name} must lie within one period")
        _number(_field(clock, "dll_ctrl_v", "clock"), "clock.dll_ctrl_v")
        _array(_field(clock, "dcc_ctrl_v", "clock"), "clock.dcc_ctrl_v", length=CODES)

        trim = _field(data, "trim", "responses")
        self.trim_codes = _array(_field(trim, "code", "trim"), "trim.code", minimum=2)
        self.trim_thresholds = _array(_field(trim, "threshold_v", "trim"), "trim.threshold_v",
                                      length=self.trim_codes.size)
        if np.any(np.diff(self.trim_codes) <= 0) or np.any(self.trim_codes != np.round(self.trim_codes)):
            raise ModelError("trim.code must be whole codes in rising order")
        if np.any(np.diff(self.trim_thresholds) > 0) or self.trim_thresholds[-1] >= self.trim_thresholds[0]:
            raise ModelError("trim.threshold_v must fall as the code rises")

        # compression of the victim's sum, fitted so the all-ones level is the measured top
        self.compression = []
        for index, pulse in enumerate(self.pulse):
            peak = float(np.argmax(pulse)) * self.grid
            linear = float(self.sample(pulse, peak + self.cursor_range(pulse, np.array([peak])) * self.unit).sum())
            swing = self.top[index] - self.baseline[index]
            if linear <= 0 or swing <= 0:
                raise ModelError(f"settings[{index}]: the all-ones level does not rise above the baseline")
            factor = (linear - swing) / linear ** 2
            if abs(factor) * linear >= 0.5:
                raise ModelError(f"settings[{index}]: top_v is {swing * 1e3:.1f} mV over the baseline against "
                                 f"{linear * 1e3:.1f} mV for the summed pulse, too far apart for the compression term")
            self.compression.append(factor)

        # a missing DAC table fails only where a DAC code is given, so older files still serve
        self.dac_shifts = None
        if "ctle_offset" in data:
            self.dac_shifts = _dac_table(data["ctle_offset"])
        self.cache = {}

    def compressed(self, ctle, victim):
        """The victim's summed pulse contributions (volts over the baseline) after the front end's
        compression: v - k*max(v, 0)**2, with k fitted to the measured all-ones level."""
        victim = np.asarray(victim, dtype=float)
        return victim - self.compression[ctle] * np.maximum(victim, 0.0) ** 2

    def dac_shift(self, code):
        """Change of the summer output in volts at a ctle_offset register code (sign and magnitude)."""
        if self.dac_shifts is None:
            raise ModelError("the responses hold no ctle_offset table, so a DAC code cannot be used")
        return float(self.dac_shifts[dac_value(code) + DAC_VALUES])

    def threshold(self, code):
        """Slicer threshold at a trim code, linear between table points and beyond its ends."""
        codes, levels = self.trim_codes, self.trim_thresholds
        if code <= codes[0]:
            slope = (levels[1] - levels[0]) / (codes[1] - codes[0])
            return float(levels[0] + slope * (code - codes[0]))
        if code >= codes[-1]:
            slope = (levels[-1] - levels[-2]) / (codes[-1] - codes[-2])
            return float(levels[-1] + slope * (code - codes[-1]))
        return float(np.interp(code, codes, levels))

    def sample(self, wave, times):
        """A response at times after its launch, zero before the launch and after its end."""
        axis = np.arange(wave.size) * self.grid
        return np.interp(times, axis, wave, left=0.0, right=0.0)

    def cursor_range(self, wave, phase):
        """Whole UI offsets k for which phase + k*UI falls on the response."""
        first = int(math.floor(-np.max(phase) / self.unit)) - 1
        last = int(math.ceil((wave.size * self.grid - np.min(phase)) / self.unit)) + 1
        return np.arange(first, last + 1)

    def cursors(self, ctle):
        """Victim and aggressor cursors of one CTLE setting over two UI of sampling offsets from the peak.

        Kept per setting because they do not depend on the DFE code.
        """
        if ctle in self.cache:
            return self.cache[ctle]
        unit = self.unit
        pulse = self.pulse[ctle]
        peak = float(np.argmax(pulse)) * self.grid
        offsets = np.arange(-unit, unit + self.grid / 2, self.grid)
        phase = peak + offsets
        shifts = self.cursor_range(pulse, phase)
        cursors = self.sample(pulse, phase[:, None] + shifts[None, :] * unit)

        # aggressors at every launch delay
        delays = np.arange(0.0, unit - PHASE_STEP_S / 2, PHASE_STEP_S)
        upper_loss, lower_gain = [], []
        for wave in self.crosstalk[ctle]:
            times = phase[None, :] - delays[:, None]
            k = self.cursor_range(wave, times)
            crosstalk = self.sample(wave, times[:, :, None] + k[None, None, :] * unit)
            upper_loss.append(-np.minimum(crosstalk, 0).sum(axis=2))
            lower_gain.append(np.maximum(crosstalk, 0).sum(axis=2))
        self.cache[ctle] = (peak, offsets, shifts, cursors, delays, upper_loss, lower_gain)
        return self.cache[ctle]


def _corner(responses):
    return responses if isinstance(responses, Corner) else Corner(responses)


def _settings(ctle, dfe):
    if ctle not in range(SETTINGS):
        raise ModelError(f"CTLE code {ctle} is outside 0..{SETTINGS - 1}")
    if dfe not in range(TAPS):
        raise ModelError(f"DFE code {dfe} is outside 0..{TAPS - 1}")


# worst-case eye

class Eye:
    """Worst-case levels of one CTLE and DFE setting over sampling offsets from the pulse peak.

    offsets run over two UI around the peak. one_low and zero_high leave out the aggressors, whose
    worst effect at each launch delay (0 to 1 UI in 1 ps steps) is kept apart: upper_loss lowers the
    lowest one and lower_gain raises the highest zero.
    """

    def __init__(self, responses, ctle, dfe):
        _settings(ctle, dfe)
        corner = _corner(responses)
        self.corner = corner
        self.ctle, self.dfe = ctle, dfe
        self.peak, self.offsets, shifts, cursors, self.delays, self.upper_loss, self.lower_gain = corner.cursors(ctle)
        tap = float(corner.tap[ctle][dfe])

        # the tap acts on h1 only, so the worst one and zero are taken over the bit before, with
        # every other cursor at its worst, because the compression is monotonic
        main = cursors[:, shifts == 0][:, 0]
        first = cursors[:, shifts == 1][:, 0]
        others = cursors.copy()
        others[:, (shifts == 0) | (shifts == 1)] = 0.0
        low = main + np.minimum(others, 0).sum(axis=1)
        high = np.maximum(others, 0).sum(axis=1)
        squeeze = lambda victim: corner.compressed(ctle, victim)
        level = corner.baseline[ctle]
        self.one_low = level + np.minimum(squeeze(low) + tap, squeeze(low + first) - tap)
        self.zero_high = level + np.maximum(squeeze(high) + tap, squeeze(high + first) - tap)

        # the eye centre maps every sampling instant onto the bit it decides
        window = np.abs(self.offsets) <= corner.unit / 2
        opening = np.where(window, self.one_low - self.zero_high, -np.inf)
        self.centre = float(self.offsets[int(np.argmax(opening))])

    def window(self):
        return np.abs(self.offsets - self.centre) <= self.corner.unit / 2

    def levels(self, delays=None):
        """(one_low, zero_high) over the offsets with each aggressor launched at its delay (to 1 ps)."""
        one_low, zero_high = self.one_low.copy(), self.zero_high.copy()
        if delays is not None:
            if len(delays) != AGGRESSORS:
                raise ModelError(f"{AGGRESSORS} aggressor delays are needed")
            for aggressor, delay in enumerate(delays):
                index = self.delay_index(delay)
                one_low -= self.upper_loss[aggressor][index]
                zero_high += self.lower_gain[aggressor][index]
        return one_low, zero_high

    def delay_index(self, delay):
        unit = self.corner.unit
        wrapped = float(delay) % unit
        return int(round(wrapped / PHASE_STEP_S)) % self.delays.size

    def offset_of(self, instant):
        """Offset from the peak at which an absolute sampling instant (mod one UI) samples."""
        unit = self.corner.unit
        return (instant - self.peak - self.centre + unit / 2) % unit - unit / 2 + self.centre

    def height(self, one_low, zero_high, thresholds=None):
        """Worst-case height, the largest 2*min(upper, lower) in the window, worse of both paths.

        With thresholds None each path takes the centred threshold, so the height is the opening.
        """
        window = self.window()
        if thresholds is None:
            return float(np.max((one_low - zero_high)[window]))
        return min(float(np.max((2 * np.minimum(one_low - level, level - zero_high))[window]))
                   for level in thresholds)

    def paired_levels(self):
        """(one_low, zero_high) over the offsets for every pair of aggressor delays, one row a pair,
        and the (first, second) delays of each row."""
        count = self.delays.size
        one_low = self.one_low - self.upper_loss[0][:, None, :] - self.upper_loss[1][None, :, :]
        zero_high = self.zero_high + self.lower_gain[0][:, None, :] + self.lower_gain[1][None, :, :]
        first, second = np.meshgrid(self.delays, self.delays, indexing="ij")
        return (one_low.reshape(count * count, -1), zero_high.reshape(count * count, -1),
                np.stack([first.ravel(), second.ravel()], axis=1))

    def level_at(self, values, offset):
        """Levels over the offsets (last axis) linearly interpolated at one offset."""
        index = int(np.clip(np.searchsorted(self.offsets, offset) - 1, 0, self.offsets.size - 2))
        fraction = (offset - self.offsets[index]) / (self.offsets[index + 1] - self.offsets[index])
        return values[..., index] * (1 - fraction) + values[..., index + 1] * fraction

    def height_at(self, one_low, zero_high, offset, threshold=None):
        """Height at a sampling offset from the peak: 2*min(upper, lower) about threshold, or the
        opening when threshold is None. One height per row of levels."""
        low, high = self.level_at(one_low, offset), self.level_at(zero_high, offset)
        if threshold is None:
            return low - high
        return 2 * np.minimum(low - threshold, threshold - high)

    def centred_threshold(self, one_low, zero_high):
        index = int(np.argmax(np.where(self.window(), one_low - zero_high, -np.inf)))
        return float(one_low[index] + zero_high[index]) / 2

    def width(self, one_low, zero_high, threshold, clearance=0.0, at=None):
        """Width in seconds at threshold where both halves clear clearance, by eye_width about the
        sampling offset at (one width per row of levels), or about the widest opening when at is None."""
        slack = np.minimum(one_low - threshold, threshold - zero_high) - clearance
        slack = np.where(self.window(), slack, -np.inf)
        seed = int(np.argmax(slack)) if at is None else int(np.argmin(np.abs(self.offsets - at)))
        return _width(self.offsets, slack, seed)

    def instants(self, pi_code):
        """Sampling offsets from the peak of the even slicer (clk) and the odd slicer (clkb) at a code."""
        if pi_code not in range(CODES):
            raise ModelError(f"interpolator code {pi_code} is outside 0..{CODES - 1}")
        return tuple(float(self.offset_of(edges[pi_code])) for edges in (self.corner.clk, self.corner.clkb))


def _width(axis, slack, seed):
    try:
        return eye_width(axis, slack, seed)
    except EyeError as error:
        raise ModelError(str(error)) from error


def slicer_thresholds(responses, trims, ctle_offset):
    """(even, odd) thresholds in signal terms: the trim threshold less the DAC shift.

    A trim threshold means nothing without the lane's DAC code, so ctle_offset is required with trims.
    """
    corner = _corner(responses)
    if isinstance(trims, (str, bytes)) or not hasattr(trims, "__len__") or len(trims) != 2:
        raise ModelError(f"trims must be (even, odd), not {trims!r}")
    for code in trims:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 63:
            raise ModelError(f"trim code {code!r} is not a 6-bit code")
    if ctle_offset is None:
        raise ModelError("the lane's ctle_offset code is needed beside the trims")
    shift = corner.dac_shift(ctle_offset)
    return tuple(corner.threshold(code) - shift for code in trims)


def _thresholds(eye, one_low, zero_high, trims, ctle_offset):
    if trims is None:
        level = eye.centred_threshold(one_low, zero_high)
        return (level, level)
    return slicer_thresholds(eye.corner, trims, ctle_offset)


def worst_phases(responses, ctle, dfe, eye=None):
    """Launch delay of each aggressor (seconds, 0 to 1 UI) that closes the worst-case eye most.

    Both aggressors are searched together on a 1 ps grid, and the height is the opening at the best
    sampling offset. Returns ((delay_1, delay_2), height_without, height_with) with heights in volts.
    """
    eye = eye or Eye(responses, ctle, dfe)
    window = eye.window()
    opening = (eye.one_low - eye.zero_high)[window]
    closure = [(eye.upper_loss[index] + eye.lower_gain[index])[:, window] for index in range(AGGRESSORS)]
    heights = (opening[None, None, :] - closure[0][:, None, :] - closure[1][None, :, :]).max(axis=2)
    first, second = np.unravel_index(int(np.argmin(heights)), heights.shape)
    delays = (float(eye.delays[first]), float(eye.delays[second]))
    return delays, float(opening.max()), float(heights[first, second])


def crosstalk_closure(responses, ctle, dfe, eye=None, pi_code=None, delays=None):
    """Eye height lost to both aggressors at their worst phase, in percent of the height without them.

    With pi_code the height is the worse slicer's opening at the code's clk and clkb instants, with
    the aggressors at delays, or at the pair that closes it most there when delays is None. Without
    pi_code the height is the opening at the best phase and the aggressors are at worst_phases.
    """
    eye = eye or Eye(responses, ctle, dfe)
    if pi_code is None:
        _, clean, closed = worst_phases(responses, ctle, dfe, eye)
    else:
        instants = eye.instants(pi_code)
        clean = min(float(eye.height_at(eye.one_low, eye.zero_high, at)) for at in instants)
        one_low, zero_high = eye.levels(delays) if delays is not None else eye.paired_levels()[:2]
        closed = min(float(np.min(eye.height_at(one_low, zero_high, at))) for at in instants)
    if clean <= 0:
        raise ModelError(f"the eye is shut without aggressors at CTLE {ctle}, DFE {dfe}")
    return 100 * (clean - closed) / clean


def worst_eye(responses, ctle, dfe, trims=None, delays=None, noise_v=NOISE_V, q=Q, ctle_offset=None,
              pi_code=None):
    """Worst-case eye with the aggressors at delays.

    Without pi_code the eye is taken at the best phase, the aggressors at worst_phases when delays is
    None, and the threshold is the centred one when trims is None, else that of the trims and the DAC
    code. With pi_code each slicer is taken at its own instant (clk for the even slicer, clkb for the
    odd one) and the threshold of its trim, which is then required. Each figure then takes the
    aggressors at the pair of delays that is worst for it at those instants when delays is None,
    because the pair found at the best phase is not the worst one elsewhere.

    Returns a dict: height_v, width_ui (at the threshold), width_ber_ui (both halves clear q*noise_v),
    each the worse slicer's, widths_ui and widths_ber_ui per slicer (even, odd), thresholds_v (even,
    odd), delays_s, centre_s (best sampling instant after a bit's launch), and with pi_code
    instants_s (each slicer's sampling offset from the eye centre), height_delays_s (the pair that
    sets height_v) and width_delays_s (the pair that sets each slicer's widths_ber_ui).
    """
    eye = Eye(responses, ctle, dfe)
    unit = eye.corner.unit
    if pi_code is None:
        if delays is None:
            delays = worst_phases(responses, ctle, dfe, eye)[0]
        one_low, zero_high = eye.levels(delays)
        thresholds = _thresholds(eye, one_low, zero_high, trims, ctle_offset)
        widths = tuple(eye.width(one_low, zero_high, level) / unit for level in thresholds)
        clear = tuple(eye.width(one_low, zero_high, level, q * noise_v) / unit for level in thresholds)
        return {
            "height_v": eye.height(one_low, zero_high, None if trims is None else thresholds),
            "width_ui": min(widths), "width_ber_ui": min(clear), "widths_ui": widths, "widths_ber_ui": clear,
            "thresholds_v": thresholds, "delays_s": tuple(delays), "centre_s": eye.peak + eye.centre,
        }

    if trims is None:
        raise ModelError("an eye at an interpolator code is taken at the trained thresholds, so trims are needed")
    thresholds = slicer_thresholds(eye.corner, trims, ctle_offset)
    instants = eye.instants(pi_code)
    if delays is None:
        one_low, zero_high, pairs = eye.paired_levels()
    else:
        if len(delays) != AGGRESSORS:
            raise ModelError(f"{AGGRESSORS} aggressor delays are needed")
        one_low, zero_high = (level[None, :] for level in eye.levels(delays))
        pairs = np.array([tuple(delays)], dtype=float)

    # worst pair per slicer and figure
    heights = [eye.height_at(one_low, zero_high, at, level) for at, level in zip(instants, thresholds)]
    widths = [eye.width(one_low, zero_high, level, at=at) / unit for at, level in zip(instants, thresholds)]
    clear = [eye.width(one_low, zero_high, level, q * noise_v, at) / unit
             for at, level in zip(instants, thresholds)]
    lower = int(np.argmin([np.min(row) for row in heights]))
    return {
        "height_v": float(np.min(heights[lower])),
        "width_ui": min(float(np.min(row)) for row in widths),
        "width_ber_ui": min(float(np.min(row)) for row in clear),
        "widths_ui": tuple(float(np.min(row)) for row in widths),
        "widths_ber_ui": tuple(float(np.min(row)) for row in clear),
        "thresholds_v": thresholds,
        "delays_s": None if delays is None else tuple(delays),
        "centre_s": eye.peak + eye.centre,
        "instants_s": tuple(at - eye.centre for at in instants),
        "height_delays_s": tuple(pairs[int(np.argmin(heights[lower]))]),
        "width_delays_s": tuple(tuple(pairs[int(np.argmin(row))]) for row in clear),
    }


def choose_settings(responses):
    """CTLE and DFE codes with the largest worst-case eye height, aggressors at their worst phase.

    Ties go to the lower CTLE code, then the lower DFE code.
    """
    corner = _corner(responses)
    best = None
    for ctle in range(SETTINGS):
        for dfe in range(TAPS):
            height = worst_phases(corner, ctle, dfe)[2]
            if best is None or height > best[0]:
                best = (height, ctle, dfe)
    return best[1], best[2]


# clock terms

def duty_errors(responses):
    """(t_clkb - t_clk)/period - 0.5 per interpolator code."""
    corner = _corner(responses)
    return np.mod(corner.clkb - corner.clk, corner.period) / corner.period - 0.5


def interpolator_inl(responses):
    """Worst |error| in seconds of the clk edges against ideal steps of period/32, mean offset removed."""
    corner = _corner(responses)
    period = corner.period
    error = corner.clk - np.arange(CODES) * period / CODES
    error = np.mod(error - error[0] + period / 2, period) - period / 2
    error -= error.mean()
    return float(np.max(np.abs(error)))


def interpolator_steps(responses):
    """Steps in seconds between adjacent codes, code 31 to code 0 included, of clk and of clkb.

    Each step is taken modulo the period into -period/2..period/2, and the 32 steps of each clock
    must add up to exactly one period, or the table does not sweep the period once.
    """
    corner = _corner(responses)
    period = corner.period
    steps = []
    for name, edges in (("clk_s", corner.clk), ("clkb_s", corner.clkb)):
        step = np.mod(np.roll(edges, -1) - edges + period / 2, period) - period / 2
        if abs(step.sum() - period) > 1e-3 * period:
            raise ModelError(f"clock.{name} turns {step.sum() / period:.2f} periods over the {CODES} codes, not one")
        steps.append(step)
    return tuple(steps)


def largest_steps(responses):
    """Largest step in seconds between adjacent codes of clk and of clkb, either way."""
    return tuple(float(np.max(np.abs(step))) for step in interpolator_steps(responses))


# interpolator codes

def open_codes(responses, ctle, dfe, trims=None, delays=None, noise_v=NOISE_V, q=Q, ctle_offset=None):
    """Interpolator codes at which both slicers sample inside the worst-case eye at 1e-12."""
    eye = Eye(responses, ctle, dfe)
    corner = eye.corner
    if delays is None:
        delays = worst_phases(corner, ctle, dfe, eye)[0]
    one_low, zero_high = eye.levels(delays)
    thresholds = _thresholds(eye, one_low, zero_high, trims, ctle_offset)
    result = np.ones(CODES, dtype=bool)
    for edges, level in ((corner.clk, thresholds[0]), (corner.clkb, thresholds[1])):
        offsets = eye.offset_of(edges)
        upper = np.interp(offsets, eye.offsets, one_low) - level
        lower = level - np.interp(offsets, eye.offsets, zero_high)
        result &= np.minimum(upper, lower) >= q * noise_v
    return result


def widest_run(flags):
    """(start, length) of the widest circular run of True, found as read centring finds it.

    The codes are scanned twice round from code 0, and a run replaces the best one only when it is
    longer, so of two equal runs the one that ends first in the scan is kept.
    """
    flags = np.asarray(flags, dtype=bool)
    count = flags.size
    if not flags.any():
        raise ModelError("no code is open")
    length, best = 0, (0, -1)
    for index in range(2 * count):
        length = min(length + 1, count) if flags[index % count] else 0
        if length > best[0]:
            best = (length, index)
    length, end = best
    return (end - length + 1) % count, length


def best_code(responses, ctle, dfe, trims=None, delays=None, noise_v=NOISE_V, q=Q, ctle_offset=None):
    """Interpolator code at the centre of the widest circular run of open codes, as read centring finds it.

    32 codes span two UI, so a code counts as open only when the code one UI later (c + 16) is open
    too, and the widest circular run of the 16 folded codes is centred (the upper middle code of a run
    of even length). The model samples in absolute time, so of c and c + 16 it takes the one at which
    the even slicer decides the bits launched with the rising WCK edges (even bits); read centring
    itself returns c, and both sample the same eye. Raises ModelError when no code is open.
    """
    flags = np.asarray(open_codes(responses, ctle, dfe, trims, delays, noise_v, q, ctle_offset), dtype=bool)
    half = CODES // 2
    folded = flags[:half] & flags[half:]
    if not folded.any():
        raise ModelError(f"no interpolator code opens the eye at 1e-12 one UI apart (CTLE {ctle}, DFE {dfe})")
    start, length = widest_run(folded)
    centre = (start + length - 1 - (length - 1) // 2) % half
    receiver = Receiver(responses, ctle, dfe)
    return centre if receiver.phases(centre)[0] == 0 else centre + half


# timing margin

def margin(responses, ctle, dfe, pi_code=None, trims=None, delays=None, noise_v=NOISE_V,
           jitter_s=JITTER_S, q=Q, ctle_offset=None):
    """Timing margin at 1e-12 and its terms, in UI, at the trained thresholds.

    Per slicer, margin = eye width at 1e-12 - rj - dce - inl - step, and margin_ui with its terms is
    the worse slicer's. The eye width is that of worst_eye at the slicer's threshold from trims and
    the DAC code, where both halves clear q*noise_v, about the slicer's instant at pi_code (about the
    widest opening when pi_code is None). With pi_code and delays None the aggressors take the pair
    of delays that narrows it most. The duty-cycle term is the error at pi_code, or the worst over
    all codes when pi_code is None. The step term is twice the largest measured step of the slicer's
    own clock.
    """
    if trims is None or ctle_offset is None:
        raise ModelError("the margin is taken at the trained thresholds, so trims and ctle_offset are needed")
    corner = _corner(responses)
    unit, period = corner.unit, corner.period
    eye = worst_eye(corner, ctle, dfe, trims, delays, noise_v, q, ctle_offset, pi_code)
    errors = duty_errors(corner)
    duty = float(errors[pi_code]) if pi_code is not None else float(errors[np.argmax(np.abs(errors))])
    inl = interpolator_inl(corner)
    steps = largest_steps(corner)
    common = {
        "margin_rj_ui": 2 * q * jitter_s / unit,
        "margin_dce_ui": abs(duty) * period / unit,
        "margin_inl_ui": 2 * inl / unit,
    }

    # read centring places both edges of the open run to a step and then rounds its centre, so the
    # chosen code can sit a full step off the eye centre on either side. The steps are uneven, so
    # each slicer is charged the largest step of its own clock.
    slicers = []
    for width, step in zip(eye["widths_ber_ui"], steps):
        terms = {"margin_eye_width_ui": width, **common, "margin_step_ui": 2 * step / unit}
        slicers.append((width - sum(value for name, value in terms.items() if name != "margin_eye_width_ui"), terms))
    worse = min(range(2), key=lambda index: slicers[index][0])
    result = {"margin_ui": slicers[worse][0]}
    result.update(slicers[worse][1])
    result.update({
        "margin_even_ui": slicers[0][0], "margin_odd_ui": slicers[1][0], "steps_s": steps,
        "eye_height_v": eye["height_v"], "eye_width_ui": eye["width_ui"], "thresholds_v": eye["thresholds_v"],
        "delays_s": eye["delays_s"], "duty_error": duty, "inl_s": inl,
    })
    if pi_code is not None:
        result["sampling_offset_ui"] = sampling_offset(corner, ctle, dfe, pi_code) / unit
        result["margin_delays_s"] = eye["width_delays_s"][worse]
        result["height_delays_s"] = eye["height_delays_s"]
    return result


def sampling_offset(responses, ctle, dfe, pi_code):
    """Larger distance in seconds of the two slicers' sampling instants from the eye centre."""
    if pi_code not in range(CODES):
        raise ModelError(f"interpolator code {pi_code} is outside 0..{CODES - 1}")
    eye = Eye(responses, ctle, dfe)
    corner = eye.corner
    return max(abs(float(eye.offset_of(edge)) - eye.centre) for edge in (corner.clk[pi_code], corner.clkb[pi_code]))


# bit-level receiver

def _stream(corner, wave, phases, bits, count, hold=False):
    """Sum over bits m of wave(phase + (n - m)*UI) for n < count, one column per phase.

    The stream is zero before its first bit. Past its last bit it holds that bit when hold is set,
    else it is zero.
    """
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    shifts = corner.cursor_range(wave, phases)
    first, last = int(shifts[0]), int(shifts[-1])
    cursors = corner.sample(wave, phases[:, None] + shifts[None, :] * corner.unit)

    # bits from index -last to count - 1 - first
    extended = np.zeros(count + last - first, dtype=float)
    known = bits[:max(0, count - first)]
    extended[last:last + known.size] = known
    if hold and last + known.size < extended.size:
        extended[last + known.size:] = bits[-1]

    columns = np.empty((count, phases.size))
    for index, kernel in enumerate(cursors):
        columns[:, index] = np.convolve(extended, kernel)[last - first:last - first + count]
    return columns


def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0 or not np.isin(array, (0, 1)).all():
        raise ModelError(f"{name} must be a non-empty sequence of 0 and 1")
    return array.astype(np.int8)


class Receiver:
    """Decisions of both slicers of one lane on the model, one per bit, in time order.

    Each bit n is decided by the slicer whose sampling instant falls within half a UI of the bit's
    eye centre, so decisions[0] is bit 0 (latency_bits 0) and first_path names its slicer. Each call
    is a stream of its own, preceded by zeros. The noise continues from one call to the next.
    """

    def __init__(self, responses, ctle=3, dfe=9, offsets=(0.0, 0.0), noise_v=1e-3, seed=1, mid_shift_v=0.0):
        self.corner = _corner(responses)
        _settings(ctle, dfe)
        if len(offsets) != 2:
            raise ModelError("offsets must be (even, odd)")
        self.ctle, self.dfe = ctle, dfe
        self.offsets = tuple(float(value) for value in offsets)
        self.noise_v = float(noise_v)
        self.mid_shift_v = float(mid_shift_v)
        self.rng = np.random.default_rng(seed)
        eye = Eye(self.corner, ctle, dfe)
        self.centre = eye.peak + eye.centre
        self.tap = float(self.corner.tap[ctle][dfe])
        self.first_path = None
        self.latency_bits = None

    def phases(self, pi_code):
        """(parity of the bits that the even slicer decides, sampling time of the even slicer after the
        launch of its bit, the same for the odd slicer)."""
        if pi_code not in range(CODES):
            raise ModelError(f"interpolator code {pi_code} is outside 0..{CODES - 1}")
        unit = self.corner.unit
        even = int(round((self.corner.clk[pi_code] - self.centre) / unit))
        odd_time = (self.corner.clkb[pi_code] - self.centre) / unit
        # the odd slicer takes the other parity, the nearer of the two candidates
        odd = 2 * int(round((odd_time - (even + 1)) / 2)) + even + 1
        return even % 2, self.corner.clk[pi_code] - even * unit, self.corner.clkb[pi_code] - odd * unit

    def decide(self, bits, pi_code, trims=(31, 31), cal=False, aggressors=None, ctle_offset=None, dfe=None):
        """Decisions (int8) for the sent bits; aggressors is a sequence of (bits, delay_s), one per aggressor.

        ctle_offset is the lane's DAC code (None for no DAC), which raises both paths' levels by its
        shift. dfe is the tap code that the lane receives, the receiver's own when None. In cal mode the
        bits only set the count: the summer sits at cal_v, measured with the tap at code 0, plus the DAC
        shift, and only a tap code other than 0 feeds back. Before the first bit both slicers have
        decided on the idle level (all zeros, or the calibration level) for a few bits without noise,
        which sets the first tap.
        """
        bits = _bits(bits, "bits")
        count = bits.size
        corner, ctle = self.corner, self.ctle
        parity, even_phase, odd_phase = self.phases(pi_code)
        if len(trims) != 2:
            raise ModelError("trims must be (even, odd)")
        if dfe is None:
            dfe = self.dfe
        _settings(ctle, dfe)
        shift = 0.0 if ctle_offset is None else corner.dac_shift(ctle_offset)
        path = (np.arange(count) + parity) % 2
        path_limits = np.array([corner.threshold(trims[0]) + self.offsets[0],
                                corner.threshold(trims[1]) + self.offsets[1]])
        limits = path_limits[path]

        if cal:
            idle = corner.cal[ctle] + shift
            level = np.full(count, idle)
            tap = float(corner.tap[ctle][dfe]) if dfe else 0.0
        else:
            idle = corner.baseline[ctle] + self.mid_shift_v + shift
            columns = corner.compressed(ctle, _stream(corner, corner.pulse[ctle], (even_phase, odd_phase), bits,
                                                      count))
            if aggressors is not None:
                if len(aggressors) > AGGRESSORS:
                    raise ModelError(f"at most {AGGRESSORS} aggressors")
                for index, (pattern, delay) in enumerate(aggressors):
                    pattern = _bits(pattern, f"aggressor {index + 1} bits")
                    columns += _stream(corner, corner.crosstalk[ctle][index],
                                       (even_phase - delay, odd_phase - delay), pattern, count)
            level = idle + columns[np.arange(count), path]
            tap = float(corner.tap[ctle][dfe])
        slack = level - limits
        if self.noise_v > 0:
            slack = slack + self.noise_v * self.rng.standard_normal(count)

        previous = 0
        for index in range(-WARM_UP_BITS, 0):
            limit = path_limits[(index + parity) % 2]
            previous = 1 if idle - limit + (tap if previous == 0 else -tap) > 0 else 0
        decisions = np.empty(count, dtype=np.int8)
        for index, value in enumerate(slack.tolist()):
            previous = 1 if value + (tap if previous == 0 else -tap) > 0 else 0
            decisions[index] = previous
        self.first_path = "even" if parity == 0 else "odd"
        self.latency_bits = 0
        return decisions


# the transistor lane's own pattern

def pattern_eye(responses, ctle, dfe, pi_code, trims, victim_bits, aggressor_bits=(), aggressor_delays=(),
                skip=24, ctle_offset=None, halves=False):
    """Eye height (V) and width (UI) for an exact pattern at the slicer clock edge about the threshold
    of the trims and the DAC code.

    Height is 2*min(lowest one - threshold, threshold - highest zero) at the edge, and the width is
    eye_width about the edge, where every one is above and every zero below the threshold. Bits
    before skip are left out, the patterns hold their last bit afterwards as the far-end sources do,
    and the tap follows the sent bits. The worse of the two slicers is returned. With halves, a
    third item gives each slicer's upper half (lowest one less threshold) and lower half
    (threshold less highest zero) at the edge, as {"even": (upper, lower), "odd": (upper, lower)}.
    """
    corner = _corner(responses)
    receiver = Receiver(corner, ctle, dfe, noise_v=0.0)
    victim = _bits(victim_bits, "victim bits")
    count = victim.size
    if count < skip + 8:
        raise ModelError("the victim pattern is too short for an eye")
    if len(aggressor_bits) != len(aggressor_delays):
        raise ModelError("one delay is needed for every aggressor pattern")
    parity, even_phase, odd_phase = receiver.phases(pi_code)
    thresholds = slicer_thresholds(corner, trims, ctle_offset)
    unit = corner.unit
    reach = int(math.ceil(unit / PATTERN_STEP_S))
    offsets = PATTERN_STEP_S * np.arange(-reach, reach + 1)
    centre = reach
    previous = np.concatenate(([0], victim[:-1]))
    tap = receiver.tap * (1 - 2 * previous)

    heights, widths, parts = [], [], {}
    for slicer, phase in enumerate((even_phase, odd_phase)):
        rows = np.arange(skip, count)
        rows = rows[(rows + parity) % 2 == slicer]
        level = corner.compressed(ctle, _stream(corner, corner.pulse[ctle], phase + offsets, victim, count, hold=True))
        for index, (pattern, delay) in enumerate(zip(aggressor_bits, aggressor_delays)):
            pattern = _bits(pattern, f"aggressor {index + 1} bits")
            level += _stream(corner, corner.crosstalk[ctle][index], phase - delay + offsets, pattern, count, hold=True)
        level = corner.baseline[ctle] + tap[:, None] + level
        level = level[rows]
        ones = victim[rows] == 1
        if ones.all() or not ones.any():
            raise ModelError("the pattern gives one slicer only ones or only zeros")
        threshold = thresholds[slicer]
        upper = level[ones].min(axis=0) - threshold
        lower = threshold - level[~ones].max(axis=0)
        slack = np.minimum(upper, lower)
        heights.append(2 * float(slack[centre]))
        widths.append(_width(offsets, slack, centre) / unit)
        parts[("even", "odd")[slicer]] = (float(upper[centre]), float(lower[centre]))
    if halves:
        return min(heights), min(widths), parts
    return min(heights), min(widths)


def pattern_levels(responses, ctle, dfe, pi_code, bits, mid_shift_v=0.0, skip=24):
    """Per slicer (even, odd), the lowest one and the highest zero at the summer for an exact pattern.

    The levels are taken at each slicer's clock edge with the tap following the sent bits, the signal
    mid-level moved by mid_shift_v and no DAC shift. Bits before skip are left out.
    """
    corner = _corner(responses)
    receiver = Receiver(corner, ctle, dfe, noise_v=0.0)
    victim = _bits(bits, "bits")
    count = victim.size
    if count < skip + 8:
        raise ModelError("the pattern is too short for its levels")
    parity, even_phase, odd_phase = receiver.phases(pi_code)
    previous = np.concatenate(([0], victim[:-1]))
    tap = receiver.tap * (1 - 2 * previous)
    columns = corner.compressed(ctle, _stream(corner, corner.pulse[ctle], (even_phase, odd_phase), victim, count))
    levels = []
    for slicer in range(2):
        rows = np.arange(skip, count)
        rows = rows[(rows + parity) % 2 == slicer]
        level = corner.baseline[ctle] + mid_shift_v + tap[rows] + columns[rows, slicer]
        ones = victim[rows] == 1
        if ones.all() or not ones.any():
            raise ModelError("the pattern gives one slicer only ones or only zeros")
        levels.append((float(level[ones].min()), float(level[~ones].max())))
    return tuple(levels)


# printing

def report(responses, ctle=None, dfe=None, pi_code=None, trims=None, ctle_offset=None):
    """Model figures as "name = number" lines at the trained trims and DAC code.

    Codes left as None are chosen by the model: choose_settings for CTLE and DFE, best_code at the
    trims for the interpolator. The margin, eye height, eye width and crosstalk closure are taken at
    pi_code's clk and clkb instants and at each slicer's threshold, each with the aggressors at the
    pair of delays that is worst for it there. The thresholds are printed in signal terms (trim
    threshold less the DAC shift). aggressor_delay_1_ps and aggressor_delay_2_ps are worst_phases,
    at which the lane launches its aggressors.
    """
    if trims is None or ctle_offset is None:
        raise ModelError("the report is taken at the trained thresholds, so trims and ctle_offset are needed")
    corner = _corner(responses)
    thresholds = slicer_thresholds(corner, trims, ctle_offset)
    if ctle is None or dfe is None:
        ctle, dfe = choose_settings(corner)
    eye = Eye(corner, ctle, dfe)
    delays, _, _ = worst_phases(corner, ctle, dfe, eye)
    if pi_code is None:
        pi_code = best_code(corner, ctle, dfe, trims, delays, ctle_offset=ctle_offset)
    closure = crosstalk_closure(corner, ctle, dfe, eye, pi_code)
    figures = margin(corner, ctle, dfe, pi_code, trims, ctle_offset=ctle_offset)
    lines = [
        f"ctle_code = {ctle}",
        f"dfe_code = {dfe}",
        f"pi_code = {pi_code}",
        f"threshold_even_mv = {thresholds[0] * 1e3:.2f}",
        f"threshold_odd_mv = {thresholds[1] * 1e3:.2f}",
        f"margin_ui = {figures['margin_ui']:.4f}",
    ]
    lines += [f"{name} = {figures[name]:.4f}" for name in
              ("margin_eye_width_ui", "margin_rj_ui", "margin_dce_ui", "margin_inl_ui", "margin_step_ui",
               "margin_even_ui", "margin_odd_ui")]
    lines += [
        f"step_even_ps = {figures['steps_s'][0] * 1e12:.2f}",
        f"step_odd_ps = {figures['steps_s'][1] * 1e12:.2f}",
        f"crosstalk_closure_pct = {closure:.2f}",
        f"eye_height_mv = {figures['eye_height_v'] * 1e3:.2f}",
        f"eye_width_ui = {figures['eye_width_ui']:.4f}",
        f"sampling_offset_ui = {figures['sampling_offset_ui']:.4f}",
        f"duty_error_pct = {figures['duty_error'] * 100:.3f}",
        f"inl_deg = {figures['inl_s'] / corner.period * 360:.2f}",
        f"aggressor_delay_1_ps = {delays[0] * 1e12:.1f}",
        f"aggressor_delay_2_ps = {delays[1] * 1e12:.1f}",
        f"margin_delay_1_ps = {figures['margin_delays_s'][0] * 1e12:.1f}",
        f"margin_delay_2_ps = {figures['margin_delays_s'][1] * 1e12:.1f}",
        f"height_delay_1_ps = {figures['height_delays_s'][0] * 1e12:.1f}",
        f"height_delay_2_ps = {figures['height_delays_s'][1] * 1e12:.1f}",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="peak-distortion model figures from a responses file")
    parser.add_argument("responses")
    parser.add_argument("--code", type=int, default=None, help="interpolator code (default: best_code)")
    parser.add_argument("--ctle", type=int, default=None)
    parser.add_argument("--dfe", type=int, default=None)
    parser.add_argument("--trims", type=int, nargs=2, required=True, metavar=("EVEN", "ODD"))
    parser.add_argument("--ctle-offset", type=int, required=True, help="the lane's DAC code")
    args = parser.parse_args(argv)
    try:
        responses = load(args.responses)
        for line in report(responses, args.ctle, args.dfe, args.code, args.trims, args.ctle_offset):
            print(line)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
