# ============================================================================
# sweep.py  Monte Carlo ramps at every corner and DIV setting
# ============================================================================
"""10,000 seeded ramps of the fitted model for each corner and each DIV
setting, from the parameters.json that the model bench leaves in each
nominal corner's folder.

    python3 -m model.sweep FOLDER OUTPUT
"""
import pathlib
import sys

import numpy as np

from model import bench, montecarlo
from model.channel import CLOCK_S, sampled_ramp

CORNERS = ["tt", "ss_cold", "ff_hot"]
DIVIDERS = range(4)
RAMPS = 10000
COUNTED_ABOVE_V = 0.4


def corner_rows(channel, spread, corner):
    settled = montecarlo.settled_ramps(channel, spread, ramps=RAMPS)
    rows = []
    for divider in DIVIDERS:
        sampled = sampled_ramp(settled, channel.tau_s, divider)
        steps = np.diff(sampled, axis=-1) * 1e3
        counted = steps[sampled[:, :-1] > COUNTED_ABOVE_V]
        rows.append([corner, divider, 2 ** divider * CLOCK_S * 1e6,
                     montecarlo.monotonic_pct(settled, channel.tau_s, divider),
                     float(steps.min()), float(counted.min()), float(counted.max()),
                     spread.unit * 100])
    return rows


def table(rows):
    lines = [f"Model Monte Carlo, {RAMPS} ramps of seed {montecarlo.SEED} at each corner",
             "",
             "| Corner | DIV | Hold (us) | Monotonic ramps (%) | Smallest step (mV) "
             "| Smallest step above 0.4 V (mV) | Largest step above 0.4 V (mV) "
             "| Unit sigma (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, divider, hold, share, smallest, low, high, unit in rows:
        lines.append(f"| {corner} | {divider} | {hold:.1f} | {share:.2f} | {smallest:.3f} "
                     f"| {low:.3f} | {high:.3f} | {unit:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m model.sweep FOLDER OUTPUT", file=sys.stderr)
        return 2
    folder, output = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    rows = []
    for corner in CORNERS:
        path = folder / corner / "parameters.json"
        if not path.is_file():
            print(f"sweep: {path} not found; run the model bench at {corner} first",
                  file=sys.stderr)
            return 1
        channel, spread = bench.load(path)
        rows += corner_rows(channel, spread, corner)
    text = table(rows)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
