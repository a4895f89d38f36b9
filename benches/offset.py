import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sharpread import clock, mismatch, spice

SEEDS = range(1, int(os.environ.get("OFFSET_SEEDS", "20")) + 1)
PERIOD = 166.67e-12
FIRST_EDGE = 40e-12
READ = 0.45
SLICERS = ("even", "odd")
TOP = 63
MIDDLE = 32
# the tap is off in calibration, whose null sits within a millivolt of the data-mode midpoint,
# and about a quarter of the full tap in the measurement, so the midpoint has a real tap to cancel
DFE_CODE = 4
# the fast corner's sharper edges stall a 5 ps step in most runs
STEPS = {"ff": "3.3p"}
STEP = "5p"
RETRY_STEP = "2.5p"
# the slicer input is averaged over 30 to 10 ps before each edge, clear of the kickback
LEADS = np.linspace(10e-12, 30e-12, 5)
# the first decision after the operating point is never counted: it comes before the trim gates
# have taken their share of kickback (up to 3 mV), and the even slicer's comes before the other
# slicer has set the tap
SETTLE = 1
# edges of each slicer between a trim or DAC change and its next counted decision; the trim gates
# settle in about 175 ps, and with 4 edges a slicer was still deciding on the old code
WAIT = 8

# calibration votes
# a noiseless run gives every vote the same way, so the last trial of each search is voted three
# times with the input moved by half a step either way, standing in for the input noise that
# spreads the votes on silicon; its vote fraction then tells on which side of the half code the
# null lies, and the earlier trials need one vote each
# nominal trim step near mid range, where the DAC leaves the trims
TRIM_STEP = 2.4e-3
DITHER = (-0.5, 0.0, 0.5)

# residual ramps: a coarse ramp about the nominal tap, then a fine one about the coarse flip,
# as (points, spacing)
COARSE = (9, 3e-3)
FINE = (15, 0.25e-3)
# every ramp follows a decision 0 well below it, because a slicer decides about a millivolt lower
# after a 1 than after a 0 (tt seed 4), and the quiescent decision before a ramp goes either way
LEAD = 10e-3
# a coarse ramp that misses is moved by its own span towards the flip, at most this many times;
# tt seed 9 left -7.8 mV in data mode where its tap-off null was -2.5 mV, which put the flip just
# outside the first coarse ramp
MOVES = 3
# the flip one trim code nearer mid range is placed for a step of 0.4 to 9.4 mV
STEP_RAMP = (13, 0.75e-3)
STEP_CENTRE = 4.9e-3

BENCH = """offset
.include {header}
{netlist}
vsupply vdd 0 {{vdd}}
vref vref 0 {{0.829*vdd}}
rpad pad vdd {{40*res_scale}}
* pad and esd capacitance
cpad pad 0 200f
* far end through the line impedance, idle at vdd or sinking enough to hold the pad at vref
rfar pad far 40
vfar far 0 {far}
vcal cal_en 0 {cal}

* bias copy of bias_gen, no mismatch
rbias vdd nbias {{5k*res_scale}}
Nbias nbias nbias 0 0 nmos_lvt nfin=2

* clock drivers, 15 ps edges into two inverters
.subckt offset_driver a y vdd vss
Np y a vdd vdd pmos_lvt nfin=4
Nn y a vss vss nmos_lvt nfin=4
.ends
vclk clk0 0 pulse(0 {{vdd}} {clk_delay} 15p 15p {half} {period})
vclkb clkb0 0 pulse(0 {{vdd}} {clkb_delay} 15p 15p {half} {period})
xclk1 clk0 clk1 vdd 0 offset_driver
xclk2 clk1 clk vdd 0 offset_driver
xclkb1 clkb0 clkb1 vdd 0 offset_driver
xclkb2 clkb1 clkb vdd 0 offset_driver

{codes}
xctle pad vref ctle_p ctle_n vdd vdd co5 co4 co3 co2 co1 co0 cal_en nbias vdd 0 ctle
xsum_even ctle_p ctle_n q_odd qb_odd even_p even_n {dfe} cal_en nbias vdd 0 dfe_summer_even
xsum_odd ctle_p ctle_n q_even qb_even odd_p odd_n {dfe} cal_en nbias vdd 0 dfe_summer_odd
xslice_even even_p even_n clk q_even qb_even te5 te4 te3 te2 te1 te0 vdd 0 slicer_even
xslice_odd odd_p odd_n clkb q_odd qb_odd to5 to4 to3 to2 to1 to0 vdd 0 slicer_odd
cdemux_even q_even 0 1f
cdemux_odd q_odd 0 1f

* the latches start symmetric, which stalls newton and gmin stepping, so the operating point
* comes from source stepping with a hint
.nodeset {nodeset}
.options noopiter gminsteps=0

* test current, a differential step at each slicer input
itest_even even_n even_p {test_even}
itest_odd odd_n odd_p {test_odd}

{analysis}
.end
"""
TRANSIENT = """.tran {step} {stop}
.control
{pause}run
wrdata {table} v(clk) v(clkb) v(q_even) v(q_odd) v(even_p,even_n) v(odd_p,odd_n)
.endc"""
COLUMNS = ["clk", "clkb", "q_even", "q_odd", "in_even", "in_odd"]
PREFIXES = {"even": "te", "odd": "to", "dac": "co"}


