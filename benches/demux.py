import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sharpread import spice

PERIOD = 1 / 6e9
EDGE = 15e-12
START = 100e-12
DATA_DELAY = 30e-12
PAIRS = 96
SETTLE = 2e-9
LOAD = "1f"
SLICER_CLOCK = "1.5f"
SUMMER_TAP = "1f"
OUTPUTS = [f"data{index}" for index in range(8)] + ["clk_div"]
PINS = ["clk", "clkb", "d_even", "d_odd"]
STAGE = ["even_early", "even_late", "odd_early", "odd_late"]
INNER = ["pa", "pb", "ps"] + STAGE
COLUMNS = OUTPUTS + PINS + ["idd"] + [f"i_{pin}" for pin in PINS] + INNER


def prbs7(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, dtype=int)


def crossings(time, wave, level, direction=0):
    """Times where wave crosses level, linearly interpolated; direction +1 rising, -1 falling, 0 both."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def recover(words, sent):
    """Errors of the recovered words against the sent bits at the best even bit offset.

    Words hold data0..data7 in their rows. The stream is matched at every even offset into sent
    (data0 carries an even bit), and the offset with the fewest errors is taken.
    """
    words = np.asarray(words, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if words.ndim != 2 or words.shape[1] != 8 or words.shape[0] == 0:
        raise ValueError(f"words have shape {words.shape}, expected (n, 8)")
    if np.any((words != 0) & (words != 1)):
        raise ValueError("words hold a value other than 0 or 1")
    stream = words.reshape(-1)
    if len(sent) < len(stream):
        raise ValueError("fewer bits were sent than recovered")
    best = None
    for offset in range(0, len(sent) - len(stream) + 1, 2):
        errors = int(np.count_nonzero(stream != sent[offset:offset + len(stream)]))
        if best is None or errors < best[0]:
            best = (errors, offset)
    return {"errors": best[0], "bits": len(stream), "offset": best[1]}


def window(edges, changes):
    """Worst setup (edge less the last change before it) and hold (next change less the edge)."""
    setup, hold = [], []
    for edge in edges:
        before = changes[changes < edge]
        after = changes[changes > edge]
        if len(before) and len(after):
            setup.append(edge - before[-1])
            hold.append(after[0] - edge)
    if not setup:
        raise ValueError("no clock edge lies between data changes")
    return min(setup), min(hold)


def margins(time, data, clock, vdd, start):
    """Worst setup and hold of the data columns around clock rising edges after start, and the
    delays of the data changes after the clock falling edges, all in seconds."""
    rising = crossings(time, clock, vdd / 2, +1)
    falling = crossings(time, clock, vdd / 2, -1)
    rising = rising[rising > start]
    if len(rising) < 2:
        raise ValueError("fewer than two clock rising edges after the start")
    changes = np.sort(np.concatenate([crossings(time, wave, vdd / 2) for wave in data]))
    setup, hold = window(rising, changes[changes > start - (rising[1] - rising[0])])
    delays = []
    for change in changes[changes > start]:
        last = falling[falling < change]
        if len(last):
            delays.append(change - last[-1])
    if not delays:
        raise ValueError("no data change follows a clock falling edge")
    return {"setup": setup, "hold": hold, "delay_min": min(delays), "delay_max": max(delays)}


def sample(time, data, clock, vdd, start):
    """Logic levels of the data columns at the clock rising edges after start, one row an edge."""
    edges = crossings(time, clock, vdd / 2, +1)
    edges = edges[edges > start]
    rows = [[int(np.interp(edge, time, wave) > vdd / 2) for wave in data] for edge in edges]
    return np.array(rows, dtype=int).reshape(len(edges), len(data))


def edge_time(time, wave, vdd):
    """Median 20 to 80 percent rise time."""
    low = crossings(time, wave, 0.2 * vdd, +1)
    high = crossings(time, wave, 0.8 * vdd, +1)
    rises = [high[high > start][0] - start for start in low if np.any(high > start)]
    if not rises:
        raise ValueError("the wave never rises")
    return float(np.median(rises))


def pin_capacitance(time, voltage, current, vdd, window=25e-12):
    """Mean charge into a pin over its rising edges, divided by the swing."""
    edges = crossings(time, voltage, vdd / 2, +1)
    edges = edges[(edges - window > time[0]) & (edges + window < time[-1])]
    if len(edges) == 0:
        raise ValueError("the pin never rises")
    charges = []
    for edge in edges:
        inside = (time >= edge - window) & (time <= edge + window)
        charges.append(np.trapezoid(current[inside], time[inside]))
    return float(np.mean(charges)) / vdd


def data_source(bits, delay):
    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        new = 0.0 if bit else 1.0
        if new != level:
            at = START + index * PERIOD + delay
            points += [(at, level), (at + EDGE, new)]
            level = new
    return " ".join(f"{at * 1e12:.4f}p {{vdd*{value:g}}}" for at, value in points)


def deck(header, netlist, even, odd, stop, table):
    half = PERIOD / 2
    width = half - EDGE
    loads = "\n".join(f"Cload_{name} {name} 0 {LOAD}" for name in OUTPUTS)
    vectors = " ".join([f"v({name})" for name in OUTPUTS + PINS] + ["i(vdut)"]
                       + [f"i(vsense_{pin})" for pin in PINS]
                       + [f"v(xdut.{name})" for name in INNER])
    return f"""demux bench
