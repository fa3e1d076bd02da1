# ============================================================================
# fit.py  channel parameters from the model bench's tables
# ============================================================================
"""Fits of the channel's parameters to one run of benches/model.sp.

model.dat holds the transient: MARK is the code (-3 until the count
starts), PHASE is 0 while the codes count and 1 during the bit sweeps,
FORCE is the voltage that VSOFT is forced to in the sweeps and I_FORCE the
current that the forcing source delivers into VSOFT.
"""
import numpy as np

from measure.waveform import MeasureError
from model.channel import BITS, WEIGHTS, Channel

COLUMNS = ["time", "mark", "phase", "vsoft", "vref", "vrefb", "force", "i_force", "rep", "reps"]
NOISE_COLUMNS = ["frequency", "onoise_spectrum"]
COUNT_CODES = range(63, -1, -1)
BEFORE_CHANGE = 50e-9
MIN_HOLD = 0.2e-6
MIN_SWEEP_ROWS = 20

# compliance table, and the VSOFT at which g is 1. The forcing switch
# leaves VSOFT a little above 0 V, so the table starts at 20 mV and
# g(0) = 0 is added.
KNEE_GRID = np.round(np.arange(0.02, 0.8401, 0.01), 4)
REFERENCE_V = 0.8

# bit errors are read where every bit is well clear of its knee
ERROR_FROM_V = 0.45

# settling is read on the step from code 25 to 24, a change of bit 0 alone,
# between these shares of the step. The last 1% of a step settles more
# slowly and is left to the transistor benches.
SETTLE_CODE = 24
SETTLE_SHARES = (0.5, 0.04)
MIN_SETTLE_ROWS = 3

REPLICA_CURRENTS = (0.8, 0.88)


# ----------------------------------------------------------------------------
# Run reading
# ----------------------------------------------------------------------------
def code_runs(table, phase):
    """Row indices of each code's longest unbroken run within one phase."""
    marks = np.rint(table["mark"]).astype(int)
    inside = np.abs(table["phase"] - phase) < 0.5
    runs = {}
    for code in np.unique(marks[inside]):
        rows = np.nonzero(inside & (marks == code))[0]
        pieces = np.split(rows, np.nonzero(np.diff(rows) != 1)[0] + 1)
        runs[int(code)] = max(pieces, key=lambda piece: table["time"][piece[-1]] -
                              table["time"][piece[0]])
    return runs


def count_values(table):
    """Transistor VSOFT of codes 63 to 0, 50 ns before each code changes."""
    time = table["time"]
    runs = code_runs(table, 0)
    vsoft = {}
    for code in COUNT_CODES:
        if code not in runs:
            raise MeasureError(f"CODE {code} never appears in the count")
        rows = runs[code]
        if time[rows[-1]] - time[rows[0]] < MIN_HOLD:
            raise MeasureError(f"CODE {code} never holds for {MIN_HOLD * 1e6:.1f} us")
        if rows[-1] + 1 >= len(time):
            raise MeasureError(f"the run ends before CODE {code} changes")
        change = time[rows[-1] + 1]
        vsoft[code] = float(np.interp(change - BEFORE_CHANGE, time, table["vsoft"]))
    return vsoft


def sweep_rows(table, code):
    """Rows of the sweep at code: the last row of the 0.85 V hold before the
    ramp, and the first row of the 0 V hold after it."""
    rows = code_runs(table, 1).get(code)
    if rows is None:
        raise MeasureError(f"the sweep at CODE {code} is missing")
    force = table["force"][rows]
    low = np.nonzero(force < 1e-6)[0]
    if len(low) == 0:
        raise MeasureError(f"the sweep at CODE {code} never holds VSOFT at 0 V")
    high = np.nonzero(force[:low[0]] > 0.85 - 1e-6)[0]
    if len(high) == 0:
        raise MeasureError(f"the sweep at CODE {code} never holds VSOFT at 0.85 V")
    return rows, high[-1], low[0]


