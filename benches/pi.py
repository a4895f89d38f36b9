import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sharpread import clock, clock_deck, spice

CELLS = ["circuits/pi.sp", "circuits/dcc.sp", "circuits/clk_buffer.sp"]
PERIOD = clock.PERIOD
CODES = 32
SETTLE_CYCLES = 36
CODE_CYCLES = 10
QUADRANT_CYCLES = 24
MEASURED = 4


def segments():
    """Start and end of each code's stretch of the one transient; code 0 also settles the loop.

    A step into a new quadrant changes every weight bit at once, and the runt edge it makes moves
    the self-bias of the restoring stage, so those codes are given longer to recover.
    """
    cycles = [SETTLE_CYCLES] + [QUADRANT_CYCLES if code % 8 == 0 else CODE_CYCLES for code in range(1, CODES)]
    ends = list(np.cumsum(cycles) * PERIOD)
    starts = [0.0] + ends[:-1]
    return list(zip(starts, ends))


def steps(values):
    """Largest transient steps to try in turn: the clock decks' step, then 1.5 and 1 ps below it.

    ngspice can stall inside the interpolator's decoder and restoring stage at one step and run
    through at another."""
    first = clock_deck.max_step(values)
    picoseconds = lambda step: float(step.removesuffix("p"))
    return [first] + [step for step in ("1.5p", "1p") if picoseconds(step) < picoseconds(first)]


def deck(header, netlist, values, step=None):
    vdd = values["vdd"]
    guess = {"vctrl": 0.55 * vdd, "xdcc.fa": 2 / 3 * vdd, "xdcc.fb": 2 / 3 * vdd,
             "xpi.mix": 0.45 * vdd, "xpi.rin": 0.48 * vdd}
    spans = segments()
    lines = [
        clock_deck.lane_clock_deck(header, netlist, vdd, 0.5, 0, loads=False),
        ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in guess.items()),
        ".options reltol=1e-4",
        ".control",
    ]
    lines += [f"stop when time = {end:.6e}" for _, end in spans[:-1]]
    # uic: the operating point of the chain of self-biased stages does not converge reliably
    lines.append(f"tran {step or clock_deck.max_step(values)} {spans[-1][1]:.6e} uic")

    # the code changes as a dc level while the transient is paused
    for code in range(1, CODES):
        for bit in range(5):
            if (code ^ (code - 1)) >> bit & 1:
                lines.append(f"alter vpi{bit} dc = {vdd if code >> bit & 1 else 0}")
        lines.append("resume")
    lines += ["wrdata clock.txt v(ph0) v(clk) v(vctrl) v(xpi.rin)", ".endc"]
    return "\n".join(lines)


def phases(table, vdd):
    reference = clock.edges(table["time"], table["ph0"], vdd / 2)
    clk = clock.edges(table["time"], table["clk"], vdd / 2)
    found = []
    for start, end in segments():
        picked = clock.window(clk, end - (MEASURED + 0.5) * PERIOD, MEASURED)
        if picked[-1] > end:
            raise clock.ClockError(f"clk edges missing before {end:.4g} s")
        found.append(clock.phase_deg(reference, picked))
    return found


def main():
    values, folder = spice.development_bench("pi")
    vdd = values["vdd"]
    header = spice.prepare(folder, values)
    stop = segments()[-1][1]
    netlist = spice.cells(CELLS)
    step, _ = spice.run_stepped(lambda step: deck(header, netlist, values, step), steps(values), folder, "pi",
                                final_time=stop)
    print(f"# largest time step {step}")
    table = spice.read_table(folder / "clock.txt", ["ph0", "clk", "vctrl", "rin"], final_time=stop)
    measured = phases(table, vdd)
    for code, phase in enumerate(measured):
        print(f"# code {code:2d}: {phase:7.2f} deg")
    result = clock.linearity(measured)
    settled = table["time"] >= segments()[0][1] - 4 * PERIOD
    print(f"codes = {result['codes']}")
    print(f"inl_deg = {result['inl_deg']:.3f}")
    print(f"dnl_deg = {result['dnl_deg']:.3f}")
    print(f"step_deg = {result['step_deg']:.3f}")
    print(f"step_min_deg = {result['step_min_deg']:.3f}")
    print(f"step_max_deg = {result['step_max_deg']:.3f}")
    print(f"code0_delay_ps = {measured[0] / 360 * PERIOD * 1e12:.2f}")
    print(f"vctrl_v = {table['vctrl'][settled & (table['time'] <= segments()[0][1])].mean():.4f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"pi bench failed: {error}", file=sys.stderr)
        sys.exit(1)
