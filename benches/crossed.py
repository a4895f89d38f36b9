import argparse
import json
import math
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sharpread import spice, tables  # noqa: E402

TABLE = ROOT / "doc" / "crossed_corners.csv"
RUNS = ROOT / "build" / "crossed"
PARTS = ROOT / "signoff" / "parts"
PENDING = ROOT / "signoff" / "pending"
# benches at once, the clock bench counting as two; every simulation still waits for a core of its own
SLOTS = 2

# crossed corners: a plain corner with some of its values taken from the other extreme
CORNERS = {
    "ss_cold": ("ss", {"temp": 0}),
    "ff_hot_low_vdd": ("ff", {"temp": 100, "vdd": 0.665}),
    "ss_low_rc": ("ss", {"res_scale": 0.85, "cap_scale": 0.85}),
    "ff_high_rc": ("ff", {"res_scale": 1.15, "cap_scale": 1.15}),
    "ss_cold_low_r": ("ss", {"temp": 0, "res_scale": 0.85}),
}

# the clock cases lead because the clock receiver has a fifth corner, and the rest run from the
# cheapest, so a run cut short loses the longest
BENCHES = ["clock", "channel", "ctle", "dll_range", "dfe", "demux", "pi", "dcc", "offset"]
# development benches, unless a part declares them
DEVELOPMENT = {"dfe": ("python3 benches/dfe_loop.py", 30), "dll_range": ("python3 benches/dll_range.py", 30)}
# the clock bench runs both input duties side by side
PROCESSES = {"clock": 2}
OFFSET_SEEDS = 5

# requirements of the architecture, used where no row of the limits or the parts holds the figure
DESIGN_ROWS = [
    {"name": "dll_locks", "figure": "clock.locked", "min": 1},
    {"name": "demux_errors", "figure": "demux.errors", "max": 0},
    {"name": "dfe_errors", "figure": "dfe.functional_errors", "max": 0},
    {"name": "dfe_loop_time", "figure": "dfe.loop_ps", "max": 66},
    {"name": "dll_shortest", "figure": "dll_range.shortest_ps", "max": 150},
    {"name": "dll_longest", "figure": "dll_range.longest_ps", "min": 185},
]

COLUMNS = ["bench", "corner", "process", "temp_c", "vdd_v", "res_scale", "cap_scale", "result", "checks",
           "figures", "note"]

_FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")


class CrossedError(RuntimeError):
    pass


def figures(text):
    """Figures that a bench printed as 'name = number', in the order printed."""
    found = {}
    for line in text.splitlines():
        matched = _FIGURE.match(line.strip())
        if not matched:
            continue
        name, shown = matched.groups()
        try:
            value = float(shown)
        except ValueError:
            raise CrossedError(f"figure {name} is not a number: {shown!r}") from None
        if not math.isfinite(value):
            raise CrossedError(f"figure {name} is not finite: {shown!r}")
        if name in found:
            raise CrossedError(f"figure {name} is printed twice")
        found[name] = value
    return found


def pending_rows(text):
    """Names of the rows that the pending list holds open."""
    rows = set()
    for line in text.splitlines():
        item = line.split(maxsplit=1)[0] if line.strip() else ""
        if item.count(":") == 2:
            _, kind, row = item.split(":")
            if kind != "spec" or not row:
                raise CrossedError(f"pending item {item} is not a spec row")
            rows.add(row)
    return rows


def row_table(locked, project, design):
    """Every row with its kind; a design row is dropped where another row holds its figure."""
    held = {row["figure"] for row in locked + project}
    return ([dict(row, kind="locked") for row in locked] + [dict(row, kind="project") for row in project]
            + [dict(row, kind="design") for row in design if row["figure"] not in held])


def scaled_counts(rows, seeds=OFFSET_SEEDS):
    """Rows with the offset bench's seed count held to the seeds a crossed case runs, all of which
    must calibrate."""
    return [dict(row, min=seeds, kind=f"{row['kind']}, {seeds} seeds here")
            if row["figure"] == "offset.seeds" else row for row in rows]


def rows_for(bench, rows, pending):
    """The rows of one bench, whatever their corner list, marked when the pending list holds them."""
    chosen = []
    for row in rows:
        if row["figure"].split(".", 1)[0] != bench:
            continue
        if "min" not in row and "max" not in row:
            raise CrossedError(f"row {row['name']} has no limit")
        chosen.append(dict(row, pending=row["name"] in pending))
    return chosen


