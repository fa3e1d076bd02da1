# ============================================================================
# plot.py  VSOFT and VSOFT2 against time from the ramp bench
# ============================================================================
"""Plot VSOFT and VSOFT2 of a ramp table.

    python3 -m measure.plot RAMP_TABLE PNG
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.waveform import MeasureError, read_table  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m measure.plot RAMP_TABLE PNG", file=sys.stderr)
        return 2
    try:
        table = read_table(argv[1], ["time", "vsoft", "vsoft2"])
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(table["time"] * 1e6, table["vsoft"], linewidth=1, label="VSOFT")
    axes.plot(table["time"] * 1e6, table["vsoft2"], linewidth=1, label="VSOFT2")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VSOFT, VSOFT2 (V)")
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
