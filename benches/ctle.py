import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sharpread import spice  # noqa: E402

CELLS = ["circuits/rx_term.sp", "circuits/vref_gen.sp", "circuits/bias_gen.sp", "circuits/ctle.sp"]
SUMMER = "circuits/dfe_summer.sp"
RATIO = 19.9 / 24.0
SOURCE_OHMS = 40.0
SWING = 0.24
UI = 1 / 12e9
EDGE = 15e-12
BITS = 48
SKIP = 8
BOOST_HZ = 6e9
LOW = -0.18
HIGH = 0.14
DAC_TOP = 31


def prbs7(count, seed=0x7F):
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def _checked(*arrays):
    for array in arrays:
        if len(array) < 3 or not np.all(np.isfinite(array)):
            raise ValueError("need at least three finite samples")
    if len({len(array) for array in arrays}) != 1:
        raise ValueError("arrays differ in length")


def boost_db(freq, gain, at=BOOST_HZ):
    """Gain at a frequency over the gain at the lowest frequency, in dB."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, float)
    _checked(freq, gain)
    if np.any(np.diff(freq) <= 0) or not freq[0] < at <= freq[-1]:
        raise ValueError("frequency must rise and span the boost frequency")
    if np.any(gain <= 0):
        raise ValueError("gain magnitude must be positive")
    return 20 * np.log10(np.interp(at, freq, gain) / gain[0])


def incremental_gain(vin, vout, at):
    """Slope dvout/dvin at one input level of a swept transfer curve."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    _checked(vin, vout)
    if np.any(np.diff(vin) <= 0) or not vin[0] <= at <= vin[-1]:
        raise ValueError("input must rise and span the requested level")
    return float(np.interp(at, vin, np.gradient(vout, vin)))


def compression_pct(vin, vout, at, center=0.0):
    """Incremental gain lost at one level relative to the center, in percent."""
    return 100 * (1 - incremental_gain(vin, vout, at) / incremental_gain(vin, vout, center))


def eye_levels(time, diff, bits, ui, skip):
    """Bit-center samples of a differential waveform at the phase that opens the eye most."""
    time, diff = np.asarray(time, float), np.asarray(diff, float)
    _checked(time, diff)
    bits = np.asarray(bits)
    if len(bits) <= skip + 2 or time[-1] < len(bits) * ui * (1 - 1e-6):
        raise ValueError("waveform too short for the pattern")
    best = None
    last = len(bits) - 2
    for phase in np.arange(0, 1.5 * ui, ui / 64):
        samples = np.interp(np.arange(skip, last) * ui + phase, time, diff)
        chosen = bits[skip:last]
        if chosen.min() == chosen.max():
            raise ValueError("pattern needs both ones and zeros")
        ones, zeros = samples[chosen == 1], samples[chosen == 0]
        eye = ones.min() - zeros.max()
        if best is None or eye > best["eye"]:
            best = {"phase": phase, "eye": eye, "one": ones.mean(), "zero": zeros.mean(),
                    "one_min": ones.min(), "zero_max": zeros.max()}
    return best


