import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sharpread import mismatch, spice

SEEDS = range(1, int(os.environ.get("OFFSET_SEEDS", "20")) + 1)
PERIOD = 166.67e-12
FIRST_EDGE = 40e-12
READ = 0.45
SLICERS = ("even", "odd")
TOP = 63
# about a quarter of the full tap: above the codes the lane chooses, so the midpoint has a real tap
# to cancel, and far enough below code 15 that the searches keep clear of the ends of the trim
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

# calibration votes
# a noiseless run gives every vote the same way, so the last trial of each search is voted three
# times with the input moved by half a trim step either way, standing in for the input noise
# that spreads the votes on silicon; its vote fraction then tells on which side of the half code
# the null lies, and the earlier trials need one vote each
# nominal step at the slicer input: the present rail-to-rail trim runs from about 1.2 mV per code
# at mid range to 7 mV at the ends (tt), so the dither and the ramp centres are rough there
TRIM_STEP = 3.6e-3
DITHER = (-0.5, 0.0, 0.5)

# residual ramps, centred on the flip level that the searched codes predict
RAMP = 9
RAMP_SPACING = 1.25e-3
WIDE_SPACINGS = (3.5e-3, 8e-3)
# the other slicer's trim settles with about 175 ps in the rail-to-rail dac, so its new decision
# can take three of its edges to appear
SWITCH_SETTLE = 4
TRIM_SETTLE = 2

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

{trims}
xctle pad vref ctle_p ctle_n vdd vdd cal_en nbias vdd 0 ctle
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

