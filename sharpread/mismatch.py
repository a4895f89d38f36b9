import re

import numpy as np

from sharpread.clock import edges as clock_edges
from sharpread.spice import SimulationError, _blocks


class CalibrationError(SimulationError):
    """A slicer that the DAC or its trim cannot bring to its null, as opposed to a run that failed."""


class RampError(SimulationError):
    """A ramp that holds no flip, which is a fault of the measurement and never of the seed.

    higher tells whether the flip lies above the ramp (every decision 0) or below it.
    """

    def __init__(self, message, higher):
        super().__init__(message)
        self.higher = higher

    def __reduce__(self):
        return type(self), (self.args[0], self.higher)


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


def sar_searches(decide, count, bits=6, top=None, names=None):
    """Codes of count independent searches by successive approximation, run in step.

    decide(trials, last) returns one vote fraction (the share of votes that are 1) for each
    trial code, where last marks the final trial, and a higher code pushes towards 1. A search
    with no trial in a step is offered None, and its fraction is ignored. Each bit is
    kept while the majority is 0. With c the last code kept, both c and c + 1 have been tried,
    and a search ends on the one whose vote fraction is nearer one half, or on a tie on the one
    tried first. Codes above top are never tried. A search that ends at 0 or top never saw its
    slicer change state, so its null is out of reach and the whole call fails.
    """
    top = (1 << bits) - 1 if top is None else top
    names = names or [f"search {index}" for index in range(count)]
    fractions = [{} for _ in range(count)]
    codes = [0] * count
    for bit in reversed(range(bits)):
        trials = [code | (1 << bit) for code in codes]
        # a trial past the top code is offered as None and counts as a 1 without a vote; only a
        # search already at top can reach it, so the range check below fails that search anyway
        offered = tuple(trial if trial <= top else None for trial in trials)
        if all(trial is None for trial in offered):
            continue
        found = list(decide(offered, bit == 0))
        if len(found) != count:
            raise SimulationError(f"{len(found)} vote fractions for {count} searches")
        for index, (trial, fraction) in enumerate(zip(offered, found)):
            if trial is None:
                continue
            if fraction is None or not np.isfinite(fraction) or not 0.0 <= fraction <= 1.0:
                raise SimulationError(f"vote fraction {fraction} at code {trial} is not a fraction")
            fractions[index][trial] = float(fraction)
            if fraction <= 0.5:
                codes[index] = trial
    ends = [f"{name} ended at code {code}" for name, code in zip(names, codes) if code in (0, top)]
    if ends:
        raise CalibrationError(f"{', '.join(ends)}, the end of the range")
    chosen = []
    for code, tried in zip(codes, fractions):
        order = list(tried)
        first, second = sorted((code, code + 1), key=order.index)
        chosen.append(second if abs(tried[second] - 0.5) < abs(tried[first] - 0.5) else first)
    return chosen


def sar_search(decide, bits=6, top=None):
    """Code of one search as sar_searches runs it, with decide(code, last) giving one fraction."""
    return sar_searches(lambda trials, last: [decide(trials[0], last)], 1, bits, top)[0]


def dac_values(bits=6):
    """Signed values of a sign and magnitude DAC, in rising order (-31 to 31 for 6 bits)."""
    reach = (1 << (bits - 1)) - 1
    return list(range(-reach, reach + 1))


def dac_code(value, bits=6):
    """Register code of a signed value: the top bit is the sign (set for negative), then the magnitude."""
    reach = (1 << (bits - 1)) - 1
    if int(value) != value or abs(value) > reach:
        raise SimulationError(f"DAC value {value} is outside +-{reach}")
    value = int(value)
    return (1 << (bits - 1)) | -value if value < 0 else value


def dac_table(values, shifts, tolerance=0.5e-3):
    """Checked table of the DAC shift in volts against its signed value.

    Values must be the whole signed range in order, and the shifts finite and zero at value 0.
    The shift must rise overall and never fall by more than tolerance from one value to the
    next. The DAC saturates towards its ends, where a step can be far below the accuracy of a
    table read a few edges after each change, and such flat steps leave the searches and the
    midpoint sound, while a fall beyond the reading accuracy (a swapped bit or sign) does not.
    """
    values = [int(value) for value in values]
    shifts = np.asarray(shifts, dtype=float)
    if values != dac_values() or shifts.shape != (len(values),) or not np.all(np.isfinite(shifts)):
        raise SimulationError("the DAC table does not cover every signed value once with a finite shift")
    if shifts[values.index(0)] != 0.0:
        raise SimulationError("the DAC table does not give zero shift at value 0")
    falls = np.flatnonzero(np.diff(shifts) < -tolerance)
    if falls.size or shifts[-1] <= shifts[0]:
        index = falls[0] if falls.size else 0
        raise SimulationError(f"the DAC shift does not rise from value {values[index]} to {values[index + 1]} "
                              f"({shifts[index] * 1e3:.2f} to {shifts[index + 1] * 1e3:.2f} mV)")
    return values, shifts


