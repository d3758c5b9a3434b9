import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)
FlowError = run_flow.FlowError

# Three routing violations and one antenna net in the excerpts
EXPECTED = {
    "violations": 4,
    "setup_slack_ns": 9.4847,
    "setup_slack_slow_ns": 9.4847,
    "setup_slack_fast_ns": 9.7523,
    "hold_slack_ns": -0.0312,
    "hold_slack_slow_ns": 0.6457,
    "hold_slack_fast_ns": -0.0312,
    "cells_without_fill_tap": 108,
    "area_um2": 1139.0,
    "power_slow_uw": 22.1,
    "power_fast_uw": 31.1,
}

CASE_FILES = ["logs/5_2_route.log", "logs/6_report.log", "reports/5_route_drc.rpt",
              "reports/6_finish.rpt", "reports/6_corner_slow.rpt", "reports/6_corner_fast.rpt"]

GARBLED = {
    "drc_entry_lost": ("reports/5_route_drc.rpt",
                       "violation type: Short\n\tsrcs: net:_012_", "\tsrcs: net:_012_"),
    "no_drc_count": ("logs/5_2_route.log", "[INFO DRT-0199]", "[INFO DRT-0200]"),
    "no_antenna_count": ("logs/5_2_route.log", "[INFO ANT-0002]", "[INFO ANT-0003]"),
    "infinite_slack": ("reports/6_corner_fast.rpt", "worst slack min -0.0312",
                       "worst slack min INF"),
    "slack_unreadable": ("reports/6_corner_slow.rpt", "worst slack max 9.4847",
                         "worst slack max 9.48.47"),
    "slack_twice": ("reports/6_corner_slow.rpt", "worst slack min 0.6457",
                    "worst slack min 0.6457\nworst slack min 0.7"),
    "no_hold_line": ("reports/6_corner_fast.rpt", "worst slack min -0.0312\n", ""),
    "cell_total_unreadable": ("logs/6_report.log", "Total                                   376",
                              "Total                                  many"),
    "no_tap_row": ("logs/6_report.log", "  Tap cell                                 30      37.54\n",
                   ""),
    "area_unreadable": ("logs/6_report.log", "Design area 1139 um^2", "Design area 11e9e um^2"),
    "no_fast_power": ("reports/6_finish.rpt", "Corner: fast", "Corner: typical"),
    "no_power_section": ("reports/6_finish.rpt", "report_power", "report_energy"),
}


def case_copy(tmp_path):
    shutil.copytree(CASES, tmp_path / "flow")
    return tmp_path / "flow"


# KNOWN ANSWER
def test_case_figures():
    figures = run_flow.figures(CASES / "logs", CASES / "reports")
    assert list(figures) == list(EXPECTED)
    for name, wanted in EXPECTED.items():
        assert figures[name] == pytest.approx(wanted, abs=1e-9), name


def test_clean_route_has_no_violations(tmp_path):
    folder = case_copy(tmp_path)
    route_log = folder / "logs" / "5_2_route.log"
    text = route_log.read_text().replace("violations = 3.", "violations = 0.")
    route_log.write_text(text.replace("Found 1 net violations", "Found 0 net violations"))
    (folder / "reports" / "5_route_drc.rpt").write_text("")
    assert run_flow.figures(folder / "logs", folder / "reports")["violations"] == 0


# MISSING OR GARBLED REPORTS
@pytest.mark.parametrize("name", CASE_FILES)
def test_missing_report_fails(tmp_path, name):
    folder = case_copy(tmp_path)
    (folder / name).unlink()
    with pytest.raises(FlowError):
        run_flow.figures(folder / "logs", folder / "reports")


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_report_fails(tmp_path, case):
    name, old, new = GARBLED[case]
    folder = case_copy(tmp_path)
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(FlowError):
        run_flow.figures(folder / "logs", folder / "reports")


# EXIT STATUS
def test_missing_figures_exit_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run_flow, "WORK", tmp_path / "empty")
    monkeypatch.setattr("sys.argv", ["run_flow.py", "--reports-only"])
    assert run_flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err


def test_failed_flow_exits_nonzero(tmp_path, monkeypatch, capsys):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n\t@echo synthesis stopped\n\t@exit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setattr(run_flow, "WORK", tmp_path / "work")
    monkeypatch.setattr("sys.argv", ["run_flow.py", "--cores", "1"])
    assert run_flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "failed with status 2" in captured.err
    assert "synthesis stopped" in captured.err
