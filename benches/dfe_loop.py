import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sharpread import clock, mismatch, spice  # noqa: E402

CELLS = ["circuits/bias_gen.sp", "circuits/dfe_summer.sp", "circuits/slicer.sp", "circuits/demux.sp"]
PERIOD = 166.67e-12
UI = PERIOD / 2
FIRST = 60e-12
EDGE = 15e-12
BITS = 96
SEED = 5
SOURCE_CM = 0.48
READ = 0.45 * PERIOD
WARMUP = 2
BAND = 0.1
# the odd slicer's kickback moves the odd summer output from its own clock edge on, so the
# tap is read up to 2 ps before that edge
GUARD = 2e-12
# smallest tap or data step at a summer output whose sign is taken
SMALLEST = 5e-3

# the full-code tap is about 79 mV at the summer output and the summer gain about 1.45 at tt, so
# the post-cursor is sized for the full tap to cancel it. A tap of the wrong sign then closes the
# eye after every change of bit, while main and post at 30 and 20 mV lock the two slicers at full code
FUNCTIONAL = {"main": 0.081, "post": 0.054, "codes": (15, 15), "static": None}
# a small main cursor gives the slowest decision. Only the odd summer carries the tap, and its
# input is held, so its output moves with the tap alone
LOOP = {"main": 0.010, "post": 0.0, "codes": (0, 15), "static": 0.020}

COLUMNS = ["clk", "clkb", "q_even", "q_odd", "odd_diff", "even_diff"]

DECK = """two-path dfe loop
.include {header}
{netlist}
vsupply vdd 0 {{vdd}}
xbias nbias vdd 0 bias_gen

* clocks, 15 ps edges into two inverters
.subckt loop_driver a y vdd vss
Np y a vdd vdd pmos_lvt nfin=4
Nn y a vss vss nmos_lvt nfin=4
.ends loop_driver
vclk clk0 0 pulse(0 {{vdd}} {clk_delay} {edge} {edge} {high} {period})
vclkb clkb0 0 pulse(0 {{vdd}} {clkb_delay} {edge} {edge} {high} {period})
xclk1 clk0 clk1 vdd 0 loop_driver
xclk2 clk1 clk vdd 0 loop_driver
xclkb1 clkb0 clkb1 vdd 0 loop_driver
xclkb2 clkb1 clkb vdd 0 loop_driver

* data, split about the common mode and driven through 1.5 kohm
vcm cm 0 {cm}
vdata data 0 pwl({pattern})
edatap datap cm data 0 0.5
edatan datan cm data 0 -0.5
rdatap datap inp {{1.5k*res_scale}}
rdatan datan inn {{1.5k*res_scale}}
vheld held 0 {static}
eheldp heldp cm held 0 0.5
eheldn heldn cm held 0 -0.5
rheldp heldp inp_held {{1.5k*res_scale}}
rheldn heldn inn_held {{1.5k*res_scale}}

vcal cal_en 0 0
{codes}
xsum_even inp inn q_odd qb_odd even_p even_n even3 even2 even1 even0 cal_en nbias vdd 0 dfe_summer
xsum_odd {odd_inputs} q_even qb_even odd_p odd_n odd3 odd2 odd1 odd0 cal_en nbias vdd 0 dfe_summer
xslice_even even_p even_n clk q_even qb_even 0 vdd vdd vdd vdd vdd vdd 0 slicer
xslice_odd odd_p odd_n clkb q_odd qb_odd 0 vdd vdd vdd vdd vdd vdd 0 slicer
* demultiplexer inputs
* each slicer output drives two first-stage latches in antiphase, so one is open and one holds
* at any moment, and each clock a 2-fin inverter. The whole demultiplexer gave the same loop time
* at tt in almost three times the run time
xload_even_open q_even load_even_open vdd 0 vdd 0 demux_latch
xload_even_held q_even load_even_held 0 vdd vdd 0 demux_latch
xload_odd_open q_odd load_odd_open vdd 0 vdd 0 demux_latch
xload_odd_held q_odd load_odd_held 0 vdd vdd 0 demux_latch
xload_clk clk load_clk vdd 0 demux_inv nf=2
xload_clkb clkb load_clkb vdd 0 demux_inv nf=2

.nodeset v(q_even)=0 v(qb_even)={{vdd}} v(q_odd)=0 v(qb_odd)={{vdd}}
.options noopiter gminsteps=0
.tran 1p {stop}
.control
run
wrdata {table} v(clk) v(clkb) v(q_even) v(q_odd) v(odd_p,odd_n) v(even_p,even_n)
.endc
.end
"""


