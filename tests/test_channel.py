import numpy as np
import pytest

from sharpread import channel, spice

RISE = 20e-12
START = 50e-12


def lossless(delay=200e-12):
    return channel.Route(lines=1, delay=delay, r_dc=0, r_skin=0, tan_delta=0, k_inductive=0, k_capacitive=0)


def peak(time, wave):
    """Height and time of the largest sample, refined by a parabola through its neighbours."""
    index = int(np.argmax(wave))
    left, middle, right = wave[index - 1:index + 2]
    offset = 0.5 * (left - right) / (left - 2 * middle + right)
    step = time[index + 1] - time[index]
    return middle - 0.25 * (left - right) * offset, time[index] + offset * step


def test_netlist_is_current():
    assert channel.NETLIST.read_text() == channel.netlist()


def test_loss_at_6ghz_within_limits():
    loss = channel.loss_db([3e9, 6e9, 12e9])
    assert 9.0 <= loss[1] <= 9.5
    assert loss[0] < loss[1] < loss[2]


def test_ladder_follows_uniform_line():
    freq = np.array([1e9, 6e9, 12e9])
    ladder = channel.DQ.transfer(freq)[:, 1, 1]
    uniform = channel.DQ.transfer(freq, distributed=True)[:, 1, 1]
    assert np.all(np.abs(20 * np.log10(np.abs(ladder / uniform))) < 0.3)


def test_crosstalk_is_symmetric_and_small():
    freq = np.linspace(0.5e9, 20e9, 40)
    h = channel.victim(freq)
    assert np.allclose(h["aggressor1"], h["aggressor2"])
    assert np.all(np.abs(h["aggressor1"]) < 0.05)


def test_wck_pair_shares_the_route():
    assert channel.WCK.lines == 2
    assert channel.WCK.values == channel.DQ.values
    assert channel.loss_db([6e9], channel.WCK)[0] == pytest.approx(channel.loss_db([6e9])[0], abs=0.1)


@pytest.mark.parametrize("delay", [100e-12, 200e-12])
def test_lossless_line_delay(delay):
    route = lossless(delay)
    freq = np.linspace(0.5e9, 1.5e9, 11)
    h = route.transfer(freq, pad=0)[:, 0, 0]
    assert np.allclose(np.abs(h), 1, atol=1e-3)
    assert channel.group_delay(freq, h)[5] == pytest.approx(delay, abs=0.5e-12)

    # the ladder rings on a 20 ps edge, so the pulse is judged by its area and centroid
    time, wave = channel.pulse_response(transfer=lambda f: route.transfer(f, pad=0)[:, 0, 0],
                                        rise=RISE, start=START)
    step = time[1] - time[0]
    area = wave.sum() * step
    centroid = (time * wave).sum() * step / area
    assert area == pytest.approx(channel.UI, rel=1e-3)
    assert centroid == pytest.approx(START + (channel.UI + RISE) / 2 + delay, abs=0.2e-12)


def test_pulse_response_matches_netlist(tmp_path):
    points = [(0, 0), (START, 0), (START + RISE, 2), (START + channel.UI, 2), (START + channel.UI + RISE, 0)]
    pwl = " ".join(f"{t * 1e12:.4g}p {v}" for t, v in points)
    deck = f"""* channel pulse response
.include {channel.NETLIST}
vs src 0 pwl({pwl})
rs src far_v 40
ra1 far_a1 0 40
ra2 far_a2 0 40
xch far_a1 far_v far_a2 near_a1 near_v near_a2 0 channel_dq
rl near_v 0 40
rla1 near_a1 0 40
rla2 near_a2 0 40
xpad near_v 0 pad_esd
xpada1 near_a1 0 pad_esd
xpada2 near_a2 0 pad_esd
.control
tran 0.25p 1.2n 0 0.25p
wrdata pulse.txt v(near_v) v(near_a1)
.endc
.end
"""
    spice.run(deck, tmp_path, "pulse")
    sim = spice.read_table(tmp_path / "pulse.txt", ["victim", "neighbour"], final_time=1.2e-9)

    time, model = channel.pulse_response(rise=RISE, start=START)
    height, when = peak(time, model)
    sim_height, sim_when = peak(sim["time"], sim["victim"])
    assert sim_height == pytest.approx(height, rel=0.01)
    assert sim_when == pytest.approx(when, abs=2e-12)

    _, coupled = channel.pulse_response(transfer=lambda f: channel.DQ.transfer(f)[:, 0, 1], rise=RISE, start=START)
    sim_coupled = np.interp(time[time < 1.2e-9], sim["time"], sim["neighbour"])
    assert np.max(np.abs(sim_coupled - coupled[time < 1.2e-9])) < 0.02 * np.max(np.abs(coupled))