def code_nodes(code, bits=4):
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in reversed(range(bits)))


def code_sources(prefix, changes, bits=6):
    """Sources on a 6-bit code's pins; changes is [(time, code), ...] with the first at time 0.

    Every change is a 10 ps edge centred on its time.
    """
    lines = []
    for bit in range(bits):
        levels = [(moment, "{vdd}" if code >> bit & 1 else "0") for moment, code in changes]
        name = f"{prefix}{bit}"
        if all(level == levels[0][1] for _, level in levels):
            lines.append(f"v{name} {name} 0 {levels[0][1]}")
            continue
        points = [f"0 {levels[0][1]}"]
        for (moment, level), (_, before) in zip(levels[1:], levels[:-1]):
            points += [f"{moment - 5e-12:.5e} {before}", f"{moment + 5e-12:.5e} {level}"]
        lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def staircase(levels, start):
    """PWL points that pass through level k at start + k periods.

    Levels that change by equal amounts form one straight segment, and the change between
    segments is a 10 ps edge half a period from the decisions. Few corners keep the time step
    long, because ngspice shortens its step after every corner of a source.
    """
    levels = np.asarray(levels, dtype=float)
    groups = [[0]]
    for index in range(1, len(levels)):
        group = groups[-1]
        if len(group) == 1 or np.isclose(levels[index] - levels[index - 1], levels[group[1]] - levels[group[0]],
                                         rtol=1e-6, atol=1e-12):
            group.append(index)
        else:
            groups.append([index])
    points = []
    for group in groups:
        first, last = group[0], group[-1]
        slope = (levels[last] - levels[first]) / (last - first) if last > first else 0.0
        ends = (first - 0.5, last + 0.5)
        for end, nudge in zip(ends, (5e-12, -5e-12)):
            moment = max(start + end * PERIOD + nudge, 0.0)
            points.append((moment, levels[first] + slope * (moment - start - first * PERIOD) / PERIOD))
    if points[0][0] > 0.0:
        points.insert(0, (0.0, points[0][1]))
    return " ".join(f"{t:.5e} {v:.5e}" for t, v in points)


def first_edge(slicer):
    return FIRST_EDGE + (PERIOD / 2 if slicer == "odd" else 0.0)


def clock_fall(slicer, index):
    """End of the fall of the slicer's clock after its decision index, past the read of it."""
    return first_edge(slicer) + (index + 0.5) * PERIOD - 5e-12


