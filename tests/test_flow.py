"""kaowake.flow reads the flow's reports (flow/run.sh); the flow itself is not run here.

The reports in tests/cases/flow_* are excerpts written in the formats of flow/timing.tcl and
the detailed router, with figures chosen for these tests.
"""

import os
import pathlib
import re
import subprocess

import pytest

from kaowake import flow

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def case(name):
    return str(CASES / name)


def test_known_answer():
    found = flow.figures([case("flow_timing_a_slow.rpt"), case("flow_timing_a_fast.rpt")],
                         case("flow_route.log"), case("flow_route_drc.rpt"))
    assert found == {"setup_slack_ns": 9.645, "hold_slack_ns": 0.157, "route_violations": 3}


@pytest.mark.parametrize("names", [
    ["flow_timing_a_slow.rpt", "flow_timing_a_fast.rpt"],
    ["flow_timing_a_fast.rpt", "flow_timing_a_slow.rpt"],
])
def test_setup_worst_at_slow_hold_worst_at_fast(names):
    found = flow.figures([case(name) for name in names], case("flow_route.log"), case("flow_route_drc.rpt"))
    assert (found["setup_slack_ns"], found["hold_slack_ns"]) == (9.645, 0.157)


@pytest.mark.parametrize("names", [
    ["flow_timing_b_slow.rpt", "flow_timing_b_fast.rpt"],
    ["flow_timing_b_fast.rpt", "flow_timing_b_slow.rpt"],
])
def test_setup_worst_at_fast_hold_worst_at_slow(names):
    found = flow.figures([case(name) for name in names], case("flow_route.log"), case("flow_route_drc.rpt"))
    assert (found["setup_slack_ns"], found["hold_slack_ns"]) == (8.731, -0.042)


def test_main_prints_the_three_figures(capsys):
    code = flow.main(["--route-log", case("flow_route.log"), "--drc-report", case("flow_route_drc.rpt"),
                      case("flow_timing_b_slow.rpt"), case("flow_timing_b_fast.rpt")])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 8.731", "hold_slack_ns = -0.042", "route_violations = 3"]


def test_clean_route():
    assert flow.route_violations("[INFO DRT-0199]   Number of violations = 0.\n"
                                 "[INFO DRT-0198] Complete detail routing.\n", "") == 0


@pytest.mark.parametrize("timing, route_log, drc, says", [
    (["flow_timing_garbled.rpt", "flow_timing_a_fast.rpt"], "flow_route.log", "flow_route_drc.rpt", "worst slack max"),
    (["flow_timing_a_slow.rpt", "flow_timing_unannotated.rpt"], "flow_route.log", "flow_route_drc.rpt", "_355_/X"),
    (["flow_timing_a_slow.rpt", "flow_timing_missing.rpt"], "flow_route.log", "flow_route_drc.rpt", "No such file"),
    (["flow_timing_a_slow.rpt"], "flow_route.log", "flow_route_drc.rpt", "corners timed: slow"),
    (["flow_timing_a_slow.rpt", "flow_timing_b_slow.rpt"], "flow_route.log", "flow_route_drc.rpt", "corners timed"),
    (["flow_timing_a_slow.rpt", "flow_timing_a_fast.rpt"], "flow_route_unfinished.log", "flow_route_drc.rpt",
     "did not complete"),
    (["flow_timing_a_slow.rpt", "flow_timing_a_fast.rpt"], "flow_route.log", "flow_route_missing.rpt", "DRC report"),
])
def test_unreadable_reports_fail(timing, route_log, drc, says, capsys):
    with pytest.raises(flow.ReportError, match=re.escape(says)):
        flow.figures([case(name) for name in timing], case(route_log), case(drc))
    # from the command line: an error, and no figure at all
    code = flow.main(["--route-log", case(route_log), "--drc-report", case(drc)] + [case(name) for name in timing])
    out, err = capsys.readouterr()
    assert code != 0 and out == "" and says in err


@pytest.mark.parametrize("line", ["worst slack max INF", "worst slack max 1e+30", "worst slack max nan",
                                  "worst slack max 9.6.4"])
def test_slack_that_is_no_number_fails(tmp_path, line):
    text = (CASES / "flow_timing_a_slow.rpt").read_text().replace("worst slack max 9.645", line)
    report = tmp_path / "slow.rpt"
    report.write_text(text)
    with pytest.raises(flow.ReportError):
        flow.figures([str(report), case("flow_timing_a_fast.rpt")], case("flow_route.log"), case("flow_route_drc.rpt"))


def test_route_count_must_agree_with_drc_report():
    drc = (CASES / "flow_route_drc.rpt").read_text()
    log = (CASES / "flow_route.log").read_text()
    with pytest.raises(flow.ReportError, match="lists 2"):
        flow.route_violations(log, drc.split("violation type: Short")[0])


def test_run_script_fails_without_its_flow(tmp_path):
    # a kit or flow that is not there stops the script with no figure on stdout
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"), KW_FLOW_OUT=str(tmp_path / "flow"))
    done = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "flow:" in done.stderr


def test_config_keeps_the_kits_limits():
    config = (ROOT / "flow" / "kw_selftest" / "config.mk").read_text()
    settings = dict(re.findall(r"(?m)^export (\w+) = (.*)$", config))
    assert int(settings["CTS_CLUSTER_SIZE"]) <= 8
    assert "decap" not in settings["FILL_CELLS"]
    assert settings["CORNERS"].split() == ["slow", "fast"]
    assert "OR_SEED" in settings
    die = [float(value) for value in settings["DIE_AREA"].split()]
    core = [float(value) for value in settings["CORE_AREA"].split()]
    assert min(core[2] - core[0], core[3] - core[1]) >= 100
    assert min(core[0] - die[0], core[1] - die[1], die[2] - core[2], die[3] - core[3]) >= 20
