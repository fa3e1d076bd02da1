# ============================================================================
# logic.py  logic bench figures from the testbench's summary
# ============================================================================
"""Figures of the logic bench, read from the log of tb/sequencer_tb.sv.

    python3 -m measure.logic LOG
"""
import pathlib
import re
import sys

from measure.waveform import MeasureError

FIGURES = ("failures", "unknown_outputs")
SUMMARY = ("checks", *FIGURES)
LINE = re.compile(r"^(checks|failures|unknown_outputs)\s*=\s*(.*)$")


def summary(text):
    """failures and unknown_outputs from the testbench's summary lines.

    Each summary line must be present exactly once and hold a count, and the
    testbench must have made at least one check.
    """
    values = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match[1], match[2].strip()
        if name in values:
            raise MeasureError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise MeasureError(f"{name} = {value!r} is not a count")
        values[name] = int(value)
    missing = [name for name in SUMMARY if name not in values]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the testbench's summary")
    if values["checks"] == 0:
        raise MeasureError("the testbench made no checks")
    return {name: values[name] for name in FIGURES}


def read_summary(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    try:
        return summary(path.read_text())
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.logic LOG", file=sys.stderr)
        return 2
    try:
        figures = read_summary(argv[1])
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
