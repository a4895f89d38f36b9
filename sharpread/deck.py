import re
from pathlib import Path

import numpy as np

from sharpread import spice, stimulus

RATE = 12e9
UNIT = 1 / RATE
PERIOD = 2 * UNIT
EDGE = 20e-12
# largest time step at every corner; ngspice can stall on a clk edge where the splitter's
# cross-coupled pairs switch, so a stalled run is repeated with the smaller steps
STEP = 2e-12
RETRY_STEPS = (1.5e-12, 1e-12)

LEAVES = [
    "circuits/rx_term.sp", "circuits/vref_gen.sp", "circuits/bias_gen.sp", "circuits/ctle.sp",
    "circuits/dfe_summer.sp", "circuits/slicer.sp", "circuits/demux.sp", "circuits/clock_rx.sp",
    "circuits/dll_delay.sp", "circuits/dll_pfd.sp", "circuits/dll_cp.sp", "circuits/dll_buffer.sp", "circuits/dll_lock.sp", "circuits/pi.sp",
    "circuits/dcc.sp", "circuits/clk_buffer.sp",
]
LEVELS = ["circuits/rx_clock.sp", "circuits/rx_lane.sp"]
CHANNEL = "benches/channel_model.sp"

# phase loads of the seven other lanes' interpolators and the byte routing; the routing is wire, so
# it scales with wire_cap from its 5 fF at the nominal 0.15 fF a net
PHASE_LOAD = "{7*0.63f + 5f*wire_cap/0.15f}"

# far-end launch of the first WCK rising edge
LAUNCH = 400e-12
VREF_RATIO = 0.829

# the lane stands this long with its inputs idle and reset_dll asserted to find its resting state
REST = 1e-9
# a relative tolerance of 2e-3 moves the summer eye by about 1 mV and saves a fifth of the run
OPTIONS = ".options klu reltol=2e-3"
RECEIVER = ("xclock.", "xlane.", "xvref.", "xbias.", "vref", "nbias", "ph0", "ph90", "ph180", "ph270", "locked",
            "dll_ctrl", "dcc_ctrl", "data", "clk_div")

REGISTERS = (("pi", "pi", 5), ("ctle", "ctle", 2), ("dfe", "dfe", 4), ("trim_even", "te", 6), ("trim_odd", "to", 6),
             ("ctle_offset", "co", 6))


class LaneError(RuntimeError):
    pass


def code_bits(value, width):
    return [(value >> (width - 1 - index)) & 1 for index in range(width)]


def register_levels(codes, vdd):
    """Static level of every register bit of the lane, keyed by its port name (pi4 ... to0)."""
    levels = {}
    for key, prefix, width in REGISTERS:
        if key not in codes:
            raise LaneError(f"register value {key} is missing")
        value = codes[key]
        if int(value) != value or not 0 <= value < 1 << width:
            raise LaneError(f"{key} = {value} does not fit {width} bits")
        for index, bit in enumerate(code_bits(int(value), width)):
            levels[f"{prefix}{width - 1 - index}"] = vdd * bit
    return levels


