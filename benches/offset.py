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
VOTES = 16
QUIET = 3
RAMP = 16
RAMP_SPAN = (-0.003, 0.012)
# the fast corner's sharper edges stall a 5 ps step in most runs
STEPS = {"ff": "3.3p"}
STEP = "5p"
RETRY_STEP = "2.5p"
SLICERS = ("even", "odd")
READ = 0.45
# the slicer input is averaged over 30 to 10 ps before each edge, clear of the kickback
LEADS = np.linspace(10e-12, 30e-12, 5)

BENCH = """offset
.include {header}
{netlist}
vsupply vdd 0 {{vdd}}
vref vref 0 {{0.829*vdd}}
rpad pad vdd {{40*res_scale}}
* pad and esd capacitance
cpad pad 0 200f
vcal cal_en 0 {{vdd}}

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

xctle pad vref ctle_p ctle_n vdd vdd cal_en nbias vdd 0 ctle
xsum_even ctle_p ctle_n q_odd qb_odd even_p even_n vdd vdd vdd vdd cal_en nbias vdd 0 dfe_summer_even
xsum_odd ctle_p ctle_n q_even qb_even odd_p odd_n vdd vdd vdd vdd cal_en nbias vdd 0 dfe_summer_odd
xslice_even even_p even_n clk q_even qb_even {trim_even} vdd 0 slicer_even
xslice_odd odd_p odd_n clkb q_odd qb_odd {trim_odd} vdd 0 slicer_odd
cdemux_even q_even 0 1f
cdemux_odd q_odd 0 1f

* the latches start symmetric, which stalls newton and gmin stepping, so the operating point
* comes from source stepping with a hint
.nodeset v(q_even)=0 v(qb_even)={{vdd}} v(q_odd)=0 v(qb_odd)={{vdd}}
.options noopiter gminsteps=0

* test current, a differential step at each slicer input
itest_even even_n even_p pwl({ramp_even})
itest_odd odd_n odd_p pwl({ramp_odd})

.tran {step} {stop}
.control
run
wrdata {table} v(clk) v(clkb) v(q_even) v(q_odd) v(even_p,even_n) v(odd_p,odd_n)
.endc
.end
"""
COLUMNS = ["clk", "clkb", "q_even", "q_odd", "in_even", "in_odd"]


def trim_nodes(code):
    return " ".join("{vdd}" if code >> bit & 1 else "0" for bit in reversed(range(6)))


def staircase(levels, start):
    """PWL points holding level k from start + (k - 1/2) periods, 10 ps transitions."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        edge = start + (index - 0.5) * PERIOD
        points += [(edge - 5e-12, levels[index - 1]), (edge + 5e-12, levels[index])]
    return " ".join(f"{t:.5e} {v:.5e}" for t, v in points)


def simulate(folder, name, header, netlist, codes, currents, cycles, values):
    """One run of both paths; the decisions and the slicer input before each edge."""
    table = f"{name}.txt"
    stop = FIRST_EDGE + (cycles + READ) * PERIOD
    step = STEPS.get(values["process"], STEP)
    # the test current changes half a period after each slicer's own edge, away from its decision
    deck = BENCH.format(
        header=header, netlist=netlist, step=step, stop=f"{stop:.5e}", table=table,
        period=f"{PERIOD:.5e}", half=f"{PERIOD / 2 - 15e-12:.5e}",
        clk_delay=f"{FIRST_EDGE - 20e-12:.5e}", clkb_delay=f"{FIRST_EDGE - 20e-12 + PERIOD / 2:.5e}",
        trim_even=trim_nodes(codes[0]), trim_odd=trim_nodes(codes[1]),
        ramp_even=staircase(currents, FIRST_EDGE),
        ramp_odd=staircase(currents, FIRST_EDGE + PERIOD / 2),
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
    vdd = values["vdd"]
    found = []
    for slicer, clock in zip(SLICERS, ("clk", "clkb")):
        decisions, times = mismatch.sample_decisions(data["time"], data[clock], data[f"q_{slicer}"], vdd,
                                                     READ * PERIOD, cycles)
        inputs = np.mean([np.interp(times - lead, data["time"], data[f"in_{slicer}"]) for lead in LEADS], axis=0)
        found.append((decisions, inputs))
    return found


def trim_seed(seed, base, header, root, values):
    folder = Path(root) / f"seed{seed:02d}"
    copies = {"dfe_summer": ["dfe_summer_even", "dfe_summer_odd"], "slicer": ["slicer_even", "slicer_odd"]}
    netlist, _ = mismatch.add_delvtrand(mismatch.split_instances(base, copies), seed)
    steps = []

    def decide(codes):
        found = simulate(folder, f"search{len(steps)}", header, netlist, codes, [0.0], VOTES, values)
        votes = [mismatch.majority(decisions) for decisions, _ in found]
        steps.append((list(codes), votes))
        return votes

    codes = mismatch.sar_search(decide, len(SLICERS))

    # residual: quiet periods, then a rising differential current that must flip both slicers
    scale = 1 / (1200 * values["res_scale"])
    currents = [0.0] * QUIET + list(np.linspace(*RAMP_SPAN, RAMP) * scale)
    found = simulate(folder, "residual", header, netlist, codes, currents, QUIET + RAMP, values)
    residuals = []
    for (decisions, inputs), slicer in zip(found, SLICERS):
        quiescent = inputs[1:QUIET].mean()
        flip = mismatch.flip_level(inputs[QUIET:], decisions[QUIET:])
        residuals.append(mismatch.residual(quiescent, flip))
    return seed, codes, residuals


def main():
    values = spice.corner()
    root = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "dev" / "dfe" / "offset" / values["name"])
    header = str(spice.prepare(root, values))
    base = spice.cells(["circuits/ctle.sp", "circuits/dfe_summer.sp", "circuits/slicer.sp"])
    workers = int(os.environ.get("OFFSET_WORKERS", "4"))
    with ProcessPoolExecutor(workers) as pool:
        results = list(pool.map(trim_seed, SEEDS, [base] * len(SEEDS), [header] * len(SEEDS),
                                [root] * len(SEEDS), [values] * len(SEEDS)))

    table = []
    for seed, codes, residuals in results:
        for slicer, code, value in zip(SLICERS, codes, residuals):
            print(f"seed {seed:2d} {slicer:4s} code {code:2d} residual {value * 1e3:6.2f} mV")
            table.append((seed, slicer, value))
    largest, index = mismatch.worst([value for _, _, value in table])
    seed, slicer, _ = table[index]
    print(f"worst seed {seed} {slicer}")
    print(f"residual_mv = {largest * 1e3:.3f}")
    print(f"seeds = {len(results)}")


if __name__ == "__main__":
    main()
