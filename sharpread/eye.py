import numpy as np


def crossings(time, wave, level, rising=True):
    """Times at which the wave crosses level in the given direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size != wave.size or time.size < 2:
        raise ValueError("time and wave must be equal arrays of two or more points")
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


class EyeError(ValueError):
    pass


def margins(time, wave, edges, classes, offsets, threshold):
    """Worst distance of the ones above and the zeros below the threshold at each offset from the edges."""
    sample = np.interp(np.add.outer(offsets, edges), time, wave)
    ones = classes.astype(bool)
    if ones.all() or not ones.any():
        raise EyeError("the sampled bits hold only one value")
    return np.minimum(sample[:, ones].min(axis=1) - threshold, threshold - sample[:, ~ones].max(axis=1))


def decided_bits(time, wave, edges, bits, launch, unit, threshold, span=16):
    """The pattern bit each edge decides, and the decision latency in bits.

    edges are the slicer's sampling instants, and bit n of bits is launched at launch + n*unit. The
    bit an edge decides is bits[floor((edge - launch)/unit) - latency]. Every latency from 0 to
    span - 1 is tried, and the one with the most correct decisions at the edges about threshold is
    kept (of equal counts, the shortest). At the kept latency every edge must decide a bit of the
    pattern.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    edges = np.asarray(edges, dtype=float)
    bits = np.asarray(bits)
    if time.ndim != 1 or time.size != wave.size or time.size < 2:
        raise EyeError("time and wave must be equal arrays of two or more points")
    if not (np.all(np.isfinite(wave)) and np.all(np.diff(time) > 0)):
        raise EyeError("the waveform must be finite with time rising")
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise EyeError("bits must be 0 or 1")
    if edges.ndim != 1 or edges.size < 8 or not np.all(np.isfinite(edges)):
        raise EyeError("too few sampling edges for an eye")
    if edges.min() < time[0] + 1.5 * unit or edges.max() > time[-1] - 1.5 * unit:
        raise EyeError("sampling edges run outside the waveform")

    levels = np.interp(edges, time, wave) > threshold
    position = np.floor((edges - launch) / unit).astype(int)
    best = None
    for latency in range(span):
        index = position - latency
        inside = (index >= 0) & (index < bits.size)
        correct = int(np.count_nonzero(levels[inside] == bits[index[inside]].astype(bool)))
        if best is None or correct > best[1]:
            best = (latency, correct)
    latency = best[0]
    index = position - latency
    if index.min() < 0 or index.max() >= bits.size:
        raise EyeError(f"at latency {latency} some edges decide no bit of the pattern")
    return bits[index], latency


def eye_width(axis, slack, at):
    """Eye width about a sampling instant, in the units of axis.

    slack is the clearance of the worse half (lowest one above the threshold, highest zero below it)
    at each point of axis, and at is the index of the sampling instant. The width is the distance
    from the nearest closing crossing before the instant to the nearest one after it, each placed by
    linear interpolation, and 0 when the eye is shut at the instant. Where the instant sits inside
    the eye does not change the width, because the timing margin charges the sampling point's
    distance from the eye centre in its own clock terms. A slack of -inf marks the edge of a search
    window, and the width then ends at the last point inside it. slack may carry leading dimensions,
    one width each. Raises EyeError when an eye stays open to an end of axis.
    """
    axis = np.asarray(axis, dtype=float)
    slack = np.asarray(slack, dtype=float)
    if axis.ndim != 1 or axis.size < 3 or slack.shape[-1:] != axis.shape:
        raise EyeError("slack must hold one value per point of an axis of three or more points")
    if not (np.all(np.isfinite(axis)) and np.all(np.diff(axis) > 0)) or np.isnan(slack).any():
        raise EyeError("axis must be finite and rising, and slack must hold numbers")
    if isinstance(at, bool) or int(at) != at or not 0 <= at < axis.size:
        raise EyeError(f"sampling index {at!r} is not a point of the axis")
    at = int(at)

    # nearest shut points either side
    inside = slack[..., at] > 0
    shut = ~(slack > 0)
    later, earlier = shut[..., at + 1:], shut[..., :at][..., ::-1]
    closes = later.any(axis=-1) & earlier.any(axis=-1)
    if np.any(inside & ~closes):
        raise EyeError("the eye does not close on both sides of the sampling instant within the axis")
    if not inside.any():
        return np.zeros(inside.shape) if inside.ndim else 0.0
    right = at + 1 + np.argmax(later, axis=-1)
    left = at - 1 - np.argmax(earlier, axis=-1)

    def crossing(within, beyond):
        near = np.take_along_axis(slack, np.expand_dims(within, -1), -1)[..., 0]
        far = np.take_along_axis(slack, np.expand_dims(beyond, -1), -1)[..., 0]
        # a far point at -inf leaves the fraction at 0, so the width ends on the near point
        with np.errstate(divide="ignore", invalid="ignore"):
            fraction = np.where(inside, near / (near - far), 0.0)
        return axis[within] + fraction * (axis[beyond] - axis[within])

    width = np.where(inside, crossing(right - 1, right) - crossing(left + 1, left), 0.0)
    return float(width) if width.ndim == 0 else width


def sampled_eye(time, wave, edges, bits, launch, unit, threshold, span=16, step=0.25e-12):
    """Eye height and width of one slicer at its own clock edges, about its threshold.

    The bits the edges decide come from decided_bits. The height is twice the smaller of (lowest
    one less threshold) and (threshold less highest zero) at the edges, negative when the eye is
    shut. The width is eye_width about the edges over 1.5 units either side. Returns (height in
    volts, width in units, latency in bits).
    """
    classes, latency = decided_bits(time, wave, edges, bits, launch, unit, threshold, span)

    # height at the edges, width about them
    count = int(np.ceil(1.5 * unit / step))
    offsets = step * np.arange(-count, count + 1)
    margin = margins(time, wave, edges, classes, offsets, threshold)
    height = 2 * margin[count]
    return height, eye_width(offsets, margin, count) / unit, latency


def eye_centre(time, wave, edges, bits, launch, unit, threshold, span=16):
    """Centre and opening of the eye at the edges, free of any threshold.

    The centre is the mean of the lowest one and the highest zero at the edges and the opening
    their difference, so the height about a threshold equals the opening less twice the distance
    from the threshold to the centre. The threshold only sets which bit each edge decides.
    """
    classes, _ = decided_bits(time, wave, edges, bits, launch, unit, threshold, span)
    sample = np.interp(np.asarray(edges, dtype=float), np.asarray(time, dtype=float), np.asarray(wave, dtype=float))
    ones = classes.astype(bool)
    if ones.all() or not ones.any():
        raise EyeError("the sampled bits hold only one value")
    low, high = sample[ones].min(), sample[~ones].max()
    return (low + high) / 2, low - high


def energy_per_bit(time, current, voltage, start, stop, rate):
    """Supply energy per bit over [start, stop]: the integral of voltage*current over the bits sent then.

    current is the current drawn from the supply (positive into the circuit).
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size != current.size or time.size < 2:
        raise ValueError("time and current must be equal arrays")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError("the window lies outside the waveform")
    grid = np.linspace(start, stop, 20001)
    power = voltage * np.interp(grid, time, current)
    energy = np.trapezoid(power, grid)
    return energy / ((stop - start) * rate)
