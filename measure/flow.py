# ============================================================================
# flow.py  flow bench figures from the stock flow's reports
# ============================================================================
"""Figures of the flow bench, read from one run of the stock flow.

    python3 -m measure.flow WORK_HOME
"""
import json
import math
import pathlib
import re
import sys

from measure.waveform import MeasureError

DESIGN = pathlib.Path("ihp-sg13g2", "sequencer", "base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINAL_METRICS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
DERATE = {"early": 0.95, "late": 1.05}
DERATE_LINE = re.compile(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$")

# The flow's metrics keep five significant figures
AGREEMENT_NS = 0.01
AGREEMENT_SHARE = 1e-4


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def count(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"{where}: {value!r} is not a count")
    if not math.isfinite(value) or value < 0 or value != int(value):
        raise MeasureError(f"{where}: {value!r} is not a count")
    return int(value)


def read_figures_report(path):
    """Setup and hold slack of each corner, and the unrouted nets, from the
    report that flow/final_figures.tcl writes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    slacks = {}
    unrouted = None
    corner = None
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{line_number}"
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{where}: unreadable line {line!r}")
        key, value = fields
        if key == "corner":
            if value in slacks:
                raise MeasureError(f"{where}: corner {value} given twice")
            corner = value
            slacks[corner] = {}
        elif key in CHECKS:
            if corner is None:
                raise MeasureError(f"{where}: {key} slack before any corner")
            if key in slacks[corner]:
                raise MeasureError(f"{where}: {key} slack of {corner} given twice")
            slacks[corner][key] = number(value, where)
        elif key == "unrouted_nets":
            if unrouted is not None:
                raise MeasureError(f"{where}: unrouted nets given twice")
            unrouted = count(number(value, where), where)
        else:
            raise MeasureError(f"{where}: unreadable line {line!r}")

    for corner in CORNERS:
        missing = [check for check in CHECKS if check not in slacks.get(corner, {})]
        if missing:
            raise MeasureError(f"{path}: no {' or '.join(missing)} slack at corner {corner}")
    if unrouted is None:
        raise MeasureError(f"{path}: no count of unrouted nets")
    return slacks, unrouted


def read_metrics(path, names):
    """Named numbers from one of the flow's metrics files."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise MeasureError(f"{path}: not a table of metrics")
    values = {}
    for name in names:
        if name not in metrics:
            raise MeasureError(f"{path}: no {name}")
        value = metrics[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is {value!r}, not a number")
        values[name] = value
    return values


def check_derate(path):
    """The SDC that the final report reads must hold the 5% derate."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    found = {}
    for line in path.read_text().splitlines():
        match = DERATE_LINE.match(line.strip())
        if match:
            found[match[1]] = number(match[2], path)
    for side, factor in DERATE.items():
        if side not in found:
            raise MeasureError(f"{path}: no {side} derate")
        if abs(found[side] - factor) > 1e-6:
            raise MeasureError(f"{path}: {side} derate {found[side]}, not {factor}")


def measure(work):
    """violations, slack_slow_ns and slack_fast_ns of the run in work."""
    work = pathlib.Path(work)
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    check_derate(work / "results" / DESIGN / "6_1_fill.sdc")
    slacks, unrouted = read_figures_report(reports / "6_figures.rpt")
    route = read_metrics(logs / "5_2_route.json", ROUTE_METRICS)
    final = read_metrics(logs / "6_report.json", FINAL_METRICS.values())

    # The corner report must agree with the flow's own worst slack
    for check, name in FINAL_METRICS.items():
        worst = min(slacks[corner][check] for corner in CORNERS)
        allowed = max(AGREEMENT_NS, AGREEMENT_SHARE * abs(worst))
        if abs(worst - final[name]) > allowed:
            raise MeasureError(f"worst {check} slack {worst:.4f} ns of the corner report "
                               f"differs from {name} = {final[name]}")

    violations = unrouted + sum(count(route[name], f"{logs / '5_2_route.json'}: {name}")
                                for name in ROUTE_METRICS)
    return {
        "violations": violations,
        "slack_slow_ns": min(slacks["slow"].values()),
        "slack_fast_ns": min(slacks["fast"].values()),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.flow WORK_HOME", file=sys.stderr)
        return 2
    try:
        figures = measure(argv[1])
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {figures['violations']}")
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
