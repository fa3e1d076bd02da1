# ============================================================================
# dac_sweeps.py  synthetic code and compliance sweeps
# ============================================================================
import numpy as np

STEP = 8e-3
FINAL = 0.8


def codes(errors=None, final=FINAL):
    """VSOFT for CODE 100 to 0 and DONE, with extra volts added at given codes."""
    errors = errors or {}
    code = np.arange(100, -2, -1, dtype=float)
    vsoft = FINAL - STEP * np.maximum(code, 0)
    for at, extra in errors.items():
        vsoft[code == at] += extra
    vsoft[code == -1] = final
    return {"code": code, "vsoft": vsoft}


def compliance(knee=0.35, current=80e-6, swap=False):
    """Sink current flat above the knee and falling linearly to zero below it."""
    vforce = np.linspace(0.8, 0.0, 161)
    sink = current * np.minimum(vforce / knee, 1.0)
    buffer = (0.8 - vforce) / 10e3
    on, off = buffer + sink, buffer
    if swap:
        on, off = off, on
    return {"vforce": vforce, "i_code100": on, "i_code0": off}


def write(table, path):
    names = list(table)
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")
