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


def held_codes(order, levels, slow, start, spacing, previous=0.0):
    """Grids, marks and levels of codes held one after another from start.

    order lists (mark, level key, hold in CODE_TIMEs).
    """
    times, marks, volts = [], [], []
    for mark, key, hold in order:
        grid = start + np.arange(0, hold * CODE_TIME, spacing)
        tau = slow.get(key, 20e-9)
        times.append(grid)
        marks.append(np.full_like(grid, mark, dtype=float))
        volts.append(levels[key] + (previous - levels[key]) * np.exp(-(grid - start) / tau))
        previous = levels[key]
        start = start + hold * CODE_TIME
    return times, marks, volts


def table(errors=None, final=FINAL, slow=None, knee=0.35, current=80e-6, swap=False,
          spacing=10e-9, errors2=None, final2=FINAL, slow2=None):
    """A steps-bench table: codes 100 to 0, DONE, both compliance sweeps, then
    VSOFT2 at code 100, codes 63 to 0 and DONE2.

    errors and errors2 add volts to the level of given codes, slow and slow2
    map a code to the time constant with which the output approaches its
    level, and the sink current falls linearly below the knee. VSOFT rests
    at FINAL while VSOFT2 steps.
    """
    levels = code_levels(errors)
    levels[-1] = final
    order = [(code, code, 1) for code in range(100, -1, -1)] + [(-1, -1, 3)]
    lead = np.arange(0, FIRST_CODE_AT, spacing)
    times, marks, vsoft = held_codes(order, levels, slow or {}, FIRST_CODE_AT, spacing)
    times, marks, vsoft = [lead] + times, [np.full_like(lead, -3.0)] + marks, [0 * lead] + vsoft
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

    # second case, after one code time of MARK -5
    levels2 = code_levels(errors2)
    levels2[-1] = final2
    levels2["gap"] = levels2[100]
    order2 = [(-5, "gap", 1), (300, 100, 1), (-5, 63, 0.5)]
    order2 += [(200 + code, code, 1) for code in range(63, -1, -1)] + [(-4, -1, 3)]
    times2, marks2, vsoft2 = held_codes(order2, levels2, slow2 or {}, end, spacing)
    second = sum(len(grid) for grid in times2)
    first = sum(len(grid) for grid in times)

    return {
        "time": np.concatenate(times + times2),
        "mark": np.concatenate(marks + marks2),
        "vsoft": np.concatenate(vsoft + [np.full(second, FINAL)]),
        "vsoft2": np.concatenate([np.zeros(first)] + vsoft2),
        "sweep": np.concatenate(sweep_column + [np.zeros(second)]),
        "i_force": np.concatenate(force + [np.zeros(second)]),
    }
