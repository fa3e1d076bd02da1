# ============================================================================
# dip.py  dip bench figures from both supply dips
# ============================================================================
"""Figures of the dip bench, read from the run folders in $SIGNOFF_DIR.

dip_done/dip.dat and dip_ramp/dip.dat each hold a whole-IP ramp in which
VDDA dips once, in DONE and in the middle of the ramp, and dip_vddd/dip.dat
one in which VDDD dips in the middle of the ramp. The dip lasts from the
supply's first fall below DIP_FRACTION of its level to its return to within
5% of its level before the dip. rise_mv is the largest rise of VSOFT,
within one clock period after the dip, above its value at the end of the
dip. restart_clocks counts the clock edges from the RELEASE edge of the
ramp that follows the dip to its DONE edge, 101 for a full ramp. final_mv
is VSOFT 20 us after that DONE edge. Each is the worst of the three dips.

    python3 -m measure.dip [FOLDER]
"""
import sys

import numpy as np

from measure.ramp import edge_before, midpoint
from measure.waveform import (MeasureError, check_time, crossings, each_run, report,
                              run_tables, value_at)

# each run and the supply that dips in it
CASES = {"done": "vdda", "ramp": "vdda", "vddd": "vddd"}
COLUMNS = ["time", "vsoft", "clk", "release", "done", "vdda", "vddd"]
DIP_FRACTION = 0.8
RECOVERED = 0.95
AFTER_DONE = 20e-6
NOMINAL = 0.8
FULL_RAMP = 101


def dip_window(time, supply):
    """Start and end of the first dip of a supply after power-up.

    The supply's level is its median over the run, which the dip and the
    power-up are too short to move.
    """
    level = float(np.median(supply))
    if level <= 0:
        raise MeasureError("the supply never rises")
    up = np.nonzero(supply > DIP_FRACTION * level)[0]
    if len(up) == 0:
        raise MeasureError("the supply never rises above the dip level")
    falls = crossings(time[up[0]:], supply[up[0]:], DIP_FRACTION * level, rising=False)
    if len(falls) == 0:
        raise MeasureError("the supply never dips")
    before = value_at(time, supply, falls[0] - 0.2e-6)
    back = crossings(time, supply, RECOVERED * before)
    back = back[back > falls[0]]
    if len(back) == 0:
        raise MeasureError("the supply never returns after the dip")
    return falls[0], back[0]


def one_dip(table, supply="vdda"):
    time, vsoft = table["time"], table["vsoft"]
    check_time(time)
    start, end = dip_window(time, table[supply])
    edges = crossings(time, table["clk"], midpoint(table["clk"], "CLK"))
    if len(edges) < 2:
        raise MeasureError("the clock never runs")
    period = float(np.median(np.diff(edges)))
    reference = value_at(time, vsoft, end)
    window = (time > end) & (time <= end + period)
    if not np.any(window) or time[-1] < end + period:
        raise MeasureError("the run ends within a clock of the dip")
    rise = max(0.0, float(np.max(vsoft[window])) - reference)

    after = time > end
    later = {name: table[name][after] for name in COLUMNS}
    try:
        release = edge_before(later["time"], edges[edges > end], later["release"], "RELEASE")
        done = edge_before(later["time"], edges[edges > end], later["done"], "DONE")
    except MeasureError as error:
        raise MeasureError(f"after the dip: {error}") from None
    return {
        "rise": rise,
        "clocks": done - release,
        "final": value_at(time, vsoft, edges[edges > end][done] + AFTER_DONE),
    }


def measure(tables):
    if len(tables) != len(CASES):
        raise MeasureError(f"{len(tables)} runs, the bench makes {len(CASES)}")
    runs = list(zip(tables, CASES.values()))
    results = each_run([f"dip_{case}" for case in CASES], runs, lambda run: one_dip(*run))
    return {
        "rise_mv": max(result["rise"] for result in results) * 1e3,
        "restart_clocks": float(max((result["clocks"] for result in results),
                                    key=lambda clocks: abs(clocks - FULL_RAMP))),
        "final_mv": max((result["final"] for result in results),
                        key=lambda value: abs(value - NOMINAL)) * 1e3,
    }


def main(argv):
    runs = [f"dip_{case}" for case in CASES]
    return report("dip", argv, "",
                  lambda folder: measure(run_tables(folder, runs, "dip.dat", COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
