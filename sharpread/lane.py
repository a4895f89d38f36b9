import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from sharpread import eye, prbs, spice, stimulus

RATE = 12e9
UNIT = 1 / RATE
PERIOD = 2 * UNIT
EDGE = 20e-12
STEP = 2e-12

LEAVES = [
    "circuits/rx_term.sp", "circuits/vref_gen.sp", "circuits/bias_gen.sp", "circuits/ctle.sp",
    "circuits/dfe_summer.sp", "circuits/slicer.sp", "circuits/demux.sp", "circuits/clock_rx.sp",
    "circuits/dll_delay.sp", "circuits/dll_pfd.sp", "circuits/dll_cp.sp", "circuits/dll_buffer.sp", "circuits/dll_lock.sp", "circuits/pi.sp",
    "circuits/dcc.sp", "circuits/clk_buffer.sp",
]
LEVELS = ["circuits/rx_clock.sp", "circuits/rx_lane.sp"]
CHANNEL = "benches/channel_model.sp"

# phase loads of the seven other lanes' interpolators and the byte routing
PHASE_LOAD = 7 * 0.63e-15 + 5e-15

# far-end launch of the first bit and the first WCK rising edge at the pads' far side
LAUNCH = 400e-12
VREF_RATIO = 0.829
TRIM_STEP = 3.6e-3
TRIM_NEUTRAL = 31.5
# the DLL locks from reset and the DCC settles by here, where the interpolator code is chosen
SETTLE_CYCLES = 120
# the PRBS starts this many cycles later, once the DCC has followed the new code
DATA_CYCLES = 126
PULSE_ZEROS = 16
LANE_BITS = 2 * 127 + 64
SKIP_BITS = 24


class LaneError(RuntimeError):
    pass


def code_bits(value, width):
    return [(value >> (width - 1 - index)) & 1 for index in range(width)]


