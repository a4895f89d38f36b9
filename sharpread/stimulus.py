import numpy as np


def nrz_pwl(bits, unit, edge, start=0.0, delay=0.0, high=1.0, low=0.0):
    """PWL points of an NRZ control wave: bit n holds from start + delay + n*unit, edges centred on the boundary."""
    bits = np.asarray(bits)
    level = lambda bit: high if bit else low
    points = [(0.0, level(bits[0]))]
    for index in range(1, bits.size):
        if bits[index] == bits[index - 1]:
            continue
        boundary = start + delay + index * unit
        points.append((boundary - edge / 2, level(bits[index - 1])))
        points.append((boundary + edge / 2, level(bits[index])))
    return points


def clock_pwl(cycles, period, duty, edge, start=0.0, delay=0.0):
    """PWL points of a clock rising at start + delay + k*period and high for duty*period."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = start + delay + cycle * period
        fall = rise + duty * period
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, 1.0), (fall - edge / 2, 1.0), (fall + edge / 2, 0.0)]
    return [point for point in points if point[0] >= 0.0]


def pwl_text(points):
    text = " ".join(f"{time * 1e12:.3f}p {value:.4g}" for time, value in points)
    return f"pwl({text})"