def schedule(phases, waits=None, settle=SETTLE):
    """Stimulus of a run made of phases, and the decisions that each phase counts.

    Each phase is a dict with the DAC value "dac", the trim codes "trims" ({slicer: code}) and
    the counted test levels "levels" ({slicer: [volts]}, the same count for both slicers, a
    missing slicer at 0). The first phase starts from the operating point and skips settle
    decisions, every later one skips waits (WAIT unless given) after its codes change, a
    quarter period after the odd slicer's last decision of the phase before. Returns the levels
    of each slicer, the code changes as code_sources takes them ({"even", "odd", "dac"}) and a
    slice of the decision indices counted in each phase.
    """
    if not phases:
        raise spice.SimulationError("a run needs at least one phase")
    levels = {side: [] for side in SLICERS}
    changes = {side: [] for side in SLICERS + ("dac",)}
    spans = []
    for number, phase in enumerate(phases):
        counts = {len(values) for values in phase["levels"].values()}
        if len(counts) != 1 or 0 in counts or set(phase["levels"]) - set(SLICERS):
            raise spice.SimulationError(f"phase {number} counts no decision or unequal numbers of them")
        count = counts.pop()
        skip = settle if number == 0 else (WAIT if waits is None else waits)
        moment = 0.0 if number == 0 else FIRST_EDGE + (len(levels["even"]) - 0.25) * PERIOD
        codes = dict(phase["trims"], dac=mismatch.dac_code(phase["dac"]))
        for key, code in codes.items():
            if not 0 <= code <= TOP:
                raise spice.SimulationError(f"code {code} of {key} is out of range")
            if not changes[key] or changes[key][-1][1] != code:
                changes[key].append((moment, code))
        start = len(levels["even"]) + skip
        for side in SLICERS:
            levels[side] += [0.0] * skip + list(phase["levels"].get(side, [0.0] * count))
        spans.append(slice(start, start + count))
    missing = [key for key, found in changes.items() if not found or found[0][0] != 0.0]
    if missing:
        raise spice.SimulationError(f"the first phase sets no code for {', '.join(missing)}")
    return levels, changes, spans


def deck(header, netlist, values, changes, calibrating, tests, analysis):
    """The bench deck with codes from changes, the test current sources and an analysis."""
    nodeset = []
    for side in SLICERS:
        high = changes[side][0][1] == TOP
        nodeset += [f"v(q_{side})={'{vdd}' if high else 0}", f"v(qb_{side})={0 if high else '{vdd}'}"]
    # the far end sinks (vdd - vref) / 40 ohm through its own 40 ohm in data mode
    far = "{vdd}" if calibrating else "{vdd - 0.171*vdd*(40*res_scale + 40)/(40*res_scale)}"
    return BENCH.format(
        header=header, netlist=netlist, period=f"{PERIOD:.5e}", half=f"{PERIOD / 2 - 15e-12:.5e}",
        clk_delay=f"{FIRST_EDGE - 20e-12:.5e}", clkb_delay=f"{FIRST_EDGE - 20e-12 + PERIOD / 2:.5e}",
        far=far, cal="{vdd}" if calibrating else "0", dfe=code_nodes(0 if calibrating else DFE_CODE),
        codes="\n".join(code_sources(PREFIXES[key], changes[key]) for key in SLICERS + ("dac",)),
        nodeset=" ".join(nodeset), test_even=tests["even"], test_odd=tests["odd"], analysis=analysis,
    )


def read_decisions(data, side, vdd, cycles, early=False, last=False):
    """Decisions of a slicer and its input averaged before each edge, from a run's table.

    Each decision is read READ periods after its edge, or at the end of the table, which must
    come at least 0.3 periods after the last edge. An early table may end before cycles edges,
    and keeps only the decisions read before its end or, with last, also the final edge in it.
    """
    pin = "clk" if side == "even" else "clkb"
    time = data["time"]
    times = clock.edges(time, data[pin], vdd / 2)[:cycles]
    if early:
        times = times[(times < time[-1]) if last else (times + READ * PERIOD <= time[-1])]
    elif times.size < cycles or times[-1] + 0.3 * PERIOD > time[-1]:
        raise spice.SimulationError(f"found {times.size} clock edges of {side}, need {cycles} with q read after them")
    decisions = (np.interp(np.minimum(times + READ * PERIOD, time[-1]), time, data[f"q_{side}"]) > vdd / 2)
    inputs = np.mean([np.interp(times - lead, time, data[f"in_{side}"]) for lead in LEADS], axis=0)
    return decisions.astype(int), inputs


