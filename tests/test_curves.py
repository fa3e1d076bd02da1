# ============================================================================
# test_curves.py  figures drawn on the datasheet plots
# ============================================================================
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import curves, stability, steps
from measure.waveform import MeasureError
from tests.cases import dac_sweeps, densities, hysteresis, loops, staircase

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases"


def sample(errors=None):
    return curves.step_sizes(steps.code_values(dac_sweeps.table(errors)))


# ----------------------------------------------------------------------------
# Step sizes
# ----------------------------------------------------------------------------
def test_ideal_steps():
    codes, sizes, levels = sample()
    assert codes[0] == 100 and codes[-1] == 1
    assert np.allclose(sizes, 8.0, atol=1e-3)
    assert levels[0] == pytest.approx(0.0, abs=1e-6)


def test_step_sign_and_code():
    # VSOFT at code 32 is 3 mV low: step 32 to 31 grows, step 33 to 32 shrinks
    codes, sizes, _ = sample({32: -3e-3})
    assert sizes[codes == 32][0] == pytest.approx(11.0, abs=1e-3)
    assert sizes[codes == 33][0] == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_spread_either_order(swap):
    runs = [sample({40: -2e-3}), sample({40: 1e-3})]
    if swap:
        runs.reverse()
    codes, lowest, mean, highest = curves.step_spread(runs)
    at = codes == 40
    assert highest[at][0] == pytest.approx(10.0, abs=1e-3)
    assert lowest[at][0] == pytest.approx(7.0, abs=1e-3)
    assert mean[at][0] == pytest.approx(8.5, abs=1e-3)


def test_missing_code_fails():
    vsoft = dac_sweeps.code_levels()
    del vsoft[57]
    with pytest.raises(MeasureError, match="CODE 57"):
        curves.step_sizes(vsoft)


def test_no_sample_fails():
    with pytest.raises(MeasureError):
        curves.step_spread([])


# ----------------------------------------------------------------------------
# PGOOD trip points
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("rise, fall", [(0.642, 0.622), (0.634, 0.628)])
def test_trip_points(rise, fall):
    found = curves.trip_points(hysteresis.sense_ramp(rise, fall))
    assert found[0] == pytest.approx(rise, abs=5e-5)
    assert found[1] == pytest.approx(fall, abs=5e-5)


def test_pgood_never_falls_fails():
    table = hysteresis.sense_ramp()
    table["pgood"] = np.where(table["time"] > 100e-6, hysteresis.VDDA, 0.0)
    with pytest.raises(MeasureError, match="never falls"):
        curves.trip_points(table)


def test_pgood_never_rises_fails():
    table = hysteresis.sense_ramp()
    table["pgood"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="never rises"):
        curves.trip_points(table)


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------
def in_ramp(table):
    release = table["release"] > 1.65
    done = table["done"] > 0.6
    return release & ~done


def test_supply_means_of_steady_currents():
    during, after = curves.supply_means(staircase.staircase())
    assert during == pytest.approx(38.2e-6, rel=1e-6)
    assert after == pytest.approx(38.2e-6, rel=1e-6)


@pytest.mark.parametrize("in_the_ramp", [True, False])
def test_supply_means_tell_ramp_from_after(in_the_ramp):
    table = staircase.staircase()
    window = in_ramp(table) if in_the_ramp else table["done"] > 0.6
    table["i_vdda"] = table["i_vdda"] + np.where(window, 100e-6, 0.0)
    during, after = curves.supply_means(table)
    assert during == pytest.approx(138.2e-6 if in_the_ramp else 38.2e-6, rel=1e-3)
    assert after == pytest.approx(38.2e-6 if in_the_ramp else 138.2e-6, rel=1e-3)


def test_supply_means_without_done_fails():
    table = staircase.staircase()
    table["done"] = np.zeros_like(table["done"])
    with pytest.raises(MeasureError, match="DONE never switches"):
        curves.supply_means(table)


def test_period_means():
    time = np.arange(0, 25e-6 + 1e-12, 10e-9)
    pulses = np.where(np.mod(time, 2.5e-6) < 0.5e-6, 1e-3, 0.0)
    centres, means = curves.period_means(time, 40e-6 + pulses)
    assert len(centres) == 10
    assert centres[0] == pytest.approx(1.25e-6)
    assert np.allclose(means, 40e-6 + 0.2e-3, rtol=0.03)


def test_period_means_of_short_run_fails():
    time = np.arange(0, 2e-6, 10e-9)
    with pytest.raises(MeasureError, match="shorter"):
        curves.period_means(time, np.ones_like(time))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.curves", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_every_plot_written(tmp_path):
    staircase.write(staircase.staircase(), tmp_path / "ramp.dat")
    staircase.write(dac_sweeps.table(), tmp_path / "steps.dat")
    staircase.write(hysteresis.sense_ramp(), tmp_path / "pgood.dat")
    loop, _ = loops.two_pole(source=1e-3)
    for name in stability.LOOPS:
        staircase.write(loop, tmp_path / f"stability_{name}.dat")
    staircase.write(densities.flat(30e-9), tmp_path / "noise_done.dat")
    staircase.write(densities.one_pole(100e-9, 1e4), tmp_path / "noise_code50.dat")

    commands = [("ramp", f"tt={tmp_path / 'ramp.dat'}"),
                ("current", f"tt={tmp_path / 'ramp.dat'}"),
                ("steps", "tt", tmp_path / "steps.dat", tmp_path / "steps.dat"),
                ("pgood", "tt", tmp_path / "pgood.dat"),
                ("stability", "tt", tmp_path),
                ("noise", "tt", tmp_path)]
    for kind, *arguments in commands:
        png = tmp_path / f"{kind}.png"
        result = run(kind, png, *arguments)
        assert result.returncode == 0, result.stderr
        assert png.stat().st_size > 10000


def test_missing_table_fails(tmp_path):
    result = run("pgood", tmp_path / "pgood.png", "tt", tmp_path / "pgood.dat")
    assert result.returncode != 0
    assert "file not found" in result.stderr
    assert not (tmp_path / "pgood.png").exists()


def test_garbled_table_fails(tmp_path):
    shutil.copy(CASES / "noise_garbled.dat", tmp_path / "noise_done.dat")
    staircase.write(densities.flat(30e-9), tmp_path / "noise_code50.dat")
    result = run("noise", tmp_path / "noise.png", "tt", tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "noise.png").exists()


def test_ramp_argument_without_corner_fails(tmp_path):
    staircase.write(staircase.staircase(), tmp_path / "ramp.dat")
    result = run("ramp", tmp_path / "ramp.png", tmp_path / "ramp.dat")
    assert result.returncode != 0
    assert "CORNER=TABLE" in result.stderr
