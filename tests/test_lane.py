import json
import re

import numpy as np
import pytest

from model_synthetic import synthetic_responses

from sharpread import characterise, deck, lane, model, spice, training

VDD = 0.7
CODES = {"pi": 19, "ctle": 2, "dfe": 9, "trim_even": 63, "trim_odd": 0, "ctle_offset": 32 + 5}
TRIM = {"code": [0, 16, 32, 48, 63], "threshold_v": [0.12, 0.06, 0.0, -0.06, -0.12]}


# register levels

def test_register_levels_follow_the_codes_msb_first():
    levels = deck.register_levels(CODES, VDD)
    assert [levels[f"pi{bit}"] for bit in range(4, -1, -1)] == [VDD, 0, 0, VDD, VDD]
    assert [levels["ctle1"], levels["ctle0"]] == [VDD, 0]
    assert [levels[f"dfe{bit}"] for bit in range(3, -1, -1)] == [VDD, 0, 0, VDD]
    assert all(levels[f"te{bit}"] == VDD for bit in range(6))
    assert all(levels[f"to{bit}"] == 0 for bit in range(6))
    assert [levels[f"co{bit}"] for bit in range(5, -1, -1)] == [VDD, 0, 0, VDD, 0, VDD]


def test_register_levels_in_the_port_order_of_the_lane():
    text = (spice.ROOT / "circuits" / "rx_lane.sp").read_text()
    header = re.search(r"(?ms)^\.subckt rx_lane (.*?)\n(?!\+)", text).group(1).replace("\n+", " ")
    ports = header.split()
    registers = ports[ports.index("pi4"):ports.index("cal_en")]
    assert list(deck.register_levels(CODES, VDD)) == registers


def test_deck_drives_the_lane_with_the_codes(tmp_path):
    lane_deck = deck.Deck(tmp_path, {"vdd": VDD}, "title")
    lane_deck.lane(CODES)
    assert "vr_pi4 pi4 0 0.7" in lane_deck.lines
    assert "vr_pi3 pi3 0 0" in lane_deck.lines
    assert "vr_to0 to0 0 0" in lane_deck.lines
    instance = next(line for line in lane_deck.lines if line.startswith("xlane "))
    assert instance.split()[9:14] == ["pi4", "pi3", "pi2", "pi1", "pi0"]


@pytest.mark.parametrize("change", [{"pi": 32}, {"trim_odd": -1}, {"dfe": 2.5}, {"ctle": 4}, {"ctle_offset": 64}])
def test_register_levels_reject_a_value_out_of_range(change):
    with pytest.raises(lane.LaneError):
        deck.register_levels({**CODES, **change}, VDD)


def test_register_levels_reject_a_missing_code():
    codes = dict(CODES)
    del codes["trim_even"]
    with pytest.raises(lane.LaneError):
        deck.register_levels(codes, VDD)


# threshold from the trim table

def test_trim_threshold_on_and_between_codes():
    assert lane.trim_threshold(TRIM, 32) == pytest.approx(0.0)
    assert lane.trim_threshold(TRIM, 16) == pytest.approx(0.06)
    assert lane.trim_threshold(TRIM, 40) == pytest.approx(-0.03)
    assert lane.trim_threshold(TRIM, 63) == pytest.approx(-0.12)


def test_trim_threshold_falls_with_the_code():
    assert lane.trim_threshold(TRIM, 10) > lane.trim_threshold(TRIM, 50)


@pytest.mark.parametrize("trim", [
    {"code": [0, 32, 63]},
    {"code": [0, 32, 63], "threshold_v": [0.1, 0.0]},
    {"code": [0, 32, 63], "threshold_v": [0.1, float("nan"), -0.1]},
    {"code": [0, 63, 32], "threshold_v": [0.1, -0.1, 0.0]},
    {"code": [0], "threshold_v": [0.1]},
    {"code": ["a", "b"], "threshold_v": [0.1, 0.0]},
    None,
])
def test_trim_threshold_rejects_a_garbled_table(trim):
    with pytest.raises(lane.LaneError):
        lane.trim_threshold(trim, 31)


def test_trim_threshold_rejects_a_code_outside_the_table():
    with pytest.raises(lane.LaneError):
        lane.trim_threshold({"code": [8, 56], "threshold_v": [0.1, -0.1]}, 60)


# model eye error

