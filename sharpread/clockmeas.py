import numpy as np

PERIOD = 1 / 6e9
STEP_DEG = 11.25


class MeasureError(ValueError):
    pass


def _checked(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and wave must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    # ngspice repeats a time point at breakpoints; keep the later sample
    keep = np.append(np.diff(time) > 0, True)
    if keep.sum() < 2:
        raise MeasureError("fewer than two distinct time points")
    return time[keep], wave[keep]


def edges(time, wave, level, rising=True):
    """Times where the wave crosses level in one direction, linearly interpolated."""
    time, wave = _checked(time, wave)
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = wave[index], wave[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def window(times, start, count):
    """The first count edges at or after start; fewer is an error (a missing edge)."""
    times = np.asarray(times, dtype=float)
    picked = times[times >= start][:count]
    if picked.size < count:
        raise MeasureError(f"expected {count} edges after {start:.4g} s, found {picked.size}")
    return picked


def phase_deg(reference, edge, period=PERIOD):
    """Mean phase of edge after reference edges, in degrees 0..360, over paired cycles."""
    reference = np.asarray(reference, dtype=float)
    edge = np.asarray(edge, dtype=float)
    if reference.size == 0 or edge.size == 0:
        raise MeasureError("no edges to compare")
    lags = []
    for time in edge:
        before = reference[reference <= time]
        if before.size:
            lags.append(time - before[-1])
    if not lags:
        raise MeasureError("no reference edge precedes the measured edges")
    lags = np.asarray(lags)
    turns = np.angle(np.mean(np.exp(2j * np.pi * lags / period))) / (2 * np.pi)
    spread = np.ptp(np.mod(lags - turns * period + period / 2, period))
    if spread > 0.1 * period:
        raise MeasureError(f"phase wanders {spread * 1e12:.1f} ps over the window")
    return float(np.mod(turns * 360, 360))


def duty_error(clk_rise, clkb_rise, period=PERIOD):
    """Per cycle (t(clkb rising) - t(clk rising)) / period - 0.5, pairing each clk edge with
    the next clkb edge. A clkb edge that is missing or comes a full period late is an error."""
    clk_rise = np.asarray(clk_rise, dtype=float)
    clkb_rise = np.asarray(clkb_rise, dtype=float)
    if clk_rise.size == 0 or clkb_rise.size == 0:
        raise MeasureError("no edges to compare")
    errors = []
    for time in clk_rise:
        after = clkb_rise[clkb_rise > time]
        if after.size == 0:
            continue
        errors.append((after[0] - time) / period - 0.5)
    if not errors:
        raise MeasureError("no clkb edge follows a clk edge")
    errors = np.asarray(errors)
    if np.any(np.abs(errors) >= 0.25):
        raise MeasureError("clkb is not between clk edges; an edge is missing or swapped")
    return errors


def worst(values):
    """Largest magnitude, keeping nothing of the sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    return float(np.max(np.abs(values)))


def linearity(phases, step=STEP_DEG):
    """Code count, INL, DNL and mean step of a full-circle interpolator sweep.

    Steps between neighbouring codes (the last wraps to the first) are taken in (-180, 180].
    A code counts when its step is positive, and only when the steps add to one turn. INL is
    measured from a line of the ideal slope whose offset is the mean residual (best-fit offset).
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or not np.all(np.isfinite(phases)):
        raise MeasureError("phases must be a finite list of at least two codes")
    count = phases.size
    steps = np.mod(np.diff(np.append(phases, phases[0])) + 180, 360) - 180
    steps[steps == -180] = 180
    turns = round(np.sum(steps) / 360)
    codes = int(np.sum(steps > 0)) if turns == 1 else 0
    unwrapped = phases[0] + np.concatenate([[0], np.cumsum(steps[:-1])])
    residual = unwrapped - step * np.arange(count)
    residual -= np.mean(residual)
    return {
        "codes": codes,
        "inl_deg": float(np.max(np.abs(residual))),
        "dnl_deg": float(np.max(np.abs(steps - step))),
        "step_deg": float(np.mean(steps)),
        "step_min_deg": float(np.min(steps)),
        "step_max_deg": float(np.max(steps)),
    }


def clock_source(name, node, vdd, delay, duty, edge, period=PERIOD):
    """A trapezoidal clock source rising at delay (folded into one period), high for duty x period
    between the half-swing points."""
    high = duty * period
    if not (0 < edge < high and high + edge < period):
        raise MeasureError("duty and edge do not fit in one period")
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
        raise MeasureError(f"code {code} is out of range")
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


def settling(time, wave, band, period=None):
    """Time after which the wave stays within band of its final value (mean of the last tenth).

    With a period, the wave is first averaged over one period, so a ripple at that rate is ignored.
    """
    time, wave = _checked(time, wave)
    if period is not None:
        grid = np.arange(time[0], time[-1], period / 50)
        if grid.size < 100:
            raise MeasureError("the run is too short to average over a period")
        wave = np.convolve(np.interp(grid, time, wave), np.ones(50) / 50, mode="valid")
        time = grid[: wave.size] + 24.5 * period / 50
    tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
    final = wave[tail].mean()
    outside = np.nonzero(np.abs(wave - final) > band)[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        raise MeasureError("the wave has not settled by the end of the run")
    return float(time[outside[-1] + 1])
