import numpy as np
import pytest

from model_synthetic import UNIT, synthetic_responses, write_responses
from sharpread import margin_scan, model


def test_peak_is_half_the_opening_less_the_noise_term():
    responses = synthetic_responses()
    offsets, slack, _, codes = margin_scan.scan(responses)
    eye = model.worst_eye(responses, codes["ctle"], codes["dfe"])
    assert slack.max() == pytest.approx(eye["height_v"] / 2 - model.Q * model.NOISE_V, abs=1e-6)
    assert offsets[np.argmax(slack)] == pytest.approx(0.0, abs=0.01)


def test_open_width_matches_the_model_eye_width():
    responses = synthetic_responses()
    offsets, slack, _, codes = margin_scan.scan(responses)
    eye = model.worst_eye(responses, codes["ctle"], codes["dfe"])
    step = offsets[1] - offsets[0]
    assert np.ptp(offsets[slack > 0]) == pytest.approx(eye["width_ber_ui"], abs=2 * step)


def test_more_noise_lowers_every_point_by_q_times_the_noise():
    responses = synthetic_responses()
    _, quiet, _, _ = margin_scan.scan(responses, noise_v=1e-3)
    _, noisy, _, _ = margin_scan.scan(responses, noise_v=3e-3)
    assert quiet - noisy == pytest.approx(np.full(quiet.size, 2e-3 * model.Q), abs=1e-9)


def test_sampling_points_follow_the_chosen_code():
    responses = synthetic_responses(clock_delay_s=0.0)
    late = synthetic_responses(clock_delay_s=UNIT / 4)
    _, _, samples, codes = margin_scan.scan(responses)
    _, _, late_samples, late_codes = margin_scan.scan(late)
    assert codes["pi"] != late_codes["pi"]
    assert all(abs(value) < 0.1 for value in samples + late_samples)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        margin_scan.main([f"tt={tmp_path / 'absent.json'}", "--out", str(tmp_path / "scan.png")])
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    with pytest.raises(model.ModelError):
        margin_scan.main([f"tt={garbled}", "--out", str(tmp_path / "scan.png")])
    with pytest.raises(SystemExit):
        margin_scan.main([str(tmp_path / "no_name.json"), "--out", str(tmp_path / "scan.png")])


def test_writes_a_plot(tmp_path):
    path = tmp_path / "responses.json"
    write_responses(path)
    out = tmp_path / "scan.png"
    assert margin_scan.main([f"tt={path}", "--out", str(out)]) == 0
    assert out.stat().st_size > 1000
