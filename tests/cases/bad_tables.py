# ============================================================================
# bad_tables.py  writes the damaged ramp tables of tests/cases
# ============================================================================
"""Rewrite the damaged ramp tables beside this file.

    python3 -m tests.cases.bad_tables
"""
import pathlib

from measure import ramp

HERE = pathlib.Path(__file__).parent
TIMES = ["0.000000e+00", "1.000000e-08", "2.000000e-08"]
LEVELS = {"vdda": "3.3", "i_vdda": "3e-05", "i_vddd": "1e-06", "i_iref": "3.2e-06",
          "i_vbg": "4e-06"}

# name, what is damaged, columns left out, (row, column, text) put in, fields cut from the last row
CASES = [
    ("ramp_garbled.dat", "a clock value that is no number", [], (1, "clk", "nan?"), 0),
    ("ramp_no_current.dat", "no i_vbg column", ["i_vbg"], None, 0),
    ("ramp_no_pgood.dat", "no pgood column", ["pgood"], None, 0),
    ("ramp_truncated.dat", "a last row cut short", [], None, 10),
]


def table_text(purpose, dropped, garbled, cut):
    names = [name for name in ramp.COLUMNS if name not in dropped]
    lines = [f"# Written by python3 -m tests.cases.bad_tables: a ramp table with {purpose}",
             " ".join(names)]
    for row, time in enumerate(TIMES):
        values = [time if name == "time" else LEVELS.get(name, "0.0") for name in names]
        if garbled and garbled[0] == row:
            values[names.index(garbled[1])] = garbled[2]
        if cut and row == len(TIMES) - 1:
            values = values[:-cut]
        lines.append(" ".join(values))
    return "\n".join(lines) + "\n"


def main():
    for name, purpose, dropped, garbled, cut in CASES:
        (HERE / name).write_text(table_text(purpose, dropped, garbled, cut))


if __name__ == "__main__":
    main()
