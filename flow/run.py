#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
NICKNAME = "sharpread"
CORNERS = ("slow", "fast")
DERATE_SETTINGS = ("sdc", "sdc_net_unity", "raw", "raw_net_double")
PHYSICAL_ONLY = ("CORE_SPACER", "CORE_WELLTAP", "ENDCAP")

TIMING_TCL = r"""
set reports $::env(TIMING_REPORTS)

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(ROUTED_DB)
set_cmd_units -time ps -capacitance fF

# the tree builder names its buffers and nets after the lane clock ports' bits, and read_spef
# finds no object of such a name again, so their wires would go without parasitics. They are
# renamed here.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    set name [$inst getName]
    if {[regexp {^[^\\]*\[} $name]} {
        $inst rename [string map {[ _ ] _} $name]
    }
}
foreach net [$block getNets] {
    set name [$net getName]
    if {[regexp {^[^\\]*\[} $name] && [llength [$net getBTerms]] == 0} {
        $net rename [string map {[ _ ] _} $name]
    }
}

# parasitics from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $reports/routed.spef
read_spef $reports/routed.spef

# the port budgets are measured on the extracted tree, and the wires are read again after the
# constraints' loads
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $reports/routed.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -group_path_count 5 -digits 2 > $reports/setup_$corner.rpt
    report_checks -path_delay min -corner $corner -group_path_count 5 -digits 2 > $reports/hold_$corner.rpt
}

# endpoints whose check has no clock, and outputs without an output delay
set file [open $reports/unconstrained.rpt w]
puts $file "unconstrained endpoints"
set count 0
foreach error [sta::check_timing_cmd 0 0 0 0 1 0 0] {
    foreach pin [lrange $error 1 end] {
        puts $file $pin
        incr count
    }
}
puts $file "count $count"
close $file

# the derates are read back from the timer. Clock arrivals at the registers are summed with the
# constraints' derates, with the net derate set to 1, without derates, and without derates but
# with net delays doubled, which separates the cell and net parts. Unclocked registers are left
# to the unconstrained count.
proc arrival_sums {} {
    set late 0.0
    set early 0.0
    foreach pin [all_registers -clock_pins] {
        set max [get_property $pin arrival_max_rise]
        set min [get_property $pin arrival_min_rise]
        if {![string is double -strict $max] || ![string is double -strict $min] || abs($max) > 1e6} {
            continue
        }
        set late [expr {$late + $max}]
        set early [expr {$early + $min}]
    }
    return [format "%.6f %.6f" $late $early]
}
set file [open $reports/derate.rpt w]
puts $file "arrival sdc [arrival_sums]"
set_timing_derate -net_delay -early 1.0
set_timing_derate -net_delay -late 1.0
puts $file "arrival sdc_net_unity [arrival_sums]"
unset_timing_derate
puts $file "arrival raw [arrival_sums]"
set_timing_derate -net_delay -early 2.0
set_timing_derate -net_delay -late 2.0
puts $file "arrival raw_net_double [arrival_sums]"
close $file

# every instance with its master's class and area
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set file [open $reports/cells.rpt w]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set area [expr {double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
    puts $file "[$master getType] [$master getName] $area"
}
puts $file "end"
close $file
"""


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text()
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def worst_slack(text):
    """Worst slack in ps of an OpenSTA path report with any number of paths."""
    if "No paths found" in text:
        raise ReportError("the report holds no path")
    slacks = []
    for line in text.splitlines():
        if "slack (" not in line:
            continue
        match = re.fullmatch(r"\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*", line)
        if not match:
            raise ReportError(f"unreadable slack line: {line.strip()}")
        slack = float(match.group(1))
        if (slack > 0 and match.group(2) == "VIOLATED") or (slack < 0 and match.group(2) == "MET"):
            raise ReportError(f"slack and verdict disagree: {line.strip()}")
        slacks.append(slack)
    if not slacks:
        raise ReportError("the report holds no slack")
    return min(slacks)


def unconstrained_count(text):
    lines = text.strip().splitlines()
    if len(lines) < 2 or lines[0] != "unconstrained endpoints":
        raise ReportError("the unconstrained report has no header")
    match = re.fullmatch(r"count (\d+)", lines[-1])
    if not match:
        raise ReportError("the unconstrained report has no count")
    count = int(match.group(1))
    if count != len(lines) - 2:
        raise ReportError(f"the unconstrained report counts {count} but lists {len(lines) - 2}")
    return count


