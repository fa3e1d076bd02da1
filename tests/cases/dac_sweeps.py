# ============================================================================
# dac_sweeps.py  synthetic steps-bench tables with known figures
# ============================================================================
import numpy as np

STEP = 8e-3
FINAL = 0.8
CODE_TIME = 0.6e-6
FIRST_CODE_AT = 4e-6
RS = 10e3


def code_levels(errors=None):
    errors = errors or {}
    levels = {code: FINAL - STEP * code + errors.get(code, 0.0) for code in range(100, -1, -1)}
    return levels


def table(errors=None, final=FINAL, slow=None, knee=0.35, current=80e-6, swap=False,
          spacing=10e-9):
    """A steps-bench table: codes 100 to 0, DONE, then both compliance sweeps.

    errors adds volts to the level of given codes, slow maps a code to the
    time constant with which VSOFT approaches its level, and the sink current
    falls linearly below the knee.
    """
    slow = slow or {}
    levels = code_levels(errors)
    levels[-1] = final
    order = list(range(100, -1, -1)) + [-1]

    times, marks, vsoft = [], [], []
    previous = 0.0
    for index, code in enumerate(order):
        start = FIRST_CODE_AT + index * CODE_TIME
        length = 3 * CODE_TIME if code == -1 else CODE_TIME
        grid = start + np.arange(0, length, spacing)
        tau = slow.get(code, 20e-9)
        times.append(grid)
        marks.append(np.full_like(grid, code, dtype=float))
        vsoft.append(levels[code] + (previous - levels[code]) * np.exp(-(grid - start) / tau))
        previous = levels[code]
    end = times[-1][-1] + spacing

    volts = np.linspace(0.8, 0.0, 161)
    sink = current * np.minimum(volts / knee, 1.0)
    resistor = (FINAL - volts) / RS
    sweeps = {1: sink - resistor, 2: -resistor}
    if swap:
        sweeps = {1: sweeps[2], 2: sweeps[1]}

    sweep_column = [np.zeros(sum(len(grid) for grid in times))]
    force = [np.zeros_like(sweep_column[0])]
    for number in (1, 2):
        grid = end + np.arange(len(volts)) * 50e-9
        end = grid[-1] + 1e-6
        times.append(grid)
        marks.append(np.full_like(grid, -2.0))
        vsoft.append(volts)
        sweep_column.append(np.full_like(grid, float(number)))
        force.append(sweeps[number])

    return {
        "time": np.concatenate(times),
        "mark": np.concatenate(marks),
        "vsoft": np.concatenate(vsoft),
        "sweep": np.concatenate(sweep_column),
        "i_force": np.concatenate(force),
    }
