# ============================================================================
# dip.py  dip bench figures from every supply dip
# ============================================================================
"""Figures of the dip bench, read from the run folders in $SIGNOFF_DIR.

dip_vdda/dip.dat holds a whole-IP run in which VDDA dips twice, first in
the middle of the ramp and then in DONE after the restarted ramp.
dip_vddd/dip.dat holds one in which VDDD dips once in the middle of the
ramp. CASES lists the dips of each run in time order, and a run with any
other dips fails.

A dip lasts from the supply's fall below DIP_FRACTION of its level to its
return to within 5% of its level before the dip. For each dip, rise_mv is
the largest rise of VSOFT, within one clock period after the dip, above its
value at the end of the dip. restart_clocks counts the clock edges from the
RELEASE edge of the ramp that follows the dip to its DONE edge, 101 for a
full ramp. final_mv is VSOFT 20 us after that DONE edge, and that read must
come before the next dip starts. Each figure is the worst over all dips.

    python3 -m measure.dip [FOLDER]
"""
import sys

import numpy as np

from measure.ramp import edge_before, midpoint
from measure.waveform import (MeasureError, check_time, crossings, each_run, report,
                              run_tables, value_at)

# each run and its dips in time order
CASES = {"vdda": ["vdda", "vdda"], "vddd": ["vddd"]}
SUPPLIES = ["vdda", "vddd"]
COLUMNS = ["time", "vsoft", "clk", "release", "done", *SUPPLIES]
DIP_FRACTION = 0.8
RECOVERED = 0.95
AFTER_DONE = 20e-6
NOMINAL = 0.8
FULL_RAMP = 101


def dip_windows(time, supply):
    """Start and end of every dip of a supply after power-up.

    The supply's level is its median over the run, which the dips and the
    power-up are too short to move. A fall that comes before the supply has
    recovered from the previous one belongs to that dip.
    """
    level = float(np.median(supply))
    if level <= 0:
        raise MeasureError("the supply never rises")
    up = np.nonzero(supply > DIP_FRACTION * level)[0]
    if len(up) == 0:
        raise MeasureError("the supply never rises above the dip level")

    falls = crossings(time[up[0]:], supply[up[0]:], DIP_FRACTION * level, rising=False)
    windows = []
    for fall in falls:
        if windows and fall < windows[-1][1]:
            continue
        before = value_at(time, supply, fall - 0.2e-6)
        back = crossings(time, supply, RECOVERED * before)
        back = back[back > fall]
        if len(back) == 0:
            raise MeasureError("the supply never returns after the dip")
        windows.append((float(fall), float(back[0])))
    return windows


def find_dips(table, listed):
    """Start, end and supply of every dip, checked against the listed ones."""
    found = []
    for name in SUPPLIES:
        try:
            windows = dip_windows(table["time"], table[name])
        except MeasureError as error:
            raise MeasureError(f"{name.upper()}: {error}") from None
        expected = listed.count(name)
        if expected and not windows:
            raise MeasureError(f"{name.upper()} never dips")
        if len(windows) != expected:
            noun = "dip" if len(windows) == 1 else "dips"
            raise MeasureError(f"{len(windows)} {name.upper()} {noun} found, "
                               f"the run makes {expected}")
        found += [(start, end, name) for start, end in windows]

    found.sort()
    order = [name for _, _, name in found]
    if order != list(listed):
        raise MeasureError(f"dips of {', '.join(order).upper()} in that order, "
                           f"the run makes {', '.join(listed).upper()}")
    return found


def recovery(table, edges, period, end, stop):
    """Rise, restart clocks and final VSOFT after a dip that ends at end.

    stop is the start of the next dip, or the end of the run.
    """
    time, vsoft = table["time"], table["vsoft"]
    reference = value_at(time, vsoft, end)
    window = (time > end) & (time <= end + period)
    if not np.any(window) or time[-1] < end + period:
        raise MeasureError("the run ends within a clock of the dip")
    rise = max(0.0, float(np.max(vsoft[window])) - reference)

    after = time > end
    later = {name: table[name][after] for name in COLUMNS}
    following = edges[edges > end]
    release = edge_before(later["time"], following, later["release"], "RELEASE")
    done = edge_before(later["time"], following, later["done"], "DONE")

    # The read must not see the next dip
    read = following[done] + AFTER_DONE
    if read >= stop:
        raise MeasureError(f"VSOFT is read at {read * 1e6:.1f} us, after the next dip "
                           f"starts at {stop * 1e6:.1f} us")
    return {
        "rise": rise,
        "clocks": done - release,
        "final": value_at(time, vsoft, read),
    }


def run_dips(table, listed):
    """Figures of every dip of one run, in time order."""
    time = table["time"]
    check_time(time)
    dips = find_dips(table, listed)

    edges = crossings(time, table["clk"], midpoint(table["clk"], "CLK"))
    if len(edges) < 2:
        raise MeasureError("the clock never runs")
    period = float(np.median(np.diff(edges)))

    # Each dip counted within its own supply
    results = []
    for index, (start, end, name) in enumerate(dips):
        number = [supply for _, _, supply in dips[:index + 1]].count(name)
        stop = dips[index + 1][0] if index + 1 < len(dips) else np.inf
        try:
            results.append(recovery(table, edges, period, end, stop))
        except MeasureError as error:
            raise MeasureError(f"after {name.upper()} dip {number}: {error}") from None
    return results


def measure(tables):
    if len(tables) != len(CASES):
        raise MeasureError(f"{len(tables)} runs, the bench makes {len(CASES)}")
    runs = list(zip(tables, CASES.values()))
    results = [result for dips in each_run([f"dip_{case}" for case in CASES], runs,
                                           lambda run: run_dips(*run))
               for result in dips]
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
