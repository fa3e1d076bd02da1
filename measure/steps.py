# ============================================================================
# steps.py  steps bench figures from the static code sweep
# ============================================================================
"""Figures of the steps bench, read from steps.dat in $SIGNOFF_DIR.

The channel is stepped through CODE 100 to 0 and then DONE, one code every
0.9 us after 1.2 us of code 100, with MARK holding the code (-1 in DONE, -2 afterwards, -3 before
the count). VSOFT of each code is read 50 ns before the code changes. After
that VSOFT is forced from 0.8 V to 0, once with CODE = 100 (SWEEP = 1) and
once with CODE = 0 (SWEEP = 2), and I_FORCE is the current that the forcing
source delivers. The DAC then drives VSOFT2 at CODE 100 (MARK 300), jumps
to code 63 and steps down to 0 (MARK 200 + CODE) and ends in DONE2 (MARK -4),
with MARK -5 before code 100 and across the jump.

    python3 -m measure.steps [TABLE]
"""
import sys

import numpy as np

from measure.waveform import (MeasureError, check_time, crossings, read_table, report,
                              value_at)

COLUMNS = ["time", "mark", "vsoft", "vsoft2", "sweep", "i_force"]
START_CODE = 100
DONE = -1
SECOND_FIRST = 300
SECOND_OFFSET = 200
SECOND_TOP = 63         # codes 99 to 64 sit below 0.4 V and are not run
DONE2 = -4
COUNTED_ABOVE = 0.4
REFERENCE_VOLTS = 0.8
COMPLIANCE_DROP = 0.01
BEFORE_CHANGE = 50e-9
MIN_HOLD = 0.2e-6


def mark_value(table, signal, mark, name):
    """signal 50 ns before the end of the longest run of one MARK value.

    The bits switch a fraction of a nanosecond apart, so a code can also
    show for an instant between two others. Each code is read at the end
    of its longest run, which must last at least MIN_HOLD. A run that
    lasts to the end of the table is read 50 ns before its end.
    """
    time = table["time"]
    rows = np.nonzero(np.rint(table["mark"]).astype(int) == mark)[0]
    if len(rows) == 0:
        raise MeasureError(f"{name} never appears")
    runs = np.split(rows, np.nonzero(np.diff(rows) != 1)[0] + 1)
    longest = max(runs, key=lambda run: time[run[-1]] - time[run[0]])
    if time[longest[-1]] - time[longest[0]] < MIN_HOLD:
        raise MeasureError(f"{name} never holds for {MIN_HOLD * 1e6:.1f} us")
    last = longest[-1]
    change = time[last]
    if last + 1 < len(time):
        level = table["mark"][last] - 0.5
        after = table["mark"][last + 1]
        change += (time[last + 1] - time[last]) * (table["mark"][last] - level) / (
            table["mark"][last] - after)
    return value_at(time, table[signal], change - BEFORE_CHANGE)


def code_values(table):
    """VSOFT for each code and DONE."""
    vsoft = {}
    for code in range(START_CODE, DONE - 1, -1):
        name = f"CODE {code}" if code >= 0 else "DONE"
        vsoft[code] = mark_value(table, "vsoft", code, name)
    return vsoft


def second_values(table):
    """VSOFT2 for code 100, codes 63 to 0 and DONE2."""
    vsoft2 = {START_CODE: mark_value(table, "vsoft2", SECOND_FIRST, "VSOFT2 CODE 100")}
    for code in range(SECOND_TOP, -1, -1):
        vsoft2[code] = mark_value(table, "vsoft2", SECOND_OFFSET + code, f"VSOFT2 CODE {code}")
    vsoft2[DONE] = mark_value(table, "vsoft2", DONE2, "DONE2")
    return vsoft2


def steps_above(levels, top, name):
    """Steps from each code up to top to the next lower one, where the code's
    level is above 0.4 V."""
    steps = [levels[code - 1] - levels[code] for code in range(1, top + 1)
             if levels[code] > COUNTED_ABOVE]
    if not steps:
        raise MeasureError(f"{name} never rises above 0.4 V")
    return steps


def step_figures(levels, top, name, suffix):
    steps = steps_above(levels, top, name)
    return {
        f"step{suffix}_min_mv": min(steps) * 1e3,
        f"step{suffix}_max_mv": max(steps) * 1e3,
        f"first{suffix}_mv": levels[START_CODE] * 1e3,
        f"final{suffix}_mv": levels[DONE] * 1e3,
    }


def second_figures(vsoft2):
    # Step 64 to 63 was never run, so a code 63 above 0.4 V leaves a step
    # that counts unmeasured.
    if vsoft2[SECOND_TOP] > COUNTED_ABOVE:
        raise MeasureError(f"VSOFT2 at code {SECOND_TOP} is above 0.4 V, so the codes "
                           "skipped above it would count")
    return step_figures(vsoft2, SECOND_TOP, "VSOFT2", "2")


def sweep_table(table):
    """Forced VSOFT with the code-100 and code-0 currents on one grid."""
    curves = []
    for number in (1, 2):
        rows = np.abs(table["sweep"] - number) < 0.01
        if np.count_nonzero(rows) < 10:
            raise MeasureError(f"compliance sweep {number} is missing")
        volts = table["vsoft"][rows]
        order = np.argsort(volts)
        curves.append((volts[order], table["i_force"][rows][order]))
    (volts, on), (volts_off, off) = curves
    return {"vforce": volts, "i_code100": on, "i_code0": np.interp(volts, volts_off, off)}


def compliance(sweep):
    """VSOFT where the code-100 sink current falls 1% below its value at 0.8 V."""
    volts = sweep["vforce"]
    order = np.argsort(volts)
    volts = volts[order]
    current = (sweep["i_code100"] - sweep["i_code0"])[order]
    if volts[0] > 0.05 or volts[-1] < REFERENCE_VOLTS - 1e-3:
        raise MeasureError("the compliance sweep must run from 0 V to 0.8 V")
    reference = float(np.interp(REFERENCE_VOLTS, volts, current))
    if reference <= 0:
        raise MeasureError("the code-100 sink current at 0.8 V is not positive")
    level = (1 - COMPLIANCE_DROP) * reference
    rises = crossings(volts, current, level)
    if len(rises) == 0:
        raise MeasureError("the sink current never falls 1% below its value at 0.8 V")
    return float(rises[-1]) * 1e3


def measure(table):
    check_time(table["time"])
    figures = step_figures(code_values(table), START_CODE, "VSOFT", "")
    figures["compliance_mv"] = compliance(sweep_table(table))
    figures.update(second_figures(second_values(table)))
    return figures


def main(argv):
    return report("steps", argv, "steps.dat", lambda path: measure(read_table(path, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
