import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sharpread import clock, spice  # noqa: E402

CELLS = ["circuits/rx_term.sp", "circuits/bias_gen.sp", "circuits/clock_rx.sp", "circuits/dll_delay.sp",
         "circuits/dll_pfd.sp", "circuits/dll_cp.sp", "circuits/dll_buffer.sp", "circuits/dll_lock.sp"]
LEVEL = ROOT / "circuits" / "rx_clock.sp"
CHANNEL = ROOT / "benches" / "channel_model.sp"
PERIOD = 1 / 6e9
# control edges of the far-end driver, as in the lane
EDGE = 20e-12
RESET = 2e-9
CYCLES = 150
WINDOW = 10
STEP = 2e-12
DUTIES = (0.45, 0.55)
# after the measured window the far-end drivers are held and the lock flag must fall, and
# then WCK starts again and the flag must rise once more
HOLD = 8e-9
RESTART_CYCLES = 140
# the pinned run holds the control voltage at vdd and then at 0 V through a bench resistor, each
# for this many cycles, with WCK running
PINNED_CYCLES = 60
PINNING = 100

# the byte's eight interpolator inputs with margin, and its routing, which scales with wire_cap
TAP_LOAD = "{7f + 5f*wire_cap/0.15f}"

PROBES = ["wck_t", "wck_c", "ref", "fb", "ph0", "ph90", "ph180", "ph270", "vctrl", "locked", "idd",
          "ref_short", "ref_long", "fb_short", "fb_long"]
WINDOW_NODES = ("ref_short", "ref_long", "fb_short", "fb_long")


def control(first, second, fraction, pulses=None):
    """Driver control between 0 and 1 V, at second for the given fraction of each period.

    With a number of pulses the control rests at first after the last of them.
    """
    width = fraction * PERIOD - EDGE
    count = f" {pulses}" if pulses else ""
    return f"pulse({first} {second} {EDGE:.4e} {EDGE:.4e} {EDGE:.4e} {width:.4e} {PERIOD:.6e}{count})"


def stimulus(duty, pulses=None, restart=None):
    """Far-end drivers and the channel; without a duty cycle both drivers are held from the start.

    restart is a pair (start, pulses) of a second burst after the drivers have been held.
    """
    if not CHANNEL.exists():
        raise spice.SimulationError(f"{CHANNEL} is missing (python3 -m sharpread.channel --write makes it)")
    # a sinking driver pulls its pad low, so wck_t's driver is on while wck_t is low; the
    # pads start apart, because with both high the receiver's latch has no operating point
    # that gmin stepping can find at ss. A held clock rests in the same state.
    if duty is None:
        controls = ["vctl_t ctl_t 0 0", "vctl_c ctl_c 0 1"]
    else:
        controls = [f"vctl_t ctl_t 0 {control(0, 1, 1 - duty, pulses)}",
                    f"vctl_c ctl_c 0 {control(1, 0, 1 - duty, pulses)}"]
    if restart is not None:
        # the second burst in series with the first, which rests at its held level by then
        start, count = restart
        controls = [f"vctl_t ctl_t burst_t {control(0, 1, 1 - duty, pulses)}",
                    f"vctl_c ctl_c burst_c {control(1, 0, 1 - duty, pulses)}",
                    f"vburst_t burst_t 0 {delayed(control(0, 1, 1 - duty, count), start)}",
                    f"vburst_c burst_c 0 {delayed(control(0, -1, 1 - duty, count), start)}"]
    return controls + [f".include {CHANNEL}",
            "xdrv_t ctl_t far_t 0 far_driver",
            "xdrv_c ctl_c far_c 0 far_driver",
            "xch far_t far_c wck_t wck_c 0 channel_wck",
            "xesd_t wck_t 0 pad_esd",
            "xesd_c wck_c 0 pad_esd"]


def delayed(source, start):
    """A pulse source from control() that begins start seconds later."""
    words = source[len("pulse("):-1].split()
    words[2] = f"{float(words[2]) + start:.6e}"
    return "pulse(" + " ".join(words) + ")"