def simulate(folder, name, header, netlist, values, levels, changes, calibrating, sides=SLICERS, until=None):
    """One run; the decisions of each slicer in sides and its input averaged before each of its edges.

    levels are the test inputs of each slicer (volts at its input) for its successive decisions,
    and changes the codes as schedule gives them. Calibration runs have the tap at code 0. The
    run stops once the last decision of sides is read, or with until (slicer, index) as soon as
    that slicer decides 1 from decision index on. The decisions of that slicer then end with the
    1, and those of the other with its last one read before it. A run that stops on a decision
    read as 0 is repeated to its end.
    """
    table = f"{name}.txt"
    cycles = len(levels["even"])
    if not sides or set(sides) - set(SLICERS) or len(levels["odd"]) != cycles:
        raise spice.SimulationError(f"run {name} reads {sides} over unequal levels")
    # the transient keeps its length, which sets its first steps, and is stopped early instead
    stop = FIRST_EDGE + (cycles + READ) * PERIOD
    step = STEPS.get(values["process"], STEP)
    scale = 1 / (1200 * values["res_scale"])
    tests = {side: f"pwl({staircase([level * scale for level in levels[side]], first_edge(side))})"
             if any(levels[side]) else "0" for side in SLICERS}
    # every stop time is the end of a clock fall, where a time point falls anyway, because a stop
    # time anywhere else adds a point, which turned a marginal decision at tt seed 2
    end = max(clock_fall(side, cycles - 1) for side in sides)
    pauses = [f"stop when time > {end:.8e}\n"]
    if until:
        # once the previous decision is read as 0, the next rise of q is the first 1
        slicer, index = until
        moment = clock_fall(slicer, index - 1)
        pauses.append(pauses[0] + f"stop when time > {moment:.8e} when v(q_{slicer}) > {0.9 * values['vdd']:.4f}\n")
    for pause in pauses[::-1]:
        text = deck(header, netlist, values, changes, calibrating, tests,
                    TRANSIENT.format(step=step, stop=f"{stop:.5e}", table=table, pause=pause))
        try:
            spice.run(text, folder, name)
        except spice.SimulationError:
            # a step now and then stalls on a device discontinuity; such a run is repeated once at
            # 2.5 ps, and any other failure stands
            log = Path(folder) / f"{name}.log"
            if not log.exists() or "timestep too small" not in log.read_text().lower():
                raise
            spice.run(text.replace(f".tran {step} ", f".tran {RETRY_STEP} "), folder, name)
        early = pause != pauses[0]
        data = spice.read_table(Path(folder) / table, COLUMNS, final_time=None if early else end)
        early = early and data["time"][-1] < end * (1 - 1e-6)
        found = {side: read_decisions(data, side, values["vdd"], cycles, early, early and side == until[0])
                 for side in sides}
        # a run that stopped on a decision read as 0 is repeated to its end, because at ss a
        # decision near the flip can resolve after its read and still pass the stop level
        if not early or found[until[0]][0][-1] == 1:
            return found


def run_phases(folder, name, header, netlist, values, phases, calibrating, waits=None, settle=SETTLE,
               sides=SLICERS, until=None):
    """simulate on a schedule, with the counted decisions and inputs of each phase per slicer read.

    until (slicer, position) stops the run as simulate does from that counted decision of the
    first phase on, so the phases may come back short.
    """
    levels, changes, spans = schedule(phases, waits, settle)
    if until:
        until = (until[0], spans[0].start + until[1])
    found = simulate(folder, name, header, netlist, values, levels, changes, calibrating, sides, until)
    return [{side: (found[side][0][span], found[side][1][span]) for side in sides} for span in spans], \
        {side: found[side][1] for side in sides}, spans


