# ============================================================================
# stability.py  loop gain and phase margin from Tian's probe
# ============================================================================
"""Figures of the stability bench, read from $SIGNOFF_DIR.

Each table holds one loop broken by Tian's probe: a zero-volt source Vt from
the driving node x to the loaded node y (positive terminal at y) and a current
source It into x. Run 1 (Vt = 1) gives the voltage ratio Tv = -v(x)/v(y),
run 2 (It = 1) the current through Vt. With iy the current from x into y,
Ti = 1/iy - 1, and the loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2).

    python3 -m measure.stability [FOLDER]
"""
import sys

import numpy as np

from measure.waveform import MeasureError, read_table, report

COLUMNS = ["frequency", "vx_re", "vx_im", "vy_re", "vy_im", "it_re", "it_im"]
LOOPS = {"code0": "buffer, CODE = 0", "code100": "buffer, CODE = 100",
         "code100rs2": "buffer, CODE = 100 with RS2 into its clamp",
         "helper0": "VBN helper, CODE = 0", "helper100": "VBN helper, CODE = 100"}
BUFFER = ["code0", "code100", "code100rs2"]


def loop_gain(table):
    vx = table["vx_re"] + 1j * table["vx_im"]
    vy = table["vy_re"] + 1j * table["vy_im"]
    current_y = -(table["it_re"] + 1j * table["it_im"])
    if np.any(np.abs(vy) == 0) or np.any(np.abs(current_y) == 0):
        raise MeasureError("the probe returned a zero voltage or current")
    voltage_ratio = -vx / vy
    current_ratio = 1 / current_y - 1
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency, gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain."""
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not increasing")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    if np.real(gain[0]) <= 0:
        raise MeasureError("the loop gain is not negative feedback at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls to one")
    upper = int(below[0])
    lower = upper - 1
    phase = np.degrees(np.unwrap(np.angle(gain)))
    weight = (np.log(magnitude[lower])) / (np.log(magnitude[lower]) - np.log(magnitude[upper]))
    log_f = np.log(frequency[lower]) + weight * (np.log(frequency[upper]) - np.log(frequency[lower]))
    crossing_phase = phase[lower] + weight * (phase[upper] - phase[lower])
    return 180.0 + crossing_phase, float(np.exp(log_f))


def measure(tables):
    results = {}
    for name, table in tables.items():
        try:
            results[name] = margins(table["frequency"], loop_gain(table))
        except MeasureError as error:
            raise MeasureError(f"{LOOPS[name]}: {error}") from None
    return {
        "pm_deg": min(results[name][0] for name in BUFFER),
        "gbw_mhz": min(results[name][1] for name in BUFFER) * 1e-6,
        "helper_pm_deg": min(results["helper0"][0], results["helper100"][0]),
        "pm_rs2_deg": results["code100rs2"][0],
    }


def read_loops(folder):
    return {name: read_table(folder / f"stability_{name}.dat", COLUMNS) for name in LOOPS}


def main(argv):
    return report("stability", argv, "", lambda folder: measure(read_loops(folder)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
