# ============================================================================
# dips.py  synthetic dip-bench tables with known figures
# ============================================================================
import dataclasses

import numpy as np

from tests.cases.staircase import FIRST_EDGE, PERIOD, STEP, clock, edge_time

DIP_START = 0.45e-6       # after the clock edge, as the benches place it
DIP_LENGTH = 1.5e-6
SUPPLY_EDGE = 50e-9
LOW = {"vdda": 2.0, "vddd": 0.5}

# clock edges of the benches
RELEASE_EDGE = 9
RAMP_DIP = 60             # CODE 50 to 49
DONE_DIP = 176            # 11 clocks after the DONE of the first restart
RUN_END = 730e-6


@dataclasses.dataclass
class Dip:
    """One supply dip after clock edge edge, and the ramp that follows.

    The ramp's RELEASE edge comes restart clocks after edge, and it has
    steps codes and ends on final. jump is a step of VSOFT 0.3 us after the
    dip ends, held for 1 us.
    """
    edge: int
    supply: str = "vdda"
    restart: int = 4
    steps: int = 100
    jump: float = 0.0
    final: float = 0.8

    @property
    def start(self):
        return FIRST_EDGE + self.edge * PERIOD + DIP_START

    @property
    def end(self):
        return self.start + DIP_LENGTH


def ramp_from(time, release_edge, steps, final):
    """VSOFT of an ideal ramp whose RELEASE edge is release_edge."""
    vsoft = np.zeros_like(time)
    for step in range(steps + 1):
        start = edge_time(release_edge + step)
        vsoft[time >= start] = final - STEP * (steps - step)
    return vsoft


def supply_wave(time, level, low, dips):
    """A supply rising in 10 us, then falling to low for each dip."""
    times, values = [0.0, 10e-6], [0.0, level]
    for dip in dips:
        times += [dip.start, dip.start + SUPPLY_EDGE, dip.end - SUPPLY_EDGE, dip.end]
        values += [level, low, low, level]
    return np.interp(time, times, values)


def dip_run(*dips, first_release=RELEASE_EDGE, stop=RUN_END, spacing=10e-9, vdda=3.3,
            vddd=1.2):
    """A full ramp, then each dip in order with the ramp that follows it.

    A dip cuts off the ramp before it, whether or not that ramp has reached
    DONE, and VSOFT falls linearly to 0 V by the time the supply starts to
    return.
    """
    time = np.arange(0, stop, spacing)
    levels = {"vdda": vdda, "vddd": vddd}
    supplies = {name: supply_wave(time, level, LOW[name],
                                  [dip for dip in dips if dip.supply == name])
                for name, level in levels.items()}

    # ramps as release edge, codes, final value, and the time they are cut
    ramps = [(first_release, 100, 0.8)]
    ramps += [(dip.edge + dip.restart, dip.steps, dip.final) for dip in dips]
    cuts = [dip.start for dip in dips] + [np.inf]
    begins = [0.0] + cuts[:-1]

    vsoft = np.zeros_like(time)
    release = np.zeros(time.shape, bool)
    done = np.zeros(time.shape, bool)
    for (release_edge, steps, final), begin, cut in zip(ramps, begins, cuts):
        live = (time >= begin) & (time < cut)
        vsoft[live] = ramp_from(time, release_edge, steps, final)[live]
        release |= live & (time >= edge_time(release_edge) + 10e-9)
        done |= live & (time >= edge_time(release_edge + steps + 1) + 10e-9)

    for dip in dips:
        low_end = dip.end - SUPPLY_EDGE
        during = (time >= dip.start) & (time < low_end)
        before = np.interp(dip.start - 1e-9, time, vsoft)
        vsoft[during] = before * (low_end - time[during]) / (low_end - dip.start)
        vsoft += dip.jump * ((time >= dip.end + 0.3e-6) & (time < dip.end + 1.3e-6))
    return {
        "time": time,
        "vsoft": vsoft,
        "clk": clock(time),
        "release": np.where(release, vdda, 0.0),
        "done": np.where(done, vddd, 0.0),
        "vdda": supplies["vdda"],
        "vddd": supplies["vddd"],
    }