def check_held(decisions, state, what):
    """The other slicer must decide state throughout, or the tap was never held."""
    if not np.all(np.asarray(decisions) == state):
        raise spice.SimulationError(f"the other slicer did not hold {state} {what}: {list(decisions)}")


def ramp(centre, shape):
    points, spacing = shape
    return list(centre + (np.arange(points) - (points - 1) / 2) * spacing)


def dither(step, last):
    return [shift * step for shift in DITHER] if last else [0.0]


def local_step(table, value):
    """DAC step about value in volts, from its neighbours in the table."""
    values, shifts = table
    index = values.index(value)
    low, high = max(index - 1, 0), min(index + 1, len(values) - 1)
    return max((shifts[high] - shifts[low]) / (high - low), 0.0)


# characterisation at the corner without mismatch

def dac_sweep(folder, header, netlist, values):
    """Operating points at every signed DAC value: the CTLE output and both summer outputs.

    Calibration mode with the tap at code 0 and both trims at mid code. The slicers rest in
    precharge with the clocks low, as they do where the transient bench reads its inputs.
    """
    settings = mismatch.dac_values()
    table = Path(folder) / "dac_sweep.txt"
    table.unlink(missing_ok=True)
    steps = ["set appendwrite"]
    for value in settings:
        code = mismatch.dac_code(value)
        steps += [f"alter v{PREFIXES['dac']}{bit} dc = {values['vdd'] if code >> bit & 1 else 0}" for bit in range(6)]
        steps += ["op", f"wrdata {table.name} v(ctle_p)-v(ctle_n) v(even_p)-v(even_n) v(odd_p)-v(odd_n)"]
    changes = {side: [(0.0, MIDDLE)] for side in SLICERS}
    changes["dac"] = [(0.0, 0)]
    text = deck(header, netlist, values, changes, True, {side: "0" for side in SLICERS},
                ".control\n" + "\n".join(steps) + "\n.endc")
    spice.run(text, folder, "dac_sweep")
    if not table.exists():
        raise spice.SimulationError(f"{table} is missing")
    try:
        data = np.loadtxt(table, ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"{table} is garbled: {error}") from error
    # wrdata writes each vector after a scale column
    if data.shape != (len(settings), 6) or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{table} has shape {data.shape}, expected {len(settings)} rows of 6")
    return data[:, 1], data[:, 3], data[:, 5]


def dac_shifts(ctle, even, odd):
    """Shift of every signed DAC value from value 0, referred to the slicer inputs as the logic's
    table is: the CTLE output's shift times the summers' gain about value 0 (mean of both
    summers, from values -1 and +1).

    The nominal summers themselves saturate towards the DAC's ends, while in use the DAC leaves
    them near balance.
    """
    settings = mismatch.dac_values()
    ctle, summers = np.asarray(ctle, dtype=float), 0.5 * (np.asarray(even, dtype=float) + np.asarray(odd, dtype=float))
    if ctle.shape != (len(settings),) or summers.shape != ctle.shape:
        raise spice.SimulationError(f"{ctle.size} DAC readings for {len(settings)} values")
    middle = settings.index(0)
    spread = ctle[middle + 1] - ctle[middle - 1]
    gain = (summers[middle + 1] - summers[middle - 1]) / spread if spread > 0 else float("nan")
    if not gain > 0:
        raise spice.SimulationError(f"the DAC moves the CTLE output by {spread * 1e3:.3f} mV and the summers "
                                    f"with gain {gain:.3f} about value 0")
    shifts = (ctle - ctle[middle]) * gain
    print("# DAC table mV, -31 to 31: " + " ".join(f"{shift * 1e3:.2f}" for shift in shifts))
    print(f"# summer gain about value 0 {gain:.3f}, nominal summers moved {(summers[0] - summers[middle]) * 1e3:.1f} "
          f"and {(summers[-1] - summers[middle]) * 1e3:.1f} mV at the ends")
    return mismatch.dac_table(settings, shifts)


