#!/usr/bin/env python3
# rx_cal flow bench

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RUN = "ihp-sg13g2/rx_cal/base"
REPORTS = WORK / "reports" / RUN
LOGS = WORK / "logs" / RUN
RESULTS = WORK / "results" / RUN
CORNERS = ("slow", "fast")

# The corner report rounds to 0.1 ps
SLACK_TOLERANCE_NS = 1e-3

# OpenSTA reports a slack of about 1e30 where no path is constrained
UNTIMED_NS = 1e3

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
CORNER_LINE = re.compile(r"^corner (\S+) setup_ns (\S+) hold_ns (\S+)$")


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not a finite number")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path, keys):
    """Values of the named keys in one of the flow's metrics files."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics table")
    values = {}
    for key in keys:
        if key not in metrics:
            raise ReportError(f"{path} has no {key}")
        if isinstance(metrics[key], bool) or not isinstance(metrics[key], (int, float)):
            raise ReportError(f"{path}: {key} is {metrics[key]!r}, not a number")
        values[key] = number(metrics[key], f"{path}: {key}")
    return values


def read_corner_slack(path, corners=CORNERS):
    """Setup and hold slack of each corner, from the corner report."""
    slack = {}
    for line in read_text(path).splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}: unreadable line '{line}'")
        corner, setup, hold = match.groups()
        if corner in slack:
            raise ReportError(f"{path}: corner {corner} appears twice")
        slack[corner] = (number(setup, f"{path}: {corner} setup"), number(hold, f"{path}: {corner} hold"))
    missing = [corner for corner in corners if corner not in slack]
    if missing:
        raise ReportError(f"{path} has no line for corner {', '.join(missing)}")
    for corner, values in slack.items():
        if max(abs(value) for value in values) >= UNTIMED_NS:
            raise ReportError(f"{path}: corner {corner} has no constrained path")
    return slack


def count_drc(path):
    """Violations in the detailed router's DRC report; a clean route leaves it empty."""
    count = 0
    for line in read_text(path).splitlines():
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            count += 1
        elif not (text.startswith("srcs:") or text.startswith("bbox =") or text.startswith("comment:")):
            raise ReportError(f"{path}: unreadable line '{line}'")
    return count


def read_sim_figures(text, needed=("failures", "unknown_outputs")):
    """Figures that the self-checking bench prints as name = number."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = number(match.group(2), f"bench figure {match.group(1)}")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ReportError(f"the bench printed no {', '.join(missing)}")
    return figures


def worst_slack(corner_slack, metrics):
    """Worst setup and hold over the corners, checked against the flow's own metrics."""
    setup = min(value[0] for value in corner_slack.values())
    hold = min(value[1] for value in corner_slack.values())
    for name, value, key in (("setup", setup, "finish__timing__setup__ws"),
                             ("hold", hold, "finish__timing__hold__ws")):
        if abs(value - metrics[key]) > SLACK_TOLERANCE_NS:
            raise ReportError(f"worst {name} slack {value} ns of the corner report "
                              f"disagrees with {key} = {metrics[key]}")
    return setup, hold


def show(name, value):
    text = f"{value:.4f}" if isinstance(value, float) and not value.is_integer() else f"{int(value)}"
    print(f"{name} = {text}", flush=True)


def run_gate_level():
    """Run the self-checking bench on the routed netlist and return its figures."""
    netlist = RESULTS / "6_final.v"
    models = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "verilog" / "sg13g2_stdcell.v"
    for path in (netlist, models):
        if not path.is_file():
            raise ReportError(f"{path} is missing")
    folder = WORK / "gate"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "rx_cal_tb.vvp"
    print(f"flow: gate-level bench on {netlist.relative_to(ROOT)}", flush=True)

    # Keep the compiler's notes on the models' specify blocks out of the bench's printout
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(netlist), str(models),
                               str(ROOT / "tb" / "rx_cal_tb.sv")],
                              capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        print(compiled.stderr, file=sys.stderr)
        raise ReportError("iverilog failed on the gate-level netlist")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "sim.log").write_text(simulated.stdout + simulated.stderr)
    for line in simulated.stdout.splitlines():
        if line.startswith("FAIL"):
            print(f"gate: {line}", flush=True)
    if simulated.returncode != 0:
        print(simulated.stderr, file=sys.stderr)
        raise ReportError(f"vvp exited with {simulated.returncode}")
    return read_sim_figures(simulated.stdout)


def main():
    if not os.environ.get("FLOW_HOME"):
        print("flow: FLOW_HOME is not set", file=sys.stderr)
        return 1
    if subprocess.run(["bash", str(ROOT / "flow" / "run.sh")]).returncode != 0:
        print("flow: the ORFS run failed", file=sys.stderr)
        return 1

    try:
        # Slack at both corners, after extraction
        print(f"flow: reading reports from {REPORTS.relative_to(ROOT)} and {LOGS.relative_to(ROOT)}", flush=True)
        corner_slack = read_corner_slack(REPORTS / "6_corner_slack.rpt")
        metrics = read_metrics(LOGS / "6_report.json", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
        setup, hold = worst_slack(corner_slack, metrics)
        for corner in CORNERS:
            show(f"setup_slack_{corner}_ns", corner_slack[corner][0])
            show(f"hold_slack_{corner}_ns", corner_slack[corner][1])

        # Routing DRC and antenna checks of the routed design
        route = read_metrics(LOGS / "5_2_route.json", ["detailedroute__route__drc_errors",
                                                       "detailedroute__antenna__violating__nets"])
        drc = count_drc(REPORTS / "5_route_drc.rpt")
        if drc != route["detailedroute__route__drc_errors"]:
            raise ReportError(f"5_route_drc.rpt lists {drc} violations but the route metrics "
                              f"say {route['detailedroute__route__drc_errors']:.0f}")
        antenna = route["detailedroute__antenna__violating__nets"]

        gate = run_gate_level()
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    show("setup_slack_ns", setup)
    show("hold_slack_ns", hold)
    show("drc_violations", drc)
    show("antenna_violations", antenna)
    show("violations", drc + antenna)
    for name, value in gate.items():
        show(f"gate_{name}", value)

    if gate["failures"] != 0 or gate["unknown_outputs"] != 0:
        print("flow: the gate-level bench failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
