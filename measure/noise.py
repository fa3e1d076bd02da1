# ============================================================================
# noise.py  integrated VSOFT noise from the noise bench
# ============================================================================
"""Figures of the noise bench, read from $SIGNOFF_DIR.

noise_done.dat and noise_code50.dat hold the output noise density of VSOFT
in V/sqrt(Hz) against frequency, in the DONE state and at CODE = 50.

    python3 -m measure.noise [FOLDER]
"""
import sys

import numpy as np

from measure.waveform import MeasureError, read_table, report

COLUMNS = ["frequency", "onoise_spectrum"]
STATES = {"done": "DONE", "code50": "CODE = 50"}
LOWEST = 1.0
HIGHEST = 1e6


def integrated(frequency, density, lowest=LOWEST, highest=HIGHEST):
    """RMS noise in volts from a density in V/sqrt(Hz), lowest to highest.

    The power density is taken as a power law of frequency between two
    points, as ngspice integrates it, so 1/f and flat stretches are exact.
    """
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not increasing")
    if frequency[0] > lowest * (1 + 1e-6) or frequency[-1] < highest * (1 - 1e-6):
        raise MeasureError(f"the density does not cover {lowest:g} Hz to {highest:g} Hz")
    if np.any(density <= 0):
        raise MeasureError("the noise density is not positive everywhere")

    inside = (frequency >= lowest * (1 - 1e-6)) & (frequency <= highest * (1 + 1e-6))
    frequency = frequency[inside]
    power = density[inside] ** 2
    low_f, high_f = frequency[:-1], frequency[1:]
    low_p, high_p = power[:-1], power[1:]

    ratio = high_f / low_f
    slope = np.log(high_p / low_p) / np.log(ratio)
    flat = np.abs(slope + 1) < 1e-9
    exponent = np.where(flat, 1.0, slope + 1)
    pieces = np.where(flat, low_p * low_f * np.log(ratio),
                      low_p * low_f * (ratio ** exponent - 1) / exponent)
    return float(np.sqrt(np.sum(pieces)))


def measure(tables):
    figures = {}
    for name, table in tables.items():
        try:
            figures[f"{name}_noise_uv"] = integrated(table["frequency"],
                                                     table["onoise_spectrum"]) * 1e6
        except MeasureError as error:
            raise MeasureError(f"{STATES[name]}: {error}") from None
    return {"vsoft_noise_uv": max(figures.values()), **figures}


def read_states(folder):
    return {name: read_table(folder / f"noise_{name}.dat", COLUMNS) for name in STATES}


def main(argv):
    return report("noise", argv, "", lambda folder: measure(read_states(folder)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
