import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sharpread import clock, spice  # noqa: E402

CELLS = ["circuits/dll_pfd.sp", "circuits/dll_cp.sp", "circuits/dll_buffer.sp", "circuits/bias_gen.sp"]
PERIOD = 1 / 6e9
EDGE = 15e-12
FIRST = 100e-12
CYCLES = 12
MEASURED = 6
# feedback after reference; the blind window is read at +-20 ps and the gain across +-10 ps
OFFSETS = np.array([0, 1, -1, 2, -2, 10, -10, 20, -20]) * 1e-12
SPAN = 10e-12
BLIND = 20e-12
# the control node is held near the lock points of the corners
HOLD = 0.55

DECK = """phase detector and pump
.include {header}
{netlist}
vsupply vdd 0 {{vdd}}
vbias vbias 0 {{vdd}}
xbias nbias vbias 0 bias_gen
{cases}
.options klu
.tran 1p {stop}
.control
run
wrdata pfd.txt {probes}
.endc
.end
"""


def case(index, offset, vdd):
    """Reference and feedback through two inverters and a tap buffer each into one detector and pump."""
    lines = []
    for name, delay in (("ref", FIRST), ("fb", FIRST + offset)):
        node = f"{name}{index}"
        lines += [f"v{node} src_{node} 0 pulse(0 {vdd} {delay:.5e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.5e} {PERIOD:.6e})",
                  f"Na{node} a_{node} src_{node} vdd vdd pmos_lvt nfin=4",
                  f"Nb{node} a_{node} src_{node} 0 0 nmos_lvt nfin=4",
                  f"Nc{node} b_{node} a_{node} vdd vdd pmos_lvt nfin=4",
                  f"Nd{node} b_{node} a_{node} 0 0 nmos_lvt nfin=4",
                  f"xbuf{node} b_{node} {node} vdd 0 dll_buffer",
                  f"ca_{node} a_{node} 0 {{wire_cap}}", f"cb_{node} b_{node} 0 {{wire_cap}}", f"c_{node} {node} 0 {{wire_cap}}"]
    lines += [f"vreset{index} reset{index} 0 pwl(0 {vdd} 50p {vdd} 65p 0)",
              f"xpfd{index} ref{index} fb{index} reset{index} up{index} dn{index} vdd 0 dll_pfd",
              f"xcp{index} up{index} dn{index} reset{index} vctrl{index} nbias vdd 0 dll_cp",
              f"vhold{index} vctrl{index} 0 {HOLD * vdd:.4f}",
              f"cup{index} up{index} 0 {{wire_cap}}", f"cdn{index} dn{index} 0 {{wire_cap}}"]
    return "\n".join(lines)


def sweep(values, folder, wire_cap):
    """Blind window and dead zone of the detector with every wire load at wire_cap."""
    vdd = values["vdd"]
    header = spice.prepare(folder, values, {"wire_cap": wire_cap})
    stop = FIRST + CYCLES * PERIOD
    names, probes = [], []
    for index in range(OFFSETS.size):
        for node in (f"xpfd{index}.refin", f"xpfd{index}.fbin", f"xpfd{index}.rst"):
            names.append(node)
            probes.append(f"v({node})")
        names.append(f"i{index}")
        probes.append(f"i(vhold{index})")
    deck = DECK.format(header=header, netlist=spice.cells(CELLS), stop=f"{stop:.5e}", probes=" ".join(probes),
                       cases="\n".join(case(index, offset, vdd) for index, offset in enumerate(OFFSETS)))
    spice.run(deck, folder, "pfd", final_time=stop)
    table = spice.read_table(folder / "pfd.txt", names, final_time=stop)
    time = table["time"]
    start = stop - MEASURED * PERIOD
    kept = time >= start
    charges, windows = [], []
    for index, offset in enumerate(OFFSETS):
        # the pump's current into the control node flows on into the holding source
        charge = np.trapezoid(table[f"i{index}"][kept], time[kept]) / MEASURED
        charges.append(charge)
        if abs(abs(offset) - BLIND) < 1e-15:
            ref_in = clock.edges(time, table[f"xpfd{index}.refin"], vdd / 2)
            fb_in = clock.edges(time, table[f"xpfd{index}.fbin"], vdd / 2)
            clears = clock.edges(time, table[f"xpfd{index}.rst"], vdd / 2, rising=False)
            windows.append(clock.blind_window(ref_in, fb_in, clears[clears >= start]))
    gain = (charges[OFFSETS.tolist().index(SPAN)] - charges[OFFSETS.tolist().index(-SPAN)]) / (2 * SPAN)
    return {"blind_window_ps": max(windows) * 1e12, "dead_zone_ps": clock.dead_zone(OFFSETS, charges, SPAN) * 1e12,
            "gain_fc_per_ps": gain * 1e3,
            # the offset at which the pump's charge per cycle is nil, where the loop settles
            "offset_ps": -charges[0] / gain * 1e12}


def main(argv=None):
    values, folder = spice.development_bench("pfd", argv)
    for prefix, wire_cap in (("", values["wire_cap"]), ("doubled_", 2 * values["wire_cap"])):
        found = sweep(values, folder / (prefix.rstrip("_") or "nominal"), wire_cap)
        for name, value in found.items():
            print(f"{prefix}{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
