# ============================================================================
# staircase.py  synthetic ramp tables with known figures
# ============================================================================
import numpy as np

PERIOD = 2.5e-6
FIRST_EDGE = 1e-6
STEP = 8e-3
FINAL = 0.8
START_CODE = 100
RELEASE_EDGE = 8          # clock edge that raises RELEASE
START_EDGE = RELEASE_EDGE - 1
DONE_EDGE = RELEASE_EDGE + START_CODE + 1
PGOOD_TRIP = 0.64
FAST_TAU = 30e-9


def clock(time, high=1.2, edge=5e-9):
    phase = np.mod(time - FIRST_EDGE, PERIOD)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    level = np.where(phase < PERIOD / 2, rising, 1 - falling)
    return high * np.where(time < FIRST_EDGE, 0, level)


def edge_time(index):
    return FIRST_EDGE + index * PERIOD + 2.5e-9


def staircase(slow=None, bump=0.0, stop=300e-6, spacing=10e-9):
    """VSOFT steps from code 100 to 0, one code per clock from RELEASE.

    slow maps a step number (0 is the RELEASE edge, 101 the DONE edge) to
    (amplitude, tau): that edge settles with tau and the given step size.
    bump is a triangle of this height after the last step, peaking 2 us
    after it. PGOOD rises as VSOFT passes PGOOD_TRIP.
    """
    slow = slow or {}
    time = np.arange(0, stop, spacing)
    vsoft = np.zeros_like(time)
    release_at = edge_time(RELEASE_EDGE) + 10e-9
    release = np.where(time >= release_at, 3.3, 0.0)

    level = 0.0
    for step in range(START_CODE + 2):
        start = edge_time(RELEASE_EDGE + step)
        target = FINAL - STEP * max(0, START_CODE - step)
        amplitude, tau = slow.get(step, (None, FAST_TAU))
        if amplitude is not None:
            level = target - amplitude
        window = time >= start
        vsoft[window] = target + (level - target) * np.exp(-(time[window] - start) / tau)
        level = target

    last = edge_time(RELEASE_EDGE + START_CODE)
    shape = np.interp(time, [last, last + 2e-6, last + 10e-6], [0, 1, 0], left=0, right=0)
    vsoft = vsoft + bump * shape
    vsoft[time < release_at] = 0.0

    run = np.where(time >= edge_time(START_EDGE) + 10e-9, 3.3, 0.0)
    done = np.where(time >= edge_time(DONE_EDGE) + 10e-9, 1.2, 0.0)
    pgood = np.where(vsoft >= PGOOD_TRIP, 3.3, 0.0)

    return {
        "time": time,
        "vsoft": vsoft,
        "clk": clock(time),
        "run": run,
        "release": release,
        "done": done,
        "pgood": pgood,
        "vdda": np.full_like(time, 3.3),
        "i_vdda": np.full_like(time, 30e-6),
        "i_vddd": np.full_like(time, 1e-6),
        "i_iref": np.full_like(time, 3.2e-6),
        "i_vbg": np.full_like(time, 4e-6),
    }


def write(table, path):
    names = list(table)
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def spike(table, edge, height, delay=0.5e-6, width=40e-9):
    """A triangle of this height on VSOFT, starting delay after a clock edge.

    Its peak falls on the 10 ns grid of the table.
    """
    start = FIRST_EDGE + edge * PERIOD + delay
    table["vsoft"] = table["vsoft"] + height * np.interp(
        table["time"], [start, start + width / 2, start + width], [0, 1, 0], left=0, right=0)
    return table


def settle_error(amplitude, tau, delay=1e-6, before=20e-9):
    """Distance 1 us after an edge from the value just before the next one."""
    return amplitude * (np.exp(-delay / tau) - np.exp(-(PERIOD - before) / tau))
