# ============================================================================
# bench.py  model bench: one channel run, fit, comparison, Monte Carlo
# ============================================================================
"""Command bench of the channel model, run by signoff once for each corner
and sample.

    python3 -m model.bench

benches/model.sp runs in $SIGNOFF_DIR/model with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, through benches/parallel.py. The model is fitted to its
bit sweeps and holds, predicts every code, and is compared with the same
run's transistor VSOFT at every code above 0.4 V. parameters.json in
$SIGNOFF_DIR keeps the fit for `make model-sweep`.
"""
import importlib.util
import json
import os
import pathlib
import sys

import numpy as np

from measure.waveform import MeasureError, read_table
from model import fit, montecarlo
from model.channel import Channel

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "model.sp"
COMPARED_ABOVE_V = 0.4

_spec = importlib.util.spec_from_file_location("parallel", ROOT / "benches" / "parallel.py")
parallel = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(parallel)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def agreement(model, transistor, above=COMPARED_ABOVE_V):
    """Largest distance between model and transistor VSOFT, in mV, over the
    codes whose transistor VSOFT is above 0.4 V, and the code where it falls."""
    codes = [code for code in sorted(transistor) if transistor[code] > above]
    if not codes:
        raise MeasureError("no code has VSOFT above 0.4 V")
    missing = [code for code in codes if code not in model]
    if missing:
        raise MeasureError(f"the model has no VSOFT for CODE {missing[0]}")
    distance = {code: abs(model[code] - transistor[code]) * 1e3 for code in codes}
    worst = max(codes, key=lambda code: distance[code])
    return distance[worst], worst


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def read_run(folder):
    table = read_table(folder / "model.dat", fit.COLUMNS)
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{folder / 'model.dat'}: time is not increasing")
    noise = {node: read_table(folder / f"noise_{node}.dat", fit.NOISE_COLUMNS)
             for node in ("vref", "vrefb", "vsoft")}
    return table, noise


def evaluate(table, noise, temp_c, sampled):
    """Figures and the fitted channel of one run."""
    channel = fit.fit_channel(table, noise, temp_c, with_errors=sampled)
    transistor = fit.count_values(table)
    codes = np.array(sorted(transistor))
    model = dict(zip(codes.tolist(), channel.vsoft(codes).tolist()))
    worst_mv, worst_code = agreement(model, transistor)

    # A seeded run reads the unit spread from its own bits, a nominal run
    # takes it from the kit's mismatch parameters.
    gm_id = fit.fit_gm_id(table)
    if sampled:
        unit = montecarlo.sampled_unit_sigma(channel.errors)
    else:
        unit = montecarlo.kit_unit_sigma(gm_id)
    spread = montecarlo.spreads(unit)
    ramps = montecarlo.settled_ramps(channel, spread)

    figures = {
        "agreement_mv": worst_mv,
        "monotonic_pct": montecarlo.monotonic_pct(ramps, channel.tau_s),
        "worst_code": worst_code,
        "i0_ua": channel.i0_a * 1e6,
        "rs_kohm": channel.rs_ohm * 1e-3,
        "vos_mv": channel.vos_v * 1e3,
        "rout_ohm": channel.rout_ohm,
        "tau_us": channel.tau_s * 1e6,
        "unit_sigma_pct": unit * 100,
        "noise_uv": channel.noise_rms_v() * 1e6,
        "noise_spice_uv": fit.integrated_noise(noise["vsoft"]) * 1e6,
    }
    return figures, channel, spread


def save(path, channel, spread):
    record = {name: (value.tolist() if isinstance(value, np.ndarray) else value)
              for name, value in vars(channel).items()}
    record["spread"] = vars(spread)
    path.write_text(json.dumps(record, indent=1) + "\n")


def load(path):
    """Channel and spreads saved by a bench run."""
    record = json.loads(pathlib.Path(path).read_text())
    spread = montecarlo.Spreads(**record.pop("spread"))
    arrays = {name: np.array(value) if isinstance(value, list) else value
              for name, value in record.items()}
    return Channel(**arrays), spread


def main():
    try:
        place = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as missing:
        print(f"model: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    sampled = bool(os.environ.get("SIGNOFF_SEED"))
    try:
        for path in (header, netlist):
            if not path.is_file():
                raise parallel.BenchError(f"{path} not found")
        parallel.run_all([DECK], place, header, netlist)
        table, noise = read_run(place / DECK.stem)
        figures, channel, spread = evaluate(table, noise, temp_c, sampled)
    except (parallel.BenchError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    save(place / "parameters.json", channel, spread)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
