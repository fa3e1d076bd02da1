# ============================================================================
# flow_runs.py  stock flow report folders with known figures
# ============================================================================
import json

from measure.flow import DESIGN

SDC = """current_design sequencer
create_clock -name CLK -period 2500.0000 [get_ports {CLK}]
set_propagated_clock [get_clocks {CLK}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

# Figures of the sequencer's flow run on this machine, as its reports gave them
SLOW = {"setup": 1999.0972, "hold": 0.2773}
FAST = {"setup": 1999.6317, "hold": 0.1162}


def figures_report(slacks, unrouted=0):
    """Text of 6_figures.rpt, corners in the order of slacks."""
    lines = []
    for corner, values in slacks.items():
        lines.append(f"corner {corner}")
        lines += [f"{check} {value:.4f}" for check, value in values.items()]
    lines.append(f"unrouted_nets {unrouted}")
    return "\n".join(lines) + "\n"


def flow_run(folder, slacks=None, unrouted=0, drc=0, antenna=0, report=None, final=None,
             sdc=SDC):
    """A work folder as the flow leaves it, holding only what measure.flow reads.

    report replaces the text of 6_figures.rpt, and final the flow's worst
    setup and hold slack, which otherwise follow from slacks.
    """
    slacks = slacks or {"slow": dict(SLOW), "fast": dict(FAST)}
    reports = folder / "reports" / DESIGN
    logs = folder / "logs" / DESIGN
    results = folder / "results" / DESIGN
    for place in (reports, logs, results):
        place.mkdir(parents=True)
    (results / "6_1_fill.sdc").write_text(sdc)

    if report is None:
        report = figures_report(slacks, unrouted)
    (reports / "6_figures.rpt").write_text(report)

    route = {
        "detailedroute__route__net": 144,
        "detailedroute__route__drc_errors__iter:0": 57,
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
        "detailedroute__antenna__violating__pins": antenna,
    }
    (logs / "5_2_route.json").write_text(json.dumps(route, indent=2))

    if final is None:
        final = {check: min(values[check] for values in slacks.values())
                 for check in ("setup", "hold")}
    metrics = {
        "finish__timing__setup__ws": final["setup"],
        "finish__timing__hold__ws": final["hold"],
        "finish__timing__drv__setup_violation_count": 0,
    }
    (logs / "6_report.json").write_text(json.dumps(metrics, indent=2))
    return folder
