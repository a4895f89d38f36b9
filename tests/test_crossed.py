import pytest

import scripts


def load_script():
    return scripts.load("benches/crossed.py", "crossed")


crossed = load_script()

PRINTED = """# duty 0.45: locked 1 lock_ns 7.02
seed  7 failed: the other slicer did not hold 0 at trims (16, 0): [np.int64(1)]
locked = 1
lock_ns = 7.020
tap_error_ps=-0.052
idd_ua = 1.5371e3
"""

ROWS = [
    {"name": "low", "figure": "demo.gain", "min": 6},
    {"name": "high", "figure": "demo.loss", "max": 2},
    {"name": "band", "figure": "demo.loss", "min": 1, "max": 2},
    {"name": "elsewhere", "figure": "other.gain", "min": 0},
]


def test_figures_known_answer():
    found = crossed.figures(PRINTED)
    assert found == {"locked": 1.0, "lock_ns": 7.02, "tap_error_ps": -0.052, "idd_ua": 1537.1}
    assert list(found) == ["locked", "lock_ns", "tap_error_ps", "idd_ua"]


@pytest.mark.parametrize("text", ["gain = high", "gain = 1.2 dB", "gain = nan", "gain = inf", "gain = 1\ngain = 2"])
def test_figures_garbled(text):
    with pytest.raises(crossed.CrossedError):
        crossed.figures(text)


def test_pending_rows():
    text = ("sharpread:spec:slicer_offset_seeds     4 or 5 of the 20 seeds\n\n"
            "flow                                   not built\n"
            "sharpread:spec:duty_error_mismatch     not built yet\n")
    assert crossed.pending_rows(text) == {"slicer_offset_seeds", "duty_error_mismatch"}
    for garbled in ("sharpread:flow:route  words", "sharpread:spec:  words"):
        with pytest.raises(crossed.CrossedError):
            crossed.pending_rows(garbled)


def test_rows_for_picks_the_bench():
    rows = crossed.row_table(ROWS[:2], ROWS[2:3], ROWS[3:])
    chosen = crossed.rows_for("demo", rows, {"high"})
    assert [(row["name"], row["kind"], row["pending"]) for row in chosen] == [
        ("low", "locked", False), ("high", "locked", True), ("band", "project", False)]
    assert [row["kind"] for row in crossed.rows_for("other", rows, set())] == ["design"]
    with pytest.raises(crossed.CrossedError):
        crossed.rows_for("demo", [{"name": "open", "figure": "demo.gain"}], set())


def test_design_row_gives_way_to_a_held_figure():
    design = [{"name": "own", "figure": "demo.gain", "min": 3}, {"name": "spare", "figure": "demo.width", "min": 1}]
    for locked, project in ((ROWS[:1], []), ([], ROWS[:1])):
        names = [row["name"] for row in crossed.row_table(locked, project, design)]
        assert names == ["low", "spare"]


def test_judge_both_sides_of_each_limit():
    rows = crossed.rows_for("demo", crossed.row_table(ROWS, [], []), set())
    verdicts, passed = crossed.judge({"gain": 6.5, "loss": 1.5}, rows)
    assert passed and all(text.endswith(" met") for text in verdicts)
    cases = [({"gain": 5.9, "loss": 1.5}, ["low"]), ({"gain": 6.5, "loss": 2.1}, ["high", "band"]),
             ({"gain": 6.5, "loss": 0.9}, ["band"])]
    for printed, missed in cases:
        verdicts, passed = crossed.judge(printed, rows)
        assert not passed
        assert [text.split()[0] for text in verdicts if text.endswith(" missed")] == missed


def test_judge_missing_figure_fails_unless_pending():
    rows = crossed.rows_for("demo", crossed.row_table(ROWS[:1], [], []), set())
    verdicts, passed = crossed.judge({}, rows)
    assert not passed and "not printed" in verdicts[0]
    rows = crossed.rows_for("demo", crossed.row_table(ROWS[:1], [], []), {"low"})
    verdicts, passed = crossed.judge({"gain": 1.0}, rows)
    assert passed and verdicts[0].endswith("missed") and "pending" in verdicts[0]


def test_corner_values_cross_only_what_is_named():
    cold = crossed.corner_values("ss_cold")
    assert (cold["process"], cold["temp"], cold["vdd"], cold["res_scale"]) == ("ss", 0, 0.665, 1.15)
    low = crossed.corner_values("ss_cold_low_r")
    assert (low["res_scale"], low["cap_scale"], low["vdd"]) == (0.85, 1.15, 0.665)
    hot = crossed.corner_values("ff_hot_low_vdd")
    assert (hot["process"], hot["temp"], hot["vdd"], hot["res_scale"]) == ("ff", 100, 0.665, 0.85)
    high = crossed.corner_values("ff_high_rc")
    assert (high["process"], high["temp"], high["res_scale"], high["cap_scale"]) == ("ff", 0, 1.15, 1.15)