def pattern(bits, main, post):
    """PWL points of the differential input, bit n centred on FIRST + n * UI."""
    symbols = 2 * np.asarray(bits) - 1
    levels = main * symbols + post * np.concatenate([[symbols[0]], symbols[:-1]])
    points = [(0.0, levels[0])]
    for index in range(1, len(bits)):
        moment = FIRST + (index - 0.5) * UI
        points += [(moment - EDGE / 2, levels[index - 1]), (moment + EDGE / 2, levels[index])]
    return " ".join(f"{moment:.5e} {level:.5e}" for moment, level in points)


def code_sources(prefix, code):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in range(4))


def simulate(header, netlist, folder, name, bits, case):
    stop = FIRST + (len(bits) // 2 + 1) * PERIOD
    even_code, odd_code = case["codes"]
    held = case["static"] is not None
    # the pulse sources lead by 20 ps, about the delay of the two inverters
    deck = DECK.format(header=header, netlist=netlist, period=f"{PERIOD:.5e}", edge=f"{EDGE:.3e}",
                       high=f"{PERIOD / 2 - EDGE:.5e}", clk_delay=f"{FIRST - 20e-12:.5e}",
                       clkb_delay=f"{FIRST - 20e-12 + UI:.5e}", cm=SOURCE_CM,
                       pattern=pattern(bits, case["main"], case["post"]), static=case["static"] if held else 0,
                       odd_inputs="inp_held inn_held" if held else "inp inn",
                       codes=code_sources("even", even_code) + "\n" + code_sources("odd", odd_code),
                       stop=f"{stop:.5e}", table=f"{name}.txt")
    spice.run(deck, folder, name, final_time=stop)
    return waves(Path(folder) / f"{name}.txt", stop)


def waves(path, stop):
    return spice.read_table(path, COLUMNS, final_time=stop)


def decision_errors(sent, decided, skip=WARMUP):
    """Bits where the decision differs from the bit sent, the first skip of each path left out."""
    sent = np.asarray(sent)
    decided = np.asarray(decided)
    if sent.shape != decided.shape or sent.size <= skip:
        raise spice.SimulationError(f"{decided.size} decisions for {sent.size} bits sent")
    return int(np.count_nonzero(sent[skip:] != decided[skip:])), sent.size - skip


def clock_to_q(time, clk, q, vdd, span=READ, skip=WARMUP):
    """Delays from each rising clk edge to the q crossing that follows it within span.

    The first skip edges are left out, because the latch is still leaving its start-up state.
    """
    half = vdd / 2
    edges = clock.edges(time, clk, half, True)[skip:]
    changes = np.sort(np.concatenate([clock.edges(time, q, half, True), clock.edges(time, q, half, False)]))
    delays = []
    for edge in edges:
        later = changes[changes > edge]
        if later.size and later[0] - edge <= span:
            delays.append(later[0] - edge)
    if not delays:
        raise spice.SimulationError("q never changed after a rising clock edge")
    return np.array(delays)


def loop_times(time, clk, q, tap, vdd, span=UI - GUARD, band=BAND, skip=WARMUP):
    """Delays from each rising clk edge that changes q to the tap within band of its new level.

    The settled tap levels are read just before each clock edge and sorted by the decision of
    the edge before. Returns the delays and the tap step (the level after a 1 less that after a 0).
    """
    time = np.asarray(time, dtype=float)
    tap = np.asarray(tap, dtype=float)
    if tap.shape != time.shape or not np.all(np.isfinite(tap)):
        raise spice.SimulationError("the tap waveform does not match the time axis")
    edges = clock.edges(time, clk, vdd / 2, True)
    edges = edges[(edges - GUARD >= time[0]) & (edges + READ <= time[-1])]
    decided = np.interp(edges + READ, time, q) > vdd / 2
    before = np.interp(edges - GUARD, time, tap)
    levels = {}
    for state in (False, True):
        chosen = before[1:][decided[:-1] == state]
        if chosen.size == 0:
            raise spice.SimulationError(f"no decision of {int(state)} to settle the tap on")
        levels[state] = float(np.median(chosen))
    step = levels[True] - levels[False]
    limit = band * abs(step)
    if limit == 0:
        raise spice.SimulationError("the tap does not move with the decision")

    delays = []
    for index in range(max(skip, 1), edges.size):
        if decided[index] == decided[index - 1] or edges[index] + span > time[-1]:
            continue
        window = (time >= edges[index]) & (time <= edges[index] + span)
        moment, distance = time[window], np.abs(tap[window] - levels[decided[index]])
        outside = np.flatnonzero(distance > limit)
        if outside.size == 0 or outside[0] != 0:
            raise spice.SimulationError(f"the tap was already settled at the edge at {edges[index]:.4g} s")
        last = outside[-1]
        if last == moment.size - 1:
            raise spice.SimulationError(f"the tap had not settled {span * 1e12:.0f} ps after the edge at {edges[index]:.4g} s")
        fraction = (distance[last] - limit) / (distance[last] - distance[last + 1])
        delays.append(moment[last] + fraction * (moment[last + 1] - moment[last]) - edges[index])
    if not delays:
        raise spice.SimulationError("no decision changed, so the loop was never exercised")
    return np.array(delays), step


def data_step(time, clk, wave, sent, vdd, skip=WARMUP):
    """Summer output just before each rising clk edge, the median level for a 1 sent less that for a 0.

    Edge n samples sent[n], and the first skip edges are left out.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    sent = np.asarray(sent)
    if wave.shape != time.shape or not np.all(np.isfinite(wave)):
        raise spice.SimulationError("the summer waveform does not match the time axis")
    edges = clock.edges(time, clk, vdd / 2, True)
    if edges.size < sent.size or edges[0] - GUARD < time[0]:
        raise spice.SimulationError(f"found {edges.size} clock edges for {sent.size} bits sent")
    levels = np.interp(edges[:sent.size] - GUARD, time, wave)[skip:]
    sent = sent[skip:]
    if not (np.any(sent == 1) and np.any(sent == 0)):
        raise spice.SimulationError("the bits sent do not hold both a 0 and a 1")
    return float(np.median(levels[sent == 1]) - np.median(levels[sent == 0]))


def tap_sign(tap, data, smallest=SMALLEST):
    """+1 when the tap step opposes the data step, so a previous 1 is taken off, -1 when it adds.

    The tap step is the output after a decision of 1 less that after a 0, and the data step is
    the output for a 1 sent less that for a 0.
    """
    for name, step in (("tap", tap), ("data", data)):
        if not np.isfinite(step) or abs(step) < smallest:
            raise spice.SimulationError(f"the {name} step of {step * 1e3:.2f} mV is too small to give a sign")
    return -1 if np.sign(tap) == np.sign(data) else 1


def main(argv=None):
    values, folder = spice.development_bench("dfe_loop", argv)
    vdd = values["vdd"]
    header = spice.prepare(folder, values)
    netlist = spice.cells(CELLS)
    bits = np.random.default_rng(SEED).integers(0, 2, BITS)
    decisions = BITS // 2

    # functional check
    table = simulate(header, netlist, folder, "functional", bits, FUNCTIONAL)
    errors = total = 0
    for name, clock_name, offset in (("even", "clk", 0), ("odd", "clkb", 1)):
        decided, _ = mismatch.sample_decisions(table["time"], table[clock_name], table[f"q_{name}"], vdd, READ, decisions)
        wrong, counted = decision_errors(bits[offset::2][:decisions], decided)
        errors += wrong
        total += counted
    delays = clock_to_q(table["time"], table["clk"], table["q_even"], vdd)
    print(f"# clock to q: {delays.size} changes, max {delays.max() * 1e12:.1f} ps")

    # loop timing
    table = simulate(header, netlist, folder, "loop", bits, LOOP)
    loops, step = loop_times(table["time"], table["clk"], table["q_even"], table["odd_diff"], vdd)
    print(f"# loop: {loops.size} steps, mean {loops.mean() * 1e12:.1f} ps, tap step {step * 1e3:.1f} mV")

    # tap sign
    # both summers are the same cell, and the even one carries no tap here, so it gives the data polarity
    polarity = data_step(table["time"], table["clk"], table["even_diff"], bits[::2][:decisions], vdd)
    print(f"# data step {polarity * 1e3:.1f} mV at the even summer")

    print(f"tap_sign = {tap_sign(step, polarity)}")
    print(f"loop_ps = {loops.max() * 1e12:.2f}")
    print(f"functional_errors = {errors}")
    print(f"functional_bits = {total}")
    print(f"clk_to_q_ps = {delays.mean() * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
