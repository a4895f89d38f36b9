import numpy as np

from sharpread.eye import crossings
from sharpread.spice import SimulationError


def edges(time, wave, level, rising=True):
    """Times at which a waveform crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise SimulationError("edges needs two equal one-dimensional arrays of at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise SimulationError("edges got a value that is not finite")
    return crossings(time, wave, level, rising)


def _next_after(times, moment):
    later = times[times > moment]
    if later.size == 0:
        raise SimulationError(f"no edge after {moment:.4g} s")
    return later[0]


def tap_error(reference, feedback, period, start):
    """Largest |t(feedback) - t(reference) - period| over the reference edges from start on.

    Each reference edge is paired with the feedback edge nearest to one period after it.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    chosen = reference[(reference >= start) & (reference + 1.5 * period <= feedback.max(initial=-np.inf))]
    if chosen.size == 0:
        raise SimulationError("no reference edge with a following feedback edge in the window")
    worst = 0.0
    for moment in chosen:
        nearest = feedback[np.argmin(np.abs(feedback - moment - period))]
        worst = max(worst, abs(nearest - moment - period))
    return worst


def phase_spacings(taps, start, stop):
    """Spacings between successive taps, cycle by cycle, from start to stop.

    taps is a list of edge arrays in phase order (ph0, ph90, ph180, ph270); for every ph0 edge
    in the window the next edge of each following tap and the next ph0 edge are taken in turn.
    """
    if len(taps) < 2:
        raise SimulationError("phase spacing needs at least two taps")
    taps = [np.asarray(tap, dtype=float) for tap in taps]
    spacings = []
    for moment in taps[0][(taps[0] >= start) & (taps[0] <= stop)]:
        times = [moment]
        for tap in taps[1:] + [taps[0]]:
            times.append(_next_after(tap, times[-1]))
        spacings.append(np.diff(times))
    if not spacings:
        raise SimulationError("no ph0 edge in the window")
    return np.array(spacings)


def phase_error(taps, period, start, stop):
    """Largest |spacing - period / number of taps| over the cycles in the window."""
    spacings = phase_spacings(taps, start, stop)
    ideal = period / len(taps)
    if np.any(spacings > 2 * period):
        raise SimulationError("a tap lost its edges in the window")
    return float(np.max(np.abs(spacings - ideal)))


def lock_time(time, flag, level, release):
    """Time from release until the flag last rose past level; it must end high."""
    time = np.asarray(time, dtype=float)
    flag = np.asarray(flag, dtype=float)
    if flag[-1] <= level:
        raise SimulationError("the lock flag is low at the end")
    rises = edges(time, flag, level, True)
    rises = rises[rises >= release]
    if rises.size == 0:
        if flag[np.searchsorted(time, release)] > level:
            raise SimulationError("the lock flag was already high at release")
        raise SimulationError("the lock flag never rose after release")
    return rises[-1] - release
