# ============================================================================
# ramp.py  ramp bench figures from the whole-IP transient
# ============================================================================
"""Figures of the ramp bench, read from ramp.dat in $SIGNOFF_DIR.

    python3 -m measure.ramp [TABLE]
"""
import sys

import numpy as np

from measure.steps import steps_above
from measure.waveform import (MeasureError, check_time, crossings, mean_over, read_table,
                              report, value_at)

COLUMNS = ["time", "vsoft", "vsoft2", "clk", "run", "release", "release2", "sink_en", "done",
           "done2", "pgood", "pgood2", "vdda", "i_vdda", "i_vddd", "i_iref", "i_vbg"]
STEPS = 100             # code edges after the RELEASE edge, down to CODE = 0
DIVIDES = range(4)
SELECT_CLOCKS = 3       # DONE edge to START2 edge, through PARK and SELECT
SETTLE_DELAY = 1e-6
BEFORE_EDGE = 20e-9
LANDING_BAND = 4e-3
WINDOW = 10e-6


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def midpoint(signal, name):
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low < 0.1:
        raise MeasureError(f"{name} never switches")
    return 0.5 * (low + high)


def edge_index(edges, when, name):
    """Index of the clock edge that caused a change of name at time when."""
    before = np.nonzero(edges <= when)[0]
    if len(before) == 0:
        raise MeasureError(f"no clock edge before {name} changes")
    index = int(before[-1])
    if index + 1 < len(edges) and when - edges[index] > edges[index + 1] - edges[index]:
        raise MeasureError(f"{name} changes more than a clock after any edge")
    return index


def edge_before(time, edges, signal, name):
    """Index of the clock edge that raised signal first."""
    rises = crossings(time, signal, midpoint(signal, name))
    if len(rises) == 0:
        raise MeasureError(f"{name} never rises")
    return edge_index(edges, rises[0], name)


def release_edge(time, clk, release):
    """Clock edges and the index of the edge that raised RELEASE."""
    edges = crossings(time, clk, midpoint(clk, "CLK"))
    return edges, edge_before(time, edges, release, "RELEASE")


def powered_crossings(time, signal, vdda, rising=True):
    """Times where a VDDA-level signal crosses half of VDDA.

    Crossings count once VDDA is within 10% of its level at the end of the
    run, because below that a level shifter's output means nothing.
    """
    above = signal >= 0.5 * vdda
    powered = vdda >= 0.9 * vdda[-1]
    if rising:
        index = np.nonzero(~above[:-1] & above[1:] & powered[:-1])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:] & powered[:-1])[0]
    distance = signal - 0.5 * vdda
    t0, t1 = time[index], time[index + 1]
    d0, d1 = distance[index], distance[index + 1]
    return t0 - d0 * (t1 - t0) / (d1 - d0)


def divide_setting(clocks):
    """DIV from the clock edges between the RELEASE edge and the DONE edge."""
    for divide in DIVIDES:
        if clocks == STEPS * 2 ** divide + 1:
            return divide
    expected = ", ".join(str(STEPS * 2 ** divide + 1) for divide in DIVIDES)
    raise MeasureError(f"DONE rises {clocks} clocks after RELEASE, one of {expected} expected")


# ----------------------------------------------------------------------------
# Figures of one channel
# ----------------------------------------------------------------------------
def glitch(time, vsoft, edge):
    """How far VSOFT leaves, within 1 us of an edge, the band from its value
    just before the edge to its value 1 us after it."""
    before = value_at(time, vsoft, edge - BEFORE_EDGE)
    after = value_at(time, vsoft, edge + SETTLE_DELAY)
    inside = vsoft[np.searchsorted(time, edge, "right"):
                   np.searchsorted(time, edge + SETTLE_DELAY, "left")]
    if len(inside) == 0:
        return 0.0
    high = float(np.max(inside)) - max(before, after)
    low = min(before, after) - float(np.min(inside))
    return max(0.0, high, low)


