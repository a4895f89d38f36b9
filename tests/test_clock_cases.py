import csv

import pytest

from sharpread.spice import SimulationError
import scripts

cases = scripts.load("benches/clock_cases.py", "clock_cases")
bench = scripts.load("benches/clock.py", "clock_bench_for_cases")

LOCKED = "flag_end_v 0.69 flag_stopped_v 0.02 locked 1 lock_ns 8.14 tap_error_ps 0.34 unlock_ns 0.38"
SUMMARY = "locked = 1\nidle_locked = 0\nstop_unlocked = 1\nunlock_ns = 0.380\n"


def output(idle="flag_peak_v 0.01 idle_locked 0", first=LOCKED, second=LOCKED, summary=SUMMARY):
    return f"# idle: {idle}\n# duty 0.45: {first}\n# duty 0.55: {second}\n{summary}"


def table(rows):
    found = {}
    for row in rows:
        found.setdefault(row["case"], []).append(row)
    return found


def results(rows):
    return {case: {row["result"] for row in chosen} for case, chosen in table(rows).items()}


def test_printed_known_answer():
    text = output(second="locked 0") + "# duty 0.55 failed: no ph0 edge in the window\n"
    runs, errors, summary = cases.printed(text)
    assert runs["idle"] == {"flag_peak_v": "0.01", "idle_locked": "0"}
    assert runs["duty 0.45"]["unlock_ns"] == "0.38"
    assert runs["duty 0.55"] == {"locked": "0"}
    assert errors == {"duty 0.55": "no ph0 edge in the window"}
    assert summary == {"locked": "1", "idle_locked": "0", "stop_unlocked": "1", "unlock_ns": "0.380"}


@pytest.mark.parametrize("text", ["# idle: flag_peak_v", "# duty 0.45: locked 1 lock_ns"])
def test_printed_rejects_unpaired_figures(text):
    with pytest.raises(cases.CasesError):
        cases.printed(text)


@pytest.mark.parametrize("shown, rule, expected", [
    ("0", "= 0", True), ("1", "= 0", False), ("1", "= 1", True), ("0", "= 1", False),
    ("0.38", "finite", True), ("nan", "finite", False), ("high", "= 1", False),
])
def test_meets_each_rule_both_ways(shown, rule, expected):
    assert cases.meets(shown, rule) is expected


def test_passing_bench_gives_every_case_with_its_figures():
    rows = cases.corner_rows("tt", output(), 0, "")
    assert results(rows) == {case: {"pass"} for case in
                             ("wck_held", "lock_45", "wck_stopped_45", "lock_55", "wck_stopped_55", "bench")}
    found = table(rows)
    assert [row["figure"] for row in found["lock_45"]] == ["flag_end_v", "locked", "lock_ns", "tap_error_ps"]
    assert [(row["figure"], row["value"]) for row in found["wck_stopped_55"]] == [
        ("flag_stopped_v", "0.02"), ("unlock_ns", "0.38")]
    assert [row["figure"] for row in found["bench"]] == ["locked", "idle_locked", "stop_unlocked", "unlock_ns"]
    assert {row["corner"] for row in rows} == {"tt"}


def test_flag_raised_with_wck_held_fails_with_its_figure():
    rows = cases.corner_rows("ss", output(idle="flag_peak_v 0.66 idle_locked 1", summary="locked = 1\nidle_locked = 1\n"),
                             1, "the lock flag does not follow WCK")
    assert results(rows)["wck_held"] == {"fail"}
    assert [(row["figure"], row["value"]) for row in table(rows)["wck_held"]] == [
        ("flag_peak_v", "0.66"), ("idle_locked", "1")]
    assert results(rows)["lock_45"] == {"pass"}
    assert table(rows)["bench"][0]["note"] == "exited 1: the lock flag does not follow WCK"