def nominal_tap(folder, header, netlist, values):
    """Half the change of each slicer's input when the other slicer's decision goes from 0 to 1.

    Data mode at DFE_CODE, both trims at 0 and then at the top code, which force the decisions.
    """
    phases = [{"dac": 0, "trims": {side: code for side in SLICERS}, "levels": {side: [0.0] * 2 for side in SLICERS}}
              for code in (0, TOP)]
    counted, _, _ = run_phases(folder, "tap", header, netlist, values, phases, calibrating=False)
    taps = {}
    for side in SLICERS:
        for phase, state in zip(counted, (0, 1)):
            check_held(phase[side][0], state, f"in the tap run ({side})")
        taps[side] = 0.5 * (np.mean(counted[0][side][1]) - np.mean(counted[1][side][1]))
        if not 2e-3 < taps[side] < 80e-3:
            raise spice.SimulationError(f"the {side} tap at DFE code {DFE_CODE} is {taps[side] * 1e3:.2f} mV")
    return taps


# one seed

def searches(folder, header, netlist, values, table):
    """calibrate on the circuit, with the number of runs it took."""
    runs = []

    def decide_dac(settings, last):
        # the slicers share the DAC, so unequal trials take a run each, from the operating point
        trims = {side: MIDDLE for side in SLICERS}
        if settings[0] == settings[1]:
            groups = [(settings[0], SLICERS)]
        else:
            groups = [(setting, (side,)) for setting, side in zip(settings, SLICERS) if setting is not None]
        fractions = {side: None for side in SLICERS}
        for setting, sides in groups:
            levels = dither(local_step(table, setting), last)
            phases = [{"dac": setting, "trims": trims, "levels": {side: levels for side in sides}}]
            counted, _, _ = run_phases(folder, f"dac{len(runs)}", header, netlist, values, phases, calibrating=True,
                                       sides=sides)
            runs.append(setting)
            fractions.update({side: mismatch.vote_fraction(counted[0][side][0]) for side in sides})
        return [fractions[side] for side in SLICERS]

    def decide_trims(setting, codes, last):
        phases = [{"dac": setting, "trims": dict(zip(SLICERS, codes)),
                   "levels": {side: dither(TRIM_STEP, last) for side in SLICERS}}]
        counted, _, _ = run_phases(folder, f"trim{len(runs)}", header, netlist, values, phases, calibrating=True)
        runs.append(codes)
        return [mismatch.vote_fraction(counted[0][side][0]) for side in SLICERS]

    return mismatch.calibrate(decide_dac, decide_trims, table), len(runs)


def flip(folder, name, header, netlist, values, slicer, setting, codes, centre, shape):
    """Flip level of slicer on one rising ramp, with the trims at codes ({slicer: code}) from the start.

    Each code holds from the operating point, so no change needs a wait, and the other slicer's
    trim at 0 or the top code holds its decision and so the tap. The flip is taken against the
    quiescent input read on the decision before the ramp's lead-in. The run ends at the ramp's
    first 1, since every later decision is a 1 as well. Returns the flip in volts at the input
    and in test levels, which place the next ramp.
    """
    other = SLICERS[1 - SLICERS.index(slicer)]
    levels = ramp(centre, shape)
    phases = [{"dac": setting, "trims": codes, "levels": {slicer: [levels[0] - LEAD] + levels}}]
    # one decision more at the start, so the quiescent input is read with the tap set
    counted, inputs, spans = run_phases(folder, name, header, netlist, values, phases, calibrating=False,
                                        settle=SETTLE + 1, until=(slicer, 1))
    # the other slicer's decision before each counted one sets its tap
    check_held(counted[0][other][0], int(codes[other] == TOP), f"in {name}")
    decisions, seen = counted[0][slicer][0][1:], counted[0][slicer][1][1:]
    if counted[0][slicer][0][0] != 0:
        raise mismatch.RampError(f"{name} decided 1 {LEAD * 1e3:.0f} mV below its ramp", False)
    # the levels go first, so a miss reports the ramp as it was placed, with the 1s the rest of
    # the ramp would have given
    rest = np.ones(len(levels) - len(decisions), dtype=int)
    placed = mismatch.flip_level(levels, np.concatenate([decisions, rest]))
    volts = mismatch.flip_level(seen, decisions) - inputs[slicer][spans[0].start - 1]
    # the test current reaches the input with a little less than unit gain
    return volts, placed