.include {header}
{netlist}

.subckt tb_driver in out vdd vss nf=3
N1 out in vdd vdd pmos_lvt nfin={{nf}}
N2 out in vss vss nmos_lvt nfin={{nf}}
.ends tb_driver

Vdut vdd_dut 0 {{vdd}}
Vbench vdd_bench 0 {{vdd}}

* clocks through 3-fin drivers, with the slicer clock input as an estimated capacitor
Vclk clk_source 0 pulse({{vdd}} 0 {START * 1e12:.4f}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p {width * 1e12:.4f}p {PERIOD * 1e12:.4f}p)
Vclkb clkb_source 0 pulse(0 {{vdd}} {START * 1e12:.4f}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p {width * 1e12:.4f}p {PERIOD * 1e12:.4f}p)
Xclk clk_source clk_drive vdd_bench 0 tb_driver nf=3
Xclkb clkb_source clkb_drive vdd_bench 0 tb_driver nf=3
Cslicer_clk clk_drive 0 {SLICER_CLOCK}
Cslicer_clkb clkb_drive 0 {SLICER_CLOCK}
Vsense_clk clk_drive clk 0
Vsense_clkb clkb_drive clkb 0

* slicer outputs through 2-fin drivers, with the summer tap input as an estimated capacitor
Veven even_source 0 pwl({even})
Vodd odd_source 0 pwl({odd})
Xeven even_source even_drive vdd_bench 0 tb_driver nf=2
Xodd odd_source odd_drive vdd_bench 0 tb_driver nf=2
Csummer_even even_drive 0 {SUMMER_TAP}
Csummer_odd odd_drive 0 {SUMMER_TAP}
Vsense_d_even even_drive d_even 0
Vsense_d_odd odd_drive d_odd 0

Xdut d_even d_odd clk clkb data0 data1 data2 data3 data4 data5 data6 data7 clk_div vdd_dut 0 demux

* logic inputs
{loads}

