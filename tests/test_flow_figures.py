import pytest

import flow_figures
from flow_figures import FlowReportError, figures, read_slack, route_violations

SLOW = """read_sdc /work/flow/constraint.sdc
Design area 2836 um^2 44% utilization.
setup_slack_ns -1.0791
hold_slack_ns 0.4573
slew_violations 0
cells 182
core_area_um2 6756.5
"""
FAST = """setup_slack_ns 0.2440
hold_slack_ns 0.1366
slew_violations 2
cells 182
core_area_um2 6756.5
"""
ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 84.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
"""
DRC = """violation type: Metal Spacing
\tsrcs: net:VDD net:p_ngt
\tbbox = (83.5900, 65.4450) - (83.8000, 65.4700) on Layer met3
violation type: Short
\tsrcs: net:n_d[1] net:VSS
\tbbox = (10.1, 2.2) - (10.3, 2.4) on Layer met1
violation type: Metal Spacing
\tsrcs: net:VDD net:sample_top
\tbbox = (83.5900, 27.3650) - (83.8000, 27.3900) on Layer met3
"""


@pytest.fixture
def files(tmp_path):
    def write(name, text):
        path = tmp_path / name
        path.write_text(text)
        return str(path)

    return write


def test_slack_of_one_corner(files):
    values = read_slack(files("slow.log", SLOW))
    assert values == {
        "setup_slack_ns": -1.0791,
        "hold_slack_ns": 0.4573,
        "slew_violations": 0,
        "cells": 182,
        "core_area_um2": 6756.5,
    }


def test_worst_corner_in_both_orders(files):
    slow, fast = files("slow.log", SLOW), files("fast.log", FAST)
    route, drc = files("route.log", ROUTE_LOG), files("drc.rpt", DRC)
    for order in ([f"slow={slow}", f"fast={fast}"], [f"fast={fast}", f"slow={slow}"]):
        result = figures(order, route, drc)
        assert result["setup_slack_ns"] == -1.0791
        assert result["hold_slack_ns"] == 0.1366
        assert result["setup_slack_slow_ns"] == -1.0791
        assert result["hold_slack_fast_ns"] == 0.1366
        assert result["slew_violations"] == 2
        assert result["route_violations"] == 3


def test_sessions_at_both_clock_rates(files):
    slow_28 = files("slow_28.log", SLOW.replace("-1.0791", "-0.5000").replace("slew_violations 0", "slew_violations 1"))
    fast_28 = files("fast_28.log", FAST.replace("0.1366", "0.0500"))
    sessions = [f"slow={files('slow.log', SLOW)}", f"slow_28mhz={slow_28}", f"fast={files('fast.log', FAST)}",
                f"fast_28mhz={fast_28}"]
    result = figures(sessions, files("route.log", ROUTE_LOG), files("drc.rpt", DRC))
    assert result["setup_slack_ns"] == -1.0791
    assert result["hold_slack_ns"] == 0.05
    assert result["setup_slack_slow_28mhz_ns"] == -0.5
    assert result["hold_slack_fast_28mhz_ns"] == 0.05
    assert result["slew_violations"] == 2


def test_sign_is_kept(files):
    text = SLOW.replace("setup_slack_ns -1.0791", "setup_slack_ns 1.0791")
    assert read_slack(files("slow.log", text))["setup_slack_ns"] == 1.0791
    assert read_slack(files("slow.log", SLOW))["setup_slack_ns"] == -1.0791


def test_last_router_count_is_taken(files):
    assert route_violations(files("route.log", ROUTE_LOG), files("drc.rpt", DRC)) == 3


def test_clean_route_with_empty_report(files):
    log = ROUTE_LOG.replace("= 3.", "= 0.")
    assert route_violations(files("route.log", log), files("drc.rpt", "")) == 0


@pytest.mark.parametrize(
    "log, report",
    [
        (ROUTE_LOG, None),
        (None, DRC),
        ("[INFO DRT-0195] Start 0th optimization iteration.\n", DRC),
        (ROUTE_LOG.replace("= 3.", "= 0."), DRC),
        (ROUTE_LOG, "3 violations\n"),
    ],
    ids=["report_missing", "log_missing", "no_count", "counts_disagree", "garbled_report"],
)
def test_route_faults_fail(files, tmp_path, log, report):
    route = files("route.log", log) if log is not None else str(tmp_path / "none.log")
    drc = files("drc.rpt", report) if report is not None else str(tmp_path / "none.rpt")
    with pytest.raises(FlowReportError):
        route_violations(route, drc)


@pytest.mark.parametrize(
    "text",
    [
        "",
        SLOW.replace("hold_slack_ns 0.4573\n", ""),
        SLOW.replace("-1.0791", "-1.07.91"),
        SLOW.replace("slew_violations 0\n", ""),
        SLOW.replace("slew_violations 0", "slew_violations 1.5"),
        SLOW.replace("slew_violations 0", "slew_violations -1"),
        SLOW.replace("-1.0791", "nan"),
        SLOW.replace("-1.0791", "1e+30"),
        SLOW + "setup_slack_ns 0.5\n",
        SLOW + "[ERROR STA-0337] port 'comp' not found.\n",
    ],
    ids=["empty", "no_hold", "garbled", "no_slew_count", "fractional_count", "negative_count", "nan", "unconstrained",
         "twice", "error"],
)
def test_bad_slack_log_fails(files, text):
    with pytest.raises(FlowReportError):
        read_slack(files("slow.log", text))


def test_missing_slack_log_fails(files, tmp_path):
    route, drc = files("route.log", ROUTE_LOG), files("drc.rpt", DRC)
    with pytest.raises(FlowReportError):
        figures([f"slow={tmp_path / 'none.log'}", f"fast={files('fast.log', FAST)}"], route, drc)


def test_corners_must_agree_on_size(files):
    route, drc = files("route.log", ROUTE_LOG), files("drc.rpt", DRC)
    fast = files("fast.log", FAST.replace("cells 182", "cells 181"))
    with pytest.raises(FlowReportError):
        figures([f"slow={files('slow.log', SLOW)}", f"fast={fast}"], route, drc)


def test_command_prints_figures_and_fails_on_error(files, tmp_path, capsys):
    slow, fast = files("slow.log", SLOW), files("fast.log", FAST)
    route, drc = files("route.log", ROUTE_LOG), files("drc.rpt", DRC)
    assert flow_figures.main(["--slack", f"slow={slow}", f"fast={fast}", "--route-log", route, "--drc-report", drc]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[:2] == ["setup_slack_ns = -1.0791", "hold_slack_ns = 0.1366"]
    assert "route_violations = 3" in printed
    assert "slew_violations = 2" in printed
    missing = str(tmp_path / "none.rpt")
    assert flow_figures.main(["--slack", f"slow={slow}", "--route-log", route, "--drc-report", missing]) == 1