def locate(folder, name, header, netlist, values, slicer, setting, codes, centre, shape):
    """flip on a ramp moved by its span towards the flip after each miss, MOVES times at most."""
    span = shape[0] * shape[1]
    for move in range(MOVES + 1):
        try:
            return flip(folder, f"{name}{move or ''}", header, netlist, values, slicer, setting, codes, centre, shape)
        except mismatch.RampError as error:
            if move == MOVES:
                raise
            centre += span if error.higher else -span


def neighbour(code):
    """The next code towards mid range, where the trim is finest."""
    return code + 1 if code < MIDDLE else code - 1


def measure(folder, header, netlist, values, slicer, found, tap):
    """Residual of slicer in data mode and its local trim step, with the flips behind them.

    Each flip with the tap held is located on a coarse ramp about the nominal tap and then found
    on a fine one about the coarse flip, which must hold it. The step is the move of the flip with the tap held at 1
    when the slicer's own trim moves one code towards mid range.
    """
    other = SLICERS[1 - SLICERS.index(slicer)]
    code = found["trims"][SLICERS.index(slicer)]
    flips = []
    for held, centre in ((0, -tap), (TOP, tap)):
        codes = {slicer: code, other: held}
        name = f"{slicer}_{'low' if held == 0 else 'high'}"
        _, placed = locate(folder, f"{name}_coarse", header, netlist, values, slicer, found["dac"], codes, centre,
                           COARSE)
        flips.append(flip(folder, f"{name}_fine", header, netlist, values, slicer, found["dac"], codes, placed,
                          FINE))
    moved = neighbour(code)
    moved_flip, _ = locate(folder, f"{slicer}_step", header, netlist, values, slicer, found["dac"],
                           {slicer: moved, other: TOP}, flips[1][1] - STEP_CENTRE * (moved - code), STEP_RAMP)
    return {"residual": mismatch.residual(flips[0][0], flips[1][0]),
            "step": (flips[1][0] - moved_flip) / (moved - code), "flips": [flips[0][0], flips[1][0], moved_flip]}


def trim_seed(seed, base, header, root, values, characterised):
    folder = Path(root) / f"seed{seed:02d}"
    copies = {"dfe_summer": ["dfe_summer_even", "dfe_summer_odd"], "slicer": ["slicer_even", "slicer_odd"]}
    netlist, _ = mismatch.add_delvtrand(mismatch.split_instances(base, copies), seed)
    found, runs = searches(folder, header, netlist, values, characterised["table"])
    slicers = {slicer: measure(folder, header, netlist, values, slicer, found, characterised["taps"][slicer])
               for slicer in SLICERS}
    return {"seed": seed, **found, "slicers": slicers, "runs": runs}


def run_seed(seed, base, header, root, values, characterised):
    """trim_seed, with a seed that cannot be calibrated returned as its message.

    Every other failure stands, so a fault of the bench is never taken for a seed.
    """
    try:
        return trim_seed(seed, base, header, root, values, characterised)
    except mismatch.CalibrationError as error:
        return {"seed": seed, "failed": str(error)}
    except spice.SimulationError as error:
        error.args = (f"seed {seed}: {error.args[0] if error.args else error}",) + error.args[1:]
        raise