LOCKED = crossed.row_table(ROWS[:1], [], [])


def finished_case(tmp_path, printed, error="", code=0, stopped=None):
    case = crossed.Case("demo", "ss_cold", "true", 1)
    case.folder = tmp_path
    (tmp_path / "bench.out").write_text(printed)
    (tmp_path / "bench.err").write_text(error)
    case.process = object()
    case.result = {"minutes": 0.5, "code": code, "stopped": stopped}
    return case


def test_outcome_of_a_run(tmp_path):
    row = crossed.outcome(finished_case(tmp_path, "gain = 7\n"), LOCKED, set())
    assert row["result"] == "pass" and row["figures"] == "gain=7"
    row = crossed.outcome(finished_case(tmp_path, "gain = 5\n"), LOCKED, set())
    assert row["result"] == "fail" and "missed" in row["checks"]


def test_outcome_crash_and_time_out_fail(tmp_path):
    row = crossed.outcome(finished_case(tmp_path, "gain = 7\n", "trace\nbench failed: boom\n", code=1), LOCKED, set())
    assert row["result"] == "fail" and "exited 1: bench failed: boom" in row["note"]
    row = crossed.outcome(finished_case(tmp_path, "", stopped="timed out after 1 min"), LOCKED, set())
    assert row["result"] == "fail" and "timed out" in row["note"]
    row = crossed.outcome(finished_case(tmp_path, "gain = 7\ngain = 8\n"), LOCKED, set())
    assert row["result"] == "fail" and "printed twice" in row["note"]
    row = crossed.outcome(finished_case(tmp_path, "# nothing\n"), [], set())
    assert row["result"] == "fail" and "no figure printed" in row["note"]


def test_outcome_not_run():
    case = crossed.Case("demo", "ff_high_rc", "true", 1)
    case.skipped = "time: no case starts after 08:25 UTC"
    row = crossed.outcome(case, LOCKED, set())
    assert row["result"] == "not run" and row["note"].startswith("time")
    assert (row["temp_c"], row["vdd_v"], row["res_scale"]) == ("0", "0.735", "1.15")


def test_table_names_its_writer(tmp_path):
    path = tmp_path / "table.csv"
    crossed.write_table(path, [])
    first, header = path.read_text().splitlines()[:2]
    assert "benches/crossed.py" in first and "make crossed" in first
    assert header.split(",") == crossed.COLUMNS


def test_resume_reads_a_finished_case(tmp_path):
    case = crossed.Case("demo", "ss_cold", "true", 1)
    case.folder = tmp_path
    assert not case.resume()
    (tmp_path / "result.json").write_text('{"minutes": 2.0, "code": 1, "stopped": null}')
    (tmp_path / "bench.out").write_text("gain = 7\n")
    (tmp_path / "bench.err").write_text("bench failed: boom\n")
    assert case.resume()
    row = crossed.outcome(case, LOCKED, set())
    assert row["result"] == "fail" and "exited 1" in row["note"]
    (tmp_path / "result.json").write_text('{"minutes": 2.0}')
    with pytest.raises(crossed.CrossedError):
        case.resume()


def test_outcome_names_the_offset_seeds(tmp_path):
    printed = "residual_mv = 6.1\nseeds = 4\nfailed_seeds = 1\n"
    row = crossed.outcome(finished_case(tmp_path, printed), LOCKED, set())
    assert "seeds 1 to 5 run, 1 not calibrated" in row["note"]


def test_seed_count_is_held_to_the_seeds_run():
    rows = [{"name": "slicer_offset_seeds", "figure": "offset.seeds", "min": 20},
            {"name": "slicer_offset", "figure": "offset.residual_mv", "max": 10}]
    scaled = crossed.rows_for("offset", crossed.scaled_counts(crossed.row_table(rows, [], [])), set())
    verdicts, passed = crossed.judge({"seeds": 5, "residual_mv": 7.5}, scaled)
    assert passed and "5 seeds here" in verdicts[0]
    verdicts, passed = crossed.judge({"seeds": 4, "residual_mv": 7.5}, scaled)
    assert not passed
    verdicts, passed = crossed.judge({"seeds": 5, "residual_mv": 10.5}, scaled)
    assert not passed