def test_driver_response_matches_netlist(tmp_path):
    points = [(0, 0), (START, 0), (START + RISE, 1), (START + channel.UI, 1), (START + channel.UI + RISE, 0)]
    pwl = " ".join(f"{t * 1e12:.4g}p {v}" for t, v in points)
    deck = f"""* far-end driver pulse through the route
.include {channel.NETLIST}
vtt vtt 0 0.7
vctl ctl 0 pwl({pwl})
xdv ctl far_v 0 far_driver
xd1 0 far_a1 0 far_driver
xd2 0 far_a2 0 far_driver
xch far_a1 far_v far_a2 near_a1 near_v near_a2 0 channel_dq
rl near_v vtt 40
rla1 near_a1 vtt 40
rla2 near_a2 vtt 40
xpad near_v 0 pad_esd
xpada1 near_a1 0 pad_esd
xpada2 near_a2 0 pad_esd
.control
tran 0.25p 1.2n 0 0.25p
wrdata driver.txt v(near_v) v(near_a1)
.endc
.end
"""
    spice.run(deck, tmp_path, "driver")
    sim = spice.read_table(tmp_path / "driver.txt", ["victim", "neighbour"], final_time=1.2e-9)
    assert sim["victim"][0] == pytest.approx(0.7 * 5e3 / (5e3 + 40), abs=2e-3)

    def response(driven):
        return lambda f: channel.DRIVER_CURRENT * channel.driver_transfer(f)[:, driven, 1]

    time, model = channel.pulse_response(transfer=response(1), rise=RISE, start=START)
    height, when = peak(time, -model)
    sim_height, sim_when = peak(sim["time"], sim["victim"][0] - sim["victim"])
    assert sim_height == pytest.approx(height, rel=0.01)
    assert sim_when == pytest.approx(when, abs=2e-12)
    assert channel.peak_times()[0] == pytest.approx(when - START, abs=1e-12)

    _, coupled = channel.pulse_response(transfer=response(0), rise=RISE, start=START)
    window = time < 1.2e-9
    sim_coupled = np.interp(time[window], sim["time"], sim["neighbour"] - sim["neighbour"][0])
    assert np.max(np.abs(sim_coupled - coupled[window])) < 0.02 * np.max(np.abs(coupled))


def test_read_ac_known(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e9 0.5 -0.5 1e9 0.1 0\n2e9 0.25 0 2e9 0 0.1\n")
    sweep = channel.read_ac(path, ["victim", "aggressor"])
    assert sweep["victim"][0] == 0.5 - 0.5j
    assert sweep["aggressor"][1] == 0.1j
    assert channel.at(sweep["freq"], sweep["victim"], 2e9) == 0.25
    with pytest.raises(spice.SimulationError):
        channel.at(sweep["freq"], sweep["victim"], 6e9)


@pytest.mark.parametrize("text", [
    None,
    "",
    "1e9 0.5 -0.5\n2e9 0.25 0\n",
    "1e9 0.5 -0.5 1e9 0.1 0\n2e9 garbled 0 2e9 0 0.1\n",
    "1e9 0.5 nan 1e9 0.1 0\n2e9 0.25 0 2e9 0 0.1\n",
    "2e9 0.5 -0.5 2e9 0.1 0\n1e9 0.25 0 1e9 0 0.1\n",
])
def test_read_ac_rejects_bad_output(tmp_path, text):
    path = tmp_path / "ac.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SimulationError):
        channel.read_ac(path, ["victim", "aggressor"])
