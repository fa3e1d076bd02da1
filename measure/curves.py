# ============================================================================
# curves.py  typical curves of the datasheet from bench runs
# ============================================================================
"""Write one datasheet plot from the files of a bench run.

    python3 -m measure.curves ramp      PNG CORNER=RAMP_TABLE ...
    python3 -m measure.curves current   PNG CORNER=RAMP_TABLE ...
    python3 -m measure.curves steps     PNG CORNER STEPS_TABLE ...
    python3 -m measure.curves pgood     PNG CORNER PGOOD_TABLE
    python3 -m measure.curves stability PNG CORNER FOLDER
    python3 -m measure.curves noise     PNG CORNER FOLDER

Every title names the bench and the corner of the run that made the plot.
"""
import pathlib
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import noise, ramp, stability, steps  # noqa: E402
from measure.waveform import (MeasureError, check_time, crossings, mean_over,  # noqa: E402
                              read_table)

SUPPLIES = ["i_vdda", "i_vddd", "i_iref", "i_vbg"]
CURRENT_TOP = 250e-6
CLOCK_PERIOD = 2.5e-6
SIZE = (6.4, 3.6)
DPI = 100
STEP_LIMITS = (4.0, 12.0)
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


# ----------------------------------------------------------------------------
# Figures drawn on the plots
# ----------------------------------------------------------------------------
def step_sizes(vsoft):
    """Step from each code to the next lower one, in mV, for codes 100 to 1.

    vsoft maps each code to VSOFT in volts, as steps.code_values gives it.
    Returns the codes, the steps and VSOFT at each code.
    """
    codes = np.arange(steps.START_CODE, 0, -1)
    missing = [code for code in range(steps.START_CODE + 1) if code not in vsoft]
    if missing:
        raise MeasureError(f"no VSOFT for CODE {missing[0]}")
    sizes = np.array([vsoft[code - 1] - vsoft[code] for code in codes]) * 1e3
    levels = np.array([vsoft[code] for code in codes])
    return codes, sizes, levels


def step_spread(samples):
    """Lowest, mean and highest step at each code over the samples."""
    if not samples:
        raise MeasureError("no steps table")
    codes = samples[0][0]
    for other, _, _ in samples[1:]:
        if not np.array_equal(other, codes):
            raise MeasureError("the samples do not hold the same codes")
    sizes = np.array([sample[1] for sample in samples])
    return codes, sizes.min(axis=0), sizes.mean(axis=0), sizes.max(axis=0)


def supply_means(table):
    """Mean supply current in the RAMP state and over the last 10 us of the run.

    The supply current is the sum of the currents into VDDA, VDDD, IREF
    and VBG, and the RAMP state lasts from RELEASE's rise to DONE's.
    """
    time = table["time"]
    check_time(time)
    supply = sum(table[name] for name in SUPPLIES)
    release = crossings(time, table["release"], ramp.midpoint(table["release"], "RELEASE"))
    done = crossings(time, table["done"], ramp.midpoint(table["done"], "DONE"))
    if len(release) == 0 or len(done) == 0 or done[0] <= release[0]:
        raise MeasureError("no RAMP state from RELEASE's rise to DONE's")
    end = time[-1]
    return (mean_over(time, supply, release[0], done[0]),
            mean_over(time, supply, end - ramp.WINDOW, end))


def period_means(time, signal, period=CLOCK_PERIOD):
    """Mean of signal over each whole clock period of the run, at its centre."""
    starts = np.arange(time[0], time[-1] - period * (1 - 1e-9), period)
    if len(starts) == 0:
        raise MeasureError("the run is shorter than one clock period")
    means = [mean_over(time, signal, start, min(start + period, time[-1])) for start in starts]
    return starts + period / 2, np.array(means)


