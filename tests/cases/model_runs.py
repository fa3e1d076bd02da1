# ============================================================================
# model_runs.py  synthetic model bench runs with known parameters
# ============================================================================
import numpy as np

from model.channel import BITS, Channel, bits_of

KNOWN = {
    "vref_v": 0.7995,
    "vos_v": 1.5e-3,
    "rs_ohm": 10.2e3,
    "rout_ohm": 5.0,
    "i0_a": 0.8e-6,
    "tau_s": 0.15e-6,
}
KNEE_VOLTS = 0.06
CAPACITANCE = 14e-12
GM_ID = 12.0
DIVIDER_DENSITY = 200e-9
BUFFER_DENSITY = 150e-9

CODE_HOLD = 1.2e-6
ROW = 0.1e-6
DENSE = 5e-9
DENSE_SPAN = 0.5e-6
RAMP = 4e-6
HOLD = 0.5e-6


def knee(volts):
    return np.tanh(np.asarray(volts) / KNEE_VOLTS) / np.tanh(0.8 / KNEE_VOLTS)


def channel(errors=None):
    """The known channel, with the knee sampled finely enough to be exact."""
    volts = np.linspace(0, 0.85, 851)
    return Channel(knee_v=volts, knee=knee(volts),
                   errors=np.zeros(BITS) if errors is None else np.asarray(errors),
                   **{name: value for name, value in KNOWN.items() if name != "tau_s"},
                   tau_s=KNOWN["tau_s"])


def dac_current(known, code, volts):
    return np.sum(bits_of(code) * known.bit_currents(volts), axis=-1)


def vrefb_at(volts, rs, rout, head):
    """VREFB with VSOFT forced: the buffer's load is (VREFB - VSOFT) / RS."""
    return (head + rout * volts / rs) / (1 + rout / rs)


def table(errors=None, garble=None):
    """Columns of model.dat for the known channel, as benches/model.sp writes them.

    errors are the bits' relative errors of the simulated DAC. The count
    settles with tau from each code's value, and the sweeps force VSOFT from
    0.85 V to 0 with the VSOFT capacitance drawing its current.
    """
    known = channel(errors)
    head = known.vrefb_v
    rs, rout = known.rs_ohm, known.rout_ohm
    rows = []

    def add(time, mark, phase, vsoft, vrefb, force, i_force, reps):
        gate = 0.6 + np.log(reps / 0.8) / GM_ID
        rows.append([time, mark, phase, vsoft, KNOWN["vref_v"], vrefb, force, i_force, gate,
                     reps])

    # released code 63, then the count
    time = 0.0
    settled = {code: float(known.vsoft(np.array([code]))[0]) for code in range(64)}
    previous = 0.0
    for code in range(63, -1, -1):
        start = time
        grid = np.concatenate([start + np.arange(0, DENSE_SPAN, DENSE),
                               start + np.arange(DENSE_SPAN, CODE_HOLD - 1e-12, ROW),
                               [start + CODE_HOLD - 1e-9]])
        for moment in grid:
            vsoft = settled[code] + (previous - settled[code]) * np.exp(
                -(moment - start) / KNOWN["tau_s"])
            current = dac_current(known, code, vsoft)
            reps = 0.8 if moment < 20e-6 else 0.88
            add(moment, code, 0, vsoft, head - rout * current, 0.85, 0.0, reps)
        previous = settled[code]
        time = start + CODE_HOLD

    # sweeps: hold 0.85 V, ramp to 0, hold 0 V, back to 0.85 V
    slope = -0.85 / RAMP
    for code in [0] + [1 << bit for bit in range(BITS)]:
        start = time
        segments = [(start + np.arange(0, 1e-6, ROW), lambda t: 0.85 + 0 * t, 0.0),
                    (start + 1e-6 + np.arange(0, RAMP, ROW),
                     lambda t: 0.85 + slope * (t - start - 1e-6), slope),
                    (start + 1e-6 + RAMP + np.arange(0, HOLD, ROW), lambda t: 0 * t, 0.0),
                    (start + 1e-6 + RAMP + HOLD + np.arange(0, 1e-6, ROW),
                     lambda t: np.minimum(0.85, 1.7 * (t - start - 1e-6 - RAMP - HOLD) / 1e-6),
                     1.7 / 1e-6)]
        for moments, level, rate in segments:
            for moment in moments:
                vsoft = float(level(moment))
                vrefb = vrefb_at(vsoft, rs, rout, head)
                i_force = (dac_current(known, code, vsoft) - (vrefb - vsoft) / rs
                           + CAPACITANCE * rate)
                add(moment, code, 1, vsoft, vrefb, vsoft, i_force, 0.88)
        time = start + 1e-6 + RAMP + HOLD + 1e-6

    columns = np.array(rows)
    names = ["time", "mark", "phase", "vsoft", "vref", "vrefb", "force", "i_force", "rep", "reps"]
    result = {name: columns[:, index] for index, name in enumerate(names)}
    if garble:
        garble(result)
    return result


def noise():
    frequency = np.logspace(0, 6, 61)
    vref = {"frequency": frequency, "onoise_spectrum": np.full(61, DIVIDER_DENSITY)}
    vrefb = {"frequency": frequency,
             "onoise_spectrum": np.full(61, np.hypot(DIVIDER_DENSITY, BUFFER_DENSITY))}
    return {"vref": vref, "vrefb": vrefb, "vsoft": vrefb}


def write(folder, data, noise_data):
    """model.dat and the noise tables in folder, as ngspice's wrdata writes them."""
    names = list(data)
    lines = [" ".join(f"{name:>17}" for name in names)]
    for row in zip(*(data[name] for name in names)):
        lines.append(" ".join(f"{value: .10e}" for value in row))
    (folder / "model.dat").write_text("\n".join(lines) + "\n")
    for node, columns in noise_data.items():
        rows = [" frequency onoise_spectrum"]
        rows += [f" {f: .10e} {v: .10e}" for f, v in zip(columns["frequency"],
                                                          columns["onoise_spectrum"])]
        (folder / f"noise_{node}.dat").write_text("\n".join(rows) + "\n")