class Deck:
    """One ngspice run of the byte lane, written from pieces."""

    def __init__(self, folder, values, title):
        self.folder = Path(folder).resolve()
        self.values = values
        self.lines = [title]
        self.saves = []
        self.ics = {}
        self.idle = {}

    def source(self, name, plus, points):
        self.idle[name] = (len(self.lines), plus, points[0][1])
        self.lines.append(f"{name} {plus} 0 {stimulus.pwl_text(points)}")

    def common(self):
        header = spice.prepare(self.folder, self.values, self.values.get("overrides"))
        self.netlist = spice.cells(LEAVES)
        self.lines += [f".include {header}", f".include {self.folder / 'cells.spice'}"]
        self.lines += [f".include {spice.ROOT / path}" for path in LEVELS + [CHANNEL]]
        self.lines += [
            "vdd vdd 0 {vdd}",
            "vshared shared 0 {vdd}",
            "vtt vtt 0 {vdd}",
            "xvref vref shared 0 vref_gen",
            "xbias nbias shared 0 bias_gen",
        ]
        # the divider's decoupling capacitor would take tens of ns to charge in a cold start
        self.ics["vref"] = VREF_RATIO * self.values["vdd"]

    def data_channel(self, victim, first, second, aggressor_delay, start=LAUNCH):
        """Far-end drivers, coupled route and pads of the victim and both aggressors.

        aggressor_delay is one launch delay for both aggressors or a pair, one for each.
        """
        first_delay, second_delay = np.broadcast_to(np.asarray(aggressor_delay, dtype=float), 2)
        levels = {"v": (victim, 0.0), "a1": (first, first_delay), "a2": (second, second_delay)}
        for name, (bits, delay) in levels.items():
            # logical 1 leaves the open-drain driver off
            points = stimulus.nrz_pwl(1 - np.asarray(bits), UNIT, EDGE, start=start, delay=delay)
            self.source(f"vctl_{name}", f"ctl_{name}", points)
            self.lines.append(f"xdrv_{name} ctl_{name} far_{name} 0 far_driver")
        self.lines.append("xroute far_a1 far_v far_a2 pad_a1 pad pad_a2 0 channel_dq")
        self.lines += ["xesd_v pad 0 pad_esd", "xesd_a1 pad_a1 0 pad_esd", "xesd_a2 pad_a2 0 pad_esd",
                       "xterm_a1 pad_a1 vtt rx_term", "xterm_a2 pad_a2 vtt rx_term"]

    def clock_channel(self, cycles, duty=0.5, start=LAUNCH):
        """Forwarded clock from two far-end drivers over its own pair of the route.

        The true pad rises at start + k*PERIOD, when its driver lets go, and stays high for duty*PERIOD.
        """
        true_high = stimulus.clock_pwl(cycles, PERIOD, duty, EDGE, start=start)
        self.source("vctl_wt", "ctl_wt", [(time, 1 - level) for time, level in true_high])
        self.source("vctl_wc", "ctl_wc", true_high)
        self.lines += [
            "xdrv_wt ctl_wt far_wt 0 far_driver", "xdrv_wc ctl_wc far_wc 0 far_driver",
            "xwck far_wt far_wc wck_t wck_c 0 channel_wck",
            "xesd_wt wck_t 0 pad_esd", "xesd_wc wck_c 0 pad_esd",
        ]

    def clock_path(self, reset_until):
        self.source("vreset", "reset_dll", [(0.0, self.values["vdd"]), (reset_until, self.values["vdd"]),
                                            (reset_until + EDGE, 0.0)] if reset_until > 0 else [(0.0, 0.0)])
        self.lines.append("xclock wck_t wck_c vtt reset_dll ph0 ph90 ph180 ph270 locked dll_ctrl nbias shared 0 rx_clock")
        for phase in ("ph0", "ph90", "ph180", "ph270"):
            self.lines.append(f"cload_{phase} {phase} 0 {PHASE_LOAD}")

    def settled_clock(self, dll_ctrl, dcc_ctrl, dcc="xlane.xdcc"):
        """Start the DLL and the DCC instance dcc at the control voltages that the clock path
        settles to, with the lock detector's activity node charged.

        The DCC's control node starts at its settled voltage and its integrating filters at two
        thirds of VDD, their level at a 50% duty cycle.
        """
        vdd = self.values["vdd"]
        # the lock detector's activity node starts charged as a running WCK keeps it, because a
        # discharged node holds the loop in reset and the DLL would relock from its shortest delay
        self.ics.update({
            "xclock.xlock.settle": 0.7 * vdd, "xclock.xlock.idle": 0.0, "xclock.xlock.active": vdd,
            "xclock.dll_reset": 0.0,
            "dll_ctrl": dll_ctrl, "dcc_ctrl": dcc_ctrl,
            f"{dcc}.fa": 2 / 3 * vdd, f"{dcc}.fb": 2 / 3 * vdd,
        })

    def rest(self, until=REST, keep=RECEIVER):
        """Hold every source at its starting level and reset_dll asserted, and start the run from
        the voltages reached at until of the nodes whose names start with one of keep, with the
        values already set in ics kept and reset_dll released.

        The whole lane has no operating point that ngspice finds, and a cold start with reset_dll
        released lets the phase detector's power-up edges pump the DLL control voltage 80 mV off.
        With every receiver node given, the operating point holds them and sets the channel's
        inductor currents, and the transient then starts without uic. The channel's nodes are left
        free, because two held ends of an inductor that disagree drive an unbounded current.
        """
        lines = list(self.lines)
        for name, (index, plus, level) in self.idle.items():
            level = self.values["vdd"] if plus == "reset_dll" else level
            lines[index] = f"{name} {plus} 0 {level:.6g}"
        lines += ics_lines(self.ics)
        lines += [OPTIONS, ".control", f"tran {STEP:.3g} {until:.6g} uic", "set filetype=binary",
                  "write rest.raw", ".endc", ".end"]
        self.write_cells(lines)
        spice.run("\n".join(lines) + "\n", self.folder, "rest", final_time=until)
        raw = self.folder / "rest.raw"
        nodes = {node: value for node, value in last_point(raw).items() if node.startswith(keep)}
        raw.unlink()
        vdd = self.values["vdd"]
        self.ics = {**nodes, "xclock.xpfd.resetb": vdd, "xclock.xcp.resetb": vdd, **self.ics}

    def lane(self, codes):
        """The victim lane with its register values as static levels."""
        levels = register_levels(codes, self.values["vdd"])
        for node, level in levels.items():
            self.lines.append(f"vr_{node} {node} 0 {level:.4g}")
        self.lines.append("vr_cal cal_en 0 0")
        data = " ".join(f"data{index}" for index in range(8))
        self.lines.append(f"xlane pad vtt vref nbias ph0 ph90 ph180 ph270 {' '.join(levels)} cal_en {data} clk_div dcc_ctrl vdd 0 rx_lane")
        for index in range(8):
            self.lines.append(f"cdata{index} data{index} 0 1f")
        self.lines.append("cclk_div clk_div 0 1f")

    def write_cells(self, lines):
        """The leaf cells that lines and the levels instantiate, in cells.spice."""
        levels = [Path(spice.ROOT, path).read_text() for path in LEVELS + [CHANNEL]]
        (self.folder / "cells.spice").write_text(spice.used_cells(self.netlist, "\n".join(lines), levels))

    def save(self, *nodes):
        self.saves += nodes

    def run(self, name, stop, cold=False, step=STEP, pause=None):
        """Simulate to stop. A cold run skips the operating point and powers up from the .ic values.
        pause is for decks that stop the transient to change levels, and the lane deck takes none.

        A run that stalls with a time step too small is repeated at each smaller step of
        RETRY_STEPS in turn, and the last stall stands.
        """
        steps = [step] + [retry for retry in RETRY_STEPS if retry < step]
        for attempt in steps:
            try:
                return self._run(name, stop, cold, attempt, pause)
            except spice.SimulationError as error:
                if "timestep too small" not in str(error).lower() or attempt == steps[-1]:
                    raise

    def _run(self, name, stop, cold, step, pause):
        if pause:
            raise LaneError("the lane deck runs its transient without pauses")
        lines = list(self.lines) + ics_lines(self.ics)
        # only the saved vectors are kept in memory
        lines += [".save " + " ".join(self.saves), OPTIONS, ".control"]
        lines.append(f"tran {step:.3g} {stop:.9g}" + (" uic" if cold else ""))
        lines += [f"wrdata {name}.txt " + " ".join(self.saves), ".endc", ".end"]
        self.write_cells(lines)
        # the limit only catches a hang
        log = spice.run("\n".join(lines) + "\n", self.folder, name, minutes=75)
        table = spice.read_table(self.folder / f"{name}.txt", self.saves, final_time=stop)
        table["log"] = log
        return table


def ics_lines(ics, per_line=8):
    pairs = [f"v({node})={value:.6g}" for node, value in ics.items()]
    return [".ic " + " ".join(pairs[start:start + per_line]) for start in range(0, len(pairs), per_line)]


def last_point(path):
    """Node voltages at the last point of a binary raw file, keyed by node name."""
    data = Path(path).read_bytes()
    header, found, values = data.partition(b"Binary:\n")
    variables = re.findall(r"(?m)^\t\d+\t(\S+)\t(\S+)$", header.decode(errors="replace"))
    if not found or not variables or len(values) < 8 * len(variables) or len(values) % (8 * len(variables)):
        raise spice.SimulationError(f"{path} is not a whole raw file of real values")
    last = np.frombuffer(values, dtype="<f8").reshape(-1, len(variables))[-1]
    nodes = {}
    for (name, kind), value in zip(variables, last):
        matched = re.fullmatch(r"v\(([^#()]+)\)", name)
        if kind == "voltage" and matched and np.isfinite(value):
            nodes[matched.group(1)] = float(value)
    if not nodes:
        raise spice.SimulationError(f"{path} holds no node voltage")
    return nodes
