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


def opening(time, wave, edges, classes, offsets):
    """Inner opening (lowest 1 less highest 0) of the wave at each offset from the sampling edges."""
    sample = np.interp(np.add.outer(offsets, edges), time, wave)
    ones = classes.astype(bool)
    if ones.all() or not ones.any():
        raise ValueError("the sampled bits hold only one value")
    return sample[:, ones].min(axis=1) - sample[:, ~ones].max(axis=1)


def eye(time, wave, edges, bits, launch, unit, span=40, step=0.25e-12):
    """Inner eye height and width of one half-rate path around its sampling edges.

    edges are the path's sampling instants; bit n of bits is launched at launch + n*unit. The bit
    that each edge decides is found by trying every latency of up to span bits and keeping the one
    with the widest opening at the edges themselves, so a neighbouring bit's eye is never taken.
    Edges that fall outside the pattern at a latency are left out at it. The eye is the open
    interval around the edges (or the nearest one within half a unit); its height is the largest
    opening in it. Returns (height, width in units, latency in bits, offset of the interval's centre
    from the edges). A shut eye gives its least-closed opening within half a unit and width 0.
    """
    edges = np.asarray(edges, dtype=float)
    bits = np.asarray(bits)
    if edges.size < 8:
        raise ValueError("too few sampling edges for an eye")
    if edges.min() < time[0] + 1.5 * unit or edges.max() > time[-1] - 1.5 * unit:
        raise ValueError("sampling edges run outside the waveform")
    offsets = np.arange(-1.5 * unit, 1.5 * unit + step / 2, step)
    centre = int(np.argmin(np.abs(offsets)))
    position = np.floor((edges - launch) / unit).astype(int)
    best = None
    for latency in range(span):
        index = position - latency
        inside = (index >= 0) & (index < bits.size)
        if np.count_nonzero(inside) < 8:
            continue
        classes = bits[index[inside]]
        if classes.all() or not classes.any():
            continue
        open_ = opening(time, wave, edges[inside], classes, offsets)
        if best is None or open_[centre] > best[1][centre]:
            best = (latency, open_)
    if best is None:
        raise ValueError("no latency places the sampled bits inside the pattern")
    latency, open_ = best
    near = np.abs(offsets) <= unit / 2
    candidates = np.nonzero(near & (open_ > 0))[0]
    if candidates.size == 0:
        peak = int(np.argmax(np.where(near, open_, -np.inf)))
        return open_[peak], 0.0, latency, offsets[peak]
    seed = candidates[np.argmin(np.abs(offsets[candidates]))]
    left = seed
    while left > 0 and open_[left - 1] > 0:
        left -= 1
    right = seed
    while right < open_.size - 1 and open_[right + 1] > 0:
        right += 1
    height = open_[left:right + 1].max()
    first = offsets[left]
    if left > 0:
        first -= step * open_[left] / (open_[left] - open_[left - 1])
    last = offsets[right]
    if right < open_.size - 1:
        last += step * open_[right] / (open_[right] - open_[right + 1])
    return height, (last - first) / unit, latency, (first + last) / 2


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
