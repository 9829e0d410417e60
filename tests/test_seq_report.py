"""Tests for flow/seq_report.py."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import seq_report  # noqa: E402

FINISH = """\
finish report_worst_slack
worst slack max 1.25
Corner: fast
  0.17   slack (MET)
Corner: slow
  6.07   slack (MET)
"""
SDC = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


def make_run(root, drc=0, antenna=0, setup=1.25, hold=0.17, finish=FINISH, sdc=SDC):
    for part in ("logs", "reports", "results"):
        (root / part / seq_report.RUN).mkdir(parents=True)
    logs = root / "logs" / seq_report.RUN
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))
    (root / "reports" / seq_report.RUN / "6_finish.rpt").write_text(finish)
    (root / "results" / seq_report.RUN / "6_1_fill.sdc").write_text(sdc)
    return root


def test_known_figures(tmp_path):
    print("checking figures of a clean run")
    figures = seq_report.summarise(make_run(tmp_path))
    assert figures == {"violations": 0, "setup_slack_ns": 1.25, "hold_slack_ns": 0.17}


def test_violations_add_and_slacks_keep_sign(tmp_path):
    print("checking DRC and antenna counts and negative slacks")
    figures = seq_report.summarise(make_run(tmp_path, drc=3, antenna=2, setup=-0.4, hold=-0.02))
    assert figures["violations"] == 5
    assert figures["setup_slack_ns"] == -0.4
    assert figures["hold_slack_ns"] == -0.02


def test_setup_and_hold_not_swapped(tmp_path):
    print("checking setup and hold in both orders")
    first = seq_report.summarise(make_run(tmp_path / "a", setup=2.0, hold=0.5))
    second = seq_report.summarise(make_run(tmp_path / "b", setup=0.5, hold=2.0))
    assert (first["setup_slack_ns"], first["hold_slack_ns"]) == (2.0, 0.5)
    assert (second["setup_slack_ns"], second["hold_slack_ns"]) == (0.5, 2.0)


def test_missing_report_fails(tmp_path, capsys):
    print("checking a missing report")
    root = make_run(tmp_path)
    (root / "logs" / seq_report.RUN / "6_report.json").unlink()
    assert seq_report.main([str(root)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_report_fails(tmp_path):
    print("checking garbled and incomplete reports")
    root = make_run(tmp_path)
    (root / "logs" / seq_report.RUN / "5_2_route.json").write_text("{oops")
    with pytest.raises(seq_report.ReportError, match="not JSON"):
        seq_report.summarise(root)
    root = make_run(tmp_path / "b")
    (root / "logs" / seq_report.RUN / "6_report.json").write_text(
        json.dumps({"finish__timing__setup__ws": "nan", "finish__timing__hold__ws": 0.1}))
    with pytest.raises(seq_report.ReportError, match="not a number"):
        seq_report.summarise(root)


def test_one_corner_or_no_derate_fails(tmp_path):
    print("checking a run with one corner or without derates")
    with pytest.raises(seq_report.ReportError, match="fast corner"):
        seq_report.summarise(make_run(tmp_path / "a", finish=FINISH.replace("Corner: fast", "")))
    with pytest.raises(seq_report.ReportError, match="late derate"):
        seq_report.summarise(make_run(tmp_path / "b", sdc="set_timing_derate -early 0.95\n"))


def test_output_lines(tmp_path, capsys):
    print("checking the printed figures")
    assert seq_report.main([str(make_run(tmp_path, setup=3.14159))]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "violations = 0" in out
    assert "setup_slack_ns = 3.142" in out
    assert "hold_slack_ns = 0.170" in out
