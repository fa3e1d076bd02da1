# ============================================================================
# startup.py  startup bench figures from both supply orders
# ============================================================================
"""Figures of the startup bench, read from the run folders in $SIGNOFF_DIR.

startup_vddd_first/startup.dat and startup_vdda_first/startup.dat each hold
one power-up of the whole IP from a 1 ms VDDA ramp, in the two supply
orders, with SEQ low. first_mv is VSOFT one clock after RELEASE rises,
just before the next edge. final_mv is VSOFT 20 us after DONE rises.
iq_seq_low_ua is the mean supply current over the last 10 us of the run.
Each is the worse of the two orders.

    python3 -m measure.startup [FOLDER]
"""
import sys

from measure.ramp import BEFORE_EDGE, WINDOW, midpoint, release_edge
from measure.waveform import (MeasureError, check_time, crossings, each_run, mean_over,
                              report, run_tables, value_at)

ORDERS = ["vddd_first", "vdda_first"]
SUPPLIES = ["i_vdda", "i_vddd", "i_iref", "i_vbg"]
COLUMNS = ["time", "vsoft", "clk", "release", "done"] + SUPPLIES
AFTER_DONE = 20e-6
NOMINAL = 0.8


def one_order(table):
    time = table["time"]
    check_time(time)
    edges, first = release_edge(time, table["clk"], table["release"])
    if first + 1 >= len(edges):
        raise MeasureError("no clock edge after RELEASE rises")
    done = crossings(time, table["done"], midpoint(table["done"], "DONE"))
    if len(done) == 0:
        raise MeasureError("DONE never rises")
    end = time[-1]
    if end - WINDOW < done[0]:
        raise MeasureError("the run ends less than 10 us after DONE rises")
    supply = sum(table[name] for name in SUPPLIES)
    return {
        "first": value_at(time, table["vsoft"], edges[first + 1] - BEFORE_EDGE),
        "final": value_at(time, table["vsoft"], done[0] + AFTER_DONE),
        "iq": mean_over(time, supply, end - WINDOW, end),
    }


def measure(tables):
    results = each_run(ORDERS, tables, one_order)
    first = max(result["first"] for result in results)
    final = max((result["final"] for result in results), key=lambda value: abs(value - NOMINAL))
    iq = max(result["iq"] for result in results)
    return {"first_mv": first * 1e3, "final_mv": final * 1e3, "iq_seq_low_ua": iq * 1e6}


def main(argv):
    runs = [f"startup_{order}" for order in ORDERS]
    return report("startup", argv, "",
                  lambda folder: measure(run_tables(folder, runs, "startup.dat", COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