class Deck:
    """One ngspice run of the byte lane, written from pieces."""

    def __init__(self, folder, values, title):
        self.folder = Path(folder).resolve()
        self.values = values
        self.lines = [title]
        self.saves = []
        self.ics = {}

    def source(self, name, plus, points):
        self.lines.append(f"{name} {plus} 0 {stimulus.pwl_text(points)}")

    def common(self):
        header = spice.prepare(self.folder, self.values, self.values.get("overrides"))
        netlist = self.folder / "cells.spice"
        netlist.write_text(spice.cells(LEAVES))
        self.lines += [f".include {header}", f".include {netlist}"]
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
        """Far-end drivers, coupled route and pads of the victim and both aggressors."""
        levels = {"v": victim, "a1": first, "a2": second}
        for name, bits in levels.items():
            delay = 0.0 if name == "v" else aggressor_delay
            # logical 1 leaves the open-drain driver off
            points = stimulus.nrz_pwl(1 - np.asarray(bits), UNIT, EDGE, start=start, delay=delay)
            self.source(f"vctl_{name}", f"ctl_{name}", points)
            self.lines.append(f"xdrv_{name} ctl_{name} far_{name} 0 far_driver")
        self.lines.append("xroute far_a1 far_v far_a2 pad_a1 pad pad_a2 0 channel_dq")
        self.lines += ["xesd_v pad 0 pad_esd", "xesd_a1 pad_a1 0 pad_esd", "xesd_a2 pad_a2 0 pad_esd",
                       "xterm_a1 pad_a1 vtt rx_term", "xterm_a2 pad_a2 vtt rx_term"]

    def clock_channel(self, cycles, duty=0.5):
        """Forwarded clock from two far-end drivers over its own pair of the route.

        The true pad rises at LAUNCH + k*PERIOD, when its driver lets go, and stays high for duty*PERIOD.
        """
        true_high = stimulus.clock_pwl(cycles, PERIOD, duty, EDGE, start=LAUNCH)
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
            self.lines.append(f"cload_{phase} {phase} 0 {PHASE_LOAD:.4g}")

    def lane(self, codes):
        """The victim lane with its register values as static levels."""
        registers = {
            "pi": code_bits(codes["pi"], 5), "ctle": code_bits(codes["ctle"], 2),
            "dfe": code_bits(codes["dfe"], 4), "te": code_bits(codes["trim_even"], 6),
            "to": code_bits(codes["trim_odd"], 6),
        }
        names = {}
        for register, bits in registers.items():
            width = len(bits)
            for index, bit in enumerate(bits):
                node = f"{register}{width - 1 - index}"
                names[register] = names.get(register, []) + [node]
                self.lines.append(f"vr_{node} {node} 0 {{vdd*{bit}}}")
        self.lines.append("vr_cal cal_en 0 0")
        ports = " ".join(names["pi"] + names["ctle"] + names["dfe"] + names["te"] + names["to"])
        data = " ".join(f"data{index}" for index in range(8))
        self.lines.append(f"xlane pad vtt vref nbias ph0 ph90 ph180 ph270 {ports} cal_en {data} clk_div dcc_ctrl vdd 0 rx_lane")
        for index in range(8):
            self.lines.append(f"cdata{index} data{index} 0 1f")
        self.lines.append("cclk_div clk_div 0 1f")

    def save(self, *nodes):
        self.saves += nodes

    def run(self, name, stop, cold=False, step=STEP, pause=None):
        """Simulate to stop. A cold run skips the operating point and powers up from the .ic values,
        because the operating point of the whole byte lane does not converge.

        A run that stalls with a time step too small is repeated once at half the largest step.
        """
        try:
            return self._run(name, stop, cold, step, pause)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            return self._run(name, stop, cold, step / 2, pause)

    def _run(self, name, stop, cold, step, pause):
        """pause is (time, control lines): the transient stops there, runs the lines and resumes."""
        lines = list(self.lines)
        if self.ics:
            lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in self.ics.items()))
        lines += [".options klu", ".control"]
        tran = f"tran {step:.3g} {stop:.6g}" + (" uic" if cold else "")
        if pause:
            lines += [f"stop when time = {pause[0]:.6e}", tran, *pause[1], "resume"]
        else:
            lines.append(tran)
        lines += [f"wrdata {name}.txt " + " ".join(self.saves), ".endc", ".end"]
        # a lane at 1 ps takes about half an hour; the limit only catches a hang
        log = spice.run("\n".join(lines) + "\n", self.folder, name, minutes=75)
        table = spice.read_table(self.folder / f"{name}.txt", self.saves, final_time=stop)
        table["log"] = log
        return table


