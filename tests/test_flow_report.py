import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "flow_report", Path(__file__).resolve().parent.parent / "flow" / "report.py")
report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report)


def timing(corner, setup, hold):
    return f"""corner {corner}
liberty /platforms/ihp-sg13g2/lib/sg13g2_stdcell_{corner}.lib
worst slack max {setup}
worst slack min {hold}
tns max 0.000
Startpoint: in_bus[2] (input port clocked by test_clk)
            3.309   data arrival time
            3.591   slack (MET)
"""


ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 41.
[INFO DRT-0199]   Number of violations = 3.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
Total number of vias = 1094.
"""


def drc(items):
    markers = "".join(f"""
  <item>
   <category>'M1.b'</category>
   <cell>trim_sar</cell>
   <multiplicity>1</multiplicity>
   <values><value>edge-pair: (0,0;1,0)/(0,0.1;1,0.1)</value></values>
  </item>""" for _ in range(items))
    return f"""<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>DRC Run Report at sg13g2_minimal</description>
 <categories/>
 <cells/>
 <items>{markers}
 </items>
</report-database>
"""


def flow_folder(root, slow=("3.166", "0.210"), fast=("3.591", "0.075"),
                route=ROUTE_LOG, markers=0):
    reports = root / "reports" / report.RUN
    logs = root / "logs" / report.RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_timing_slow.rpt").write_text(timing("slow", *slow))
    (reports / "6_timing_fast.rpt").write_text(timing("fast", *fast))
    (logs / "5_2_route.log").write_text(route)
    (reports / "6_drc.lyrdb").write_text(drc(markers))
    return root


def test_known_answer(tmp_path, capsys):
    folder = flow_folder(tmp_path)
    assert report.main(["report.py", str(folder)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 3.166",
        "hold_slack_ns = 0.075",
        "route_violations = 0",
    ]


@pytest.mark.parametrize("slow, fast", [
    (("1.5", "0.3"), ("2.5", "0.1")),
    (("2.5", "0.1"), ("1.5", "0.3")),
])
def test_worst_of_either_corner(tmp_path, slow, fast):
    found = report.figures(flow_folder(tmp_path, slow=slow, fast=fast))
    assert found["setup_slack_ns"] == 1.5
    assert found["hold_slack_ns"] == 0.1


def test_negative_slack_stays_negative(tmp_path):
    found = report.figures(flow_folder(tmp_path, slow=("-0.250", "0.2"), fast=("1.0", "-0.040")))
    assert found["setup_slack_ns"] == -0.25
    assert found["hold_slack_ns"] == -0.04


def test_router_and_drc_violations_add(tmp_path):
    route = ROUTE_LOG.replace("violations = 0.", "violations = 2.")
    found = report.figures(flow_folder(tmp_path, route=route, markers=3))
    assert found["route_violations"] == 5


def test_router_count_is_the_last_pass():
    rising = "Number of violations = 0.\nNumber of violations = 7.\nComplete detail routing.\n"
    assert report.router_violations(rising) == 7
    assert report.router_violations(ROUTE_LOG) == 0


@pytest.mark.parametrize("text, message", [
    (timing("slow", "3.1", "0.2").replace("worst slack min 0.2\n", ""), "worst slack min"),
    (timing("slow", "INF", "0.2"), "cannot parse"),
    (timing("slow", "3.1", "0.2x"), "cannot parse"),
    (timing("slow", "3.1", "0.2") + "worst slack max 5.0\n", "found 2"),
    (timing("fast", "3.1", "0.2"), "corner slow"),
    ("", "corner slow"),
])
def test_garbled_timing_fails(text, message):
    with pytest.raises(report.ReportError, match=message):
        report.worst_slacks(text, "slow")


@pytest.mark.parametrize("text, message", [
    (ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""), "did not complete"),
    ("[INFO DRT-0198] Complete detail routing.\n", "Number of violations"),
])
def test_garbled_route_log_fails(text, message):
    with pytest.raises(report.ReportError, match=message):
        report.router_violations(text)


@pytest.mark.parametrize("text, message", [
    (drc(2)[:200], "not a readable"),
    ("<report-database><categories/></report-database>", "items list"),
    ("", "not a readable"),
])
def test_garbled_drc_report_fails(text, message):
    with pytest.raises(report.ReportError, match=message):
        report.drc_violations(text)


@pytest.mark.parametrize("missing", [
    "reports/ihp-sg13g2/trim_sar/base/6_timing_fast.rpt",
    "reports/ihp-sg13g2/trim_sar/base/6_drc.lyrdb",
    "logs/ihp-sg13g2/trim_sar/base/5_2_route.log",
])
def test_missing_report_fails(tmp_path, capsys, missing):
    folder = flow_folder(tmp_path)
    (folder / missing).unlink()
    assert report.main(["report.py", str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err and Path(missing).name in captured.err