def trip_points(table):
    """Sense input at PGOOD's first rise and first fall after it, at half VDDA."""
    time, sense, pgood = table["time"], table["inp"], table["pgood"]
    check_time(time)
    level = 0.5 * table["vdda"][-1]
    rises = crossings(time, pgood, level, rising=True)
    if len(rises) == 0:
        raise MeasureError("PGOOD never rises")
    falls = crossings(time, pgood, level, rising=False)
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise MeasureError("PGOOD never falls after it rose")
    return (float(np.interp(rises[0], time, sense)),
            float(np.interp(falls[0], time, sense)))


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def corner_table(argument, columns):
    corner, separator, path = argument.partition("=")
    if not separator or not corner or not path:
        raise MeasureError(f"{argument}: expected CORNER=TABLE")
    return corner, read_table(path, columns)


def ramp_plot(png, arguments):
    runs = [corner_table(argument, ["time", "vsoft", "vsoft2"]) for argument in arguments]
    figure, (whole, end) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI,
                                        gridspec_kw={"width_ratios": [2, 1]})
    for corner, table in runs:
        colour = CORNER_COLOURS.get(corner)
        whole.plot(table["time"] * 1e6, table["vsoft"], linewidth=0.8, color=colour,
                   label=f"{corner} VSOFT")
        whole.plot(table["time"] * 1e6, table["vsoft2"], linewidth=0.8, color=colour,
                   linestyle="--", label=f"{corner} VSOFT2")
        end.plot(table["time"] * 1e6, table["vsoft"] * 1e3, linewidth=0.8, color=colour)
        end.plot(table["time"] * 1e6, table["vsoft2"] * 1e3, linewidth=0.8, color=colour,
                 linestyle="--")
    finish = max(float(table["time"][-1]) for _, table in runs) * 1e6
    whole.set_xlabel("time (us)")
    whole.set_ylabel("VSOFT, VSOFT2 (V)")
    whole.legend(loc="upper left", fontsize=8)
    end.set_xlim(finish - 60, finish)
    end.set_ylim(780, 810)
    end.set_xlabel("time (us)")
    end.set_ylabel("VSOFT, VSOFT2 (mV)")
    end.set_title("end of the second ramp", fontsize=9)
    for axes in (whole, end):
        axes.grid(True, alpha=0.3)
    corners = ", ".join(corner for corner, _ in runs)
    figure.suptitle(f"Sequenced run from power-up, ramp bench at {corners}", fontsize=10)
    save(figure, png)