def dac_midpoint(table, nulls, tolerance=1e-6):
    """Signed DAC value nearest in volts to the midpoint of the nulls of both slicers.

    table is what dac_table returns and nulls are signed values. A tie goes to the lower value.
    """
    values, shifts = table
    for null in nulls:
        if null not in values:
            raise SimulationError(f"DAC null {null} is not a value of the table")
    middle = np.mean([shifts[values.index(null)] for null in nulls])
    # adjacent nulls put the midpoint exactly between two values, where rounding alone would pick
    # one, so distances within a microvolt count as equal
    distances = np.abs(shifts - middle)
    return values[int(np.flatnonzero(distances <= distances.min() + tolerance)[0])]


def calibrate(decide_dac, decide_trims, table, bits=6):
    """CTLE DAC value and both trims, with the DAC nulls of each slicer.

    decide_dac(values, last) returns the vote fractions of the even and odd slicer with the DAC
    at values[0] for the even votes and values[1] for the odd votes (None for no vote), both
    trims at mid code. decide_trims(value, codes, last) returns both fractions with the DAC at value and the trims
    at codes. The DAC is searched in the order of its signed value, on each slicer's own votes,
    and set at the midpoint of both nulls in volts from table. Each trim is then searched at that
    value.
    """
    values = table[0]

    def vote(trials, last):
        return decide_dac(tuple(None if index is None else values[index] for index in trials), last)

    indices = sar_searches(vote, 2, bits, len(values) - 1, ["even DAC search", "odd DAC search"])
    nulls = tuple(values[index] for index in indices)
    value = dac_midpoint(table, nulls)
    trims = sar_searches(lambda trials, last: decide_trims(value, trials, last), 2, bits, None,
                         ["even trim search", "odd trim search"])
    return {"dac": value, "nulls": nulls, "trims": tuple(trims)}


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
        raise RampError(f"the decision does not flip inside the ramp from {levels.min() * 1e3:.2f} to "
                        f"{levels.max() * 1e3:.2f} mV", ones.size == 0)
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


def sample_decisions(time, clock, q, vdd, delay, count):
    """q read delay after each of the first count rising clock edges, as 0 or 1."""
    times = clock_edges(time, clock, vdd / 2)
    if times.size < count or times[count - 1] + delay > time[-1]:
        raise SimulationError(f"found {times.size} clock edges, need {count} with q read after them")
    return (np.interp(times[:count] + delay, time, q) > vdd / 2).astype(int), times[:count]


def _instance_target(words):
    """Position and name of the subcircuit that an instance line's words name."""
    plain = [position for position, word in enumerate(words) if "=" not in word]
    if len(plain) < 3:
        raise SimulationError(f"instance {words[0]} names no subcircuit")
    return plain[-1], words[plain[-1]]


def own_copies(netlist, instances):
    """Definitions that give every device below the listed top-level instances a line of its own.

    instances maps an instance name (as xclock) to its subcircuit. Each subcircuit reached
    through it is copied once for every path down the hierarchy, named after the path, so that
    a draw of delvtrand added to one copy's device belongs to that device alone. Returns the
    copies' text and the subcircuit name each instance must now use.
    """
    known = _blocks(netlist)[0]
    copies, renamed = [], {}

    def copy(name, path):
        if name.lower() not in known:
            raise SimulationError(f"the netlist does not define {name}")
        block = known[name.lower()]
        header = block[0].split()
        own = f"{header[1]}__{path}"
        lines = [" ".join([header[0], own] + header[2:])]
        for line in block[1:-1]:
            words = line.split()
            if words and words[0][0] in "Xx":
                position, child = _instance_target(words)
                words[position] = copy(child, f"{path}_{words[0].lower()}")
                line = " ".join(words)
            lines.append(line)
        lines.append(f".ends {own}")
        copies.append("\n".join(lines))
        return own

    for instance, name in instances.items():
        renamed[instance] = copy(name, instance.lower())
    return "\n".join(copies) + "\n", renamed