def pgood_figures(time, vsoft, pgood, vdda, name="PGOOD"):
    """Rising edges of PGOOD at half of VDDA once powered, and VSOFT at the first one."""
    rises = powered_crossings(time, pgood, vdda)
    if len(rises) == 0:
        raise MeasureError(f"{name} never rises")
    return len(rises), value_at(time, vsoft, rises[0])


def channel(time, vsoft, edges, start, release, done, clocks):
    """Ramp figures of one output, in volts and seconds, from its own edges.

    A code edge comes every clocks edges from the RELEASE edge, and the
    DONE edge one clock after CODE = 0.
    """
    codes = [release + step * clocks for step in range(STEPS + 1)] + [done]
    following = codes[1:] + [done + 1]

    # RELEASE edge to the DONE edge
    errors = []
    for index, next_index in zip(codes, following):
        settled = edges[index] + SETTLE_DELAY
        held = edges[next_index] - BEFORE_EDGE
        if settled >= held:
            raise MeasureError("clock period shorter than the settling time")
        errors.append(abs(value_at(time, vsoft, settled) - value_at(time, vsoft, held)))

    # START edge to the DONE edge
    glitches = [glitch(time, vsoft, edges[index]) for index in range(start, done + 1)]

    # codes 100 to 0, each just before the edge that leaves it
    held = [value_at(time, vsoft, edges[index] - BEFORE_EDGE) for index in codes[1:]]
    levels = dict(zip(range(STEPS, -1, -1), held))

    end = time[-1]
    final = mean_over(time, vsoft, end - WINDOW, end)
    landing = crossings(time, vsoft, final - LANDING_BAND)
    if len(landing) == 0:
        raise MeasureError("never rises to within 4 mV of its final value")
    # Undershoot is counted once the last step has had its 1 us to settle,
    # since the output is one step low at the CODE = 0 edge itself.
    last_step = edges[codes[STEPS]]
    after = vsoft[time >= last_step]
    settled = vsoft[time >= last_step + SETTLE_DELAY]

    return {
        "ramp": landing[-1] - edges[release],
        "settle_error": max(errors),
        "glitch": max(glitches),
        "overshoot": max(0.0, float(np.max(after)) - final),
        "undershoot": max(0.0, final - float(np.min(settled))),
        "final": final,
        "levels": levels,
    }


def channel_figures(figures, suffix):
    return {
        f"ramp{suffix}_us": figures["ramp"] * 1e6,
        f"settle_error{suffix}_mv": figures["settle_error"] * 1e3,
        f"glitch{suffix}_mv": figures["glitch"] * 1e3,
        f"overshoot{suffix}_mv": figures["overshoot"] * 1e3,
        f"undershoot{suffix}_mv": figures["undershoot"] * 1e3,
        f"final{suffix}_mv": figures["final"] * 1e3,
    }


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------
def first_edges(table):
    """Clock edges, the indices of the START, RELEASE and DONE edges, and DIV."""
    time = table["time"]
    check_time(time)
    edges, release = release_edge(time, table["clk"], table["release"])
    start = edge_before(time, edges, table["run"], "RUN")
    done = edge_before(time, edges, table["done"], "DONE")
    if start != release - 1:
        raise MeasureError(f"RELEASE rises {release - start} clocks after RUN, 1 expected")
    divide = divide_setting(done - release)
    if done + 1 >= len(edges):
        raise MeasureError("the run ends before the clock edge after DONE")
    return edges, start, release, done, divide


