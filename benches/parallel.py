# ============================================================================
# parallel.py  runs the decks of one bench side by side
# ============================================================================
"""Run the decks of one command bench side by side, then its post-processor.

    python3 benches/parallel.py POST DECK...

signoff runs this once for each corner and sample. Each deck runs in its own
folder under $SIGNOFF_DIR, named after the deck, with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in place of its own models and listed cells, on one thread.
When every run has ended, measure.POST reads the folders and prints the
figures. A run that fails fails the bench.
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|Too (few|many) parameters for subcircuit", re.M)
COSIM = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")')


class BenchError(Exception):
    """A deck that cannot be run, or a run that failed."""


def listed_cells(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text())}


def flatten(path, listed, seen=()):
    """Deck lines with its includes read in, less the kit's models and the
    files of cells that the netlist already holds."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"""\s*\.(include|inc|lib)\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            lines.append(line)
            continue
        if match[1].lower() == "lib":
            continue
        other = (path.parent / match[2]).resolve()
        if not other.is_file():
            raise BenchError(f"{path}: {match[2]} not found")
        text = other.read_text()
        defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
        if defined and defined <= listed or other in seen:
            continue
        lines += flatten(other, listed, (*seen, path))
    return lines


def write_deck(deck, folder, header, netlist):
    """The run deck in folder, from deck, header and netlist."""
    lines = flatten(deck, listed_cells(netlist))
    title = lines[0]
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")

    # Icarus gets the compiled sequencer through a link, since ngspice
    # lowers the case of a path in sim_args.
    def link(match):
        target = folder / pathlib.Path(match[2]).name
        target.unlink(missing_ok=True)
        target.symlink_to(match[2])
        return f"{match[1]}./{target.name}{match[3]}"

    body = COSIM.sub(link, body)
    params = [line for line in header.read_text().splitlines() if line.startswith(".param")]
    run = folder / "run.sp"
    run.write_text("\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body,
                              *params, ".end"]) + "\n")
    return run


# The first deck of a bench is its longest. The others run at a lower
# priority, so that on a loaded machine they do not finish early and leave
# the first to end the bench alone.
LATER_DECK_NICE = 2


def run_all(decks, place, header, netlist):
    """Start every deck, wait for all, and raise on the first that failed."""
    runs = []
    for index, deck in enumerate(decks):
        folder = place / deck.stem
        folder.mkdir(parents=True, exist_ok=True)
        run = write_deck(deck, folder, header, netlist)
        log = open(folder / "run.log", "w")
        nice = LATER_DECK_NICE if index else 0
        runs.append((deck, folder, log, subprocess.Popen(
            ["ngspice", "-b", str(run)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL, preexec_fn=lambda: os.nice(nice))))
    failures = []
    for deck, folder, log, process in runs:
        code = process.wait()
        log.close()
        text = (folder / "run.log").read_text(errors="replace")
        found = ERROR.search(text)
        if code != 0 or found:
            reason = found[0].strip() if found else f"ngspice exited with {code}"
            failures.append(f"{deck.name}: {reason}; see {folder / 'run.log'}")
    if failures:
        raise BenchError("; ".join(failures))


def main(argv):
    if len(argv) < 3:
        print("usage: python3 benches/parallel.py POST DECK...", file=sys.stderr)
        return 2
    try:
        place = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"parallel: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    decks = [(ROOT / deck).resolve() for deck in argv[2:]]
    try:
        for path in (header, netlist, *decks):
            if not path.is_file():
                raise BenchError(f"{path} not found")
        run_all(decks, place, header, netlist)
    except BenchError as error:
        print(f"parallel: {error}", file=sys.stderr)
        return 1
    post = subprocess.run([sys.executable, "-m", f"measure.{argv[1]}", str(place)], cwd=ROOT)
    return post.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv))
