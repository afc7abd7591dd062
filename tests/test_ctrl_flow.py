# ------------------------------------------------------------------
# test_ctrl_flow.py  --  flow report readers and testbench runner
# ------------------------------------------------------------------
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ctrl_flow = load("ctrl_flow", "flow/ctrl_flow.py")
runner = load("tb_run", "tb/run.py")

FINISH = "Corner: fast\n  0.13 slack (MET)\nCorner: slow\n  24.92 slack (MET)\n"
DRC = "violation type: Short\n\tsrcs: net1 net2\nviolation type: Metal Spacing\n\tsrcs: net3\n"


# ------------------------------------------------------------------
# Flow reports
# ------------------------------------------------------------------
def test_known_slack_and_drc(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"finish__timing__setup__ws": 24.9204, "finish__timing__hold__ws": -0.05}))
    metrics = ctrl_flow.read_metrics(report)
    assert ctrl_flow.metric(metrics, "finish__timing__setup__ws", "report") == pytest.approx(24.9204)
    assert ctrl_flow.metric(metrics, "finish__timing__hold__ws", "report") == pytest.approx(-0.05)

    drc = tmp_path / "drc.rpt"
    drc.write_text(DRC)
    assert ctrl_flow.routing_drc({"detailedroute__route__drc_errors": 2}, drc) == 2
    drc.write_text("")
    assert ctrl_flow.routing_drc({"detailedroute__route__drc_errors": 0}, drc) == 0


def test_drc_count_disagreeing_with_report_fails(tmp_path):
    drc = tmp_path / "drc.rpt"
    drc.write_text(DRC)
    with pytest.raises(ctrl_flow.FlowError, match="lists 2"):
        ctrl_flow.routing_drc({"detailedroute__route__drc_errors": 0}, drc)


def test_both_corners_required(tmp_path):
    finish = tmp_path / "6_finish.rpt"
    finish.write_text(FINISH)
    ctrl_flow.corners_reported(finish)
    finish.write_text(FINISH.replace("Corner: fast", "Corner: typ"))
    with pytest.raises(ctrl_flow.FlowError, match="fast"):
        ctrl_flow.corners_reported(finish)


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(ctrl_flow.FlowError, match="missing"):
        ctrl_flow.read_metrics(tmp_path / "absent.json")
    with pytest.raises(ctrl_flow.FlowError, match="missing"):
        ctrl_flow.count_drc(tmp_path / "absent.rpt")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"finish__timing__setup__ws": 24.9')
    with pytest.raises(ctrl_flow.FlowError, match="not valid JSON"):
        ctrl_flow.read_metrics(garbled)
    with pytest.raises(ctrl_flow.FlowError, match="hold__ws"):
        ctrl_flow.metric({"finish__timing__setup__ws": 1.0}, "finish__timing__hold__ws", "report")


# ------------------------------------------------------------------
# Testbench runner
# ------------------------------------------------------------------
def test_reset_test_runs(tmp_path, capsys):
    assert runner.run("ctrl_reset", tmp_path) == 0
    assert "unknown_outputs = 0" in capsys.readouterr().out


def test_missing_figure_line_fails(tmp_path, monkeypatch):
    bench = dict(runner.BENCHES["ctrl_reset"], figures=["unknown_inputs"])
    monkeypatch.setitem(runner.BENCHES, "ctrl_reset", bench)
    assert runner.run("ctrl_reset", tmp_path) == 1


def test_compile_error_fails(tmp_path, monkeypatch):
    bench = dict(runner.BENCHES["ctrl_reset"], sources=["tb/ctrl_reset.sv"])
    monkeypatch.setitem(runner.BENCHES, "ctrl_reset", bench)
    assert runner.run("ctrl_reset", tmp_path) == 1
