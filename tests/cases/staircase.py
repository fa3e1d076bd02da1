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
SWITCH_DELAY = 10e-9      # clock edge to a control's change
TAIL_CLOCKS = 11          # after the last DONE edge, to the end of the run


def clock(time, high=1.2, edge=5e-9):
    phase = np.mod(time - FIRST_EDGE, PERIOD)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    level = np.where(phase < PERIOD / 2, rising, 1 - falling)
    return high * np.where(time < FIRST_EDGE, 0, level)


def edge_time(index):
    return FIRST_EDGE + index * PERIOD + 2.5e-9


def sequence(div=0):
    """Clock edge of each state change of a sequenced run at this DIV."""
    clocks = 2 ** div
    done = RELEASE_EDGE + START_CODE * clocks + 1
    start2 = done + 3
    release2 = start2 + 1
    return {"clocks": clocks, "start": START_EDGE, "release": RELEASE_EDGE, "done": done,
            "start2": start2, "release2": release2,
            "done2": release2 + START_CODE * clocks + 1}


def code_edge(release, clocks, step):
    """Clock edge of step 0 (RELEASE) to 100 (CODE = 0), and 101 (DONE)."""
    if step <= START_CODE:
        return release + step * clocks
    return release + START_CODE * clocks + 1


def output(time, release, clocks, slow, bump, errors):
    """One output stepping from code 100 to 0, one code every clocks edges
    from the RELEASE edge, then resting on FINAL from the DONE edge.

    slow maps a step number (0 is the RELEASE edge, 101 the DONE edge) to
    (amplitude, tau): that edge settles with tau and the given step size.
    errors adds volts to the level of given codes. bump is a triangle of
    this height after the last step, peaking 2 us after it.
    """
    wave = np.zeros_like(time)
    level = 0.0
    for step in range(START_CODE + 2):
        start = edge_time(code_edge(release, clocks, step))
        code = START_CODE - step
        target = FINAL if code < 0 else FINAL - STEP * code + errors.get(code, 0.0)
        amplitude, tau = slow.get(step, (None, FAST_TAU))
        if amplitude is not None:
            level = target - amplitude
        window = time >= start
        wave[window] = target + (level - target) * np.exp(-(time[window] - start) / tau)
        level = target

    last = edge_time(code_edge(release, clocks, START_CODE))
    shape = np.interp(time, [last, last + 2e-6, last + 10e-6], [0, 1, 0], left=0, right=0)
    wave = wave + bump * shape
    wave[time < edge_time(release) + SWITCH_DELAY] = 0.0
    return wave


def high_between(time, edges, level):
    """A control at level from each (rise, fall) pair of clock edges; fall None stays high."""
    signal = np.zeros_like(time)
    for rise, fall in edges:
        on = time >= edge_time(rise) + SWITCH_DELAY
        if fall is not None:
            on &= time < edge_time(fall) + SWITCH_DELAY
        signal[on] = level
    return signal


def staircase(slow=None, bump=0.0, errors=None, stop=None, spacing=10e-9, div=0, seq=False,
              slow2=None, bump2=0.0, errors2=None):
    """A ramp-bench table with VSOFT and, with seq, VSOFT2 ramping as output() builds them.

    PGOOD and PGOOD2 rise as their outputs pass PGOOD_TRIP. The run ends
    TAIL_CLOCKS after the last DONE edge unless stop is given.
    """
    edges = sequence(div)
    last = edges["done2"] if seq else edges["done"]
    stop = stop or FIRST_EDGE + (last + TAIL_CLOCKS) * PERIOD
    time = np.arange(0, stop, spacing)

    vsoft = output(time, edges["release"], edges["clocks"], slow or {}, bump, errors or {})
    sink = [(edges["start"], edges["done"])]
    if seq:
        vsoft2 = output(time, edges["release2"], edges["clocks"], slow2 or {}, bump2,
                        errors2 or {})
        sink.append((edges["start2"], edges["done2"]))
        release2 = high_between(time, [(edges["release2"], None)], 3.3)
        done2 = high_between(time, [(edges["done2"], None)], 1.2)
    else:
        vsoft2 = np.zeros_like(time)
        release2 = np.zeros_like(time)
        done2 = np.zeros_like(time)

    return {
        "time": time,
        "vsoft": vsoft,
        "vsoft2": vsoft2,
        "clk": clock(time),
        "run": high_between(time, [(edges["start"], None)], 3.3),
        "release": high_between(time, [(edges["release"], None)], 3.3),
        "release2": release2,
        "sink_en": high_between(time, sink, 3.3),
        "done": high_between(time, [(edges["done"], None)], 1.2),
        "done2": done2,
        "pgood": np.where(vsoft >= PGOOD_TRIP, 3.3, 0.0),
        "pgood2": np.where(vsoft2 >= PGOOD_TRIP, 3.3, 0.0),
        "vdda": np.full_like(time, 3.3),
        "i_vdda": np.full_like(time, 30e-6),
        "i_vddd": np.full_like(time, 1e-6),
        "i_iref": np.full_like(time, 3.2e-6),
        "i_vbg": np.full_like(time, 4e-6),
    }


def write(table, path, comment=None):
    names = list(table)
    with open(path, "w") as out:
        if comment:
            out.write(f"# {comment}\n")
        out.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def spike(table, edge, height, delay=0.5e-6, width=40e-9, signal="vsoft"):
    """A triangle of this height on one output, starting delay after a clock edge.

    Its peak falls on the 10 ns grid of the table.
    """
    start = FIRST_EDGE + edge * PERIOD + delay
    table[signal] = table[signal] + height * np.interp(
        table["time"], [start, start + width / 2, start + width], [0, 1, 0], left=0, right=0)
    return table


def hold(table, edge, height, signal="vsoft2"):
    """This height added to one output for a clock period, from 0.1 us after
    a clock edge to 0.1 us after the next, so that it is read before the next.
    """
    start = FIRST_EDGE + edge * PERIOD + 0.1e-6
    inside = (table["time"] >= start) & (table["time"] < start + PERIOD)
    table[signal] = table[signal] + height * inside
    return table


def settle_error(amplitude, tau, delay=1e-6, before=20e-9, gap=PERIOD):
    """Distance 1 us after an edge from the value just before the next code edge."""
    return amplitude * (np.exp(-delay / tau) - np.exp(-(gap - before) / tau))
