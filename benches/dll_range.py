import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sharpread import clock, spice  # noqa: E402

CELLS = ["circuits/dll_delay.sp", "circuits/dll_buffer.sp"]
PERIOD = 1 / 6e9
EDGE = 15e-12
FIRST = 50e-12
CYCLES = 10
STAGES = 4
# down to 0 V, with fine steps where the line stops passing a 6 GHz clock and its delay climbs
# steeply; vdd is added as the reset setting
CONTROLS = np.array([0.0, 0.1, 0.2, 0.24, 0.26, 0.27, 0.28, 0.29, 0.30, 0.32, 0.34, 0.36, 0.38, 0.40, 0.44, 0.50])
LAST = 3
STEADY = 2e-12
SWING = 0.1

DECK = """dll delay-line range
.include {header}
{netlist}
vsupply vdd 0 {{vdd}}

* 6 GHz clock, 15 ps edges into two inverters
vclk src 0 pulse(0 {{vdd}} {first} {edge} {edge} {high} {period})
N1 mid src vdd vdd pmos_lvt nfin=4
N2 mid src 0 0 nmos_lvt nfin=4
N3 in mid vdd vdd pmos_lvt nfin=4
N4 in mid 0 0 nmos_lvt nfin=4

{lines}
.tran 1p {stop}
.control
run
wrdata range.txt {probes}
.endc
.end
"""


def line(index, vctrl):
    """Four stages at one control voltage, each tap loaded by its buffer as in rx_clock."""
    text = [f"vctrl{index} vctrl{index} 0 {vctrl}"]
    previous = "in"
    for stage in range(1, STAGES + 1):
        tap = f"tap{index}_{stage}"
        text += [f"xdelay{index}_{stage} {previous} {tap} vctrl{index} vdd 0 dll_delay",
                 f"xbuffer{index}_{stage} {tap} buffered{index}_{stage} vdd 0 dll_buffer"]
        previous = tap
    # the last tap also drives the dummy stage load
    text.append(f"xdummy{index} {previous} dummy{index} vdd 0 dll_buffer")
    return "\n".join(text)


def delays(time, source, output, vdd, period=PERIOD, last=LAST):
    """Rising and falling delays of a clock through the line, or None when it does not pass it.

    The k-th output edge belongs to the k-th input edge of the same direction, so a swallowed
    pulse shows up as a delay that changes by a period. The line passes the clock when the
    output swings within 10% of both rails over the last periods and the last delays of each
    direction agree within 2 ps.
    """
    half = vdd / 2
    found = {}
    for direction, rising in (("rise", True), ("fall", False)):
        entering = clock.edges(time, source, half, rising)
        leaving = clock.edges(time, output, half, rising)
        count = min(entering.size, leaving.size)
        if entering.size < last:
            raise spice.SimulationError(f"the source holds {entering.size} {direction} edges, fewer than {last}")
        if count < last or leaving.size > entering.size:
            return None
        spread = (leaving[:count] - entering[:count])[-last:]
        if np.ptp(spread) > STEADY:
            return None
        found[direction] = float(np.mean(spread))
        # a pulse swallowed early would pair every later edge with the input edge before its own
        if leaving.size != np.count_nonzero(entering + found[direction] < time[-1]):
            return None
    tail = time >= time[-1] - last * period
    if np.max(output[tail]) < (1 - SWING) * vdd or np.min(output[tail]) > SWING * vdd:
        return None
    return found


def lock_point(passing, period=PERIOD):
    """Control voltage at which the rising delay crosses one period, and the line's slope there in
    seconds per volt, from the passing settings; None when the range does not span the period."""
    controls = sorted(passing)
    for low, high in zip(controls, controls[1:]):
        slow, fast = passing[low], passing[high]
        if fast <= period <= slow and slow > fast:
            slope = (slow - fast) / (high - low)
            return low + (slow - period) / slope, slope
    return None


def sweep(values, folder, wire_cap):
    """Rising and falling delays at each control voltage with every wire load at wire_cap."""
    vdd = values["vdd"]
    header = spice.prepare(folder, values, {"wire_cap": wire_cap})
    controls = [vdd] + [float(vctrl) for vctrl in CONTROLS if vctrl < vdd]
    stop = FIRST + CYCLES * PERIOD
    names = ["in"] + [f"out{index}" for index in range(len(controls))]
    probes = "v(in) " + " ".join(f"v(tap{index}_{STAGES})" for index in range(len(controls)))
    deck = DECK.format(header=header, netlist=spice.cells(CELLS), first=f"{FIRST:.4e}", edge=f"{EDGE:.3e}",
                       high=f"{PERIOD / 2 - EDGE:.5e}", period=f"{PERIOD:.6e}",
                       lines="\n".join(line(index, vctrl) for index, vctrl in enumerate(controls)),
                       stop=f"{stop:.5e}", probes=probes)
    spice.run(deck, folder, "range", final_time=stop)
    table = spice.read_table(folder / "range.txt", names, final_time=stop)
    return {vctrl: delays(table["time"], table["in"], table[f"out{index}"], vdd)
            for index, vctrl in enumerate(controls)}


def figures(results, vdd):
    """Shortest and longest rising delay, the control of the longest, and the lock point."""
    if results.get(vdd) is None:
        raise spice.SimulationError("the line does not pass the clock at its shortest setting")
    # the phase detector compares rising edges, so the range is quoted on them
    passing = {vctrl: result["rise"] for vctrl, result in results.items() if result is not None}
    longest = max(passing, key=passing.get)
    found = {"shortest_ps": results[vdd]["rise"] * 1e12, "longest_ps": passing[longest] * 1e12,
             "longest_vctrl_v": longest}
    lock = lock_point(passing)
    if lock is not None:
        found["lock_vctrl_v"] = lock[0]
        found["lock_slope_ps_per_mv"] = lock[1] * 1e9
    return found


def main(argv=None):
    values, folder = spice.development_bench("dll_range", argv)
    vdd = values["vdd"]
    # the corner's own wire loads and every wire load doubled
    loads = (("", values["wire_cap"]), ("doubled_", 2 * values["wire_cap"]))
    failed = False
    for prefix, wire_cap in loads:
        results = sweep(values, folder / (prefix.rstrip("_") or "nominal"), wire_cap)
        for vctrl, result in results.items():
            shown = "does not pass the clock" if result is None else \
                f"rise {result['rise'] * 1e12:.1f} ps, fall {result['fall'] * 1e12:.1f} ps"
            print(f"# wire_cap {wire_cap:.3g} F, vctrl {vctrl:.3f} V: {shown}")
        try:
            found = figures(results, vdd)
        except spice.SimulationError as error:
            print(f"wire_cap {wire_cap:.3g} F: {error}", file=sys.stderr)
            failed = True
            continue
        for name, value in found.items():
            digits = 3 if name.endswith("_v") else 2
            print(f"{prefix}{name} = {value:.{digits}f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
