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


def sampled_eye(time, wave, edges, bits, launch, unit, threshold, span=16, step=0.25e-12):
    """Eye height and width of one slicer at its own clock edges, about its threshold.

    The bits the edges decide come from decided_bits. The height is twice the smaller of (lowest
    one less threshold) and (threshold less highest zero) at the edges, negative when the eye is
    shut. The width is twice the shorter time from the edges to the nearest offset, earlier or
    later, at which a one falls to the threshold or a zero rises to it, so a late or early clock
    narrows it by twice its error. It is 0 when the eye is shut at the edges. Returns (height in
    volts, width in units, latency in bits).
    """
    classes, latency = decided_bits(time, wave, edges, bits, launch, unit, threshold, span)

    # height at the edges, width about them
    count = int(np.ceil(1.5 * unit / step))
    offsets = step * np.arange(-count, count + 1)
    margin = margins(time, wave, edges, classes, offsets, threshold)
    height = 2 * margin[count]
    if margin[count] <= 0:
        return height, 0.0, latency
    shut = np.nonzero(margin <= 0)[0]
    later = shut[shut > count]
    earlier = shut[shut < count]
    if later.size == 0 or earlier.size == 0:
        raise EyeError("the eye does not close within 1.5 units of the edges")
    right = later[0]
    left = earlier[-1]
    after = offsets[right - 1] + step * margin[right - 1] / (margin[right - 1] - margin[right])
    before = offsets[left + 1] - step * margin[left + 1] / (margin[left + 1] - margin[left])
    return height, 2 * min(after, -before) / unit, latency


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