def derate_percent(text):
    """Smallest of the cell and net derates, early and late, in percent.

    The report holds clock arrival sums (late, early) with the constraints' derates (sdc), with
    the net derate set to 1 (sdc_net_unity), without derates (raw) and without derates but with
    the net delays doubled (raw_net_double).
    """
    sums = {}
    for line in text.strip().splitlines():
        match = re.fullmatch(r"arrival (\w+) (-?\d+(?:\.\d+)?) (-?\d+(?:\.\d+)?)", line.strip())
        if not match or match.group(1) not in DERATE_SETTINGS:
            raise ReportError(f"unreadable derate line: {line.strip()}")
        sums[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    missing = [name for name in DERATE_SETTINGS if name not in sums]
    if missing:
        raise ReportError(f"the derate report lacks {', '.join(missing)}")

    margins = []
    for index, sign in ((0, 1), (1, -1)):
        nets = sums["raw_net_double"][index] - sums["raw"][index]
        cells = sums["raw"][index] - nets
        if nets <= 0 or cells <= 0:
            raise ReportError("the clock arrivals hold no net or no cell delay")
        cell_derate = (sums["sdc_net_unity"][index] - nets) / cells
        net_derate = 1 + (sums["sdc"][index] - sums["sdc_net_unity"][index]) / nets
        margins += [sign * (cell_derate - 1), sign * (net_derate - 1)]
    return 100 * min(margins)


def cell_totals(text):
    lines = text.strip().splitlines()
    if not lines or lines[-1] != "end":
        raise ReportError("the cell report is cut short")
    count = 0
    area = 0.0
    for line in lines[:-1]:
        fields = line.split()
        if len(fields) != 3:
            raise ReportError(f"unreadable cell line: {line.strip()}")
        if fields[0].startswith(PHYSICAL_ONLY):
            continue
        count += 1
        area += float(fields[2])
    if count == 0:
        raise ReportError("the cell report holds no logic cell")
    return count, area


def check_parasitics(text):
    """The timer's log must hold no warning about a line of the extracted parasitics."""
    misses = [line.strip() for line in text.splitlines() if re.search(r"\.spef line \d+", line)]
    if misses:
        raise ReportError(f"{len(misses)} lines of the parasitics were not annotated, first: {misses[0]}")


def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"unreadable route metrics: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int):
        raise ReportError("the route metrics hold no violation count")
    return value


def flow_variable(work, names):
    result = subprocess.run(
        ["make", "-s", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
        + [f"print-{name}" for name in names],
        capture_output=True, text=True,
    )
    if result.returncode != 0:
        raise ReportError(f"the flow's variables cannot be read: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    if sorted(values) != sorted(names) or not all(values.values()):
        raise ReportError(f"the flow does not define {', '.join(names)}")
    return values


def run_logged(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise SystemExit(f"{command[0]} failed with exit code {result.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser(description="stock ORFS flow for asap7, then timing at slow and fast")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow" / "run")
    parser.add_argument("--reuse", action="store_true", help="keep the flow's earlier results")
    parser.add_argument("--cores", type=int, default=1)
    args = parser.parse_args()

    work = args.work.resolve()
    if not args.reuse and work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True, exist_ok=True)

    run_logged(
        ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={args.cores}", "route"],
        work / "flow.log",
    )

    results = work / "results" / "asap7" / NICKNAME / "base"
    logs = work / "logs" / "asap7" / NICKNAME / "base"
    reports = work / "timing"
    reports.mkdir(exist_ok=True)
    for report in reports.glob("*.rpt"):
        report.unlink()

    try:
        env = dict(os.environ)
        env.update(flow_variable(work, ["SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES"]))
        env.update(TIMING_REPORTS=str(reports), ROUTED_DB=str(results / "5_route.odb"), TIMING_SDC=str(SDC))
        script = reports / "timing.tcl"
        script.write_text(TIMING_TCL)
        command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
        run_logged(command, reports / "timing.log", env)

        check_parasitics(read_report(reports / "timing.log"))
        figures = {}
        for corner in CORNERS:
            figures[f"setup_slack_{corner}_ps"] = worst_slack(read_report(reports / f"setup_{corner}.rpt"))
            figures[f"hold_slack_{corner}_ps"] = worst_slack(read_report(reports / f"hold_{corner}.rpt"))
        figures["derate_pct"] = derate_percent(read_report(reports / "derate.rpt"))
        figures["unconstrained_endpoints"] = unconstrained_count(read_report(reports / "unconstrained.rpt"))
        figures["route_violations"] = route_violations(read_report(logs / "5_2_route.json"))
        figures["cell_count"], figures["area_um2"] = cell_totals(read_report(reports / "cells.rpt"))
    except ReportError as error:
        raise SystemExit(f"flow report: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