def sweep(table, code, ends=True):
    """The falling ramp of forced VSOFT at one code, rows sorted by VSOFT,
    with or without the rows where it starts and ends."""
    rows, start, end = sweep_rows(table, code)
    picked = rows[start:end + 1] if ends else rows[start + 1:end]
    if len(picked) < MIN_SWEEP_ROWS:
        raise MeasureError(f"the sweep at CODE {code} has {len(picked)} rows on its ramp")
    order = np.argsort(table["vsoft"][picked])
    return {name: table[name][picked][order] for name in ("vsoft", "vref", "vrefb", "i_force")}


def on_grid(curve, name, grid):
    volts = curve["vsoft"]
    if volts[0] > grid[0] or volts[-1] < grid[-1]:
        raise MeasureError(f"a sweep covers {volts[0]:.3f} to {volts[-1]:.3f} V, "
                           f"short of {grid[0]} to {grid[-1]} V")
    return np.interp(grid, volts, curve[name])


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def holds(table, code=0):
    """Rows at the end of the 0.85 V hold before the ramp at code, and at the
    end of the 0 V hold after it."""
    rows, start, end = sweep_rows(table, code)
    force = table["force"][rows]
    last = end
    while last + 1 < len(rows) and force[last + 1] < 1e-6:
        last += 1
    return rows[start], rows[last]


def fit_reference(table):
    """VREF, VOS, ROUT and RS from the code-0 sweep.

    With no bit on, I_FORCE = -(VREFB - VSOFT) / RS + C dV/dt on the ramp,
    whose slope is constant, so a line through I_FORCE against
    VREFB - VSOFT has slope -1/RS. The buffer's load is
    I_RS = (VREFB - VSOFT) / RS, and VREFB - VREF = VOS - ROUT x I_RS is read
    at the two holds, where nothing moves.
    """
    curve = sweep(table, 0, ends=False)
    drop = curve["vrefb"] - curve["vsoft"]
    slope, _ = np.polyfit(drop, curve["i_force"], 1)
    if slope >= 0:
        raise MeasureError("the code-0 sweep gives no positive RS")
    rs_ohm = -1 / slope

    rows = np.array(holds(table))
    load = (table["vrefb"][rows] - table["vsoft"][rows]) / rs_ohm
    offset = table["vrefb"][rows] - table["vref"][rows]
    rout_ohm = -(offset[1] - offset[0]) / (load[1] - load[0])
    return {"vref_v": float(np.mean(table["vref"][rows])),
            "vos_v": float(offset[0] + rout_ohm * load[0]),
            "rout_ohm": float(rout_ohm), "rs_ohm": float(rs_ohm)}


def bit_table(table, grid=KNEE_GRID):
    """I_i(V) of each bit on grid, one row a bit: each bit's sweep less the
    code-0 sweep, which takes out RS and the capacitors' current."""
    reference = on_grid(sweep(table, 0), "i_force", grid)
    return np.array([on_grid(sweep(table, 1 << bit), "i_force", grid) - reference
                     for bit in range(BITS)])


def fit_dac(currents, grid=KNEE_GRID, with_errors=False):
    """I0, g and e_i from the bit currents, by least squares over all bits.

    I_i(V_k) = 2^i x I0 x g_k x (1 + e_i). Without errors the least-squares
    I0 x g_k is sum_i 2^i I_i(V_k) / sum_i 4^i. With errors each bit's
    (1 + e_i) is fitted on the points above ERROR_FROM_V, scaled so that the
    errors of all 127 units add to zero, and g is fitted again.
    """
    if currents.shape != (BITS, len(grid)):
        raise MeasureError(f"bit table of shape {currents.shape}, expected {(BITS, len(grid))}")
    scale = np.ones(BITS)
    for _ in range(3 if with_errors else 1):
        weighted = WEIGHTS * scale
        shape = weighted @ currents / (weighted @ weighted)
        i0 = float(np.interp(REFERENCE_V, grid, shape))
        if i0 <= 0:
            raise MeasureError("the DAC sinks no current at 0.8 V")
        knee = shape / i0
        if not with_errors:
            break
        upper = grid >= ERROR_FROM_V
        scale = (currents[:, upper] @ knee[upper]) / (WEIGHTS * i0 * (knee[upper] @ knee[upper]))
        scale = scale * WEIGHTS.sum() / (WEIGHTS @ scale)
    errors = scale - 1 if with_errors else np.zeros(BITS)
    return {"i0_a": i0, "knee_v": np.concatenate([[0.0], grid]),
            "knee": np.concatenate([[0.0], knee]), "errors": errors}


