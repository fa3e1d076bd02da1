# ============================================================================
# hysteresis.py  synthetic pgood-bench tables with known trip points
# ============================================================================
import numpy as np

VDDA = 3.3


def sense_ramp(rise=0.642, fall=0.622, spacing=50e-9):
    """Sense input up and down at 1 mV/us, PGOOD switching at the given levels.

    PGOOD moves over 20 ns at each trip, so the crossing at half VDDA falls
    10 ns after the sense input reaches the trip level.
    """
    time = np.arange(0, 330e-6, spacing)
    sense = np.interp(time, [0, 10e-6, 160e-6, 170e-6, 320e-6],
                      [0.55, 0.55, 0.70, 0.70, 0.55])
    seconds_per_volt = 1e-3
    up_at = 10e-6 + (rise - 0.55) * seconds_per_volt
    down_at = 170e-6 + (0.70 - fall) * seconds_per_volt
    pgood = VDDA * (np.clip((time - up_at) / 20e-9, 0, 1)
                    - np.clip((time - down_at) / 20e-9, 0, 1))
    return {"time": time, "inp": sense, "pgood": pgood, "vdda": np.full_like(time, VDDA)}