def pulse(values, folder):
    """Summer responses to an isolated one, an all-zero and an all-one run, for every CTLE setting.

    Each setting gets its own route and front end. Both summers run at the strongest tap with the
    tap held one way in one and the other way in the other, so half their difference is the tap.
    """
    deck = Deck(folder, values, "sharpread pulse responses at the summer")
    deck.common()
    vdd = values["vdd"]
    bits = np.array([0] * PULSE_ZEROS + [1] + [0] * PULSE_ZEROS + [1] * PULSE_ZEROS)
    clock = stimulus.clock_pwl(int(bits.size / 2) + 8, PERIOD, 0.5, EDGE)
    deck.source("vclk_src", "clk_src", [(time, level * vdd) for time, level in clock])
    deck.source("vclkb_src", "clkb_src", [(time, (1 - level) * vdd) for time, level in clock])
    deck.lines += [
        "xclk_drive clk_src clk_drive vdd 0 clk_buffer_stand",
        "xclkb_drive clkb_src clkb_drive vdd 0 clk_buffer_stand",
        ".subckt clk_buffer_stand in out vdd vss",
        "N1 mid in vss vss nmos_lvt nfin=4",
        "N2 mid in vdd vdd pmos_lvt nfin=4",
        "N3 out mid vss vss nmos_lvt nfin=8",
        "N4 out mid vdd vdd pmos_lvt nfin=8",
        ".ends clk_buffer_stand",
        "vr_cal cal_en 0 0",
        "vr_tap_high tap_high 0 {vdd}",
        "vr_tap_low tap_low 0 0",
        "vr_dfe dfe_on 0 {vdd}",
        "vr_trim trim_mid 0 {vdd}",
        "vr_trim_low trim_low 0 0",
    ]
    trim = " ".join(["trim_mid"] + ["trim_low"] * 5)
    for setting in range(4):
        ctle = " ".join(f"c{setting}_{bit}" for bit in (1, 0))
        for bit, level in zip((1, 0), code_bits(setting, 2)):
            deck.lines.append(f"vr_c{setting}_{bit} c{setting}_{bit} 0 {{vdd*{level}}}")
        points = stimulus.nrz_pwl(1 - bits, UNIT, EDGE, start=LAUNCH)
        deck.source(f"vctl{setting}", f"ctl{setting}", points)
        prefix = f"s{setting}"
        deck.lines += [
            f"xdrv{setting} ctl{setting} far{setting} 0 far_driver",
            f"vq{setting} quiet{setting} 0 0",
            f"xroute{setting} quiet{setting} far{setting} quiet{setting} {prefix}_qa {prefix}_pad {prefix}_qb 0 channel_dq",
            f"xesd{setting} {prefix}_pad 0 pad_esd",
            f"xterm{setting} {prefix}_pad vtt rx_term",
            f"xtqa{setting} {prefix}_qa vtt rx_term",
            f"xtqb{setting} {prefix}_qb vtt rx_term",
            f"xctle{setting} {prefix}_pad vref {prefix}_cp {prefix}_cn {ctle} cal_en nbias vdd 0 ctle",
            f"xsa{setting} {prefix}_cp {prefix}_cn tap_high tap_low {prefix}_ap {prefix}_an dfe_on dfe_on dfe_on dfe_on cal_en nbias vdd 0 dfe_summer",
            f"xsb{setting} {prefix}_cp {prefix}_cn tap_low tap_high {prefix}_bp {prefix}_bn dfe_on dfe_on dfe_on dfe_on cal_en nbias vdd 0 dfe_summer",
            f"xka{setting} {prefix}_ap {prefix}_an clk_drive {prefix}_qa_out {prefix}_qa_bar {trim} vdd 0 slicer",
            f"xkb{setting} {prefix}_bp {prefix}_bn clkb_drive {prefix}_qb_out {prefix}_qb_bar {trim} vdd 0 slicer",
        ]
        deck.save(f"v({prefix}_ap)", f"v({prefix}_an)", f"v({prefix}_bp)", f"v({prefix}_bn)")
    stop = LAUNCH + bits.size * UNIT + 0.6e-9
    table = deck.run("pulse", stop)
    time = table["time"]
    results = []
    for setting in range(4):
        prefix = f"s{setting}"
        first = table[f"v({prefix}_ap)"] - table[f"v({prefix}_an)"]
        second = table[f"v({prefix}_bp)"] - table[f"v({prefix}_bn)"]
        linear = (first + second) / 2
        tap = float(np.median(second - first)) / 2
        results.append(response(time, linear, setting, tap))
    return results


def response(time, wave, setting, tap):
    """Pulse response, mid-level and eye estimate of one CTLE setting from the pulse pattern."""
    one = LAUNCH + PULSE_ZEROS * UNIT
    baseline = float(np.interp(one - UNIT, time, wave))
    high = float(np.interp(time[-1], time, wave))
    offsets = np.arange(0, 12 * UNIT, 0.5e-12)
    shape = np.interp(one + offsets, time, wave) - baseline
    if high - baseline <= 0 or shape.max() <= 0:
        raise LaneError(f"CTLE setting {setting}: the summer does not follow the pad")
    best = None
    for start in np.arange(0, UNIT, 1e-12):
        cursors = np.interp(start + UNIT * np.arange(12), offsets, shape)
        main = int(np.argmax(cursors[:-1]))
        post = cursors[main + 1]
        others = np.delete(cursors, [main, main + 1])
        # the tap cancels the first post-cursor within half a DAC step
        residue = min(abs(post - 2 * tap * code / 15) for code in range(16))
        height = cursors[main] - np.abs(others).sum() - residue
        if best is None or height > best["height"]:
            best = {"height": height, "sample": start + main * UNIT, "post": post}
    return {
        "setting": setting, "tap_full": tap, "mid": (baseline + high) / 2, "swing": high - baseline,
        "height": float(best["height"]), "delay": float(best["sample"]), "post": float(best["post"]),
    }