def fit_settling(table, code=SETTLE_CODE):
    """Time constant of VSOFT after the change into code, from a straight
    line through the log of its distance from the settled value."""
    time, vsoft = table["time"], table["vsoft"]
    rows = code_runs(table, 0).get(code)
    if rows is None or rows[0] == 0 or rows[-1] + 1 >= len(time):
        raise MeasureError(f"CODE {code} is missing for the settling fit")
    start = vsoft[rows[0] - 1]
    final = float(np.interp(time[rows[-1] + 1] - BEFORE_CHANGE, time, vsoft))
    step = final - start
    if abs(step) < 1e-3:
        raise MeasureError(f"the step into CODE {code} is under 1 mV")
    share = (final - vsoft[rows]) / step
    picked = rows[(share <= SETTLE_SHARES[0]) & (share >= SETTLE_SHARES[1])]
    if len(picked) < MIN_SETTLE_ROWS:
        raise MeasureError(f"the step into CODE {code} has {len(picked)} rows to fit")
    slope, _ = np.polyfit(time[picked], np.log((final - vsoft[picked]) / step), 1)
    if slope >= 0:
        raise MeasureError(f"VSOFT does not settle after the step into CODE {code}")
    return float(-1 / slope)


def fit_gm_id(table):
    """gm/ID of the bench's unit replica from its gate voltage at 0.8 and 0.88 uA."""
    levels = []
    for current in REPLICA_CURRENTS:
        rows = np.nonzero(np.abs(table["reps"] - current) < 1e-4)[0]
        if len(rows) == 0:
            raise MeasureError(f"the replica never carries {current} uA")
        levels.append(table["rep"][rows[-1]])
    rise = levels[1] - levels[0]
    if rise <= 0:
        raise MeasureError("the replica's gate voltage does not rise with its current")
    return float(np.log(REPLICA_CURRENTS[1] / REPLICA_CURRENTS[0]) / rise)


def fit_noise(vref, vrefb):
    """Divider and buffer densities in V^2/Hz from the .noise runs at VREF
    and VREFB. The buffer follows VREF with unity gain, so its own density is
    the difference."""
    frequency = vref["frequency"]
    if len(frequency) != len(vrefb["frequency"]) or np.any(frequency != vrefb["frequency"]):
        raise MeasureError("the noise runs at VREF and VREFB have different frequencies")
    divider = vref["onoise_spectrum"] ** 2
    buffer = np.maximum(vrefb["onoise_spectrum"] ** 2 - divider, 0)
    return {"noise_hz": frequency, "divider_v2hz": divider, "buffer_v2hz": buffer}


def integrated_noise(spectrum):
    """RMS of a .noise output spectrum in V/sqrt(Hz), trapezoids in frequency."""
    density = spectrum["onoise_spectrum"] ** 2
    return float(np.sqrt(np.sum((density[1:] + density[:-1]) / 2 * np.diff(spectrum["frequency"]))))


def fit_channel(table, noise, temp_c, with_errors=False):
    """The channel's parameters from one run."""
    parameters = fit_reference(table)
    parameters.update(fit_dac(bit_table(table), with_errors=with_errors))
    parameters.update(fit_noise(noise["vref"], noise["vrefb"]))
    parameters["tau_s"] = fit_settling(table)
    return Channel(temp_c=temp_c, **parameters)
