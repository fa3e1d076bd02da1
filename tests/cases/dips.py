# ============================================================================
# dips.py  synthetic dip-bench tables with known figures
# ============================================================================
import numpy as np

from tests.cases.staircase import FIRST_EDGE, PERIOD, STEP, clock, edge_time

DIP_START = 0.45e-6       # after the clock edge, as the benches place it
DIP_LENGTH = 1.5e-6
LOW = {"vdda": 2.0, "vddd": 0.5}


def ramp_from(time, release_edge, steps, final):
    """VSOFT of an ideal ramp whose RELEASE edge is release_edge."""
    vsoft = np.zeros_like(time)
    for step in range(steps + 1):
        start = edge_time(release_edge + step)
        vsoft[time >= start] = final - STEP * (steps - step)
    return vsoft


def dip_run(dip_edge, first_release=8, restart=4, steps=100, jump=0.0, final=0.8,
            stop=600e-6, spacing=10e-9, vdda=3.3, vddd=1.2, supply="vdda"):
    """A ramp, a dip of one supply after clock edge dip_edge, and the ramp
    that follows.

    The second RELEASE edge comes restart clocks after the dip edge, and its
    ramp has steps codes. jump is a step of VSOFT 0.3 us after the dip ends,
    held for 1 us.
    """
    time = np.arange(0, stop, spacing)
    dip_from = FIRST_EDGE + dip_edge * PERIOD + DIP_START
    dip_to = dip_from + DIP_LENGTH
    levels = {"vdda": vdda, "vddd": vddd}
    supplies = {}
    for name, level in levels.items():
        low = LOW[name] if name == supply else level
        supplies[name] = np.interp(time, [0, 10e-6, dip_from, dip_from + 50e-9,
                                          dip_to - 50e-9, dip_to],
                                   [0, level, level, low, low, level])

    second = dip_edge + restart
    vsoft = ramp_from(time, first_release, steps, final)
    vsoft[time >= dip_from] = 0.0
    vsoft += ramp_from(time, second, steps, final) * (time >= edge_time(second))
    vsoft += jump * ((time >= dip_to + 0.3e-6) & (time < dip_to + 1.3e-6))

    release = ((time >= edge_time(first_release) + 10e-9) & (time < dip_from)) | (
        time >= edge_time(second) + 10e-9)
    first_done = edge_time(first_release + steps + 1) + 10e-9
    done = ((time >= first_done) & (time < dip_from)) | (
        time >= edge_time(second + steps + 1) + 10e-9)
    return {
        "time": time,
        "vsoft": vsoft,
        "clk": clock(time),
        "release": np.where(release, vdda, 0.0),
        "done": np.where(done, vddd, 0.0),
        "vdda": supplies["vdda"],
        "vddd": supplies["vddd"],
    }
