import json
from pathlib import Path

import pytest

import scripts

flow = scripts.load("flow/run.py", "flow_run")


def path_report(slack, group="clk"):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return f"""Startpoint: lanes[0].deserializer.early[3] (rising edge-triggered flip-flop clocked by lane_clk_div_0)
Endpoint: lanes[0].deserializer.word[11] (rising edge-triggered flip-flop clocked by lane_clk_div_0)
Path Group: {group}
Path Type: max
Corner: slow

  Delay    Time   Description
---------------------------------------------------------
   0.00    0.00   clock lane_clk_div_0 (rise edge)
  61.20   61.20   clock network delay (propagated)
  48.75  109.95 ^ lanes[0].deserializer.early[3]/QN (DFFASRHQNx1_ASAP7_75t_R)
          109.95   data arrival time

 666.67  666.67   clock lane_clk_div_0 (rise edge)
  58.10  724.77   clock network delay (propagated)
 -10.00  714.77   clock uncertainty
 -14.30  700.47   library setup time
          700.47   data required time
---------------------------------------------------------
          700.47   data required time
         -109.95   data arrival time
---------------------------------------------------------
{slack:>16.2f}   slack ({verdict})


"""


def test_negative_slack_stays_negative():
    assert flow.worst_slack(path_report(-12.5)) == pytest.approx(-12.5)


def test_positive_slack():
    assert flow.worst_slack(path_report(590.52)) == pytest.approx(590.52)


@pytest.mark.parametrize("order", [(35.2, -3.1, 120.0), (120.0, -3.1, 35.2), (-3.1, 35.2, 120.0)])
def test_worst_of_several_paths(order):
    text = "".join(path_report(slack, group) for slack, group in zip(order, ["clk", "lane_clk_div_0", "asynchronous"]))
    assert flow.worst_slack(text) == pytest.approx(-3.1)


def test_no_paths_raise():
    with pytest.raises(flow.ReportError):
        flow.worst_slack("No paths found.\n")


def test_garbled_slack_raises():
    with pytest.raises(flow.ReportError):
        flow.worst_slack(path_report(10.0).replace("10.00   slack", "1O.00   slack"))


def test_verdict_against_sign_raises():
    with pytest.raises(flow.ReportError):
        flow.worst_slack(path_report(-4.0).replace("VIOLATED", "MET"))


def test_report_without_slack_raises():
    with pytest.raises(flow.ReportError):
        flow.worst_slack("Startpoint: a\nEndpoint: b\n")


def test_missing_and_empty_reports_raise(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "setup_slow.rpt")
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "empty.rpt")


def test_unconstrained_count():
    text = "unconstrained endpoints\nlanes[7].fifo.write_pointer[0]$_DFF_PN0_/D\nbyte_valid\ncount 2\n"
    assert flow.unconstrained_count(text) == 2
    assert flow.unconstrained_count("unconstrained endpoints\ncount 0\n") == 0


@pytest.mark.parametrize("text", [
    "unconstrained endpoints\nbyte_valid\ncount 0\n",
    "unconstrained endpoints\nbyte_valid\n",
    "count 0\n",
])
def test_unconstrained_garbled_raises(text):
    with pytest.raises(flow.ReportError):
        flow.unconstrained_count(text)


def derate_report(cells, nets, cell_late, net_late, cell_early, net_early):
    def sums(cell_factor, net_factor):
        late = cell_factor[0] * cells + net_factor[0] * nets
        early = cell_factor[1] * cells + net_factor[1] * nets
        return f"{late:.6f} {early:.6f}"

    return "\n".join([
        "arrival sdc " + sums((cell_late, cell_early), (net_late, net_early)),
        "arrival sdc_net_unity " + sums((cell_late, cell_early), (1, 1)),
        "arrival raw " + sums((1, 1), (1, 1)),
        "arrival raw_net_double " + sums((1, 1), (2, 2)),
    ]) + "\n"


def test_derate_five_percent():
    assert flow.derate_percent(derate_report(52000.0, 3100.0, 1.05, 1.05, 0.95, 0.95)) == pytest.approx(5.0)


def test_derate_takes_the_smallest():
    assert flow.derate_percent(derate_report(52000.0, 3100.0, 1.10, 1.05, 0.97, 0.95)) == pytest.approx(3.0)
    assert flow.derate_percent(derate_report(52000.0, 3100.0, 1.05, 1.08, 0.95, 0.98)) == pytest.approx(2.0)


def test_derate_on_cells_only_is_caught():
    assert flow.derate_percent(derate_report(52000.0, 3100.0, 1.05, 1.0, 0.95, 1.0)) == pytest.approx(0.0)


def test_no_derate_reads_zero():
    assert flow.derate_percent(derate_report(52000.0, 3100.0, 1.0, 1.0, 1.0, 1.0)) == pytest.approx(0.0, abs=1e-9)


def test_derate_garbled_raises():
    text = derate_report(52000.0, 3100.0, 1.05, 1.05, 0.95, 0.95)
    with pytest.raises(flow.ReportError):
        flow.derate_percent("\n".join(text.splitlines()[:3]))
    with pytest.raises(flow.ReportError):
        flow.derate_percent(text.replace("raw_net_double", "raw_net_triple"))
    with pytest.raises(flow.ReportError):
        flow.derate_percent(derate_report(52000.0, 0.0, 1.05, 1.05, 0.95, 0.95))


def test_cell_totals_skip_physical_cells():
    text = "\n".join([
        "CORE DFFASRHQNx1_ASAP7_75t_R 0.37908",
        "CORE NAND2x1_ASAP7_75t_R 0.08748",
        "CORE_SPACER FILLER_ASAP7_75t_R 0.04374",
        "CORE_SPACER DECAPx4_ASAP7_75t_R 0.2187",
        "CORE_WELLTAP TAPCELL_ASAP7_75t_R 0.04374",
        "end",
    ])
    count, area = flow.cell_totals(text)
    assert count == 2
    assert area == pytest.approx(0.46656)


def test_cell_report_cut_short_raises():
    with pytest.raises(flow.ReportError):
        flow.cell_totals("CORE NAND2x1_ASAP7_75t_R 0.08748\n")


def test_route_violations():
    assert flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 3})) == 3
    assert flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 0})) == 0


@pytest.mark.parametrize("text", ['{"detailedroute__route__wirelength": 1200}', '{"detailedroute', "[]"])
def test_route_violations_garbled_raises(text):
    with pytest.raises(flow.ReportError):
        flow.route_violations(text)


def test_parasitics_all_annotated():
    flow.check_parasitics("read_spef /w/timing/routed.spef\n[INFO ORD-0030] Using 1 thread(s).\n")


@pytest.mark.parametrize("line", [
    "[WARNING STA-1650] /w/timing/routed.spef line 45772, net clkbuf_3_7__f_lane_clk_div\\[0\\] not found.",
    "[WARNING STA-1648] /w/timing/routed.spef line 781154, instance clkbuf_0_lane_clk_div\\[7\\]:A not found.",
])
def test_parasitics_not_annotated_raise(line):
    with pytest.raises(flow.ReportError, match="1 lines"):
        flow.check_parasitics(f"read_spef /w/timing/routed.spef\n{line}\n")
