# ============================================================================
# ramp.py  ramp bench figures from the whole-IP transient
# ============================================================================
"""Figures of the ramp bench, read from ramp.dat in $SIGNOFF_DIR.

    python3 -m measure.ramp [TABLE]
"""
import sys

import numpy as np

from measure.waveform import (MeasureError, check_time, crossings, mean_over, read_table,
                              report, value_at)

COLUMNS = ["time", "vsoft", "clk", "run", "release", "done", "pgood", "vdda",
           "i_vdda", "i_vddd", "i_iref", "i_vbg"]
STEPS = 100             # code edges after the RELEASE edge, down to CODE = 0
SETTLE_DELAY = 1e-6
BEFORE_EDGE = 20e-9
LANDING_BAND = 4e-3
WINDOW = 10e-6


def midpoint(signal, name):
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low < 0.1:
        raise MeasureError(f"{name} never switches")
    return 0.5 * (low + high)


def edge_before(time, edges, signal, name):
    """Index of the clock edge that raised signal first."""
    rises = crossings(time, signal, midpoint(signal, name))
    if len(rises) == 0:
        raise MeasureError(f"{name} never rises")
    before = np.nonzero(edges <= rises[0])[0]
    if len(before) == 0:
        raise MeasureError(f"no clock edge before {name} rises")
    index = int(before[-1])
    if index + 1 < len(edges) and rises[0] - edges[index] > edges[index + 1] - edges[index]:
        raise MeasureError(f"{name} rises more than a clock after any edge")
    return index


def release_edge(time, clk, release):
    """Clock edges and the index of the edge that raised RELEASE."""
    edges = crossings(time, clk, midpoint(clk, "CLK"))
    return edges, edge_before(time, edges, release, "RELEASE")


def glitch(time, vsoft, edge):
    """How far VSOFT leaves, within 1 us of an edge, the band from its value
    just before the edge to its value 1 us after it."""
    before = value_at(time, vsoft, edge - BEFORE_EDGE)
    after = value_at(time, vsoft, edge + SETTLE_DELAY)
    inside = (time > edge) & (time < edge + SETTLE_DELAY)
    if not np.any(inside):
        return 0.0
    high = float(np.max(vsoft[inside])) - max(before, after)
    low = min(before, after) - float(np.min(vsoft[inside]))
    return max(0.0, high, low)


def pgood_figures(time, vsoft, pgood, vdda):
    """Rising edges of PGOOD at half of VDDA, and VSOFT at the first one.

    Edges count once VDDA is within 10% of its level at the end of the run,
    because below that the comparator's output means nothing.
    """
    level = 0.5 * vdda
    above = pgood >= level
    powered = vdda >= 0.9 * vdda[-1]
    rises = np.nonzero(~above[:-1] & above[1:] & powered[:-1])[0]
    if len(rises) == 0:
        raise MeasureError("PGOOD never rises")
    index = rises[0]
    share = (level[index] - pgood[index]) / (pgood[index + 1] - pgood[index])
    first = vsoft[index] + share * (vsoft[index + 1] - vsoft[index])
    return len(rises), float(first)


def measure(table):
    time = table["time"]
    vsoft = table["vsoft"]
    check_time(time)
    edges, first = release_edge(time, table["clk"], table["release"])
    start = edge_before(time, edges, table["run"], "RUN")
    done = edge_before(time, edges, table["done"], "DONE")
    if start != first - 1:
        raise MeasureError(f"RELEASE rises {first - start} clocks after RUN, 1 expected")
    if done != first + STEPS + 1:
        raise MeasureError(f"DONE rises {done - first} clocks after RELEASE, {STEPS + 1} expected")
    if done + 1 >= len(edges):
        raise MeasureError("the run ends before the clock edge after DONE")

    # RELEASE edge to the DONE edge
    errors = []
    for index in range(first, done + 1):
        settled = edges[index] + SETTLE_DELAY
        held = edges[index + 1] - BEFORE_EDGE
        if settled >= held:
            raise MeasureError("clock period shorter than the settling time")
        errors.append(abs(value_at(time, vsoft, settled) - value_at(time, vsoft, held)))

    # START edge to the DONE edge
    glitches = [glitch(time, vsoft, edges[index]) for index in range(start, done + 1)]

    end = time[-1]
    final = mean_over(time, vsoft, end - WINDOW, end)
    landing = crossings(time, vsoft, final - LANDING_BAND)
    if len(landing) == 0:
        raise MeasureError("VSOFT never rises to within 4 mV of its final value")
    # Undershoot is counted once the last step has had its 1 us to settle,
    # since VSOFT is one step low at the CODE = 0 edge itself.
    last_step = edges[first + STEPS]
    after = vsoft[time >= last_step]
    settled = vsoft[time >= last_step + SETTLE_DELAY]
    supply = table["i_vdda"] + table["i_vddd"] + table["i_iref"] + table["i_vbg"]
    rises, pgood_vsoft = pgood_figures(time, vsoft, table["pgood"], table["vdda"])

    return {
        "ramp_us": (landing[-1] - edges[first]) * 1e6,
        "settle_error_mv": max(errors) * 1e3,
        "glitch_mv": max(glitches) * 1e3,
        "overshoot_mv": max(0.0, float(np.max(after)) - final) * 1e3,
        "undershoot_mv": max(0.0, final - float(np.min(settled))) * 1e3,
        "final_mv": final * 1e3,
        "iq_ua": mean_over(time, supply, end - WINDOW, end) * 1e6,
        "pgood_rises": float(rises),
        "pgood_vsoft_mv": pgood_vsoft * 1e3,
    }


def main(argv):
    return report("ramp", argv, "ramp.dat", lambda path: measure(read_table(path, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
