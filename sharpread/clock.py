import numpy as np

from sharpread.eye import crossings
from sharpread.spice import SimulationError

PERIOD = 1 / 6e9
STEP_DEG = 11.25


class ClockError(SimulationError):
    pass


def _checked(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ClockError("time and wave must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ClockError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ClockError("time runs backwards")
    # ngspice repeats a time point at breakpoints; keep the later sample
    keep = np.append(np.diff(time) > 0, True)
    if keep.sum() < 2:
        raise ClockError("fewer than two distinct time points")
    return time[keep], wave[keep]


def edges(time, wave, level, rising=True):
    """Times where the wave crosses level in one direction, linearly interpolated."""
    time, wave = _checked(time, wave)
    return crossings(time, wave, level, rising)


def window(times, start, count):
    """The first count edges at or after start; fewer is an error (a missing edge)."""
    times = np.asarray(times, dtype=float)
    picked = times[times >= start][:count]
    if picked.size < count:
        raise ClockError(f"expected {count} edges after {start:.4g} s, found {picked.size}")
    return picked


# delay line

def _next_after(times, moment):
    later = times[times > moment]
    if later.size == 0:
        raise ClockError(f"no edge after {moment:.4g} s")
    return later[0]


def tap_error(reference, feedback, period, start):
    """Largest |t(feedback) - t(reference) - period| over the reference edges from start on.

    Each reference edge is paired with the feedback edge nearest to one period after it.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    chosen = reference[(reference >= start) & (reference + 1.5 * period <= feedback.max(initial=-np.inf))]
    if chosen.size == 0:
        raise ClockError("no reference edge with a following feedback edge in the window")
    worst = 0.0
    for moment in chosen:
        nearest = feedback[np.argmin(np.abs(feedback - moment - period))]
        worst = max(worst, abs(nearest - moment - period))
    return worst


def mean_lag(first, second, start, stop, limit):
    """Mean time from each edge of first between start and stop to the next edge of second.

    A lag of limit or more means a missing edge and is an error.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    chosen = first[(first >= start) & (first <= stop)]
    if chosen.size == 0:
        raise ClockError("no edge in the window")
    lags = np.array([_next_after(second, moment) - moment for moment in chosen])
    if np.any(lags >= limit):
        raise ClockError(f"an edge lags by {lags.max() * 1e12:.1f} ps, at least the limit")
    return float(np.mean(lags))


def phase_spacings(taps, start, stop):
    """Spacings between successive taps, cycle by cycle, from start to stop.

    taps is a list of edge arrays in phase order (ph0, ph90, ph180, ph270); for every ph0 edge
    in the window the next edge of each following tap and the next ph0 edge are taken in turn.
    """
    if len(taps) < 2:
        raise ClockError("phase spacing needs at least two taps")
    taps = [np.asarray(tap, dtype=float) for tap in taps]
    spacings = []
    for moment in taps[0][(taps[0] >= start) & (taps[0] <= stop)]:
        times = [moment]
        for tap in taps[1:] + [taps[0]]:
            times.append(_next_after(tap, times[-1]))
        spacings.append(np.diff(times))
    if not spacings:
        raise ClockError("no ph0 edge in the window")
    return np.array(spacings)


def phase_error(taps, period, start, stop):
    """Largest |spacing - period / number of taps| over the cycles in the window."""
    spacings = phase_spacings(taps, start, stop)
    ideal = period / len(taps)
    if np.any(spacings > 2 * period):
        raise ClockError("a tap lost its edges in the window")
    return float(np.max(np.abs(spacings - ideal)))


def lock_time(time, flag, level, release):
    """Time from release until the flag last rose past level; it must end high."""
    time, flag = _checked(time, flag)
    if release > time[-1]:
        raise ClockError("the run ends before the release")
    if flag[-1] <= level:
        raise ClockError("the lock flag is low at the end")
    rises = edges(time, flag, level, True)
    rises = rises[rises >= release]
    if rises.size == 0:
        if flag[np.searchsorted(time, release)] > level:
            raise ClockError("the lock flag was already high at release")
        raise ClockError("the lock flag never rose after release")
    return rises[-1] - release


# interpolator

def _edge_pair(first, second):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.size == 0 or second.size == 0:
        raise ClockError("no edges to compare")
    return first, second


def phase_deg(reference, edge, period=PERIOD):
    """Mean phase of edge after reference edges, in degrees 0..360, over paired cycles."""
    reference, edge = _edge_pair(reference, edge)
    lags = []
    for time in edge:
        before = reference[reference <= time]
        if before.size:
            lags.append(time - before[-1])
    if not lags:
        raise ClockError("no reference edge precedes the measured edges")
    lags = np.asarray(lags)
    turns = np.angle(np.mean(np.exp(2j * np.pi * lags / period))) / (2 * np.pi)
    spread = np.ptp(np.mod(lags - turns * period + period / 2, period))
    if spread > 0.1 * period:
        raise ClockError(f"phase wanders {spread * 1e12:.1f} ps over the window")
    return float(np.mod(turns * 360, 360))


def linearity(phases, step=STEP_DEG):
    """Code count, INL, DNL and mean step of a full-circle interpolator sweep.

    Steps between neighbouring codes (the last wraps to the first) are taken in (-180, 180].
    A code counts when its step is positive, and only when the steps add to one turn. INL is
    measured from a line of the ideal slope whose offset is the mean residual (best-fit offset).
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or not np.all(np.isfinite(phases)):
        raise ClockError("phases must be a finite list of at least two codes")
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


# duty-cycle corrector

def duty_error(clk_rise, clkb_rise, period=PERIOD):
    """Per cycle (t(clkb rising) - t(clk rising)) / period - 0.5, pairing each clk edge with
    the next clkb edge. A clkb edge that is missing or comes a full period late is an error."""
    clk_rise, clkb_rise = _edge_pair(clk_rise, clkb_rise)
    errors = []
    for time in clk_rise:
        after = clkb_rise[clkb_rise > time]
        if after.size == 0:
            continue
        errors.append((after[0] - time) / period - 0.5)
    if not errors:
        raise ClockError("no clkb edge follows a clk edge")
    errors = np.asarray(errors)
    if np.any(np.abs(errors) >= 0.25):
        raise ClockError("clkb is not between clk edges; an edge is missing or swapped")
    return errors


def worst(values):
    """Largest magnitude, keeping nothing of the sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ClockError("no finite values")
    return float(np.max(np.abs(values)))


def settling(time, wave, band, period=None):
    """Time after which the wave stays within band of its final value (mean of the last tenth).

    With a period, the wave is first averaged over one period, so a ripple at that rate is ignored.
    """
    time, wave = _checked(time, wave)
    if period is not None:
        grid = np.arange(time[0], time[-1], period / 50)
        if grid.size < 100:
            raise ClockError("the run is too short to average over a period")
        wave = np.convolve(np.interp(grid, time, wave), np.ones(50) / 50, mode="valid")
        time = grid[: wave.size] + 24.5 * period / 50
    tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
    final = wave[tail].mean()
    outside = np.nonzero(np.abs(wave - final) > band)[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        raise ClockError("the wave has not settled by the end of the run")
    return float(time[outside[-1] + 1])


# phase detector

def blind_window(ref_in, fb_in, clears):
    """Largest time from the later of the two input edges at the detector's flops to the end of
    the reset that follows them, over the given clear edges (the moments its reset clears).

    Each clear is paired with the last reference and feedback edge before it; a clear without
    both is an error.
    """
    ref_in = np.asarray(ref_in, dtype=float)
    fb_in = np.asarray(fb_in, dtype=float)
    clears = np.asarray(clears, dtype=float)
    if clears.size == 0:
        raise ClockError("the detector's reset never cleared")
    worst = 0.0
    for moment in clears:
        before_ref = ref_in[ref_in < moment]
        before_fb = fb_in[fb_in < moment]
        if before_ref.size == 0 or before_fb.size == 0:
            raise ClockError(f"no pair of input edges before the clear at {moment:.4g} s")
        worst = max(worst, moment - max(before_ref[-1], before_fb[-1]))
    return float(worst)


def dead_zone(offsets, charges, span):
    """Largest tested offset at which the detector and pump fail to answer, in seconds, or 0.

    offsets are feedback-after-reference delays and charges the net charge per cycle into the
    control node at each; the offset 0 and the two offsets of +-span must be among them. The gain
    is taken between -span and +span, and an offset inside the span fails when its charge, less
    that at 0, has the wrong sign or is under half of the gain times the offset.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.ndim != 1 or not np.all(np.isfinite(charges)):
        raise ClockError("offsets and charges must be equal finite lists")
    def at(offset):
        hits = np.nonzero(np.isclose(offsets, offset, rtol=0, atol=1e-15))[0]
        if hits.size != 1:
            raise ClockError(f"the offset {offset:.3g} s is not measured exactly once")
        return charges[hits[0]]
    zero = at(0.0)
    gain = (at(span) - at(-span)) / (2 * span)
    if gain == 0:
        raise ClockError("the detector gives no charge across its span")
    failed = [abs(offset) for offset, charge in zip(offsets, charges)
              if 0 < abs(offset) < span and (charge - zero) / (gain * offset) < 0.5]
    return float(max(failed, default=0.0))
