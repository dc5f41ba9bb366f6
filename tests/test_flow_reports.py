# Tests of the flow bench's report reading

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "bench.py"
SPEC = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CORNER_REPORT = """\
# Written by flow/corner_slack.tcl in the final stage of the ORFS run
corner slow setup_ns 6.5519 hold_ns 0.3279
corner fast setup_ns 7.3187 hold_ns 0.0926
"""

DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:_127_
\tbbox = (79.1000, 65.6200) - (79.3000, 65.7300) on Layer Metal2
violation type: Short
\tsrcs: net:_127_ net:_130_
\tbbox = (79.0950, 65.6200) - (79.3000, 65.7300) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:clknet_0_clk
\tbbox = (12.0000, 30.0000) - (12.2000, 30.4200) on Layer Metal3
"""

SIM_OUTPUT = """\
sar bench: reset test
sar bench: dark offsets
FAIL dark calibration did not finish cleanly: offset 1.41 uA, code 33, half 1, done 0, err 1
cases = 179
light_stop_residual_ua = 0.85
failures = 1
unknown_outputs = 0
tb/rx_cal_tb.sv:233: $finish called at 150656000 (1ps)
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# Corner report

def test_corner_slack_known_answer(tmp_path):
    slack = bench.read_corner_slack(write(tmp_path, "corners.rpt", CORNER_REPORT))
    assert slack == {"slow": (6.5519, 0.3279), "fast": (7.3187, 0.0926)}


def test_worst_slack_takes_each_minimum_in_either_order():
    metrics = {"finish__timing__setup__ws": -0.25, "finish__timing__hold__ws": -0.04}
    slow_first = {"slow": (-0.25, 0.31), "fast": (1.5, -0.04)}
    fast_first = {"fast": (1.5, -0.04), "slow": (-0.25, 0.31)}
    assert bench.worst_slack(slow_first, metrics) == (-0.25, -0.04)
    assert bench.worst_slack(fast_first, metrics) == (-0.25, -0.04)

    metrics = {"finish__timing__setup__ws": 0.75, "finish__timing__hold__ws": 0.02}
    assert bench.worst_slack({"slow": (2.0, 0.02), "fast": (0.75, 0.4)}, metrics) == (0.75, 0.02)
    assert bench.worst_slack({"slow": (0.75, 0.4), "fast": (2.0, 0.02)}, metrics) == (0.75, 0.02)


def test_worst_slack_disagreeing_with_metrics_fails():
    slack = {"slow": (6.5519, 0.3279), "fast": (7.3187, 0.0926)}
    with pytest.raises(bench.ReportError, match="hold"):
        bench.worst_slack(slack, {"finish__timing__setup__ws": 6.5519, "finish__timing__hold__ws": 0.1852})
    with pytest.raises(bench.ReportError, match="setup"):
        bench.worst_slack(slack, {"finish__timing__setup__ws": 3.27, "finish__timing__hold__ws": 0.0926})


def test_corner_report_missing_fails(tmp_path):
    with pytest.raises(bench.ReportError, match="cannot read"):
        bench.read_corner_slack(tmp_path / "absent.rpt")


def test_corner_report_without_fast_corner_fails(tmp_path):
    text = CORNER_REPORT.replace("corner fast", "corner typ")
    with pytest.raises(bench.ReportError, match="fast"):
        bench.read_corner_slack(write(tmp_path, "corners.rpt", text))


@pytest.mark.parametrize("line", [
    "corner slow setup_ns 6.5519",
    "corner slow setup_ns six hold_ns 0.3279",
    "corner slow setup_ns nan hold_ns 0.3279",
    "corner slow setup_ns 1000000000000000019884624838656.0000 hold_ns 0.3279",
    "worst slack max 6.55",
])
def test_corner_report_garbled_fails(tmp_path, line):
    text = CORNER_REPORT.replace("corner slow setup_ns 6.5519 hold_ns 0.3279", line)
    with pytest.raises(bench.ReportError):
        bench.read_corner_slack(write(tmp_path, "corners.rpt", text))


def test_corner_report_repeated_corner_fails(tmp_path):
    text = CORNER_REPORT + "corner slow setup_ns 1.0 hold_ns 1.0\n"
    with pytest.raises(bench.ReportError, match="twice"):
        bench.read_corner_slack(write(tmp_path, "corners.rpt", text))


# Metrics files

def test_metrics_known_answer(tmp_path):
    path = write(tmp_path, "5_2_route.json", json.dumps({
        "detailedroute__route__drc_errors": 3,
        "detailedroute__antenna__violating__nets": 2,
        "detailedroute__route__wirelength": 4210,
    }))
    values = bench.read_metrics(path, ["detailedroute__route__drc_errors",
                                       "detailedroute__antenna__violating__nets"])
    assert values == {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}


def test_metrics_missing_key_fails(tmp_path):
    path = write(tmp_path, "5_2_route.json", json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(bench.ReportError, match="antenna"):
        bench.read_metrics(path, ["detailedroute__route__drc_errors",
                                  "detailedroute__antenna__violating__nets"])


@pytest.mark.parametrize("text", [
    '{"finish__timing__setup__ws": "N/A"}',
    '{"finish__timing__setup__ws": null}',
    '{"finish__timing__setup__ws": true}',
    '{"finish__timing__setup__ws": Infinity}',
    '{"finish__timing__setup__ws": 6.55',
    '["finish__timing__setup__ws", 6.55]',
    "",
])
def test_metrics_garbled_fails(tmp_path, text):
    with pytest.raises(bench.ReportError):
        bench.read_metrics(write(tmp_path, "6_report.json", text), ["finish__timing__setup__ws"])


def test_metrics_missing_file_fails(tmp_path):
    with pytest.raises(bench.ReportError, match="cannot read"):
        bench.read_metrics(tmp_path / "6_report.json", ["finish__timing__setup__ws"])


# Detailed router's DRC report

def test_drc_known_answer(tmp_path):
    assert bench.count_drc(write(tmp_path, "5_route_drc.rpt", DRC_REPORT)) == 3


def test_drc_clean_route_is_empty(tmp_path):
    assert bench.count_drc(write(tmp_path, "5_route_drc.rpt", "")) == 0


def test_drc_missing_report_fails(tmp_path):
    with pytest.raises(bench.ReportError, match="cannot read"):
        bench.count_drc(tmp_path / "5_route_drc.rpt")


def test_drc_garbled_report_fails(tmp_path):
    text = DRC_REPORT.replace("violation type: Short", "violation tpye: Short")
    with pytest.raises(bench.ReportError, match="unreadable"):
        bench.count_drc(write(tmp_path, "5_route_drc.rpt", text))


# Gate-level bench printout

def test_sim_figures_known_answer():
    figures = bench.read_sim_figures(SIM_OUTPUT)
    assert figures["failures"] == 1
    assert figures["unknown_outputs"] == 0
    assert figures["cases"] == 179
    assert figures["light_stop_residual_ua"] == pytest.approx(0.85)


def test_sim_without_failures_line_fails():
    text = SIM_OUTPUT.replace("failures = 1\n", "")
    with pytest.raises(bench.ReportError, match="failures"):
        bench.read_sim_figures(text)


def test_sim_garbled_figure_fails():
    text = SIM_OUTPUT.replace("unknown_outputs = 0", "unknown_outputs = x")
    with pytest.raises(bench.ReportError, match="unknown_outputs"):
        bench.read_sim_figures(text)
