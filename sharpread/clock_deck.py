from sharpread.clock import PERIOD
from sharpread.spice import SimulationError


def clock_source(name, node, vdd, delay, duty, edge, period=PERIOD):
    """A trapezoidal clock source rising at delay (folded into one period), high for duty x period
    between the half-swing points."""
    high = duty * period
    if not (0 < edge < high and high + edge < period):
        raise SimulationError("duty and edge do not fit in one period")
    delay = delay % period
    return f"{name} {node} 0 PULSE(0 {vdd} {delay:.6e} {edge:.6e} {edge:.6e} {high - edge:.6e} {period:.9e})"


def phase_drivers(vdd, duty, edge=18e-12, period=PERIOD):
    """Four bench phases T/4 apart, each through a two-inverter driver onto ph0..ph270."""
    lines = []
    for index, name in enumerate(("ph0", "ph90", "ph180", "ph270")):
        lines.append(clock_source(f"Vsrc{name}", f"src_{name}", vdd, 50e-12 + index * period / 4, duty, edge, period))
        lines.append(f"Nd1p{name} drv_{name} src_{name} vdrv vdrv pmos_lvt nfin=3")
        lines.append(f"Nd1n{name} drv_{name} src_{name} 0 0 nmos_lvt nfin=3")
        lines.append(f"Nd2p{name} {name} drv_{name} vdrv vdrv pmos_lvt nfin=6")
        lines.append(f"Nd2n{name} {name} drv_{name} 0 0 nmos_lvt nfin=6")
        lines.append(f"Cd1{name} drv_{name} 0 {{wire_cap}}")
        lines.append(f"Cd2{name} {name} 0 {{wire_cap}}")
    lines.append("Vdrv vdrv 0 {vdd}")
    return "\n".join(lines)


def code_sources(code, vdd):
    """Static code levels on pi4..pi0."""
    if not 0 <= code < 32:
        raise SimulationError(f"code {code} is out of range")
    return "\n".join(f"Vpi{bit} pi{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))


def max_step(values):
    """Largest transient step: 2 ps, except 1 ps at the fast corner, where ngspice stalls on
    the driver edges at 2 ps."""
    return "1p" if values.get("process", values.get("name")) == "ff" else "2p"


def lane_clock_deck(header, netlist, vdd, duty, code, loads=True):
    """pi -> dcc -> clk_buffer from four bench phases, with both slicers and the demultiplexer's
    clock input stage as loads.

    The clock blocks run from vdut, so the supply current excludes the drivers and the loads.
    """
    lines = [
        "* lane clock",
        f".include {header}",
        netlist,
        phase_drivers(vdd, duty),
        code_sources(code, vdd),
        "Vdut vdut 0 {vdd}",
        "Xpi ph0 ph90 ph180 ph270 pi4 pi3 pi2 pi1 pi0 pi_out vdut 0 pi",
        "Xdcc pi_out dcc_out clk clkb vctrl vdut 0 dcc",
        "Xbuf dcc_out clk clkb vdut 0 clk_buffer",
    ]
    if loads:
        lines += [
            "* slicers resolve a fixed input; trim at the neutral code 31",
            "Vload vload 0 {vdd}",
            "Vinp sinp 0 0.50",
            "Vinn sinn 0 0.46",
            "Vtrimhi trimhi 0 {vdd}",
            "Xse sinp sinn clk q_even qb_even 0 trimhi trimhi trimhi trimhi trimhi vload 0 slicer",
            "Xso sinp sinn clkb q_odd qb_odd 0 trimhi trimhi trimhi trimhi trimhi vload 0 slicer",
            # the demultiplexer meets clk and clkb only at its two input inverters, so they stand
            # for it: with its other 358 devices the slicer edges moved by under 0.01 ps at tt and
            # the run took 1.6 times as long
            "Xdm_ck clk dm_ck vload 0 demux_inv nf=2",
            "Xdm_ckb clkb dm_ckb vload 0 demux_inv nf=2",
            "Cdm_ck dm_ck 0 {wire_cap}",
            "Cdm_ckb dm_ckb 0 {wire_cap}",
        ]
    else:
        lines += [
            "* slicer and demux clock pins as capacitors, from their measured gate charge",
            "Cclk clk 0 1.3f",
            "Cclkb clkb 0 1.3f",
        ]
    return "\n".join(lines)
