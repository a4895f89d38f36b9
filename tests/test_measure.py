import threading
import time

import numpy as np
import pytest

from sharpread import eye, prbs, spice

UNIT = 83.333e-12


def test_prbs7_period_and_balance():
    bits = prbs.prbs(7, 254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    run = max(len(part) for part in "".join(map(str, bits[:127])).split("1"))
    assert run == 6


def test_prbs_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs.prbs(7, 10, seed=0)


def lane_pattern():
    return np.tile(prbs.prbs(7, 127), 3)[:318]


def test_align_finds_latency_and_counts_one_flip_once():
    sent = lane_pattern()
    received = sent[37:37 + 260].copy()
    assert prbs.align(received, sent) == (37, 0, 260)
    received[100] ^= 1
    assert prbs.align(received, sent) == (37, 1, 260)


def test_align_counts_late_errors():
    sent = lane_pattern()
    received = sent[30:].copy()
    # 56 flips, every one past bit 200 of the sent stream
    late = np.arange(201, 313, 2) - 30
    received[late] ^= 1
    assert late.size == 56
    assert prbs.align(received, sent) == (30, 56, 288)


def test_align_stream_longer_than_the_pattern_tail():
    sent = lane_pattern()
    received = np.r_[sent[20:], np.zeros(18, dtype=np.int8)]
    assert prbs.align(received, sent) == (20, 0, 298)


@pytest.mark.parametrize("kind", ["stuck0", "stuck1", "inverted", "slipped"])
def test_align_reports_broken_streams(kind):
    sent = lane_pattern()
    received = sent[30:].copy()
    if kind == "stuck0":
        received[:] = 0
    elif kind == "stuck1":
        received[:] = 1
    elif kind == "inverted":
        received ^= 1
    else:
        received = np.delete(received, 140)
    offset, errors, compared = prbs.align(received, sent)
    assert compared >= 254
    assert errors > 50


def test_align_fails_on_a_short_comparison():
    sent = lane_pattern()
    with pytest.raises(prbs.AlignError):
        prbs.align(sent[30:30 + 253], sent)
    assert prbs.align(sent[30:30 + 100], sent, minimum=100) == (30, 0, 100)


def test_align_counts_idle_bits_after_a_stream_a_period_late():
    sent = lane_pattern()
    received = np.r_[sent[150:], np.ones(100, dtype=np.int8)]
    offset, errors, compared = prbs.align(received, sent)
    assert offset == 23 and compared == 268
    assert errors > 30


@pytest.mark.parametrize("received", [[0, 1, 2, 1], [0, 0.5, 1, 1], [0, np.nan, 1, 1], [], [[0, 1], [1, 0]]])
def test_align_rejects_garbage(received):
    with pytest.raises(ValueError):
        prbs.align(received, lane_pattern(), minimum=1)


def test_align_rejects_a_garbled_pattern():
    with pytest.raises(ValueError):
        prbs.align([0, 1, 1, 0], [0, 1, 3, 0, 1], minimum=1)
    with pytest.raises(ValueError):
        prbs.align([0, 1, 1, 0], [], minimum=1)


def nrz(bits, amplitude, post, edge, time, launch):
    """Linear-edged NRZ of +-amplitude with a first post-cursor of +-post."""
    def wave(level_bits, shift):
        levels = 2.0 * np.asarray(level_bits) - 1.0
        position = (time - launch - shift) / UNIT
        index = np.clip(np.floor(position).astype(int), 0, len(levels) - 1)
        out = levels[index]
        fraction = position - np.floor(position)
        rising = fraction < edge / UNIT / 2
        previous = levels[np.clip(index - 1, 0, len(levels) - 1)]
        blend = 0.5 + fraction / (edge / UNIT)
        out = np.where(rising, previous + (out - previous) * blend, out)
        falling = fraction > 1 - edge / UNIT / 2
        following = levels[np.clip(index + 1, 0, len(levels) - 1)]
        blend = (fraction - (1 - edge / UNIT / 2)) / (edge / UNIT)
        out = np.where(falling, out + (following - out) * blend, out)
        return out
    return amplitude * wave(bits, 0.0) + post * wave(bits, UNIT)


def synthetic(amplitude=0.1, post=0.0, edge=20e-12, skew=0.0, latency=0, level=0.3):
    bits = prbs.prbs(7, 200)
    launch = 100e-12
    time = np.arange(0, launch + 210 * UNIT, 0.5e-12)
    wave = level + nrz(bits, amplitude, post, edge, time - latency * UNIT, launch)
    # even path decides the even bits, at their centres
    edges = launch + (np.arange(20, 180, 2) + latency + 0.5) * UNIT + skew
    return time, wave, edges, bits, launch


def test_eye_centred_on_the_threshold():
    time, wave, edges, bits, launch = synthetic()
    height, width, latency = eye.sampled_eye(time, wave, edges, bits, launch, UNIT, 0.3)
    assert height == pytest.approx(0.2, abs=1e-3)
    assert width == pytest.approx(1.0, abs=0.01)
    assert latency == 0


def test_eye_finds_the_latency():
    time, wave, edges, bits, launch = synthetic(latency=3)
    height, width, latency = eye.sampled_eye(time, wave, edges, bits, launch, UNIT, 0.3)
    assert latency == 3
    assert height == pytest.approx(0.2, abs=1e-3)
    # a span short of the latency must not find an open eye elsewhere
    height, width, latency = eye.sampled_eye(time, wave, edges, bits, launch, UNIT, 0.3, span=3)
    assert height < 0 and width == 0.0


@pytest.mark.parametrize("shift", [0.06, -0.06])
def test_eye_off_the_threshold(shift):
    time, wave, edges, bits, launch = synthetic()
    height, width, _ = eye.sampled_eye(time, wave + shift, edges, bits, launch, UNIT, 0.3)
    assert height == pytest.approx(0.2 - 0.12, abs=1e-3)
    # a 60 mV shift moves one side's crossings 6 ps into the 20 ps edge at each end
    assert width == pytest.approx(1 - 12e-12 / UNIT, abs=0.01)


def test_eye_threshold_off_the_mid_level():
    time, wave, edges, bits, launch = synthetic()
    height, width, _ = eye.sampled_eye(time, wave, edges, bits, launch, UNIT, 0.24)
    assert height == pytest.approx(0.08, abs=1e-3)
    assert width == pytest.approx(1 - 12e-12 / UNIT, abs=0.01)


@pytest.mark.parametrize("skew", [38e-12, -38e-12])
def test_eye_sampled_late_or_early(skew):
    time, wave, edges, bits, launch = synthetic(skew=skew)
    height, width, latency = eye.sampled_eye(time, wave, edges, bits, launch, UNIT, 0.3)
    assert latency == 0
    # 3.7 ps from the bit boundary on a 20 ps edge of 0.2 V
    assert height == pytest.approx(2 * 0.1 * (UNIT / 2 - 38e-12) / 10e-12, abs=2e-3)
    # the edge still lies inside the eye, so the width is the whole opening
    assert width == pytest.approx(1.0, abs=0.01)



def triangle_slack(start, stop, axis):
    """Slack of an eye open from start to stop, peaking midway, on axis."""
    middle, half = (start + stop) / 2, (stop - start) / 2
    return 1.0 - np.abs(axis - middle) / half


def test_eye_width_is_the_whole_span_about_the_instant():
    axis = np.arange(-60.0, 60.25, 0.25)
    at = int(np.argmin(np.abs(axis)))
    assert eye.eye_width(axis, triangle_slack(-20.0, 20.0, axis), at) == pytest.approx(40.0)
    # the same eye offset from the instant keeps its width while the instant lies inside it
    assert eye.eye_width(axis, triangle_slack(-35.0, 5.0, axis), at) == pytest.approx(40.0)
    assert eye.eye_width(axis, triangle_slack(-5.0, 35.0, axis), at) == pytest.approx(40.0)
    # and has none once the instant lies outside
    assert eye.eye_width(axis, triangle_slack(2.0, 42.0, axis), at) == 0.0
    assert eye.eye_width(axis, triangle_slack(-42.0, -2.0, axis), at) == 0.0


def test_eye_width_with_unequal_sides_in_both_orders():
    axis = np.arange(-60.0, 60.25, 0.25)
    at = int(np.argmin(np.abs(axis)))
    slack = np.where(axis < 0, 1 + axis / 10.0, 1 - axis / 30.0)
    assert eye.eye_width(axis, slack, at) == pytest.approx(40.0)
    assert eye.eye_width(axis, slack[::-1], at) == pytest.approx(40.0)
    # a crossing between points is placed by interpolation, not at the nearest point
    assert eye.eye_width(axis, slack + 0.01, at) == pytest.approx(40.0 * 1.01, rel=1e-9)


def test_eye_width_stops_at_the_window_and_takes_the_nearest_run():
    axis = np.arange(-60.0, 60.25, 0.25)
    at = int(np.argmin(np.abs(axis)))
    slack = triangle_slack(-30.0, 30.0, axis)
    slack[axis > 10.0] = -np.inf
    assert eye.eye_width(axis, slack, at) == pytest.approx(40.0)
    # a wider opening elsewhere does not count
    slack = np.maximum(triangle_slack(-5.0, 5.0, axis), 3 * triangle_slack(10.0, 50.0, axis))
    assert eye.eye_width(axis, slack, at) == pytest.approx(10.0)


def test_eye_width_of_many_eyes_at_once():
    axis = np.arange(-60.0, 60.25, 0.25)
    at = int(np.argmin(np.abs(axis)))
    spans = [(-20.0, 20.0), (-35.0, 5.0), (2.0, 42.0), (-10.0, 30.0)]
    rows = np.array([triangle_slack(start, stop, axis) for start, stop in spans])
    widths = eye.eye_width(axis, rows, at)
    assert widths.shape == (4,)
    assert widths == pytest.approx([eye.eye_width(axis, row, at) for row in rows])
    assert widths == pytest.approx([40.0, 40.0, 0.0, 40.0])


@pytest.mark.parametrize("damage", ["open to the end", "nan", "short slack", "index", "falling axis"])
def test_eye_width_rejects_bad_input(damage):
    axis = np.arange(-60.0, 60.25, 0.25)
    slack = triangle_slack(-20.0, 20.0, axis)
    at = int(np.argmin(np.abs(axis)))
    if damage == "open to the end":
        slack = np.ones_like(axis)
    elif damage == "nan":
        slack[10] = np.nan
    elif damage == "short slack":
        slack = slack[:-1]
    elif damage == "index":
        at = axis.size
    else:
        axis = axis[::-1]
    with pytest.raises(eye.EyeError):
        eye.eye_width(axis, slack, at)


def test_eye_with_post_cursor():
    time, wave, edges, bits, launch = synthetic(amplitude=0.05, post=0.02)
    height, width, _ = eye.sampled_eye(time, wave, edges, bits, launch, UNIT, 0.3)
    assert height == pytest.approx(2 * (0.05 - 0.02), abs=1e-3)
    # the latest leading crossing comes 0.2 of the 20 ps edge late and no trailing crossing comes
    # early, so 4 ps comes off the leading side only
    assert width == pytest.approx(1 - 4e-12 / UNIT, abs=0.002)


def test_eye_takes_the_bit_at_the_edge_not_a_taller_neighbour():
    time, wave, edges, bits, launch = synthetic()
    index = np.clip(np.floor((time - launch) / UNIT).astype(int), 0, None)
    # odd bits are 60% taller, and the even path samples the even bits
    gain = np.where(index % 2 == 1, 1.6, 1.0)
    height, width, latency = eye.sampled_eye(time, 0.3 + (wave - 0.3) * gain, edges, bits, launch, UNIT, 0.3)
    assert latency == 0
    assert height == pytest.approx(0.2, abs=2e-3)


def test_eye_swapped_polarity_is_shut():
    time, wave, edges, bits, launch = synthetic()
    height, width, _ = eye.sampled_eye(time, 0.6 - wave, edges, bits, launch, UNIT, 0.3)
    assert height < 0 and width == 0.0


def test_eye_errors_late_in_the_pattern_close_it():
    time, wave, edges, bits, launch = synthetic()
    flipped = bits.copy()
    flipped[170] ^= 1
    height, width, latency = eye.sampled_eye(time, wave, edges, flipped, launch, UNIT, 0.3)
    assert latency == 0
    assert height == pytest.approx(-0.2, abs=1e-3) and width == 0.0


def test_eye_rejects_bad_input():
    time, wave, edges, bits, launch = synthetic()
    with pytest.raises(eye.EyeError):
        eye.sampled_eye(time, wave, edges + 1e-6, bits, launch, UNIT, 0.3)
    with pytest.raises(eye.EyeError):
        eye.sampled_eye(time, wave, edges[:4], bits, launch, UNIT, 0.3)
    broken = wave.copy()
    broken[500] = np.nan
    with pytest.raises(eye.EyeError):
        eye.sampled_eye(time, broken, edges, bits, launch, UNIT, 0.3)
    with pytest.raises(eye.EyeError):
        eye.sampled_eye(time, wave[:-1], edges, bits, launch, UNIT, 0.3)
    garbled = bits.astype(float)
    garbled[40] = 0.5
    with pytest.raises(eye.EyeError):
        eye.sampled_eye(time, wave, edges, garbled, launch, UNIT, 0.3)
    # edges that run past the end of the pattern at every latency
    with pytest.raises(eye.EyeError):
        eye.sampled_eye(time, wave, edges, bits[:150], launch, UNIT, 0.3)


def test_crossings_direction():
    time = np.linspace(0, 1, 1001)
    wave = np.cos(2 * np.pi * 2 * time)
    rising = eye.crossings(time, wave, 0.0, rising=True)
    falling = eye.crossings(time, wave, 0.0, rising=False)
    assert rising == pytest.approx([0.375, 0.875], abs=1e-5)
    assert falling == pytest.approx([0.125, 0.625], abs=1e-5)


def test_energy_of_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    value = eye.energy_per_bit(time, current, 0.7, 0.0, 10e-9, 12e9)
    assert value == pytest.approx(0.7 * 2e-3 / 12e9, rel=1e-3)
    value = eye.energy_per_bit(time, current, 0.7, 5e-9, 10e-9, 12e9)
    assert value == pytest.approx(0.7 * 3e-3 / 12e9, rel=1e-3)
    with pytest.raises(ValueError):
        eye.energy_per_bit(time, current, 0.7, 0.0, 20e-9, 12e9)


def test_read_table_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "none.txt", ["a"])
    path = tmp_path / "bad.txt"
    path.write_text("0 1\n1e-12 x\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["a"])
    path.write_text("0 1\n1e-12 2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["a"], final_time=1e-9)
    table = spice.read_table(path, ["a"])
    assert table["a"].tolist() == [1.0, 2.0]


def test_measures_must_be_present():
    log = "td = 1.5e-12\nother = 3\n"
    assert spice.measures(log, ["td"]) == {"td": 1.5e-12}
    with pytest.raises(spice.SimulationError):
        spice.measures(log, ["missing"])


def test_fatal_lines_of_a_log():
    assert spice.fatal_line("Warning: singular matrix:  check node n4\nNo. of Data Rows : 10\n") is None
    assert spice.fatal_line("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n") is None
    assert "Timestep too small" in spice.fatal_line("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert spice.fatal_line("Error: Transient op failed, timestep too small\n") is not None
    assert spice.fatal_line("Error: unknown subckt: x1 a b inv\n") is not None
    paused = "condition met: stop at 1e-9\ndoAnalyses: Simulation interrupted\nNo. of Data Rows : 5\n"
    assert spice.fatal_line(paused) is None


def test_eye_centre_follows_the_levels_not_the_threshold():
    time, wave, edges, bits, launch = synthetic(amplitude=0.05)
    centre, opening = eye.eye_centre(time, wave + 0.03, edges, bits, launch, UNIT, 0.31)
    assert centre == pytest.approx(0.33, abs=1e-3)
    assert opening == pytest.approx(0.1, abs=1e-3)
    centre, opening = eye.eye_centre(time, wave - 0.03, edges, bits, launch, UNIT, 0.29)
    assert centre == pytest.approx(0.27, abs=1e-3)
    height, _, _ = eye.sampled_eye(time, wave - 0.03, edges, bits, launch, UNIT, 0.29)
    assert height == pytest.approx(opening - 2 * abs(0.29 - centre), abs=1e-3)


def test_eye_centre_sees_the_post_cursor_and_fails_on_one_valued_bits():
    time, wave, edges, bits, launch = synthetic(amplitude=0.1, post=0.02)
    centre, opening = eye.eye_centre(time, wave, edges, bits, launch, UNIT, 0.3)
    assert centre == pytest.approx(0.3, abs=1e-3)
    assert opening == pytest.approx(0.2 - 2 * 0.02, abs=2e-3)
    with pytest.raises(eye.EyeError):
        eye.eye_centre(time, wave, edges, np.ones_like(bits), launch, UNIT, 0.3)
    with pytest.raises(eye.EyeError):
        eye.eye_centre(time, wave[:-1], edges, bits, launch, UNIT, 0.3)


def test_simulations_never_outnumber_the_cores(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CORES", tmp_path / "cores")
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 3)
    held, peak, guard = set(), [0], threading.Lock()

    def job():
        with spice.core(poll=0.005) as index:
            with guard:
                assert index not in held
                held.add(index)
                peak[0] = max(peak[0], len(held))
            time.sleep(0.02)
            with guard:
                held.remove(index)

    workers = [threading.Thread(target=job) for _ in range(12)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    assert peak[0] == 3
    assert sorted(path.name for path in (tmp_path / "cores").iterdir() if path.is_file()) == ["0", "1", "2"]


def test_a_core_is_given_back_when_the_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CORES", tmp_path / "cores")
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 1)
    with pytest.raises(RuntimeError):
        with spice.core(poll=0.005):
            raise RuntimeError("simulation failed")
    with spice.core(poll=0.005) as index:
        assert index == 0


def _hold(seconds, ready, stamp=None, go=None, poll=0.005):
    if go is not None:
        go.wait(5)
    with spice.core(poll=poll):
        if stamp is not None:
            stamp.value = time.monotonic()
        ready.set()
        time.sleep(seconds)


def test_a_process_without_a_core_goes_before_a_second_run(tmp_path, monkeypatch):
    import multiprocessing

    monkeypatch.setattr(spice, "CORES", tmp_path / "cores")
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 2)
    fork = multiprocessing.get_context("fork")
    other_ready, first_ready, go = fork.Event(), fork.Event(), fork.Event()
    first_stamp = fork.Value("d", 0.0)
    other = fork.Process(target=_hold, args=(0.4, other_ready))
    # the waiting process polls slowly, so only its priority lets it in first
    first = fork.Process(target=_hold, args=(0.2, first_ready, first_stamp, go, 0.3))
    other.start()
    first.start()
    assert other_ready.wait(5)
    with spice.core(poll=0.005):
        go.set()
        time.sleep(0.1)
        with spice.core(poll=0.005):
            second = time.monotonic()
    other.join(5)
    first.join(5)
    assert first.exitcode == 0 and other.exitcode == 0
    assert 0 < first_stamp.value < second
