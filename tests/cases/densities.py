# ============================================================================
# densities.py  noise density tables with known integrals
# ============================================================================
import numpy as np


def grid(lowest=1.0, highest=1e6, per_decade=20):
    decades = np.log10(highest / lowest)
    return lowest * np.logspace(0, decades, int(round(decades * per_decade)) + 1)


def flat(level, **limits):
    """White density of level V/sqrt(Hz)."""
    frequency = grid(**limits)
    return {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, level)}


def flicker(level_at_1hz, **limits):
    """1/f power density, level_at_1hz V/sqrt(Hz) at 1 Hz."""
    frequency = grid(**limits)
    return {"frequency": frequency, "onoise_spectrum": level_at_1hz / np.sqrt(frequency)}


def one_pole(level, corner, **limits):
    """White density of level V/sqrt(Hz) through a single pole at corner Hz."""
    frequency = grid(**limits)
    return {"frequency": frequency,
            "onoise_spectrum": level / np.sqrt(1 + (frequency / corner) ** 2)}


def one_pole_rms(level, corner, lowest=1.0, highest=1e6):
    return level * np.sqrt(corner * (np.arctan(highest / corner) - np.arctan(lowest / corner)))
