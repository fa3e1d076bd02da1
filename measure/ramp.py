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

COLUMNS = ["time", "vsoft", "clk", "release", "i_vdda", "i_vddd", "i_iref", "i_vbg"]
EDGES = 101             # from the RELEASE edge to CODE = 0, inclusive
SETTLE_DELAY = 1e-6
BEFORE_EDGE = 20e-9
LANDING_BAND = 4e-3
WINDOW = 10e-6


def midpoint(signal, name):
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low < 0.1:
        raise MeasureError(f"{name} never switches")
    return 0.5 * (low + high)


def release_edge(time, clk, release):
    """Clock edges and the index of the edge that raised RELEASE."""
    edges = crossings(time, clk, midpoint(clk, "CLK"))
    rises = crossings(time, release, midpoint(release, "RELEASE"))
    if len(rises) == 0:
        raise MeasureError("RELEASE never rises")
    before = np.nonzero(edges <= rises[0])[0]
    if len(before) == 0:
        raise MeasureError("no clock edge before RELEASE rises")
    first = int(before[-1])
    if first + 1 < len(edges) and rises[0] - edges[first] > edges[first + 1] - edges[first]:
        raise MeasureError("RELEASE rises more than a clock after any edge")
    return edges, first


def measure(table):
    time = table["time"]
    vsoft = table["vsoft"]
    check_time(time)
    edges, first = release_edge(time, table["clk"], table["release"])
    if first + EDGES >= len(edges):
        raise MeasureError(f"only {len(edges) - first} clock edges after RELEASE, "
                           f"{EDGES + 1} needed")

    errors = []
    for index in range(first, first + EDGES):
        settled = edges[index] + SETTLE_DELAY
        held = edges[index + 1] - BEFORE_EDGE
        if settled >= held:
            raise MeasureError("clock period shorter than the settling time")
        errors.append(abs(value_at(time, vsoft, settled) - value_at(time, vsoft, held)))

    end = time[-1]
    final = mean_over(time, vsoft, end - WINDOW, end)
    landing = crossings(time, vsoft, final - LANDING_BAND)
    if len(landing) == 0:
        raise MeasureError("VSOFT never rises to within 4 mV of its final value")
    last_step = edges[first + EDGES - 1]
    after = vsoft[time >= last_step]
    supply = table["i_vdda"] + table["i_vddd"] + table["i_iref"] + table["i_vbg"]

    return {
        "ramp_us": (landing[-1] - edges[first]) * 1e6,
        "settle_error_mv": max(errors) * 1e3,
        "overshoot_mv": max(0.0, float(np.max(after)) - final) * 1e3,
        "final_mv": final * 1e3,
        "iq_ua": mean_over(time, supply, end - WINDOW, end) * 1e6,
    }


def main(argv):
    return report("ramp", argv, "ramp.dat", lambda path: measure(read_table(path, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