def measure(table):
    time = table["time"]
    vsoft = table["vsoft"]
    vdda = table["vdda"]
    edges, start, release, done, divide = first_edges(table)
    clocks = 2 ** divide

    try:
        first = channel(time, vsoft, edges, start, release, done, clocks)
    except MeasureError as error:
        raise MeasureError(f"VSOFT: {error}") from None
    steps = steps_above(first["levels"], STEPS, "VSOFT")
    end = time[-1]
    supply = table["i_vdda"] + table["i_vddd"] + table["i_iref"] + table["i_vbg"]
    iq = mean_over(time, supply, end - WINDOW, end) * 1e6
    rises, pgood_vsoft = pgood_figures(time, vsoft, table["pgood"], vdda)

    figures = channel_figures(first, "")
    figures["iq_ua"] = iq
    figures["pgood_rises"] = float(rises)
    figures["pgood_vsoft_mv"] = pgood_vsoft * 1e3
    figures["step_min_mv"] = min(steps) * 1e3
    figures["step_max_mv"] = max(steps) * 1e3

    # SINK_EN rises at START, and again at START2 when SEQ is high
    sink_rises = powered_crossings(time, table["sink_en"], vdda)
    if len(sink_rises) == 0:
        raise MeasureError("SINK_EN never rises")
    if edge_index(edges, sink_rises[0], "SINK_EN") != start:
        raise MeasureError("SINK_EN does not rise on the START edge")
    release2_rises = powered_crossings(time, table["release2"], vdda)
    if len(release2_rises) == 0:
        if len(sink_rises) > 1:
            raise MeasureError("SINK_EN rises again, but RELEASE2 never rises")
        figures["iq_seq_low_ua"] = iq
        return figures

    # second channel edges
    sink_falls = powered_crossings(time, table["sink_en"], vdda, rising=False)
    if len(sink_falls) == 0:
        raise MeasureError("SINK_EN never falls")
    fall = edge_index(edges, sink_falls[0], "SINK_EN")
    if fall != done:
        raise MeasureError(f"SINK_EN falls {fall - release} clocks after RELEASE, "
                           f"{done - release} expected")
    if len(sink_rises) < 2:
        raise MeasureError("RELEASE2 rises, but SINK_EN never rises again")
    start2 = edge_index(edges, sink_rises[1], "SINK_EN")
    if start2 != done + SELECT_CLOCKS:
        raise MeasureError(f"SINK_EN rises again {start2 - done} clocks after DONE, "
                           f"{SELECT_CLOCKS} expected")
    release2 = edge_index(edges, release2_rises[0], "RELEASE2")
    if release2 != start2 + 1:
        raise MeasureError(f"RELEASE2 rises {release2 - start2} clocks after START2, 1 expected")
    done2 = edge_before(time, edges, table["done2"], "DONE2")
    if done2 != release2 + STEPS * clocks + 1:
        raise MeasureError(f"DONE2 rises {done2 - release2} clocks after RELEASE2, "
                           f"{STEPS * clocks + 1} expected")
    if done2 + 1 >= len(edges):
        raise MeasureError("the run ends before the clock edge after DONE2")
    if end < edges[done2] + WINDOW:
        raise MeasureError(f"the run ends {(end - edges[done2]) * 1e6:.1f} us after the DONE2 "
                           f"edge, {WINDOW * 1e6:.0f} us needed")

    vsoft2 = table["vsoft2"]
    try:
        second = channel(time, vsoft2, edges, start2, release2, done2, clocks)
    except MeasureError as error:
        raise MeasureError(f"VSOFT2: {error}") from None
    rises2, pgood2_vsoft = pgood_figures(time, vsoft2, table["pgood2"], vdda, "PGOOD2")
    disturbed = vsoft[time >= sink_falls[0]]
    # VSOFT2 is read settled at the end of each clock from START to START2,
    # because the SELECT edge puts a spike of a few ns on the clamped output
    before = [value_at(time, vsoft2, edges[index] - BEFORE_EDGE)
              for index in range(start + 1, start2 + 1)]

    figures.update(channel_figures(second, "2"))
    figures["pgood2_rises"] = float(rises2)
    figures["pgood2_vsoft_mv"] = pgood2_vsoft * 1e3
    figures["vsoft_disturbance_mv"] = float(np.max(np.abs(disturbed - first["final"]))) * 1e3
    figures["vsoft2_before_mv"] = float(np.max(before)) * 1e3
    figures["iq_seq_high_ua"] = iq
    return figures


def main(argv):
    return report("ramp", argv, "ramp.dat", lambda path: measure(read_table(path, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
