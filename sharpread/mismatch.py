import re

import numpy as np

from sharpread.spice import SimulationError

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


def majority(decisions):
    """1 when more than half of the decisions are 1, else 0."""
    decisions = np.asarray(decisions)
    if decisions.size == 0:
        raise SimulationError("no decisions to vote on")
    return int(2 * np.count_nonzero(decisions) > decisions.size)


def sar_search(decide, count, bits=6):
    """Trim codes, one per slicer, each the largest code whose majority decision is 0.

    decide(codes) returns the majority decision of every slicer at its code. A higher code pushes
    a slicer towards 1. A result at either end of the range means the offset is out of reach.
    """
    codes = [0] * count
    for bit in reversed(range(bits)):
        trial = [code | (1 << bit) for code in codes]
        votes = decide(trial)
        if len(votes) != count:
            raise SimulationError(f"expected {count} decisions, got {len(votes)}")
        codes = [t if vote == 0 else c for t, c, vote in zip(trial, codes, votes)]
    top = (1 << bits) - 1
    for index, code in enumerate(codes):
        if code in (0, top):
            raise SimulationError(f"slicer {index} trim search ended at code {code}, the end of the range")
    return codes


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
        raise SimulationError("the decision does not flip inside the ramp")
    high, low = zeros.max(), ones.min()
    if high - low > tolerance:
        raise SimulationError(f"a 0 at {high * 1e3:.2f} mV lies above a 1 at {low * 1e3:.2f} mV")
    return 0.5 * (high + low)


def residual(quiescent, flip):
    """Input-referred residual offset: the input needed on top of the quiescent level to flip."""
    return flip - quiescent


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