def test_flag_that_stays_high_after_wck_stops_fails():
    stuck = LOCKED.replace("flag_stopped_v 0.02", "flag_stopped_v 0.68").replace("unlock_ns 0.38", "unlock_ns nan")
    rows = cases.corner_rows("ff", output(second=stuck), 1, "the lock flag does not follow WCK")
    assert results(rows)["wck_stopped_55"] == {"fail"}
    assert results(rows)["wck_stopped_45"] == {"pass"}
    assert ("unlock_ns", "nan") in [(row["figure"], row["value"]) for row in table(rows)["wck_stopped_55"]]


def test_unlocked_line_fails_its_lock_and_its_stop():
    unlocked = "flag_end_v 0.03 flag_stopped_v 0.01 locked 0 lock_ns nan unlock_ns nan"
    rows = cases.corner_rows("tt", output(first=unlocked), 1, "the DLL did not lock")
    assert results(rows)["lock_45"] == {"fail"}
    assert results(rows)["wck_stopped_45"] == {"fail"}
    assert table(rows)["wck_stopped_45"][0]["note"] == "the DLL had not locked when WCK stopped"
    assert results(rows)["lock_55"] == {"pass"}


def test_failed_run_keeps_its_figures_and_fails_both_of_its_cases():
    text = output(first="flag_end_v 0.69 flag_stopped_v 0.02 locked 1", summary="")
    text += "# duty 0.45 failed: the lock flag was already low when WCK stopped\n"
    rows = cases.corner_rows("tt", text, 1, "clock bench failed")
    found = table(rows)
    assert results(rows)["lock_45"] == {"fail"} and results(rows)["wck_stopped_45"] == {"fail"}
    assert [row["figure"] for row in found["lock_45"]] == ["flag_end_v", "locked"]
    assert found["wck_stopped_45"][0]["note"].startswith("the lock flag was already low when WCK stopped")
    assert results(rows)["wck_held"] == {"pass"}


def test_bench_that_printed_nothing_keeps_a_failed_row_for_every_case():
    rows = cases.corner_rows("ss", "", 1, "clock bench failed: ngspice stopped")
    assert results(rows) == {case: {"fail"} for case in
                             ("wck_held", "lock_45", "wck_stopped_45", "lock_55", "wck_stopped_55", "bench")}
    assert all("clock bench failed: ngspice stopped" in row["note"] for row in rows)
    garbled = cases.corner_rows("ss", "# idle: flag_peak_v\n" + SUMMARY, 0, "")
    assert "fail" in results(garbled)["wck_held"]


def test_cases_cover_every_duty_of_the_bench():
    assert {run for _, run, _, _ in cases.CASES} == {"idle"} | {f"duty {duty:.2f}" for duty in bench.DUTIES}


def test_table_says_it_is_generated(tmp_path):
    path = tmp_path / "clock_cases.csv"
    cases.write_table(path, cases.corner_rows("tt", output(), 0, ""))
    lines = path.read_text().splitlines()
    assert lines[0] == "# " + cases.NOTE and "make clock-cases" in lines[0]
    rows = list(csv.DictReader(lines[1:]))
    assert rows[0] == {"corner": "tt", "case": "wck_held", "figure": "flag_peak_v", "value": "0.01",
                       "result": "pass", "check": "idle_locked = 0", "note": ""}


def test_environment_drops_the_signoff_settings(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_CLOCK_DUTY", "0.45")
    env = cases.environment(tmp_path)
    assert env["SIGNOFF_DIR"] == str(tmp_path) and env["CLOCK_WORKERS"] == "2"
    assert "SIGNOFF_CORNER" not in env and "SIGNOFF_CLOCK_DUTY" not in env


def test_bench_run_keeps_its_figures_when_it_fails():
    def run(found):
        found["locked"] = 1.0
        raise SimulationError("the lock flag was already low when WCK stopped")

    assert bench.attempt(run) == ({"locked": 1.0}, "the lock flag was already low when WCK stopped")
    assert bench.attempt(lambda found: found.update(locked=1.0)) == ({"locked": 1.0}, None)