def pattern_source(bits, low, ui, edge):
    points = [(0.0, 0.0 if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * ui - edge / 2
            points.append((start, points[-1][1]))
            points.append((start + edge, 0.0 if bits[index] else low))
    points.append((len(bits) * ui + ui, points[-1][1]))
    return "pwl(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in points) + ")"


def with_loads(netlist, root=ROOT):
    """The cells' netlist with rx_term and dfe_summer added from their schematics when absent."""
    for name, path in (("rx_term", CELLS[0]), ("dfe_summer", SUMMER)):
        if f".subckt {name} " in netlist.lower():
            continue
        source = Path(root, path)
        if not source.exists():
            raise spice.SimulationError(f"{source} is missing, so the bench has no {name} to load the CTLE")
        netlist += "\n" + source.read_text()
    return netlist


def dac_code(value):
    """Sign and magnitude code of a signed offset value, bit 5 the sign."""
    if int(value) != value or not -DAC_TOP <= value <= DAC_TOP:
        raise ValueError(f"offset value {value} is outside -{DAC_TOP}..{DAC_TOP}")
    value = int(value)
    return abs(value) | (32 if value < 0 else 0)


def dac_shift(values, outputs):
    """Output at each signed value less the output at value 0, in value order."""
    values, outputs = np.asarray(values), np.asarray(outputs, float)
    expected = np.arange(-DAC_TOP, DAC_TOP + 1)
    if values.shape != expected.shape or sorted(values.tolist()) != expected.tolist():
        raise ValueError(f"need every value from -{DAC_TOP} to {DAC_TOP} once")
    if outputs.shape != values.shape or not np.all(np.isfinite(outputs)):
        raise ValueError("need one finite output for each value")
    order = np.argsort(values)
    outputs = outputs[order]
    return outputs - outputs[DAC_TOP]


def dac_steps(shift):
    """Mean, largest and smallest step of a shift over all values, and the worst step in mean steps.

    A shift that falls keeps its negative mean and smallest step, so a swapped sign fails the
    monotonic check instead of stopping the bench.
    """
    shift = np.asarray(shift, float)
    if shift.shape != (2 * DAC_TOP + 1,) or not np.all(np.isfinite(shift)):
        raise ValueError(f"need {2 * DAC_TOP + 1} finite shifts")
    steps = np.diff(shift)
    mean = (shift[-1] - shift[0]) / len(steps)
    if mean == 0:
        raise ValueError("the shift does not move between the end values")
    return {"mean": mean, "largest": steps.max(), "smallest": steps.min(),
            "dnl": np.abs(steps / mean - 1).max()}


def largest_excursion(levels, reference):
    """Signed level farthest from the reference, less the reference."""
    levels = np.asarray(levels, float)
    if levels.size == 0 or not np.all(np.isfinite(levels)) or not np.isfinite(reference):
        raise ValueError("need finite levels and reference")
    away = levels - reference
    return away[np.argmax(np.abs(away))]


def _bits(value, vdd):
    code = dac_code(value)
    return [f"alter voff{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(6)]


def _summer_diff():
    return "((v(summerevenp)-v(summerevenn))+(v(summeroddp)-v(summeroddn)))/2"


def _ac_files(vdd, prefix):
    lines = []
    for code in range(4):
        lines += [f"alter vctle1 dc = {vdd if code & 2 else 0}", f"alter vctle0 dc = {vdd if code & 1 else 0}",
                  "ac dec 50 1e7 40e9", "let h = mag((v(outp)-v(outn))/(v(pad)-v(vref)))"]
        if code == 3 and not prefix:
            lines += ["let cin = mag(imag(i(vsense)/v(pad)))/(2*pi*real(frequency))", f"wrdata ac{code}.txt h cin"]
        else:
            lines += [f"wrdata {prefix}ac{code}.txt h"]
    return lines


def _dac_control(vdd):
    lines = []
    for value in range(-DAC_TOP, DAC_TOP + 1):
        index = value + DAC_TOP
        lines += _bits(value, vdd)
        lines += ["op", f"let dac_diff{index} = {_summer_diff()}", f"let dac_cm{index} = (v(outp)+v(outn))/2",
                  f"let dac_out{index} = v(outp)-v(outn)", f"print dac_diff{index} dac_cm{index} dac_out{index}"]
        if value in (-DAC_TOP, 0, DAC_TOP):
            name = {-DAC_TOP: "minus", 0: "zero", DAC_TOP: "plus"}[value]
            lines += ["ac dec 10 1e7 1e8",
                      f"let gain = mag({_summer_diff()}/(v(outp)-v(outn)))",
                      f"wrdata summer_gain_{name}.txt gain"]
    return lines


def deck(values, header, netlist, mode="data"):
    """One run of the bench: data (DAC at 0), calibrating, or dac (every offset value)."""
    vdd = values["vdd"]
    vref = RATIO * vdd
    termination = 40 * values["res_scale"]
    divider = (termination + SOURCE_OHMS) / termination
    calibrating = mode == "calibrating"

    def source_for(pad):
        return vdd - (vdd - pad) * divider

    middle = source_for(vref)
    sweep_low = source_for(vref + LOW - 0.03)
    sweep_high = source_for(vref + HIGH + 0.03)
    bits = prbs7(BITS)
    load = "\n".join(
        f"xsummer{side} outp outn vdd 0 summer{side}p summer{side}n 0 0 0 0 0 nbias vdd 0 dfe_summer"
        for side in ("even", "odd"))
    guesses = ["v(nbias)=0.5", f"v(xctle.cal_enb)={0 if calibrating else vdd}"]
    for side in ("even", "odd"):
        guesses += [f"v(xsummer{side}.gatep)={vdd}", f"v(xsummer{side}.gaten)=0"]
    nodeset = ".nodeset " + " ".join(guesses)
    dac_sources = "\n".join(f"voff{bit} off{bit} 0 0" for bit in range(6))

    if calibrating:
        steps = [f"alter vsource dc = {vdd}", "op", "let vref_cal = v(vref)", "print vref_cal"]
    elif mode == "dac":
        steps = _dac_control(vdd)
    else:
        steps = ["op", "let cm_out = (v(outp)+v(outn))/2", "let idd = -i(vctle)", "let offset = v(outp)-v(outn)",
                 "print cm_out idd offset",
                 "alter iprobe dc = 2e-6", "op", "let probe = v(outp)", "print probe", "alter iprobe dc = 0", ""]
        steps += _ac_files(vdd, "")
        for name, level in (("low", LOW), ("high", HIGH)):
            # ac about each pad level, every setting, after its own operating point
            steps += [f"alter vsource dc = {source_for(vref + level):.6f}", "op",
                      f"let tail_vds_{name} = v(xctle.sourcep)",
                      f"let tail_vdsat_{name} = @n.xctle.n7[vdssat]",
                      f"let input_vds_{name} = v(outn)-v(xctle.sourcep)",
                      f"let input_vdsat_{name} = @n.xctle.n5[vdssat]",
                      f"print tail_vds_{name} tail_vdsat_{name} input_vds_{name} input_vdsat_{name}"]
            steps += _ac_files(vdd, f"{name}_")
        steps += [f"alter vsource dc = {middle:.6f}", "",
                  f"dc vsource {sweep_low:.6f} {sweep_high:.6f} 0.001",
                  "wrdata dc.txt v(pad) v(vref) v(outp) v(outn)", "",
                  f"alter vsource dc = {vdd}",
                  f"tran 0.5p {(BITS + 1) * UI:.8e} 0 1p",
                  "wrdata tran.txt v(pad) v(outp) v(outn) v(vref)", "",
                  "op", "let vref_idle = v(vref)", "print vref_idle"]
    control = "\n".join(steps)
    return f"""ctle bench
.include {header}
{netlist}

vdd vdd 0 {vdd}
vctle vddctle 0 {vdd}
vtt vtt 0 {vdd}
xterm pad vtt rx_term
rsource source pad {SOURCE_OHMS}
vsource level 0 dc {middle:.6f} ac 1
vdata source level dc 0 {pattern_source(bits, -SWING * divider, UI, EDGE)}
vsense pad padin 0
xvref vref vdd 0 vref_gen
xbias nbias vdd 0 bias_gen
xctle padin vref outp outn ctle1 ctle0 off5 off4 off3 off2 off1 off0 cal_en nbias vddctle 0 ctle
vctle1 ctle1 0 {vdd}
vctle0 ctle0 0 {vdd}
vcal cal_en 0 {vdd if calibrating else 0}
{dac_sources}
iprobe 0 outp dc 0
{load}

* start newton near the answer: gmin stepping from zero meets zero pivots on the kit's
* internal device nodes, which the runner counts as a failure
{nodeset}

.control
{control}
.endc
.end
"""


def main():
    values, folder = spice.development_bench("frontend")
    header = spice.prepare(folder, values)
    # cells that signoff does not list are read from their schematics
    netlist = with_loads(spice.cells(CELLS))
    levels = ["low", "high"]
    level_names = [f"{kind}_{name}" for name in levels for kind in ("tail_vds", "tail_vdsat", "input_vds", "input_vdsat")]
    log = spice.run(deck(values, header, netlist), folder, "ctle")
    op = spice.measures(log, ["cm_out", "idd", "offset", "probe", "vref_idle"] + level_names)
    log = spice.run(deck(values, header, netlist, mode="calibrating"), folder, "ctle_cal")
    op.update(spice.measures(log, ["vref_cal"]))
    log = spice.run(deck(values, header, netlist, mode="dac"), folder, "ctle_dac")
    indices = range(2 * DAC_TOP + 1)
    dac = spice.measures(log, [f"dac_{kind}{index}" for index in indices for kind in ("diff", "cm", "out")])

    curves = {}
    for prefix in ("", "low_", "high_"):
        for code in range(4):
            names = ["h", "cin"] if code == 3 and not prefix else ["h"]
            curves[prefix, code] = spice.read_table(folder / f"{prefix}ac{code}.txt", names)
    freq = curves["", 3]["time"]
    gain = curves["", 3]["h"]
    sweep = spice.read_table(folder / "dc.txt", ["pad", "vref", "outp", "outn"])
    vin = sweep["pad"] - sweep["vref"]
    vout = sweep["outp"] - sweep["outn"]
    final = (BITS + 1) * UI
    wave = spice.read_table(folder / "tran.txt", ["pad", "outp", "outn", "vref"], final_time=final)
    eye = eye_levels(wave["time"], wave["outp"] - wave["outn"], prbs7(BITS), UI, SKIP)
    settled = wave["time"] > SKIP * UI
    common = (wave["outp"] + wave["outn"])[settled] / 2
    half = len(common) // 2

    figures = {
        "boost_db": boost_db(freq, gain),
        "dc_gain": gain[0],
        "cm_out": op["cm_out"],
        "vref_shift_mv": 1e3 * (op["vref_cal"] - op["vref_idle"]),
        "compression_low_pct": compression_pct(vin, vout, LOW),
        "compression_high_pct": compression_pct(vin, vout, HIGH),
        "idd_ua": 1e6 * op["idd"],
    }
    for code in range(4):
        figures[f"boost_code{code}_db"] = boost_db(curves["", code]["time"], curves["", code]["h"])
    for name in levels:
        curve = curves[f"{name}_", 3]
        figures[f"boost_{name}_db"] = boost_db(curve["time"], curve["h"])
        figures[f"dc_gain_{name}"] = curve["h"][0]
        for code in range(3):
            curve = curves[f"{name}_", code]
            figures[f"boost_{name}_code{code}_db"] = boost_db(curve["time"], curve["h"])
        figures[f"tail_vds_{name}_mv"] = 1e3 * op[f"tail_vds_{name}"]
        figures[f"tail_vdsat_{name}_mv"] = 1e3 * op[f"tail_vdsat_{name}"]
        figures[f"input_vds_{name}_mv"] = 1e3 * op[f"input_vds_{name}"]
        figures[f"input_vdsat_{name}_mv"] = 1e3 * op[f"input_vdsat_{name}"]
        figures[f"tail_margin_{name}_mv"] = 1e3 * (op[f"tail_vds_{name}"] - op[f"tail_vdsat_{name}"])

    values_signed = np.arange(-DAC_TOP, DAC_TOP + 1)
    common_dac = dac_shift(values_signed, [dac[f"dac_cm{index}"] for index in indices])
    summer_gain = {}
    for name in ("minus", "zero", "plus"):
        table = spice.read_table(folder / f"summer_gain_{name}.txt", ["gain"])
        summer_gain[name] = table["gain"][0]
    # the dac cancels an offset and leaves the summers near balance, so its reach and steps are the
    # CTLE output's shift through the summers' gain about value 0; the nominal summer outputs
    # themselves saturate at large values, with nothing to cancel
    direct = dac_shift(values_signed, [dac[f"dac_diff{index}"] for index in indices])
    shift = summer_gain["zero"] * dac_shift(values_signed, [dac[f"dac_out{index}"] for index in indices])
    steps = dac_steps(shift)
    figures.update({
        "dac_reach_plus_mv": 1e3 * shift[-1],
        "dac_reach_minus_mv": -1e3 * shift[0],
        "dac_step_zero_mv": 1e3 * (shift[DAC_TOP + 1] - shift[DAC_TOP]),
        "dac_summer_plus_mv": 1e3 * direct[-1],
        "dac_summer_minus_mv": -1e3 * direct[0],
        "dac_ctle_plus_mv": 1e3 * (dac[f"dac_out{2 * DAC_TOP}"] - dac[f"dac_out{DAC_TOP}"]),
        "dac_ctle_minus_mv": 1e3 * (dac[f"dac_out{DAC_TOP}"] - dac["dac_out0"]),
        "dac_lsb_mv": 1e3 * steps["mean"],
        "dac_largest_step_mv": 1e3 * steps["largest"],
        "dac_smallest_step_mv": 1e3 * steps["smallest"],
        "dac_dnl_lsb": steps["dnl"],
        "dac_monotonic": float(steps["smallest"] > 0),
        "summer_cm_minus": dac["dac_cm0"],
        "summer_cm_zero": dac[f"dac_cm{DAC_TOP}"],
        "summer_cm_plus": dac[f"dac_cm{2 * DAC_TOP}"],
        "summer_cm_ends_mv": 1e3 * (dac[f"dac_cm{2 * DAC_TOP}"] - dac["dac_cm0"]),
        "summer_cm_shift_mv": 1e3 * largest_excursion(common_dac, 0.0),
        "summer_cm_excursion_mv": 1e3 * abs(largest_excursion(common_dac, 0.0)),
        "summer_gain_minus": summer_gain["minus"],
        "summer_gain_zero": summer_gain["zero"],
        "summer_gain_plus": summer_gain["plus"],
    })
    figures.update({
        "peak_ghz": freq[np.argmax(gain)] / 1e9,
        "offset_mv": 1e3 * op["offset"],
        "rout_ohm": (op["probe"] - (op["cm_out"] + op["offset"] / 2)) / 2e-6,
        "cin_ff": 1e15 * np.interp(1e9, freq, curves["", 3]["cin"]),
        "tran_one_mv": 1e3 * eye["one"],
        "tran_zero_mv": 1e3 * eye["zero"],
        "tran_eye_mv": 1e3 * eye["eye"],
        "tran_cm_out": common.mean(),
        "tran_cm_drift_mv": 1e3 * (common[half:].mean() - common[:half].mean()),
        "tran_out_min": min(wave["outp"][settled].min(), wave["outn"][settled].min()),
        "tran_out_max": max(wave["outp"][settled].max(), wave["outn"][settled].max()),
        "tran_vref_ripple_mv": 1e3 * np.ptp(wave["vref"][settled]),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"ctle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
