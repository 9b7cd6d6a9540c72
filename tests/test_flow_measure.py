import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# SLACK
def test_known_slacks_of_one_corner():
    assert run_flow.corner_slacks(case("slow_sta.rpt")) == (28.7304, 0.3434)
    assert run_flow.corner_slacks(case("fast_sta.rpt")) == (36.0246, 0.1255)


def test_worst_setup_at_slow_and_worst_hold_at_fast():
    reports = {"slow": case("slow_sta.rpt"), "fast": case("fast_sta.rpt")}
    assert run_flow.worst_slacks(reports) == (28.7304, 0.1255)


def test_worst_of_both_at_fast_and_negative_slack_kept():
    reports = {"slow": case("slow_sta.rpt"), "fast": case("fast_failing_sta.rpt")}
    assert run_flow.worst_slacks(reports) == (-2.5, -0.031)


def test_worst_of_both_at_slow():
    slow = case("slow_sta.rpt").replace("max 28.7304", "max 7.5").replace("min 0.3434", "min 0.05")
    assert run_flow.worst_slacks({"slow": slow, "fast": case("fast_sta.rpt")}) == (7.5, 0.05)


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="no timing report for corner fast"):
        run_flow.worst_slacks({"slow": case("slow_sta.rpt")})


def test_missing_hold_line_fails_and_names_the_corner():
    with pytest.raises(FlowError, match="fast corner: no 'worst slack min' line"):
        run_flow.worst_slacks({"slow": case("slow_sta.rpt"), "fast": case("no_hold_sta.rpt")})


def test_unconstrained_design_fails():
    with pytest.raises(FlowError, match="garbled"):
        run_flow.corner_slacks(case("unconstrained_sta.rpt"))
    with pytest.raises(FlowError, match="no constrained path"):
        run_flow.parse_slack("worst slack max 1e+30\n", "max")


def test_garbled_or_repeated_slack_fails():
    with pytest.raises(FlowError, match="garbled"):
        run_flow.parse_slack("worst slack max 1.2 ns\n", "max")
    with pytest.raises(FlowError, match="2 times"):
        run_flow.parse_slack("worst slack min 0.1\nworst slack min 0.2\n", "min")


def test_empty_report_fails():
    with pytest.raises(FlowError, match="no 'worst slack max' line"):
        run_flow.corner_slacks("")


# ROUTE
def test_known_violation_count():
    assert run_flow.route_violations(case("route_drc_two.rpt"), case("route_two.log")) == 2


def test_empty_report_is_clean_when_the_log_agrees():
    assert run_flow.route_violations("", case("route_clean.log")) == 0


def test_report_and_log_that_disagree_fail():
    with pytest.raises(FlowError, match="DRC report has 2 violations, the routing log 0"):
        run_flow.route_violations(case("route_drc_two.rpt"), case("route_clean.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="garbled DRC report"):
        run_flow.route_violations(case("route_drc_garbled.rpt"), case("route_clean.log"))


def test_routing_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no 'Number of violations' line"):
        run_flow.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(FlowError, match="no route DRC report"):
        run_flow.read(tmp_path / "5_route_drc.rpt", "route DRC report")


# CONFIGURATION
def test_corner_libraries_come_from_the_config():
    libs = run_flow.corner_libs((ROOT / "flow" / "config.mk").read_text())
    assert libs == {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def test_config_without_a_fast_library_fails():
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        run_flow.corner_libs("export SLOW_LIB_FILES = $(TRIM_LIB_DIR)/a.lib\n")


# FAILURES OF THE RUN
# The work folder is a temporary one, so these tests leave build/flow/ alone.
def fake_flow(tmp_path, monkeypatch, recipe):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(f"all:\n\t{recipe}\n")
    monkeypatch.setattr(run_flow, "WORK", tmp_path / "work")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setattr(sys, "argv", ["run_flow.py"])


def test_failing_flow_fails(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "@echo stage 5_2_route failed; exit 3")
    with pytest.raises(FlowError, match="the flow failed with exit 2"):
        run_flow.main()
    assert "stage 5_2_route failed" in (tmp_path / "work" / "flow.log").read_text()


def test_flow_without_a_final_layout_fails(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "@true")
    with pytest.raises(FlowError, match="no final layout"):
        run_flow.main()


def test_stale_results_are_removed_before_the_run(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "@true")
    stale = tmp_path / "work" / "results" / "sky130hd" / "dectrimxtal_trim" / "base" / "6_final.odb"
    stale.parent.mkdir(parents=True)
    stale.write_text("from an earlier run")
    with pytest.raises(FlowError, match="no final layout"):
        run_flow.main()


def test_unset_flow_home_exits_non_zero_with_nothing_on_stdout():
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "FLOW_HOME" in done.stderr