* a 2 ps step moves edges by under 0.3 ps against 1 ps and halves the run
.tran 2p {stop * 1e12:.0f}p
.control
run
wrdata {table} {vectors}
.endc
"""


def latch_margins(time, clock, data, vdd, start):
    """Worst setup and hold of the data around both edges of a latch clock after start."""
    edges = crossings(time, clock, vdd / 2)
    changes = np.sort(np.concatenate([crossings(time, wave, vdd / 2) for wave in data]))
    return window(edges[edges > start], changes)


def input_margins(waves, vdd, start):
    """Worse setup and hold of the even and odd inputs at their first-stage latches."""
    time = waves["time"]
    even = latch_margins(time, waves["pa"], [waves["d_even"]], vdd, start)
    odd = latch_margins(time, waves["pb"], [waves["d_odd"]], vdd, start)
    return min(even[0], odd[0]), min(even[1], odd[1])


def input_lag(time, clock, data, vdd):
    """Mean delay from the last clock rising edge to each change of the data."""
    rising = crossings(time, clock, vdd / 2, +1)
    lags = [change - rising[rising < change][-1] for change in crossings(time, data, vdd / 2)
            if np.any(rising < change)]
    if not lags:
        raise ValueError("no data change follows a clock rising edge")
    return float(np.mean(lags))


def mean_current(time, current, clock, vdd, start):
    """Mean supply current drawn over whole clock periods after start."""
    edges = crossings(time, clock, vdd / 2, +1)
    edges = edges[edges > start]
    if len(edges) < 2:
        raise ValueError("fewer than two clock rising edges to average the supply current over")
    inside = (time >= edges[0]) & (time <= edges[-1])
    return -np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def measure(waves, sent, vdd):
    """Printed figures in order, as name and text; every one is measured before any is printed."""
    time = waves["time"]
    data = [waves[name] for name in OUTPUTS[:8]]
    words = sample(time, data, waves["clk_div"], vdd, SETTLE)
    result = recover(words, sent)
    timing = margins(time, data, waves["clk_div"], vdd, SETTLE)
    input_setup, input_hold = input_margins(waves, vdd, SETTLE)
    stage_setup, stage_hold = latch_margins(time, waves["ps"], [waves[name] for name in STAGE], vdd, SETTLE)
    idd = mean_current(time, waves["idd"], waves["clk_div"], vdd, SETTLE)

    figures = [
        ("errors", f"{result['errors']}"),
        ("bits", f"{result['bits']}"),
        ("offset", f"{result['offset']}"),
        ("setup_ps", f"{timing['setup'] * 1e12:.2f}"),
        ("hold_ps", f"{timing['hold'] * 1e12:.2f}"),
        ("delay_min_ps", f"{timing['delay_min'] * 1e12:.2f}"),
        ("delay_max_ps", f"{timing['delay_max'] * 1e12:.2f}"),
        ("input_setup_ps", f"{input_setup * 1e12:.2f}"),
        ("input_hold_ps", f"{input_hold * 1e12:.2f}"),
        ("stage_setup_ps", f"{stage_setup * 1e12:.2f}"),
        ("stage_hold_ps", f"{stage_hold * 1e12:.2f}"),
        ("idd_ua", f"{idd * 1e6:.2f}"),
        ("clock_edge_ps", f"{edge_time(time, waves['clk'], vdd) * 1e12:.2f}"),
        ("input_lag_ps", f"{input_lag(time, waves['clk'], waves['d_even'], vdd) * 1e12:.2f}"),
    ]
    for pin in PINS:
        farads = pin_capacitance(time, waves[pin], waves[f"i_{pin}"], vdd)
        figures.append((f"cin_{pin}_ff", f"{farads * 1e15:.3f}"))
    return figures


def main():
    values, folder = spice.development_bench("demux")
    vdd = values["vdd"]
    header = spice.prepare(folder, values)
    netlist = spice.cells(["circuits/demux.sp"])

    sent = prbs7(2 * PAIRS)
    even, odd = sent[0::2], sent[1::2]
    stop = round((START + (PAIRS + 2) * PERIOD) * 1e12) * 1e-12
    table = folder / "demux.txt"
    if table.exists():
        table.unlink()
    text = deck(header, netlist, data_source(even, DATA_DELAY), data_source(odd, PERIOD / 2 + DATA_DELAY), stop, table.name)
    spice.run(text, folder, "demux", final_time=stop)
    waves = spice.read_table(table, COLUMNS, final_time=stop)

    for name, shown in measure(waves, sent, vdd):
        print(f"{name} = {shown}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"demux bench failed: {error}", file=sys.stderr)
        sys.exit(1)