.tran {step} {stop}
.control
run
wrdata {table} v(clk) v(clkb) v(q_even) v(q_odd) v(even_p,even_n) v(odd_p,odd_n)
.endc
.end
"""
COLUMNS = ["clk", "clkb", "q_even", "q_odd", "in_even", "in_odd"]
PREFIXES = {"even": "te", "odd": "to"}


def code_nodes(code, bits=4):
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in reversed(range(bits)))


def trim_sources(slicer, changes):
    """Sources on one slicer's trim pins; changes is [(time, code), ...] with the first at time 0.

    Every change is a 10 ps edge centred on its time.
    """
    lines = []
    for bit in range(6):
        levels = [(moment, "{vdd}" if code >> bit & 1 else "0") for moment, code in changes]
        name = f"{PREFIXES[slicer]}{bit}"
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


def simulate(folder, name, header, netlist, values, slicer, levels, trims, calibrating):
    """One run; the decisions of slicer, its input before each edge and the other slicer's decisions.

    levels are the test inputs (volts at the slicer input) for its successive decisions, and
    trims maps each slicer to its code changes as trim_sources takes them.
    """
    table = f"{name}.txt"
    cycles = len(levels)
    stop = FIRST_EDGE + (cycles + READ) * PERIOD
    step = STEPS.get(values["process"], STEP)
    scale = 1 / (1200 * values["res_scale"])
    tests = {side: "0" for side in SLICERS}
    tests[slicer] = f"pwl({staircase([level * scale for level in levels], first_edge(slicer))})"
    nodeset = []
    for side in SLICERS:
        high = trims[side][0][1] == TOP and side != slicer
        nodeset += [f"v(q_{side})={'{vdd}' if high else 0}", f"v(qb_{side})={0 if high else '{vdd}'}"]
    # the far end sinks (vdd - vref) / 40 ohm through its own 40 ohm in data mode
    far = "{vdd}" if calibrating else "{vdd - 0.171*vdd*(40*res_scale + 40)/(40*res_scale)}"
    deck = BENCH.format(
        header=header, netlist=netlist, step=step, stop=f"{stop:.5e}", table=table,
        period=f"{PERIOD:.5e}", half=f"{PERIOD / 2 - 15e-12:.5e}",
        clk_delay=f"{FIRST_EDGE - 20e-12:.5e}", clkb_delay=f"{FIRST_EDGE - 20e-12 + PERIOD / 2:.5e}",
        far=far, cal="{vdd}" if calibrating else "0", dfe=code_nodes(DFE_CODE),
        trims="\n".join(trim_sources(side, trims[side]) for side in SLICERS),
        nodeset=" ".join(nodeset), test_even=tests["even"], test_odd=tests["odd"],
    )
    try:
        spice.run(deck, folder, name)
    except spice.SimulationError:
        # a step now and then stalls on a device discontinuity; such a run is repeated once at
        # 2.5 ps, and any other failure stands
        log = Path(folder) / f"{name}.log"
        if not log.exists() or "timestep too small" not in log.read_text().lower():
            raise
        spice.run(deck.replace(f".tran {step} ", f".tran {RETRY_STEP} "), folder, name)
    data = spice.read_table(Path(folder) / table, COLUMNS, final_time=stop)
    found = {}
    for side, clock in zip(SLICERS, ("clk", "clkb")):
        found[side] = mismatch.sample_decisions(data["time"], data[clock], data[f"q_{side}"], values["vdd"],
                                                READ * PERIOD, cycles)
    decisions, times = found[slicer]
    inputs = np.mean([np.interp(times - lead, data["time"], data[f"in_{slicer}"]) for lead in LEADS], axis=0)
    other = SLICERS[1 - SLICERS.index(slicer)]
    return decisions, inputs, found[other][0]


def check_held(decisions, state, what):
    """The other slicer must decide state throughout, or the tap was never held."""
    if not np.all(np.asarray(decisions) == state):
        raise mismatch.CalibrationError(f"the other slicer did not hold {state} {what}: {list(decisions)}")


def ramp(centre, spacing):
    return list(centre + (np.arange(RAMP) - (RAMP - 1) / 2) * spacing)


def measure(folder, header, netlist, values, slicer, code, searched, spacing):
    """Flip levels of slicer at its code with the tap held each way, and at code + 1.

    The other slicer's trim starts at 0 and goes to the top code after the first ramp. The
    slicer's own trim goes to code + 1 after the second. Each flip level is taken against the
    quiescent input of its state.
    """
    other = SLICERS[1 - SLICERS.index(slicer)]
    low, high = searched
    centres = [(low - code) * TRIM_STEP, (high - code) * TRIM_STEP, (high - code - 1) * TRIM_STEP]
    first = [0.0] * (SETTLE + 1)
    second = [0.0] * (SWITCH_SETTLE + 1)
    third = [0.0] * TRIM_SETTLE
    levels = (first + ramp(centres[0], spacing) + second + ramp(centres[1], spacing) + third
              + ramp(centres[2], spacing))

    # each change comes a quarter period after the slicer's last decision before it
    start = first_edge(slicer)
    switch = start + (len(first) + RAMP - 0.75) * PERIOD
    bump = start + (len(first) + len(second) + 2 * RAMP - 0.75) * PERIOD
    trims = {other: [(0.0, 0), (switch, TOP)], slicer: [(0.0, code), (bump, code + 1)]}
    decisions, inputs, held = simulate(folder, f"{slicer}_residual", header, netlist, values, slicer, levels, trims,
                                       calibrating=False)
    # the other slicer's decision nearest the switch may go either way
    last = len(first) + RAMP - 1
    check_held(held[SETTLE:last], 0, f"before the switch ({slicer} residual)")
    check_held(held[last + SWITCH_SETTLE:], 1, f"after the switch ({slicer} residual)")

    spans = []
    index = 0
    for head in (first, second, third):
        index += len(head)
        spans.append(slice(index, index + RAMP))
        index += RAMP
    quiet = [inputs[len(first) - 1], inputs[spans[0].stop + len(second) - 1]]
    flips = []
    for span, quiescent in zip(spans, [quiet[0], quiet[1], quiet[1]]):
        flips.append(mismatch.flip_level(inputs[span], decisions[span]) - quiescent)
    return flips


def trim_seed(seed, base, header, root, values):
    folder = Path(root) / f"seed{seed:02d}"
    copies = {"dfe_summer": ["dfe_summer_even", "dfe_summer_odd"], "slicer": ["slicer_even", "slicer_odd"]}
    netlist, _ = mismatch.add_delvtrand(mismatch.split_instances(base, copies), seed)
    runs = []

    def decide(codes, index, last):
        slicer = SLICERS[index]
        levels = [0.0] * SETTLE + ([shift * TRIM_STEP for shift in DITHER] if last else [0.0])
        trims = {side: [(0.0, code)] for side, code in zip(SLICERS, codes)}
        decisions, _, held = simulate(folder, f"search{len(runs)}", header, netlist, values, slicer, levels, trims,
                                      calibrating=True)
        other = codes[1 - index]
        check_held(held[SETTLE:], int(other == TOP), f"at trims {codes}")
        runs.append(codes)
        return mismatch.vote_fraction(decisions[SETTLE:])

    codes, searched = mismatch.calibrate(decide)

    found = []
    for slicer, code, pair in zip(SLICERS, codes, searched):
        # the searched codes place each ramp within a few millivolts; a flip outside the ramp is
        # measured again on wider ramps, and a miss on the widest stands
        for spacing in (RAMP_SPACING,) + WIDE_SPACINGS:
            try:
                flips = measure(folder, header, netlist, values, slicer, code, pair, spacing)
                break
            except spice.SimulationError as error:
                if "inside the ramp" not in str(error) or spacing == WIDE_SPACINGS[-1]:
                    raise
        found.append((slicer, code, pair, mismatch.residual(flips[0], flips[1]), flips[1] - flips[2]))
    return seed, found, len(runs)


def run_seed(seed, base, header, root, values):
    """trim_seed, with a failure returned as its message so that every seed is reported."""
    try:
        return trim_seed(seed, base, header, root, values)
    except mismatch.CalibrationError as error:
        return seed, str(error), 0


def main(argv=None):
    values, root = spice.development_bench("dfe/offset", argv)
    header = str(spice.prepare(root, values))
    base = spice.cells(["circuits/ctle.sp", "circuits/dfe_summer.sp", "circuits/slicer.sp"])
    # signoff runs its benches side by side, so there the seeds run one after another
    workers = 1 if os.environ.get("SIGNOFF_DIR") else int(os.environ.get("OFFSET_WORKERS", "2"))
    with ProcessPoolExecutor(workers) as pool:
        results = list(pool.map(run_seed, SEEDS, [base] * len(SEEDS), [header] * len(SEEDS),
                                [root] * len(SEEDS), [values] * len(SEEDS)))

    table = []
    failed = 0
    print("# seed slicer code (searched low, high) residual mV, local step mV")
    for seed, found, _ in results:
        if isinstance(found, str):
            print(f"seed {seed:2d} failed: {found}")
            failed += 1
            continue
        for slicer, code, (low, high), value, step in found:
            print(f"seed {seed:2d} {slicer:4s} code {code:2d} ({low:2d}, {high:2d}) residual {value * 1e3:6.2f} "
                  f"step {step * 1e3:5.2f}")
            table.append((seed, slicer, value))
    if not table:
        print("# no seed calibrated, so no residual is given")
        return 1
    # a seed that cannot be calibrated is left out of the residual and out of the seed count, so
    # the seeds row shows it
    largest, index = mismatch.worst([value for _, _, value in table])
    seed, slicer, _ = table[index]
    print(f"# worst seed {seed} {slicer}, {sum(runs for _, _, runs in results)} calibration runs")
    print(f"residual_mv = {largest * 1e3:.3f}")
    print(f"seeds = {len(results) - failed}")
    print(f"failed_seeds = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