def test_model_eye_error_is_referred_to_the_transistor_eye():
    assert lane.model_eye_error(0.060, 0.050) == pytest.approx(20.0)
    assert lane.model_eye_error(0.040, 0.050) == pytest.approx(20.0)
    assert lane.model_eye_error(0.050, 0.040) == pytest.approx(25.0)
    assert lane.model_eye_error(0.050, 0.060) == pytest.approx(100 / 6)


@pytest.mark.parametrize("heights", [(0.05, 0.0), (0.05, -0.01), (float("nan"), 0.05), (0.05, float("inf"))])
def test_model_eye_error_fails_without_an_open_transistor_eye(heights):
    with pytest.raises(lane.LaneError):
        lane.model_eye_error(*heights)


# resting state from a raw file

def raw_file(path, names, rows, cut=0):
    header = ["Title: rest", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names) + 1}",
              f"No. Points: {len(rows)}", "Variables:", "\t0\ttime\ttime"]
    header += [f"\t{index + 1}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


def test_last_point_keeps_the_last_node_voltages(tmp_path):
    names = [("v(vref)", "voltage"), ("v(xlane.xdcc.lz)", "voltage"), ("i(vdd)", "current"),
             ("v(n.xlane.xbuf.xk4.np#di)", "voltage")]
    path = raw_file(tmp_path / "rest.raw", names, [[0.0, 0.1, 0.2, 1e-3, 0.3], [1e-9, 0.58, 0.29, 2e-3, 0.7]])
    assert deck.last_point(path) == {"vref": 0.58, "xlane.xdcc.lz": 0.29}


def test_last_point_rejects_a_cut_file(tmp_path):
    path = raw_file(tmp_path / "rest.raw", [("v(vref)", "voltage")], [[0.0, 0.1], [1e-9, 0.58]], cut=4)
    with pytest.raises(spice.SimulationError):
        deck.last_point(path)


def test_last_point_rejects_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        deck.last_point(tmp_path / "rest.raw")


# bits from the demultiplexer

def demux_table(words, period=2 / 3 * 1e-9, step=5e-12):
    time = np.arange(0, (len(words) + 2) * period, step)
    table = {"time": time, "v(clk_div)": np.where((time % period) < period / 2, 0.0, VDD)}
    slot = np.clip((time // period).astype(int), 0, len(words) - 1)
    for bit in range(8):
        table[f"v(data{bit})"] = VDD * np.array([words[index][bit] for index in slot])
    return table


def test_recover_reads_the_word_at_each_rising_clk_div_edge():
    words = [[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 1, 0, 0, 0], [1, 1, 1, 1, 0, 0, 0, 0]]
    bits = lane.recover(demux_table(words), VDD, 0.0)
    assert bits[:24].tolist() == words[0] + words[1] + words[2]
    assert bits.dtype == np.int8


def test_recover_fails_without_clk_div_edges():
    table = demux_table([[0] * 8] * 4)
    table["v(clk_div)"] = np.zeros_like(table["time"])
    with pytest.raises(lane.LaneError):
        lane.recover(table, VDD, 0.0)


def test_measure_fails_when_the_dll_lock_flag_is_low():
    table = demux_table([[0, 1] * 4] * 4)
    table["v(locked)"] = np.full_like(table["time"], VDD)
    table["v(locked)"][-1] = 0.1
    with pytest.raises(lane.LaneError):
        lane.measure(table, VDD, np.zeros(8), 0.0, 1e-9, (0.0, 0.0))


def test_control_error_of_a_decaying_swing_in_both_directions():
    time = np.linspace(0.0, 30e-9, 3001)
    for sign in (1.0, -1.0):
        wave = 0.25 + sign * 0.2 * np.exp(-time / 2e-9)
        # at 10 ns the swing has fallen to 0.2 * exp(-5) = 1.35 mV
        assert lane.control_error(time, wave, 10e-9, 30e-9) == pytest.approx(0.2 * np.exp(-5), rel=0.02)
        assert lane.control_error(time, wave, 5e-9, 30e-9) == pytest.approx(0.2 * np.exp(-2.5), rel=0.02)
    assert lane.control_error(time, np.full_like(time, 0.3), 1e-9, 30e-9) == pytest.approx(0.0, abs=1e-12)


def test_control_error_ignores_ripple_at_the_clock_rate():
    time = np.linspace(0.0, 30e-9, 30001)
    ripple = 0.006 * np.sin(2 * np.pi * time / lane.PERIOD)
    assert lane.control_error(time, 0.25 + ripple, 10e-9, 30e-9) < 0.2e-3
    drift = 0.25 + ripple + 0.004 * (time < 12e-9)
    assert lane.control_error(time, drift, 10e-9, 30e-9) == pytest.approx(0.004, abs=0.3e-3)


def test_control_error_fails_outside_the_run():
    time = np.linspace(0.0, 10e-9, 101)
    wave = np.full_like(time, 0.3)
    with pytest.raises(lane.LaneError):
        lane.control_error(time, wave, 1e-9, 12e-9)
    with pytest.raises(lane.LaneError):
        lane.control_error(time, wave, 9e-9, 10e-9)


# model bench wiring, with the characterisation and the training replaced by stand-ins

def stand_ins(monkeypatch, lane_codes, unsettled=()):
    unsettled = list(unsettled)
    def characterised(values, folder):
        folder.mkdir(parents=True, exist_ok=True)
        responses = synthetic_responses()
        (folder / "responses.json").write_text(json.dumps(responses))
        (folder / "checks.json").write_text(json.dumps({"cpu_s": {"summer": 12.0, "clock": 30.0},
                                                        "unsettled_codes": unsettled}))
        return responses

    def trained(path, folder, **options):
        return {"cycles": 4500, "clock_hz": 750e6, "training_us": 6.0, "lanes": [lane_codes] * 8}

    monkeypatch.setattr(characterise, "characterise", characterised)
    monkeypatch.setattr(training, "run", trained)


def test_model_bench_prints_the_margin_at_the_trained_codes(monkeypatch, tmp_path):
    ctle, dfe = model.choose_settings(synthetic_responses())
    stand_ins(monkeypatch, {"pi": 8, "trim_even": 31, "trim_odd": 32, "word_slip": 0, "ctle": ctle, "dfe": dfe,
                            "ctle_offset": 34})
    _, _, codes, delays, lines = lane.model_bench({"name": "tt"}, tmp_path)
    printed = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert int(printed["clock_unsettled_codes"]) == 0
    assert codes == {"ctle": ctle, "dfe": dfe, "pi": 8, "trim_even": 31, "trim_odd": 32, "ctle_offset": 34}
    assert int(printed["pi_code"]) == 8
    assert float(printed["training_us"]) == pytest.approx(6.0)
    assert {"margin_ui", "margin_eye_width_ui", "crosstalk_closure_pct"} <= set(printed)
    assert len(delays) == 2


def test_model_bench_fails_when_training_used_other_settings(monkeypatch, tmp_path):
    stand_ins(monkeypatch, {"pi": 8, "trim_even": 31, "trim_odd": 32, "word_slip": 0, "ctle": 0, "dfe": 15,
                            "ctle_offset": 0})
    with pytest.raises(lane.LaneError):
        lane.model_bench({"name": "tt"}, tmp_path)


def test_lane_deck_refuses_a_pause(tmp_path):
    lane_deck = deck.Deck(tmp_path, {"vdd": VDD}, "title")
    with pytest.raises(lane.LaneError):
        lane_deck.run("lane", 1e-9, pause=[(0.5e-9, ["alter vr_pi0 dc = 0"])])


def test_unsettled_codes_are_counted_by_the_model_and_refused_by_the_lane(monkeypatch, tmp_path):
    ctle, dfe = model.choose_settings(synthetic_responses())
    stand_ins(monkeypatch, {"pi": 8, "trim_even": 31, "trim_odd": 32, "word_slip": 0, "ctle": ctle, "dfe": dfe,
                            "ctle_offset": 34}, unsettled=(12, 20))
    responses, corner, codes, delays, lines = lane.model_bench({"name": "tt"}, tmp_path)
    printed = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert int(printed["clock_unsettled_codes"]) == 2
    with pytest.raises(lane.LaneError, match=r"\[12, 20\]"):
        lane.lane_bench({"name": "tt", "vdd": VDD}, tmp_path, responses, corner, codes, delays)


def test_lane_deck_keeps_the_stop_time_whole(monkeypatch, tmp_path):
    # a stop printed to six digits ends the transient up to 0.05 ps short of the lane's window
    written = {}

    def run(deck, folder, name, **options):
        written["deck"] = deck
        raise spice.SimulationError("stand-in")

    monkeypatch.setattr(spice, "run", run)
    lane_deck = deck.Deck(tmp_path, {"vdd": VDD}, "title")
    lane_deck.netlist = ""
    with pytest.raises(spice.SimulationError):
        lane_deck.run("lane", 31.0833333e-9)
    assert "tran 2e-12 3.10833333e-08" in written["deck"]
