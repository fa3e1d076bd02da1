# ============================================================================
# div_sweep.py  table of the whole-IP ramp at DIV = 1 to 3
# ============================================================================
"""Write the DIV sweep table from the run folders that signoff sim leaves.

    python3 -m measure.div_sweep RUNS TABLE

RUNS holds one folder for each run, tt_div_N (or tt_div_N.0), with its
ramp.dat. A run that cannot be measured gets a row with its error, and the
command then exits 1.
"""
import pathlib
import re
import sys

from measure import ramp
from measure.waveform import MeasureError, read_table

SETTINGS = [1, 2, 3]
CORNER = "tt"
RAMP_UNIT_US = 250.0
FIGURES = ["ramp_us", "final_mv", "step_min_mv", "step_max_mv", "glitch_mv"]


def run_folder(runs, divide):
    pattern = re.compile(rf"{CORNER}_div_{divide}(\.0*)?")
    found = [folder for folder in sorted(runs.iterdir()) if pattern.fullmatch(folder.name)]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} run folders for DIV = {divide} in {runs}")
    return found[0]


def one_run(runs, divide):
    """Figures of one run, with the DIV that its DONE edge shows."""
    table = read_table(run_folder(runs, divide) / "ramp.dat", ramp.COLUMNS)
    shown = ramp.first_edges(table)[-1]
    if shown != divide:
        raise MeasureError(f"the run ramps at DIV = {shown}, not {divide}")
    return ramp.measure(table)


def table_text(runs, results):
    lines = [
        "# DIV sweep of the ramp bench",
        "",
        f"Written by python3 -m measure.div_sweep from {runs}. Each run is the whole IP at "
        f"{CORNER} with SEQ low (benches/div_sweep.sp).",
        "",
        "| DIV | Expected ramp (us) | " + " | ".join(FIGURES) + " |",
        "|---:|---:|" + "---:|" * len(FIGURES),
    ]
    for divide, result in results:
        expected = f"{RAMP_UNIT_US * 2 ** divide:.1f}"
        if isinstance(result, MeasureError):
            blank = " |" * (len(FIGURES) - 1)
            lines.append(f"| {divide} | {expected} | failed: {result} |{blank}")
        else:
            values = " | ".join(f"{result[name]:.3f}" for name in FIGURES)
            lines.append(f"| {divide} | {expected} | {values} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m measure.div_sweep RUNS TABLE", file=sys.stderr)
        return 2
    runs, path = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    if not runs.is_dir():
        print(f"div_sweep: {runs}: no such folder", file=sys.stderr)
        return 1

    results = []
    for divide in SETTINGS:
        try:
            results.append((divide, one_run(runs, divide)))
        except MeasureError as error:
            print(f"div_sweep: DIV = {divide}: {error}", file=sys.stderr)
            results.append((divide, error))

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(table_text(runs, results))
    print(path.read_text(), end="")
    return int(any(isinstance(result, MeasureError) for _, result in results))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
