import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402

PASSING = {"route_violations": 0, "setup_slack_slow_ns": 0.1, "hold_slack_slow_ns": 0.05, "setup_slack_fast_ns": 0.3,
           "hold_slack_fast_ns": 0.02, "derate_pct": 5.0, "cells": 3000, "area_um2": 400.0, "power_tt_mw": 2.0}


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """The bench with the stock flow and the measurement sessions replaced by the figures given per top."""
    ran = []

    def run(figures):
        def flow(top, folder, through):
            ran.append(top)
            return {}

        def measure(top, folder):
            if isinstance(figures[top], Exception):
                raise figures[top]
            return dict(figures[top])

        monkeypatch.setattr(run_flow, "run_flow", flow)
        monkeypatch.setattr(run_flow, "measure", measure)
        code = run_flow.main(["--work", str(tmp_path)])
        return code, ran

    return run


def test_both_tops_worst(bench, capsys):
    code, ran = bench({"tx_logic": PASSING | {"setup_slack_slow_ns": 0.2, "hold_slack_fast_ns": 0.001},
                       "rx_logic": PASSING | {"setup_slack_slow_ns": 0.05, "hold_slack_fast_ns": 0.03}})
    figures = printed(capsys.readouterr().out)
    assert code == 0 and ran == ["tx_logic", "rx_logic"]
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.05)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.001)
    assert figures["tx_logic_cells"] == 3000 and figures["rx_logic_setup_slack_slow_ns"] == pytest.approx(0.05)


def test_stops_after_a_failing_top(bench, capsys):
    code, ran = bench({"tx_logic": PASSING | {"hold_slack_fast_ns": -0.012}, "rx_logic": PASSING})
    out, err = capsys.readouterr()
    figures = printed(out)
    assert code == 0 and ran == ["tx_logic"]
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.012)
    assert not any(name.startswith("rx_logic") for name in figures)
    assert "flow_hold_fast" in err and "rx_logic was not run" in err


def test_second_top_failing_is_measured(bench, capsys):
    code, ran = bench({"tx_logic": PASSING, "rx_logic": PASSING | {"route_violations": 7}})
    figures = printed(capsys.readouterr().out)
    assert code == 0 and ran == ["tx_logic", "rx_logic"]
    assert figures["route_violations"] == 7


def test_report_that_cannot_be_read(bench):
    code, ran = bench({"tx_logic": PASSING, "rx_logic": run_flow.reports.ReportError("garbled")})
    assert code == 1


def test_flow_error(bench, capsys):
    code, _ = bench({"tx_logic": run_flow.FlowError("make exited with 2"), "rx_logic": PASSING})
    assert code == 1 and "make exited with 2" in capsys.readouterr().err


def test_time_out_ends_the_tool(tmp_path):
    with pytest.raises(run_flow.FlowError, match="had not finished"):
        run_flow.run(["sleep", "30"], tmp_path / "sleep.log", tmp_path, 0.01)


def test_tool_that_fails(tmp_path):
    with pytest.raises(run_flow.FlowError, match="exited with 3"):
        run_flow.run(["sh", "-c", "exit 3"], tmp_path / "fail.log", tmp_path, 1)


def test_no_stock_flow(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(run_flow.FlowError, match="FLOW_HOME"):
        run_flow.make("tx_logic", tmp_path, "synth", tmp_path / "make.log")


def test_missing_final_database(tmp_path):
    with pytest.raises(run_flow.FlowError, match="left no"):
        run_flow.measure("tx_logic", tmp_path)
