# ============================================================================
# waveform.py  reading ngspice tables and finding crossings
# ============================================================================
import math
import os
import pathlib
import sys

import numpy as np


class MeasureError(Exception):
    """A bench output that cannot be measured."""


def read_table(path, columns):
    """Read an ngspice wrdata table (wr_vecnames, wr_singlescale) into arrays.

    Every name in columns must be present and every value finite. Comment
    lines (#) may only come before the header.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    while lines and lines[0][0].startswith("#"):
        lines.pop(0)
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)

    data = np.array(rows)
    return {name: np.ascontiguousarray(data[:, header.index(name)]) for name in columns}


def check_time(time, path="table"):
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not increasing")


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level in one direction, linearly interpolated."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    """Signal at one time, linearly interpolated; the time must lie inside the run."""
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the run")
    return float(np.interp(when, time, signal))


def mean_over(time, signal, start, stop):
    """Time-weighted mean of signal over [start, stop]."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, signal)))


def run_tables(folder, names, table, columns):
    """The table of each run folder folder/NAME, as parallel.py leaves them."""
    return [read_table(folder / name / table, columns) for name in names]


def each_run(names, tables, measure):
    """measure(table) for every run, an error naming the run it came from."""
    results = []
    for name, table in zip(names, tables):
        try:
            results.append(measure(table))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    return results


def report(bench, argv, default, figures):
    """Print the figures of argv[1], or of $SIGNOFF_DIR/default, as name = value."""
    path = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    if len(argv) <= 1:
        path = path / default
    try:
        values = figures(path)
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0