def deck(values, header, netlist, duty, stop, pulses=None, restart=None, pinned=None):
    """The clock path from reset; pinned is the time at which a control pinned at vdd is moved to 0 V."""
    if ".subckt bias_gen " not in netlist.lower():
        raise spice.SimulationError("the netlist has no bias_gen, which the clock receiver needs")
    probes = " ".join(["v(wck_t)", "v(wck_c)", "v(xclk.ref)", "v(xclk.fb)", "v(ph0)", "v(ph90)",
                       "v(ph180)", "v(ph270)", "v(vctrl)", "v(locked)", "i(vdd)"]
                      + [f"v(xclk.xlock.{node})" for node in WINDOW_NODES])
    lines = ["clock path from reset", f".include {header}", netlist, f".include {LEVEL}",
             "vdd vdd 0 {vdd}",
             "vtt vtt 0 {vdd}",
             "vbias vbias 0 {vdd}",
             f"vreset reset_dll 0 pwl(0 {{vdd}} {RESET:.4e} {{vdd}} {RESET + EDGE:.4e} 0)"]
    lines += stimulus(duty, pulses, restart)
    if pinned is not None:
        lines += [f"vpin pin 0 pwl(0 {{vdd}} {pinned:.4e} {{vdd}} {pinned + EDGE:.4e} 0)",
                  f"rpin pin vctrl {PINNING}"]
    lines.append("xbias nbias vbias 0 bias_gen")
    lines.append("xclk wck_t wck_c vtt reset_dll ph0 ph90 ph180 ph270 locked vctrl nbias vdd 0 rx_clock")
    for tap in ("ph0", "ph90", "ph180", "ph270"):
        lines.append(f"cload_{tap} {tap} 0 {TAP_LOAD}")
    # uic: with the narrower latch of the receiver the operating point no longer converges, and
    # reset_dll holds the loop for the first 2 ns anyway
    lines += [f".tran {STEP:.3e} {stop:.7e} uic", ".control", "run", f"wrdata clock.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(table, values, stop):
    time = table["time"]
    half = values["vdd"] / 2
    start = stop - (WINDOW + 1.5) * PERIOD
    finish = stop - 1.5 * PERIOD
    ref = clock.edges(time, table["ref"], half)
    fb = clock.edges(time, table["fb"], half)
    rising = [clock.edges(time, table[tap], half, True) for tap in ("ph0", "ph90", "ph180", "ph270")]
    falling = [clock.edges(time, table[tap], half, False) for tap in ("ph0", "ph90", "ph180", "ph270")]
    tail = (time >= start) & (time <= finish)
    whole = (time >= finish - WINDOW * PERIOD) & (time <= finish)
    spacings = np.vstack([clock.phase_spacings(rising, start, finish),
                          clock.phase_spacings(falling, start, finish)])
    pad = table["wck_t"] - table["wck_c"]
    pad_rise = clock.edges(time, pad, 0.0, True)
    pad_fall = clock.edges(time, pad, 0.0, False)
    locked = table["locked"][-1] > half
    lag = {node: clock.mean_lag(ref if node.startswith("ref") else fb,
                                clock.edges(time, table[node], half), start, finish, PERIOD / 2)
           for node in WINDOW_NODES}
    return {
        "window_low_ps": (lag["ref_short"] - lag["fb_long"]) * 1e12,
        "window_high_ps": (lag["ref_long"] - lag["fb_short"]) * 1e12,
        "locked": float(locked),
        "lock_ns": clock.lock_time(time, table["locked"], half, RESET) * 1e9 if locked else float("nan"),
        "tap_error_ps": clock.tap_error(ref, fb, PERIOD, start) * 1e12,
        "phase_error_ps": clock.phase_error(rising, PERIOD, start, finish) * 1e12,
        "phase_error_fall_ps": clock.phase_error(falling, PERIOD, start, finish) * 1e12,
        "spacing_spread_ps": float(np.max(np.ptp(spacings, axis=0))) * 1e12,
        "vctrl_v": float(np.mean(table["vctrl"][tail])),
        "ripple_mv": float(np.ptp(table["vctrl"][tail])) * 1e3,
        "idd_ua": -float(np.trapezoid(table["idd"][whole], time[whole]) / (time[whole][-1] - time[whole][0])) * 1e6,
        "pad_duty": _duty(pad_rise, pad_fall, start, finish),
        "out_duty": _duty(rising[0], falling[0], start, finish),
    }


def _duty(rises, falls, start, finish):
    chosen = rises[(rises >= start) & (rises <= finish)]
    highs = [falls[falls > moment][0] - moment for moment in chosen if np.any(falls > moment)]
    if not highs:
        raise spice.SimulationError("no whole cycle to take a duty cycle from")
    return float(np.mean(highs) / PERIOD)


def unlock_time(time, pad, flag, level):
    """Time from the last WCK edge at the pads until the lock flag falls past level, or nan if it stays high.

    The flag must be high when the clock stops.
    """
    time = np.asarray(time, dtype=float)
    last = max(clock.edges(time, pad, 0.0, True).max(initial=-np.inf),
               clock.edges(time, pad, 0.0, False).max(initial=-np.inf))
    if not np.isfinite(last):
        raise spice.SimulationError("the pads never switched")
    if np.interp(last, time, flag) <= level:
        raise spice.SimulationError("the lock flag was already low when WCK stopped")
    falls = clock.edges(time, flag, level, False)
    falls = falls[falls > last]
    return float(falls[0] - last) if falls.size else float("nan")


def idle_flag(time, flag, level, release):
    """1 if the lock flag goes past level at any time after release, else 0."""
    time = np.asarray(time, dtype=float)
    flag = np.asarray(flag, dtype=float)
    after = time >= release
    if np.count_nonzero(after) < 2 or not np.all(np.isfinite(flag)):
        raise spice.SimulationError("the idle run holds no usable samples after reset")
    return int(np.max(flag[after]) > level)


def _until(table, moment):
    kept = table["time"] <= moment
    return {name: column[kept] for name, column in table.items()}


def run_duty(values, root, netlist, duty, found):
    """The run with WCK at one duty; its figures go into found as they are measured."""
    folder = Path(root) / f"duty{round(duty * 100)}"
    header = spice.prepare(folder, values)
    stop = RESET + CYCLES * PERIOD
    # the clock runs two cycles past the measured stretch, is held, and then starts again
    pulses = int(np.ceil(stop / PERIOD)) + 2
    again = (pulses + int(np.ceil(HOLD / PERIOD))) * PERIOD
    final = again + RESTART_CYCLES * PERIOD
    spice.run(deck(values, header, netlist, duty, final, pulses, (again, RESTART_CYCLES)), folder, "clock",
              final_time=final)
    table = spice.read_table(folder / "clock.txt", PROBES, final_time=final)
    measured = _until(table, stop)
    held = _until(table, again)
    found["flag_end_v"] = float(measured["locked"][-1])
    found["flag_stopped_v"] = float(held["locked"][-1])
    found["locked"] = float(found["flag_end_v"] > values["vdd"] / 2)
    found.update(measure(measured, values, stop))
    found["unlock_ns"] = float("nan")
    if found["locked"]:
        unlock = unlock_time(held["time"], held["wck_t"] - held["wck_c"], held["locked"], values["vdd"] / 2)
        found["unlock_ns"] = unlock * 1e9
    # a restart counts only when the flag had fallen while WCK was stopped
    found["restart_locked"] = float(table["locked"][-1] > values["vdd"] / 2 > found["flag_stopped_v"])
    found["relock_ns"] = float("nan")
    if found["restart_locked"]:
        found["relock_ns"] = clock.lock_time(table["time"], table["locked"], values["vdd"] / 2, again) * 1e9


def run_pinned(values, root, netlist, found):
    """The clock path from reset with WCK running and the control pinned at vdd, then at 0 V."""
    folder = Path(root) / "pinned"
    header = spice.prepare(folder, values)
    moved = RESET + PINNED_CYCLES * PERIOD
    stop = moved + PINNED_CYCLES * PERIOD
    pulses = int(np.ceil(stop / PERIOD)) + 2
    spice.run(deck(values, header, netlist, 0.5, stop, pulses, pinned=moved), folder, "clock", final_time=stop)
    table = spice.read_table(folder / "clock.txt", PROBES, final_time=stop)
    release = RESET + EDGE
    short = _until(table, moved)
    found["pinned_short_locked"] = idle_flag(short["time"], short["locked"], values["vdd"] / 2, release)
    found["pinned_long_locked"] = idle_flag(table["time"], table["locked"], values["vdd"] / 2, moved)
    half = values["vdd"] / 2
    ref = clock.edges(short["time"], short["ref"], half)
    fb = clock.edges(short["time"], short["fb"], half)
    # the feedback at the short end leads the next reference edge by one period less the line
    found["short_end_lead_ps"] = clock.mean_lag(fb, ref, moved - 20 * PERIOD, moved - 2 * PERIOD, PERIOD) * 1e12


def run_idle(values, root, netlist, found):
    """The clock path from reset with both far-end drivers held, so no WCK edge arrives."""
    folder = Path(root) / "idle"
    header = spice.prepare(folder, values)
    stop = RESET + CYCLES * PERIOD
    spice.run(deck(values, header, netlist, None, stop), folder, "clock", final_time=stop)
    table = spice.read_table(folder / "clock.txt", PROBES, final_time=stop)
    release = RESET + EDGE
    found["flag_peak_v"] = float(np.max(table["locked"][table["time"] >= release]))
    found["idle_locked"] = idle_flag(table["time"], table["locked"], values["vdd"] / 2, release)


def attempt(run, *args):
    """The figures of one run and its error, if any, so that a failed run keeps what it measured
    and does not hide the other runs."""
    found = {}
    try:
        run(*args, found)
    except spice.SimulationError as error:
        return found, str(error)
    return found, None


def main():
    values, root = spice.development_bench("clock")
    netlist = spice.cells(CELLS)
    given = os.environ.get("SIGNOFF_CLOCK_DUTY")
    duties = [float(given)] if given else list(DUTIES)
    workers = int(os.environ.get("CLOCK_WORKERS", 3))
    if workers < 1:
        raise spice.SimulationError(f"CLOCK_WORKERS={workers} leaves no worker")
    # one init folder for every run, so parallel runs do not race to write it
    os.environ.setdefault("SPICE_USERINIT_DIR", spice._init_dir())
    with ThreadPoolExecutor(max_workers=workers) as pool:
        idle = pool.submit(attempt, run_idle, values, root, netlist)
        runs = [pool.submit(attempt, run_duty, values, root, netlist, duty) for duty in duties]
        pinned = pool.submit(attempt, run_pinned, values, root, netlist)
        cases = [("idle", *idle.result()), ("pinned", *pinned.result())] + \
            [(f"duty {duty:.2f}", *run.result()) for duty, run in zip(duties, runs)]

    for name, found, error in cases:
        if found:
            print(f"# {name}: " + " ".join(f"{key} {value:.4g}" for key, value in found.items()))
        if error:
            print(f"# {name} failed: {error}")
    failed = [f"{name}: {error}" for name, _, error in cases if error]
    if failed:
        raise spice.SimulationError("; ".join(failed))
    idle_locked = cases[0][1]["idle_locked"]
    pinned = cases[1][1]
    results = [result for _, result, _ in cases[2:]]
    print(f"locked = {int(min(result['locked'] for result in results))}")
    print(f"idle_locked = {idle_locked}")
    print(f"pinned_short_locked = {pinned['pinned_short_locked']}")
    print(f"pinned_long_locked = {pinned['pinned_long_locked']}")
    print(f"short_end_lead_ps = {pinned['short_end_lead_ps']:.2f}")
    print(f"restart_locked = {int(min(result['restart_locked'] for result in results))}")
    if not all(result["locked"] for result in results):
        print("the DLL did not lock", file=sys.stderr)
        return 1
    stopped = [np.isfinite(result["unlock_ns"]) for result in results]
    print(f"stop_unlocked = {int(all(stopped))}")
    pinned_high = pinned["pinned_short_locked"] or pinned["pinned_long_locked"]
    if idle_locked or pinned_high or not all(stopped) or not all(result["restart_locked"] for result in results):
        print("the lock flag does not follow WCK", file=sys.stderr)
        return 1
    print(f"unlock_ns = {max(result['unlock_ns'] for result in results):.3f}")
    print(f"lock_ns = {max(result['lock_ns'] for result in results):.3f}")
    print(f"relock_ns = {max(result['relock_ns'] for result in results):.3f}")
    print(f"window_low_ps = {max(result['window_low_ps'] for result in results):.2f}")
    print(f"window_high_ps = {min(result['window_high_ps'] for result in results):.2f}")
    narrowest = min(min(-result["window_low_ps"], result["window_high_ps"]) for result in results)
    print(f"window_ps = {narrowest:.2f}")
    # at the short end the feedback leads, so the early side of the window decides
    early = max(-result["window_low_ps"] for result in results)
    print(f"short_end_margin_ps = {pinned['short_end_lead_ps'] - early:.2f}")
    print(f"tap_error_ps = {max(result['tap_error_ps'] for result in results):.3f}")
    phase = max(max(result["phase_error_ps"], result["phase_error_fall_ps"]) for result in results)
    print(f"phase_error_ps = {phase:.3f}")
    print(f"vctrl_v = {np.mean([result['vctrl_v'] for result in results]):.4f}")
    print(f"idd_ua = {max(result['idd_ua'] for result in results):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"clock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