def meets(value, row):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def judge(printed, rows):
    """One verdict per row, and whether every row that gates was met."""
    verdicts = []
    passed = True
    for row in rows:
        figure = row["figure"].split(".", 1)[1]
        label = f"{row['name']} ({row['kind']}{', pending' if row['pending'] else ''})"
        if figure not in printed:
            verdicts.append(f"{label}: {figure} not printed")
            passed = passed and row["pending"]
            continue
        met = meets(printed[figure], row)
        verdicts.append(f"{label}: {figure} {printed[figure]:g} {limit_text(row)} {'met' if met else 'missed'}")
        passed = passed and (met or row["pending"])
    return verdicts, passed


def plain_corners():
    table = tomllib.loads(spice.LIMITS.read_text())
    return {entry["name"]: {"name": entry["name"], "process": entry["process"], "vdd": entry["vdd"],
                            "temp": entry["temp"], **entry["params"]} for entry in table["corner"]}


def corner_values(name):
    plain = plain_corners()
    process, crossed = CORNERS[name]
    values = {**plain[process], **crossed, "label": name}
    return values


def parts():
    return [tomllib.loads(path.read_text()) for path in sorted(PARTS.glob("*.toml"))]


def bench_commands():
    commands = dict(DEVELOPMENT)
    for part in parts():
        for entry in part.get("bench", []):
            if entry["name"] in BENCHES:
                commands[entry["name"]] = (entry["command"], entry.get("minutes", 30))
    missing = [name for name in BENCHES if name not in commands]
    if missing:
        raise CrossedError(f"no bench command for {', '.join(missing)}")
    return commands


def cases():
    chosen = [("clock", "ss_cold_low_r")]
    for bench in BENCHES:
        chosen += [(bench, corner) for corner in CORNERS if corner != "ss_cold_low_r"]
    return chosen


def environment(values, folder, bench):
    env = dict(os.environ)
    env["PATH"] = f"{ROOT / 'build' / 'venv' / 'bin'}{os.pathsep}{env.get('PATH', '')}"
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CLOCK_DUTY"):
        env.pop(key, None)
    env.update({
        "SIGNOFF_CORNER": values["name"],
        "SIGNOFF_PROCESS": values["process"],
        "SIGNOFF_VDD": repr(float(values["vdd"])),
        "SIGNOFF_TEMP": repr(float(values["temp"])),
        "SIGNOFF_RES_SCALE": repr(float(values["res_scale"])),
        "SIGNOFF_CAP_SCALE": repr(float(values["cap_scale"])),
        "SIGNOFF_WIRE_CAP": repr(float(values["wire_cap"])),
        "SIGNOFF_DIR": str(folder),
        "CLOCK_WORKERS": str(PROCESSES["clock"]),
    })
    if bench == "offset":
        env["OFFSET_SEEDS"] = str(OFFSET_SEEDS)
    return env


