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


def deck(values, header, netlist, calibrating=False):
    vdd = values["vdd"]
    vref = RATIO * vdd
    termination = 40 * values["res_scale"]
    divider = (termination + SOURCE_OHMS) / termination

    def source_for(pad):
        return vdd - (vdd - pad) * divider

    middle = source_for(vref)
    sweep_low = source_for(vref + LOW - 0.03)
    sweep_high = source_for(vref + HIGH + 0.03)
    bits = prbs7(BITS)
    load = "\n".join(
        f"xsummer{side} outp outn vdd 0 summer{side}p summer{side}n 0 0 0 0 0 nbias vdd 0 dfe_summer"
        for side in ("even", "odd"))
    guesses = ["v(nbias)=0.5", "v(xctle.tailbias)=0.35", f"v(xctle.cal_enb)={0 if calibrating else vdd}"]
    for side in ("even", "odd"):
        guesses += [f"v(xsummer{side}.gatep)={vdd}", f"v(xsummer{side}.gaten)=0"]
    nodeset = ".nodeset " + " ".join(guesses)
    if calibrating:
        control = f""".control
alter vsource dc = {vdd}
op
let vref_cal = v(vref)
print vref_cal"""
    else:
        control = f""".control
op
let cm_out = (v(outp)+v(outn))/2
let idd = -i(vctle)
let offset = v(outp)-v(outn)
print cm_out idd offset
alter iprobe dc = 2e-6
op
let probe = v(outp)
print probe
alter iprobe dc = 0

alter vctle1 dc = 0
alter vctle0 dc = 0
ac dec 50 1e7 40e9
let h = mag((v(outp)-v(outn))/(v(pad)-v(vref)))
wrdata ac0.txt h
alter vctle0 dc = {vdd}
ac dec 50 1e7 40e9
let h = mag((v(outp)-v(outn))/(v(pad)-v(vref)))
wrdata ac1.txt h
alter vctle1 dc = {vdd}
alter vctle0 dc = 0
ac dec 50 1e7 40e9
let h = mag((v(outp)-v(outn))/(v(pad)-v(vref)))
wrdata ac2.txt h
alter vctle0 dc = {vdd}
ac dec 50 1e7 40e9
let h = mag((v(outp)-v(outn))/(v(pad)-v(vref)))
let cin = mag(imag(i(vsense)/v(pad)))/(2*pi*real(frequency))
wrdata ac3.txt h cin

dc vsource {sweep_low:.6f} {sweep_high:.6f} 0.001
wrdata dc.txt v(pad) v(vref) v(outp) v(outn)

alter vsource dc = {vdd}
tran 0.5p {(BITS + 1) * UI:.8e} 0 1p
wrdata tran.txt v(pad) v(outp) v(outn) v(vref)

op
let vref_idle = v(vref)
print vref_idle"""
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
xctle padin vref outp outn ctle1 ctle0 cal_en nbias vddctle 0 ctle
vctle1 ctle1 0 {vdd}
vctle0 ctle0 0 {vdd}
vcal cal_en 0 {vdd if calibrating else 0}
iprobe 0 outp dc 0
{load}

* start newton near the answer: gmin stepping from zero meets zero pivots on the kit's
* internal device nodes, which the runner counts as a failure
{nodeset}

{control}
.endc
.end
"""


def main():
    values, folder = spice.development_bench("frontend")
    header = spice.prepare(folder, values)
    # cells that signoff does not list are read from their schematics
    netlist = with_loads(spice.cells(CELLS))
    log = spice.run(deck(values, header, netlist), folder, "ctle")
    op = spice.measures(log, ["cm_out", "idd", "offset", "probe", "vref_idle"])
    log = spice.run(deck(values, header, netlist, calibrating=True), folder, "ctle_cal")
    op.update(spice.measures(log, ["vref_cal"]))

    curves = {}
    for code in range(4):
        names = ["h", "cin"] if code == 3 else ["h"]
        curves[code] = spice.read_table(folder / f"ac{code}.txt", names)
    freq = curves[3]["time"]
    gain = curves[3]["h"]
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
        figures[f"boost_code{code}_db"] = boost_db(curves[code]["time"], curves[code]["h"])
    figures.update({
        "peak_ghz": freq[np.argmax(gain)] / 1e9,
        "offset_mv": 1e3 * op["offset"],
        "rout_ohm": (op["probe"] - (op["cm_out"] + op["offset"] / 2)) / 2e-6,
        "cin_ff": 1e15 * np.interp(1e9, freq, curves[3]["cin"]),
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