def choose(responses):
    """CTLE setting, DFE tap, trims and the best sampling delay from the block responses."""
    chosen = max(responses, key=lambda item: item["height"])
    tap_full = chosen["tap_full"]
    dfe = int(np.clip(round(chosen["post"] / (2 * tap_full) * 15), 0, 15)) if tap_full > 0 else 0
    # a higher code moves the slicer towards 1, so it lowers the threshold
    trim = int(np.clip(round(TRIM_NEUTRAL - chosen["mid"] / TRIM_STEP), 0, 63))
    return {"ctle": chosen["setting"], "dfe": dfe, "pi": 0, "trim_even": trim, "trim_odd": trim,
            "delay": chosen["delay"], "estimate_mv": chosen["height"] * 1e3}


def code_choice(vdd, delay, at):
    """ngspice control lines that choose the interpolator code from the clock edge before at.

    A bit launched at LAUNCH + n*UNIT is best sampled delay later. With code 0 the even slicer's
    clock rises at t0, and each code moves it by a 32nd of a period, so the code that puts an edge
    on the sampling instant is the fraction of a unit interval from t0 to it, in 16ths. Codes c and
    c + 16 sample alike, so the high bit stays 0.
    """
    lines = [
        f"meas tran edge when v(xlane.clk)={vdd / 2:.4f} rise=last",
        f"meas tran lock_flag find v(locked) at={at - 2e-12:.6e}",
        f"let turns = ({LAUNCH + delay:.6e} - edge) / {UNIT:.6e}",
        "let code = floor((turns - floor(turns)) * 16 + 0.5)",
        "let code = code - 16 * floor(code / 16)",
    ]
    for bit, weight in zip((3, 2, 1, 0), (8, 4, 2, 1)):
        lines += [f"let level = {vdd:.4f} * (floor(code / {weight}) - 2 * floor(code / {2 * weight}))",
                  f"alter vr_pi{bit} dc = $&level"]
    lines += ["echo pi_chosen = $&code", "echo lock_at_choice = $&lock_flag"]
    return lines


def aggressor_delay():
    """Aggressor launch delay that puts the crosstalk peak on the victim's sampling instant."""
    from sharpread import channel
    victim, crosstalk = channel.peak_times()
    return (victim - crosstalk) % UNIT


def run_lane(values, folder, codes, aggressor, plot=None):
    """The byte lane from reset: the DLL locks, the code is chosen, then PRBS7 with both aggressors."""
    vdd = values["vdd"]
    deck = Deck(folder, values, "sharpread lane, PRBS7 through the route with both aggressors")
    deck.common()
    launch = LAUNCH + DATA_CYCLES * PERIOD
    victim = np.tile(prbs.prbs(7, 127), 3)[:LANE_BITS]
    first = prbs.prbs(9, LANE_BITS, seed=0x1A5)
    second = prbs.prbs(11, LANE_BITS, seed=0x2C3)
    deck.data_channel(victim, first, second, aggressor, start=launch)
    stop = launch + LANE_BITS * UNIT + 1.5e-9
    deck.clock_channel(int((stop - LAUNCH) / PERIOD) + 2)
    deck.clock_path(reset_until=2e-9)
    deck.lane(codes)
    summers = ["v(xlane.sum_even_p)", "v(xlane.sum_even_n)", "v(xlane.sum_odd_p)", "v(xlane.sum_odd_n)"]
    data = [f"v(data{index})" for index in range(8)]
    deck.save(*summers, "v(xlane.clk)", "v(xlane.clkb)", "v(clk_div)", *data, "i(vdd)", "i(vshared)",
              "v(locked)", "v(dll_ctrl)", "v(dcc_ctrl)")
    choice = LAUNCH + SETTLE_CYCLES * PERIOD
    # at ff a 2 ps step stalls on the Vref node late in the run
    table = deck.run("lane", stop, cold=True, pause=(choice, code_choice(vdd, codes["delay"], choice)),
                     step=STEP / 2 if values["process"] == "ff" else STEP)
    found = spice.measures(table["log"], ["pi_chosen", "lock_at_choice"])
    if found["lock_at_choice"] < vdd / 2:
        raise LaneError("the DLL had not locked when the interpolator code was chosen")
    codes["pi"] = int(found["pi_chosen"])
    if plot:
        from sharpread import plots
        title = (f"summer outputs, transistor lane at {values['name']}, {LANE_BITS} PRBS7 bits sent with both "
                 f"aggressors (schematic, python3 -m sharpread.lane)")
        plots.eye_plot(plot, table, vdd, UNIT, launch + SKIP_BITS * UNIT, title)
    return measure(table, vdd, victim, launch, stop)


