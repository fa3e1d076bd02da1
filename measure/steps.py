# ============================================================================
# steps.py  steps bench figures from the static code sweep
# ============================================================================
"""Figures of the steps bench, read from $SIGNOFF_DIR.

steps_codes.dat holds VSOFT against CODE from 100 down to 0, and a last row
with CODE = -1 for the DONE state (sink off). steps_compliance.dat holds the
current into a source forcing VSOFT, with CODE = 100 and with CODE = 0.

    python3 -m measure.steps [FOLDER]
"""
import os
import pathlib
import sys

import numpy as np

from measure.waveform import MeasureError, crossings, read_table

START_CODE = 100
COUNTED_ABOVE = 0.4
REFERENCE_VOLTS = 0.8
COMPLIANCE_DROP = 0.01


def code_table(table):
    codes = np.rint(table["code"]).astype(int)
    expected = set(range(-1, START_CODE + 1))
    if sorted(codes) != sorted(expected):
        raise MeasureError("the code sweep must hold each of CODE 100 to 0 and DONE once")
    return dict(zip(codes, table["vsoft"]))


def step_figures(vsoft):
    steps = [vsoft[code - 1] - vsoft[code] for code in range(1, START_CODE + 1)
             if vsoft[code] > COUNTED_ABOVE]
    if not steps:
        raise MeasureError("VSOFT never rises above 0.4 V")
    return {
        "step_min_mv": min(steps) * 1e3,
        "step_max_mv": max(steps) * 1e3,
        "first_mv": vsoft[START_CODE] * 1e3,
        "final_mv": vsoft[-1] * 1e3,
    }


def compliance(table):
    """VSOFT where the code-100 sink current falls 1% below its value at 0.8 V."""
    volts = table["vforce"]
    order = np.argsort(volts)
    volts = volts[order]
    current = (table["i_code100"] - table["i_code0"])[order]
    if volts[0] > 0.05 or volts[-1] < REFERENCE_VOLTS:
        raise MeasureError("the compliance sweep must run from 0 V to 0.8 V")
    reference = float(np.interp(REFERENCE_VOLTS, volts, current))
    if reference <= 0:
        raise MeasureError("the code-100 sink current at 0.8 V is not positive")
    level = (1 - COMPLIANCE_DROP) * reference
    below = volts <= REFERENCE_VOLTS
    rises = crossings(volts[below], current[below], level)
    if len(rises) == 0:
        raise MeasureError("the sink current never falls 1% below its value at 0.8 V")
    return float(rises[-1]) * 1e3


def measure(codes, sweep):
    figures = step_figures(code_table(codes))
    figures["compliance_mv"] = compliance(sweep)
    return figures


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        codes = read_table(folder / "steps_codes.dat", ["code", "vsoft"])
        sweep = read_table(folder / "steps_compliance.dat", ["vforce", "i_code100", "i_code0"])
        figures = measure(codes, sweep)
    except MeasureError as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