def current_plot(png, arguments):
    runs = [corner_table(argument, ["time", "release", "done"] + SUPPLIES)
            for argument in arguments]
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, table in runs:
        during, after = supply_means(table)
        centres, means = period_means(table["time"], sum(table[name] for name in SUPPLIES))
        axes.plot(centres * 1e6, means * 1e6, linewidth=1,
                  color=CORNER_COLOURS.get(corner),
                  label=f"{corner}: {during * 1e6:.0f} uA in the ramp, {after * 1e6:.1f} uA after")
    axes.set_ylim(0, CURRENT_TOP * 1e6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("mean over each clock period (uA)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    corners = ", ".join(corner for corner, _ in runs)
    axes.set_title(f"VDDA, VDDD, IREF and VBG current, ramp bench at {corners}", fontsize=10)
    save(figure, png)


def steps_plot(png, corner, paths):
    samples = [step_sizes(steps.code_values(read_table(path, steps.COLUMNS)))
               for path in paths]
    codes, lowest, mean, highest = step_spread(samples)
    counted = np.min([sample[2] for sample in samples], axis=0) > steps.COUNTED_ABOVE

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.fill_between(codes, lowest, highest, color="tab:blue", alpha=0.3, linewidth=0,
                      label=f"lowest to highest of {len(samples)} samples")
    axes.plot(codes, mean, color="tab:blue", linewidth=1, label="mean")
    for limit in STEP_LIMITS:
        axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    edge = codes[counted].max() if np.any(counted) else None
    if edge is not None:
        axes.axvspan(codes.min() - 0.5, edge + 0.5, color="0.9", zorder=0,
                     label="VSOFT above 0.4 V")
    axes.set_xlim(codes.max() + 0.5, codes.min() - 0.5)
    axes.set_ylim(0, 14)
    axes.set_xlabel("CODE before the step")
    axes.set_ylabel("step (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    axes.set_title(f"Step size against code, steps bench at {corner}, "
                   f"{len(samples)} mismatch samples", fontsize=10)
    save(figure, png)


def pgood_plot(png, corner, path):
    table = read_table(path, ["time", "inp", "pgood", "vdda"])
    rise, fall = trip_points(table)
    time, sense = table["time"], table["inp"]
    peak = time[np.argmax(sense)]
    up = time <= peak

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(sense[up] * 1e3, table["pgood"][up], color="tab:blue", linewidth=1,
              label=f"VSOFT rising, trip {rise * 1e3:.1f} mV")
    axes.plot(sense[~up] * 1e3, table["pgood"][~up], color="tab:orange", linewidth=1,
              linestyle="--", label=f"VSOFT falling, trip {fall * 1e3:.1f} mV")
    axes.set_xlim(600, 680)
    axes.set_xlabel("VSOFT at the comparator (mV)")
    axes.set_ylabel("PGOOD (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="center right", fontsize=8)
    axes.set_title(f"PGOOD hysteresis, 1 mV/us sense ramp, pgood bench at {corner}",
                   fontsize=10)
    save(figure, png)


def stability_plot(png, corner, folder):
    tables = stability.read_loops(pathlib.Path(folder))
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=DPI,
                                                   sharex=True)
    for name, colour in (("code0", "tab:blue"), ("code100", "tab:orange"),
                         ("code100rs2", "tab:green")):
        table = tables[name]
        loop = stability.loop_gain(table)
        margin, crossover = stability.margins(table["frequency"], loop)
        label = (f"{stability.LOOPS[name]}: {crossover * 1e-6:.2f} MHz, "
                 f"{margin:.1f} deg")
        gain_axes.semilogx(table["frequency"], 20 * np.log10(np.abs(loop)), color=colour,
                           linewidth=1, label=label)
        phase_axes.semilogx(table["frequency"], np.degrees(np.unwrap(np.angle(loop))),
                            color=colour, linewidth=1)
    gain_axes.axhline(0, color="0.4", linewidth=0.8)
    phase_axes.axhline(-180, color="0.4", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.legend(loc="lower left", fontsize=8)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    gain_axes.set_title(f"Buffer loop gain, stability bench at {corner}", fontsize=10)
    save(figure, png)


def noise_plot(png, corner, folder):
    tables = noise.read_states(pathlib.Path(folder))
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for name, colour in (("done", "tab:blue"), ("code50", "tab:orange")):
        table = tables[name]
        total = noise.integrated(table["frequency"], table["onoise_spectrum"]) * 1e6
        axes.loglog(table["frequency"], table["onoise_spectrum"] * 1e9, color=colour,
                    linewidth=1, label=f"{noise.STATES[name]}: {total:.1f} uV rms, 1 Hz to 1 MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VSOFT noise (nV/sqrt(Hz))")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(f"VSOFT noise density from .noise, noise bench at {corner}", fontsize=10)
    save(figure, png)


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, metadata={"Description": "written by measure/curves.py, make plots"})
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv):
    if len(argv) < 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    kind, png, rest = argv[1], argv[2], argv[3:]
    try:
        if kind == "ramp":
            ramp_plot(png, rest)
        elif kind == "current":
            current_plot(png, rest)
        elif kind == "steps" and len(rest) >= 2:
            steps_plot(png, rest[0], rest[1:])
        elif kind == "pgood" and len(rest) == 2:
            pgood_plot(png, *rest)
        elif kind == "stability" and len(rest) == 2:
            stability_plot(png, *rest)
        elif kind == "noise" and len(rest) == 2:
            noise_plot(png, *rest)
        else:
            print(__doc__.strip(), file=sys.stderr)
            return 2
    except MeasureError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