def recover(table, vdd, settle_from):
    """Bits of the demultiplexer, sampled at the rising edges of clk_div, in time order."""
    edges = eye.crossings(table["time"], table["v(clk_div)"], vdd / 2, rising=True)
    edges = edges[edges > settle_from]
    if edges.size < 4:
        raise LaneError("clk_div has too few edges")
    words = np.array([np.interp(edges, table["time"], table[f"v(data{index})"]) for index in range(8)]).T
    return (words > vdd / 2).astype(np.int8).reshape(-1)


def measure(table, vdd, victim, launch, stop):
    settle_from = launch + SKIP_BITS * UNIT
    received = recover(table, vdd, settle_from)
    offset, errors, compared = prbs.align(received, victim)
    time = table["time"]
    heights, widths = [], []
    for path, clock in (("even", "v(xlane.clk)"), ("odd", "v(xlane.clkb)")):
        edges = eye.crossings(time, table[clock], vdd / 2, rising=True)
        edges = edges[(edges > settle_from) & (edges < launch + victim.size * UNIT)]
        wave = table[f"v(xlane.sum_{path}_p)"] - table[f"v(xlane.sum_{path}_n)"]
        height, width, _, _ = eye.eye(time, wave, edges, victim, launch, UNIT)
        heights.append(height)
        widths.append(width)
    own = eye.energy_per_bit(time, -table["i(vdd)"], vdd, settle_from, stop - UNIT, RATE)
    shared = eye.energy_per_bit(time, -table["i(vshared)"], vdd, settle_from, stop - UNIT, RATE)
    return {
        "prbs_errors": errors,
        "prbs_bits": compared,
        "eye_height_mv": min(heights) * 1e3,
        "eye_width_ui": min(widths),
        "energy_pj_per_bit": (own + shared) * 1e12,
        "energy_byte_pj_per_bit": (own + shared / 8) * 1e12,
        "locked": float(table["v(locked)"][-1] > vdd / 2),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor lane at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--wire-cap", type=float, default=None)
    parser.add_argument("--res-scale", type=float, default=None)
    parser.add_argument("--plot", default=None, help="write the summer eye to this PNG")
    args = parser.parse_args(argv)
    values = spice.corner(args.corner)
    overrides = {}
    if args.wire_cap is not None:
        overrides["wire_cap"] = args.wire_cap
    if args.res_scale is not None:
        overrides["res_scale"] = args.res_scale
    values["overrides"] = overrides
    values.update(overrides)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "lane" / values["name"])
    responses = pulse(values, folder)
    codes = choose(responses)
    aggressor = aggressor_delay()
    figures = run_lane(values, folder, codes, aggressor, plot=args.plot)
    record = {"corner": values["name"], "codes": codes, "aggressor_delay_ps": aggressor * 1e12,
              "responses": responses, "figures": figures}
    (folder / "lane.json").write_text(json.dumps(record, indent=2, default=float))
    print(f"codes: ctle {codes['ctle']} dfe {codes['dfe']} pi {codes['pi']} trim {codes['trim_even']}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, spice.SimulationError, ValueError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
