import re

import numpy as np

from sharpread.spice import SimulationError


class CalibrationError(SimulationError):
    """A slicer that the trim cannot bring to its null, as opposed to a run that failed."""


MODELS = {"nmos_lvt", "nmos_rvt", "nmos_slvt", "pmos_lvt", "pmos_rvt", "pmos_slvt"}
SIGMA = 0.012


def split_instances(netlist, copies):
    """Netlist with each listed subcircuit defined again under every copy name.

    Devices inside a subcircuit share their instance parameters across its instances, so every
    instance that needs its own mismatch must use its own copy.
    """
    lines = netlist.splitlines()
    out = []
    index = 0
    found = set()
    while index < len(lines):
        words = lines[index].split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] in copies:
            name = words[1]
            end = index
            while end < len(lines) and not lines[end].strip().lower().startswith(".ends"):
                end += 1
            if end == len(lines):
                raise SimulationError(f"subcircuit {name} has no .ends")
            body = lines[index + 1:end]
            for copy in copies[name]:
                out.append(" ".join([words[0], copy] + words[2:]))
                out += body
                out.append(f".ends {copy}")
            found.add(name)
            index = end + 1
            continue
        out.append(lines[index])
        index += 1
    missing = set(copies) - found
    if missing:
        raise SimulationError(f"the netlist does not define {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def add_delvtrand(netlist, seed, sigma=SIGMA):
    """Netlist with delvtrand=<volts> appended to every transistor line, and the values drawn.

    Each device gets its own draw from a normal law, in netlist order, from a generator seeded
    with seed, so a seed always gives the same netlist.
    """
    lines = netlist.splitlines()
    devices = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "Nn":
            continue
        if len(words) < 6 or words[5].lower() not in MODELS:
            raise SimulationError(f"device line {index + 1} is garbled: {line.strip()}")
        if re.search(r"(?i)\bdelvtrand\s*=", line):
            raise SimulationError(f"device line {index + 1} already holds delvtrand")
        end = index
        while end + 1 < len(lines) and lines[end + 1].lstrip().startswith("+"):
            end += 1
        devices.append(end)
    if not devices:
        raise SimulationError("the netlist holds no device")
    values = np.random.default_rng(seed).normal(0.0, sigma, len(devices))
    for end, value in zip(devices, values):
        lines[end] = f"{lines[end].rstrip()} delvtrand={value:.6e}"
    return "\n".join(lines) + "\n", values


def vote_fraction(decisions):
    """Fraction of the decisions that are 1."""
    decisions = np.asarray(decisions)
    if decisions.size == 0:
        raise SimulationError("no decisions to vote on")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise SimulationError("a decision is neither 0 nor 1")
    return np.count_nonzero(decisions) / decisions.size


def sar_search(decide, bits=6):
    """Trim code of one slicer by successive approximation, ended on the nearest code.

    decide(code, last) returns the fraction of the slicer's votes that are 1 at code, where last
    marks the final trial, and a higher code pushes the slicer towards 1. Each bit is kept while
    the majority is 0. With c the last code kept, both c and c + 1 have been tried, and the search
    ends on the one whose vote fraction is nearer one half, or on a tie on the one tried first.
    A result at either end of the range means the slicer never changed state, so the null is
    out of reach.
    """
    fractions = {}
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        fraction = decide(trial, bit == 0)
        if not np.isfinite(fraction) or not 0.0 <= fraction <= 1.0:
            raise SimulationError(f"vote fraction {fraction} at code {trial} is not a fraction")
        fractions[trial] = float(fraction)
        if fraction <= 0.5:
            code = trial
    top = (1 << bits) - 1
    if code in (0, top):
        raise CalibrationError(f"trim search ended at code {code}, the end of the range")
    tried = list(fractions)
    first, second = sorted((code, code + 1), key=tried.index)
    if abs(fractions[second] - 0.5) < abs(fractions[first] - 0.5):
        return second
    return first


def midpoint(low, high):
    """Code halfway between two codes, a half code rounded to the even neighbour."""
    return int(round((low + high) / 2))


def calibrate(decide, bits=6):
    """Both trims by the two-point procedure, with the searched codes.

    decide(codes, slicer, last) returns the vote fraction of slicer (0 even, 1 odd) with the
    trims at codes, last marking the final trial of a search. Each slicer is searched with the
    other slicer's trim at 0, where it always decides 0, and again at the top code, where it
    always decides 1, so the tap is held one way and then the other. Its trim is the midpoint of
    the two codes. The even slicer goes first.
    """
    top = (1 << bits) - 1
    trims, searched = [], []
    for slicer in (0, 1):
        found = []
        for held in (0, top):
            def vote(code, last, slicer=slicer, held=held):
                codes = [held, held]
                codes[slicer] = code
                return decide(tuple(codes), slicer, last)
            found.append(sar_search(vote, bits))
        searched.append(tuple(found))
        trims.append(midpoint(*found))
    return trims, searched


def flip_level(levels, decisions, tolerance=3e-3):
    """Input level that splits the decisions, midway between the highest 0 and the lowest 1.

    The levels need not rise in order, because a neighbour's kickback moves each sample a little.
    Both decisions must be present, and a 0 may sit above a 1 by no more than tolerance.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.size != decisions.size or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise SimulationError("ramp levels and decisions do not match")
    zeros, ones = levels[decisions == 0], levels[decisions == 1]
    if zeros.size == 0 or ones.size == 0:
        raise CalibrationError("the decision does not flip inside the ramp")
    high, low = zeros.max(), ones.min()
    if high - low > tolerance:
        raise SimulationError(f"a 0 at {high * 1e3:.2f} mV lies above a 1 at {low * 1e3:.2f} mV")
    return 0.5 * (high + low)


def residual(low, high):
    """Input-referred residual offset, the midpoint of the flip levels with the tap held each way.

    Each flip level is the input on top of the quiescent level that flips the slicer, once with
    the other slicer deciding 0 and once with it deciding 1.
    """
    if not (np.isfinite(low) and np.isfinite(high)):
        raise SimulationError("a flip level is not finite")
    return 0.5 * (low + high)


def worst(values):
    """Largest magnitude, with its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SimulationError("no finite residuals")
    index = int(np.argmax(np.abs(values)))
    return abs(values[index]), index


def edges(time, clock, threshold):
    """Rising crossings of a clock through threshold, linearly interpolated."""
    above = clock > threshold
    rising = np.flatnonzero(~above[:-1] & above[1:])
    t0, t1 = time[rising], time[rising + 1]
    v0, v1 = clock[rising], clock[rising + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample_decisions(time, clock, q, vdd, delay, count):
    """q read delay after each of the first count rising clock edges, as 0 or 1."""
    times = edges(time, clock, vdd / 2)
    if times.size < count or times[count - 1] + delay > time[-1]:
        raise SimulationError(f"found {times.size} clock edges, need {count} with q read after them")
    return (np.interp(times[:count] + delay, time, q) > vdd / 2).astype(int), times[:count]