class Case:
    def __init__(self, bench, corner, command, minutes):
        self.bench, self.corner = bench, corner
        self.values = corner_values(corner)
        self.command, self.minutes = command, minutes
        self.folder = RUNS / corner / bench
        self.process = None
        self.skipped = "not reached"
        self.started = None
        self.result = None

    def start(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        self.output = open(self.folder / "bench.out", "w")
        self.errors = open(self.folder / "bench.err", "w")
        self.process = subprocess.Popen(["bash", "-o", "pipefail", "-c", self.command], cwd=ROOT,
                                        env=environment(self.values, self.folder, self.bench),
                                        stdout=self.output, stderr=self.errors, start_new_session=True)
        self.started = time.monotonic()

    def stop(self, reason):
        # the bench starts ngspice in its own processes, so the whole group is ended
        for sent in (signal.SIGTERM, signal.SIGKILL):
            try:
                os.killpg(self.process.pid, sent)
            except ProcessLookupError:
                break
            try:
                self.process.wait(timeout=10)
                break
            except subprocess.TimeoutExpired:
                continue
        self.finish(reason)

    def finish(self, stopped=None):
        self.output.close()
        self.errors.close()
        minutes = (time.monotonic() - self.started) / 60
        self.result = {"minutes": minutes, "code": self.process.returncode, "stopped": stopped}
        (self.folder / "result.json").write_text(json.dumps(self.result) + "\n")

    def resume(self):
        """Take the result of an earlier sweep from the run folder, if it holds one."""
        path = self.folder / "result.json"
        if not path.exists():
            return False
        self.result = json.loads(path.read_text())
        if set(self.result) != {"minutes", "code", "stopped"}:
            raise CrossedError(f"{path} is garbled")
        return True


def outcome(case, rows, pending):
    """The table row of one case, run or not."""
    values = case.values
    row = {"bench": case.bench, "corner": case.corner, "process": values["process"], "temp_c": f"{values['temp']:g}",
           "vdd_v": f"{values['vdd']:g}", "res_scale": f"{values['res_scale']:g}",
           "cap_scale": f"{values['cap_scale']:g}", "checks": "", "figures": "", "note": ""}
    if case.result is None:
        reason = "started, not finished" if case.process else case.skipped
        return dict(row, result="not run", note=reason)

    notes = [f"{case.result['minutes']:.1f} min"]
    printed = {}
    failed = False
    try:
        printed = figures((case.folder / "bench.out").read_text())
    except (CrossedError, OSError) as error:
        notes.append(f"output not read: {error}")
        failed = True
    if case.result["stopped"]:
        notes.append(case.result["stopped"])
        failed = True
    elif case.result["code"] != 0:
        tail = (case.folder / "bench.err").read_text().strip().splitlines()[-1:] or ["no message"]
        notes.append(f"exited {case.result['code']}: {tail[0][:200]}")
        failed = True
    if not printed and not failed:
        notes.append("no figure printed")
        failed = True
    if {"seeds", "failed_seeds"} <= set(printed):
        run = int(printed["seeds"] + printed["failed_seeds"])
        notes.append(f"seeds 1 to {run} run, {int(printed['failed_seeds'])} not calibrated")

    verdicts, passed = judge(printed, rows_for(case.bench, rows, pending))
    return dict(row, result="fail" if failed or not passed else "pass", checks="; ".join(verdicts),
                figures="; ".join(f"{name}={value:g}" for name, value in printed.items()), note="; ".join(notes))


def write_table(path, rows):
    tables.write_csv(path, "written by benches/crossed.py (make crossed); edits are lost on the next run", COLUMNS, rows)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", help="benches to run, with commas between them")
    parser.add_argument("--resume", action="store_true", help="keep the results that the run folders hold")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--slots", type=int, default=SLOTS, help="benches at once, the clock bench counting as two")
    args = parser.parse_args(argv)
    if args.slots < max(PROCESSES.values()):
        parser.error(f"--slots must be at least {max(PROCESSES.values())}")

    locked = [row for row in tomllib.loads(spice.LIMITS.read_text())["spec"] if not row.get("stretch")]
    project = [row for part in parts() for row in part.get("spec", []) if not row.get("stretch")]
    pending = pending_rows(PENDING.read_text())
    rows = scaled_counts(row_table(locked, project, DESIGN_ROWS))
    commands = bench_commands()
    wanted = set(args.only.split(",")) if args.only else set(BENCHES)
    queue = [Case(bench, corner, *commands[bench]) for bench, corner in cases() if bench in wanted]
    running = []

    def report():
        write_table(args.table, [outcome(case, rows, pending) for case in queue])

    if not args.resume:
        for case in queue:
            (case.folder / "result.json").unlink(missing_ok=True)
    waiting = [case for case in queue if not case.resume()]
    while waiting or running:
        # one case at a time in queue order, so the two-process clock bench is never passed over
        busy = sum(PROCESSES.get(case.bench, 1) for case in running)
        while waiting and busy + PROCESSES.get(waiting[0].bench, 1) <= args.slots:
            case = waiting.pop(0)
            case.start()
            running.append(case)
            busy += PROCESSES.get(case.bench, 1)
            print(f"started {case.bench} at {case.corner}", flush=True)

        time.sleep(2)
        for case in list(running):
            if case.process.poll() is not None:
                case.finish()
            elif time.monotonic() - case.started > case.minutes * 60:
                case.stop(f"timed out after {case.minutes} min")
            else:
                continue
            running.remove(case)
            print(f"finished {case.bench} at {case.corner} in {case.result['minutes']:.1f} min", flush=True)
            report()
    report()

    results = [outcome(case, rows, pending)["result"] for case in queue]
    print(f"{results.count('pass')} passed, {results.count('fail')} failed, {results.count('not run')} not run; "
          f"see {args.table}")
    return 0 if results.count("pass") == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
