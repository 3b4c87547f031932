import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import flow_bench  # noqa: E402

ROUTE_CLEAN = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 4 violations.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

ROUTE_DIRTY = """\
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

DRC_REPORT = """\
violation type: Short
\tsrcs: net7 net9
\tbbox = ( 20.1, 30.2 ) - ( 20.4, 30.5 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3 PIN/VPWR
\tbbox = ( 12.0, 14.0 ) - ( 12.1, 14.2 ) on Layer met2
"""


def sta_log(setup, hold, holes=""):
    return f"""\
OpenROAD v2.0
Startpoint: count[1] (rising edge-triggered flip-flop clocked by clk)
            0.100   slack (MET)
timing checks begin
{holes}timing checks end
timing setup_slack_ns {setup}
timing hold_slack_ns {hold}
"""


def test_clean_route_takes_the_last_counts():
    route = flow_bench.parse_route(ROUTE_CLEAN, "")
    assert route == {"drc": 0, "antenna_nets": 0, "antenna_pins": 0}


def test_violations_are_counted():
    route = flow_bench.parse_route(ROUTE_DIRTY, DRC_REPORT)
    assert route == {"drc": 2, "antenna_nets": 1, "antenna_pins": 1}
    # the report lists more than the log's last count
    assert flow_bench.parse_route(ROUTE_DIRTY.replace("= 2.", "= 1."), DRC_REPORT)["drc"] == 2
    assert flow_bench.parse_route(ROUTE_DIRTY.replace("= 2.", "= 5."), DRC_REPORT)["drc"] == 5


@pytest.mark.parametrize("log, report", [
    ("", ""),
    (ROUTE_DIRTY.replace("[INFO ANT-0002] Found 1 net violations.\n", ""), DRC_REPORT),
    (ROUTE_DIRTY.replace("[INFO ANT-0001] Found 1 pin violations.\n", ""), DRC_REPORT),
    (ROUTE_CLEAN.replace("Number of violations", "Number of errors"), ""),
    (ROUTE_DIRTY, "garbled\nreport\n"),
], ids=["empty", "no antenna nets", "no antenna pins", "no drc count", "garbled report"])
def test_missing_or_garbled_route_reports_fail(log, report):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.parse_route(log, report)


def test_sta_figures():
    figures = flow_bench.parse_sta(sta_log("16.9186", "-0.0420"))
    assert figures == {"setup_slack_ns": pytest.approx(16.9186), "hold_slack_ns": pytest.approx(-0.042)}


@pytest.mark.parametrize("text", [
    sta_log("16.9", "0.18", holes="Warning: There is 1 unconstrained endpoint.\n"),
    sta_log("16.9", "0.18", holes="max slew\nph2   0.500   1.030  -0.530 (VIOLATED)\n"),
    sta_log("16.9", "0.18").replace("timing checks end\n", ""),
    sta_log("16.9", "0.18").replace("timing hold_slack_ns 0.18\n", ""),
    sta_log("16.9", "fast"),
    sta_log("nan", "0.18"),
    sta_log("1e+30", "0.18"),
    sta_log("16.9", "0.18").split("timing checks")[0],
], ids=["check_setup", "slew", "cut", "no hold", "garbled", "nan", "unconstrained", "cut early"])
def test_bad_sta_logs_fail(text):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.parse_sta(text)


@pytest.mark.parametrize("slow, fast, setup_corner, hold_corner", [
    ((16.9, 0.8), (18.9, 0.2), "slow", "fast"),
    ((18.9, 0.2), (16.9, 0.8), "fast", "slow"),
])
def test_worst_corner_in_both_orders(slow, fast, setup_corner, hold_corner):
    per_corner = {
        "slow": {"setup_slack_ns": slow[0], "hold_slack_ns": slow[1]},
        "fast": {"setup_slack_ns": fast[0], "hold_slack_ns": fast[1]},
    }
    assert flow_bench.worst(per_corner, "setup_slack_ns") == (16.9, setup_corner)
    assert flow_bench.worst(per_corner, "hold_slack_ns") == (0.2, hold_corner)


def test_cell_summary():
    metrics = {"finish__design__instance__count__stdcell": 44, "finish__design__instance__area__stdcell": 406.6}
    assert flow_bench.cell_summary(json.dumps(metrics)) == (44, pytest.approx(406.6))
    with pytest.raises(flow_bench.ReportError):
        flow_bench.cell_summary(json.dumps({"finish__design__instance__count__stdcell": 44}))
    with pytest.raises(flow_bench.ReportError):
        flow_bench.cell_summary("{cut")


def test_liberty_files_of_the_flow_exist():
    files = flow_bench.liberty_files()
    assert set(files) == {"slow", "fast"}
    assert "ss_" in files["slow"].name and "ff_" in files["fast"].name


def test_failed_command_stops_the_bench(tmp_path):
    with pytest.raises(SystemExit) as stop:
        flow_bench.run_logged([sys.executable, "-c", "raise SystemExit(2)"], tmp_path / "tool.log")
    assert stop.value.code != 0
