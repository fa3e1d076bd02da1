# ============================================================================
# crossings.py  block benches at the corner crossings
# ============================================================================
"""Run every block bench once at each corner crossing and print one table.

    python3 benches/blocks/crossings.py [ROOT]

Each run gets its own folder, build/crossings/BENCH/CROSSING under ROOT,
which is replaced on a rerun. The script exits with 1 when any run failed.
"""
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
#            name            mos       vdd   vddd   temp  res        cap
CROSSINGS = [("ss_hot_low",  "mos_ss", 3.0,  1.08,  125,  "res_typ", "cap_typ"),
             ("ff_hot_low",  "mos_ff", 3.0,  1.08,  125,  "res_typ", "cap_typ"),
             ("ss_cold_bcs", "mos_ss", 3.0,  1.08,  -40,  "res_bcs", "cap_bcs"),
             ("ff_cold_wcs", "mos_ff", 3.6,  1.32,  -40,  "res_wcs", "cap_wcs"),
             ("ff_cold_low", "mos_ff", 3.0,  1.08,  -40,  "res_typ", "cap_typ"),
             ("tt_wcs",      "mos_tt", 3.3,  1.2,   27,   "res_wcs", "cap_wcs"),
             ("tt_bcs",      "mos_tt", 3.3,  1.2,   27,   "res_bcs", "cap_bcs")]

WORKERS = 3
COMMAND = ["ngspice", "-b", "run.sp"]
FIGURE  = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
ERROR   = re.compile(r"^\s*(error|fatal)\b.*|.*simulation\(s\) aborted.*|"
                     r".*timestep too small.*|.*stopped early.*", re.M | re.I)


# ----------------------------------------------------------------------------
# Run deck
# ----------------------------------------------------------------------------
def write_deck(deck, folder, corner):
    _, mos, vdd, vddd, temp, res, cap = corner
    text = deck.read_text()

    for library, section in (("cornerMOShv", mos), ("cornerRES", res), ("cornerCAP", cap)):
        text = re.sub(rf"(?im)^(\.lib\s+\S*{library}\.lib\s+)\S+", rf"\g<1>{section}", text)

    def supplies(match):
        line = re.sub(r"\bvdd\s*=\s*[^\s}]+", f"vdd={vdd}", match[0])
        return re.sub(r"\bvddd\s*=\s*[^\s}]+", f"vddd={vddd}", line)

    text = re.sub(r"(?im)^\.param\b.*$", supplies, text)

    def include(match):
        return f"{match[1]}{(deck.parent / match[2]).resolve()}"

    text = re.sub(r"(?im)^(\.inc(?:lude)?\s+)['\"]?([^'\"\s]+)['\"]?", include, text)

    # A deck that sets its own temperature gets it changed in place, any
    # other gets the option after its supply line.
    own = re.compile(r"(?im)^(\.temp\s+)\S+|^(\.options?\b.*?\btemp\s*=\s*)\S+")
    if own.search(text):
        text = own.sub(lambda match: f"{match[1] or match[2]}{temp}", text)
    else:
        text = re.sub(r"(?im)^(\.param\b.*\bvdd=.*)$", rf"\1\n.option temp={temp}", text, 1)
        if f".option temp={temp}" not in text:
            raise ValueError(f"{deck.name}: no .param line with vdd")

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text)
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------
def run(deck, folder, corner):
    """Figures of one run and its failure, or None when it passed."""
    write_deck(deck, folder, corner)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(COMMAND, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    figures = dict(FIGURE.findall(text))
    found = ERROR.search(text)
    if found:
        return figures, found[0].strip()
    if f"TEMP = {corner[4]:.6f}" not in text:
        return figures, "analysis not at the crossing's temperature"
    if code != 0:
        return figures, f"ngspice exited with {code}"
    if not figures:
        return figures, "no figure printed"
    return figures, None


def number(value):
    try:
        float(value)
    except ValueError:
        return False
    return value.lower() not in ("nan", "inf", "-inf")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def main(argv):
    root = pathlib.Path(argv[1] if len(argv) > 1 else pathlib.Path(__file__).parents[2]).resolve()
    decks = sorted((root / "benches/blocks").glob("*.sp"))
    place = root / "build/crossings"

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        for deck in decks:
            for corner in CROSSINGS:
                folder = place / deck.stem / corner[0]
                jobs[deck.stem, corner[0]] = pool.submit(run, deck, folder, corner)
    results = {key: job.result() for key, job in jobs.items()}

    names = [corner[0] for corner in CROSSINGS]
    print(f"Every run is `PDK=ihp-sg13g2 {' '.join(COMMAND)}` in "
          f"{place}/BENCH/CROSSING, log in run.log.\n")
    print("| bench | figure | " + " | ".join(names) + " |")
    print("|---|---|" + "---|" * len(names))

    failed = False
    for deck in decks:
        row = []
        for name in names:
            figures, failure = results[deck.stem, name]
            failed |= failure is not None
            row.append("ok" if failure is None else f"FAILED: {failure}")
        print(f"| {deck.stem} | run | " + " | ".join(row) + " |")

        figures = []
        for name in names:
            figures += [figure for figure in results[deck.stem, name][0] if figure not in figures]
        for figure in figures:
            row = []
            for name in names:
                value = results[deck.stem, name][0].get(figure)
                if value is None or not number(value):
                    failed = True
                    value = f"FAILED: {value or 'missing'}"
                row.append(value)
            print(f"| {deck.stem} | {figure} | " + " | ".join(row) + " |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
