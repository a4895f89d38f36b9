import json
from pathlib import Path

import numpy as np

UNIT = 1 / 12e9
PERIOD = 2 * UNIT
GRID = 0.5e-12
CODES = 32

# cursors (pre, main, post, second post) per CTLE setting, volts at the summer
SETTINGS = [
    {-1: 0.006, 0: 0.085, 1: 0.055, 2: 0.025},
    {-1: 0.009, 0: 0.105, 1: 0.048, 2: 0.016},
    {-1: 0.012, 0: 0.120, 1: 0.040, 2: 0.010},
    {-1: 0.025, 0: 0.115, 1: 0.030, 2: 0.004},
]


def raised_cosine(x, rolloff=1.0):
    """Nyquist pulse in units of UI: 1 at 0 and exactly 0 at every other whole UI."""
    x = np.asarray(x, dtype=float)
    edge = np.isclose(np.abs(2 * rolloff * x), 1.0)
    safe = np.where(edge, 0.0, x)
    shape = np.sinc(safe) * np.cos(np.pi * rolloff * safe) / (1 - (2 * rolloff * safe) ** 2)
    return np.where(edge, rolloff / 2 * np.sin(np.pi / (2 * rolloff)), shape)


def pulse_wave(cursors, peak_s, samples, unit=UNIT, grid=GRID, rolloff=1.0):
    time = np.arange(samples) * grid
    wave = np.zeros(samples)
    for offset, value in cursors.items():
        wave += value * raised_cosine((time - peak_s - offset * unit) / unit, rolloff)
    return wave


def tail_wave(amplitude, decay_ui, peak_s, samples, unit=UNIT, grid=GRID):
    """A slow undershoot after the peak: -amplitude*(1 - exp(-x))*exp(-x/decay_ui), x in UI after peak_s."""
    time = np.arange(samples) * grid
    x = np.maximum((time - peak_s) / unit, 0.0)
    return -amplitude * (1 - np.exp(-x)) * np.exp(-x / decay_ui)


def crosstalk_wave(amplitude, peak_s, samples, unit=UNIT, grid=GRID):
    """A doublet: a lobe of +amplitude half a UI before peak_s and -amplitude half a UI after."""
    time = np.arange(samples) * grid
    x = (time - peak_s) / unit
    return amplitude * (raised_cosine(x + 0.5) - raised_cosine(x - 0.5))


def synthetic_responses(cursors=None, settings=None, peak_s=300e-12, length_ui=24, rolloff=1.0,
                        mid_v=0.0, tap_step_v=2.5e-3, crosstalk_v=(0.008, 0.005), crosstalk_peak_s=None,
                        centre_code=8, clock_delay_s=0.0, duty_error=0.0, inl_s=0.0, cal_v=0.0,
                        trim_step_v=3.8e-3, trim_centre=31.5, trim_codes=None, dac_step_v=9.5e-3,
                        dac_bow_v=0.0, tail_v=0.0, tail_ui=9.8, corner="tt"):
    """Responses in the format that sharpread.characterise writes, with known answers.

    Every CTLE setting gets cursors (offset in UI -> volts) on a raised-cosine pulse peaking at
    peak_s, so the pulse sampled at peak_s + k*UI gives the cursors exactly. cursors applies one set
    to all four settings, settings gives four sets. The signal mid-level sits at mid_v. Code
    centre_code puts the clk edge on the pulse peak, each code moves it by period/32, and inl_s adds a
    sine of one period over the 32 codes (so codes c and c + 16 differ). crosstalk_peak_s is one time
    for both aggressors or one each. duty_error is
    (t_clkb - t_clk)/period - 0.5. The trim table is linear, threshold 0 V at trim_centre, and a
    higher code lowers the threshold. The DAC table rises by dac_step_v a value, plus a bow of
    dac_bow_v * (value/31)**2 * sign(value) (0 at value 0 and dac_bow_v at both ends, same sign as
    the value), so with dac_bow_v set volts and values are not proportional. tail_v adds tail_wave to
    every pulse, and the all-ones level then counts the tail's cursors inside the record, so the model
    fits no compression to it.
    """
    if settings is None:
        settings = [dict(cursors) for _ in range(4)] if cursors is not None else [dict(item) for item in SETTINGS]
    if len(settings) != 4:
        raise ValueError("four CTLE settings are needed")
    samples = int(round(length_ui * UNIT / GRID))
    if crosstalk_peak_s is None:
        crosstalk_peak_s = peak_s
    peaks = np.broadcast_to(np.asarray(crosstalk_peak_s, dtype=float), (len(crosstalk_v),))

    entries = []
    for code, setting in enumerate(settings):
        pulse = pulse_wave(setting, peak_s, samples, rolloff=rolloff)
        total = float(sum(setting.values()))
        if tail_v:
            tail = tail_wave(tail_v, tail_ui, peak_s, samples)
            pulse += tail
            after = np.arange(1, int((samples * GRID - peak_s) / UNIT) + 1)
            total += float(np.interp(peak_s + after * UNIT, np.arange(samples) * GRID, tail).sum())
        baseline = mid_v - total / 2
        entries.append({
            "ctle": code,
            "baseline_v": baseline,
            "top_v": baseline + total,
            "cal_v": cal_v,
            "pulse_v": pulse.tolist(),
            "crosstalk_v": [crosstalk_wave(amplitude, peak, samples).tolist()
                            for amplitude, peak in zip(crosstalk_v, peaks)],
            "tap_v": [step * tap_step_v for step in range(16)],
        })

    # clock edges
    codes = np.arange(CODES)
    clk = peak_s + (codes - centre_code) * PERIOD / CODES + clock_delay_s + inl_s * np.sin(2 * np.pi * codes / CODES)
    clkb = clk + PERIOD * (0.5 + duty_error)

    if trim_codes is None:
        trim_codes = list(range(0, 64, 8)) + [63]
    thresholds = [-(code - trim_centre) * trim_step_v for code in trim_codes]

    values = np.arange(-31, 32)
    shifts = values * dac_step_v + dac_bow_v * (values / 31) ** 2 * np.sign(values)

    return {
        "generator": "synthetic responses with known answers, tests/model_synthetic.py",
        "corner": {"name": corner, "process": corner, "vdd": 0.7, "temp": 25, "res_scale": 1.0,
                   "cap_scale": 1.0, "wire_cap": 1.5e-16},
        "unit_s": UNIT,
        "period_s": PERIOD,
        "grid_s": GRID,
        "settings": entries,
        "clock": {
            "clk_s": np.mod(clk, PERIOD).tolist(),
            "clkb_s": np.mod(clkb, PERIOD).tolist(),
            "dll_ctrl_v": 0.4,
            "dcc_ctrl_v": [0.35] * CODES,
        },
        "trim": {"code": list(trim_codes), "threshold_v": thresholds},
        "ctle_offset": {"value": values.tolist(), "shift_v": shifts.tolist()},
    }


def write_responses(path, **options):
    """Write synthetic responses as a JSON file and return the dict."""
    responses = synthetic_responses(**options)
    Path(path).write_text(json.dumps(responses))
    return responses