def characterise(base, header, root, values):
    folder = Path(root) / "nominal"
    copies = {"dfe_summer": ["dfe_summer_even", "dfe_summer_odd"], "slicer": ["slicer_even", "slicer_odd"]}
    netlist = mismatch.split_instances(base, copies)
    table = dac_shifts(*dac_sweep(folder, header, netlist, values))
    return {"table": table, "taps": nominal_tap(folder, header, netlist, values)}


def report(results, table, figures=True):
    """Prints each seed and, unless told not to, the figures; returns the exit code."""
    values, shifts = table
    step = (shifts[-1] - shifts[0]) / (len(values) - 1)
    print(f"# DAC {shifts[0] * 1e3:.1f} to {shifts[-1] * 1e3:.1f} mV at the slicer input, "
          f"{step * 1e3:.2f} mV a step on average, {local_step(table, 0) * 1e3:.2f} mV about 0")
    print("# seed, DAC value (code) and nulls even/odd, then for each slicer: trim code, residual mV, local step mV")
    table_rows = []
    failed = 0
    for result in results:
        seed = result["seed"]
        if "failed" in result:
            print(f"seed {seed:2d} failed: {result['failed']}")
            failed += 1
            continue
        parts = [f"seed {seed:2d} dac {result['dac']:+3d} ({mismatch.dac_code(result['dac']):2d}) "
                 f"nulls {result['nulls'][0]:+3d} {result['nulls'][1]:+3d}"]
        for slicer, code in zip(SLICERS, result["trims"]):
            found = result["slicers"][slicer]
            parts.append(f"{slicer} {code:2d} {found['residual'] * 1e3:6.2f} {found['step'] * 1e3:5.2f}")
            table_rows.append((seed, slicer, found["residual"]))
        print(" | ".join(parts))
    print(f"# {sum(result.get('runs', 0) for result in results)} search runs over the calibrated seeds")
    if not figures:
        return 1
    print(f"dac_step_mv = {step * 1e3:.3f}")
    print(f"seeds = {len(results) - failed}")
    print(f"failed_seeds = {failed}")
    if not table_rows:
        print("# no seed calibrated, so no residual is given")
        return 1
    # a seed that cannot be calibrated is left out of the residual and counted in failed_seeds,
    # which the seeds row sees as a shortfall
    largest, index = mismatch.worst([value for _, _, value in table_rows])
    seed, slicer, _ = table_rows[index]
    print(f"# worst seed {seed} {slicer}")
    print(f"residual_mv = {largest * 1e3:.3f}")
    print(f"dac_max = {max(abs(result['dac']) for result in results if 'dac' in result)}")
    return 0


def main(argv=None):
    values, root = spice.development_bench("dfe/offset", argv)
    header = str(spice.prepare(root, values))
    base = spice.cells(["circuits/ctle.sp", "circuits/dfe_summer.sp", "circuits/slicer.sp"])
    try:
        characterised = characterise(base, header, root, values)
    except spice.SimulationError as error:
        print(f"# the offset bench failed at the corner without mismatch: {error}")
        return 1
    print("# nominal tap " + ", ".join(f"{side} {tap * 1e3:.2f} mV" for side, tap in characterised["taps"].items()))

    # signoff runs its benches side by side, so there the seeds run one after another
    workers = 1 if os.environ.get("SIGNOFF_DIR") else int(os.environ.get("OFFSET_WORKERS", "2"))
    with ProcessPoolExecutor(workers) as pool:
        jobs = [pool.submit(run_seed, seed, base, header, root, values, characterised) for seed in SEEDS]
        results, errors = [], []
        for job in jobs:
            try:
                results.append(job.result())
            except spice.SimulationError as error:
                errors.append(str(error))
    if errors:
        # the seeds that ran are listed for the record, with no figure
        report(results, characterised["table"], figures=False)
        for error in errors:
            print(f"# the offset bench failed: {error}")
        return 1
    return report(results, characterised["table"])


if __name__ == "__main__":
    sys.exit(main())
