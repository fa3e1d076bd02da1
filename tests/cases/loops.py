# ============================================================================
# loops.py  probe tables of loops with known gain
# ============================================================================
import numpy as np


def two_pole(gain=1000.0, first=1e3, second=1e6, source=1e3, load=1e6, load_cap=1e-12):
    """Tian's probe tables for an amplifier of two poles, source impedance and RC load.

    Returns the table and the loop gain that it stands for.
    """
    frequency = np.logspace(0, 9, 901)
    s = 2j * np.pi * frequency
    amplifier = gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))
    load_z = load / (1 + s * load * load_cap)

    # run 1: Vt = 1 from x to y
    vy = 1 / (1 + amplifier + source / load_z)
    vx = vy - 1

    # run 2: It = 1 into x, current through Vt from y to x
    v = 1 / (1 / load_z + (amplifier + 1) / source)
    current = -(v / load_z)

    table = {"frequency": frequency, "vx_re": vx.real, "vx_im": vx.imag,
             "vy_re": vy.real, "vy_im": vy.imag, "it_re": current.real, "it_im": current.imag}
    return table, amplifier * load_z / (load_z + source)


