# ============================================================================
# test_model.py  channel model, its fit, comparison and Monte Carlo
# ============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

from measure.waveform import MeasureError
from model import bench, fit, montecarlo
from model.channel import BITS, Channel, sampled_ramp
from tests.cases import model_runs
from tests.cases.commands import ROOT


@pytest.fixture(scope="module")
def known_run():
    return model_runs.table(), model_runs.noise()


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------
def test_flat_dac_is_linear():
    channel = Channel(vref_v=0.8, vos_v=0.0, rs_ohm=10e3, rout_ohm=0.0, i0_a=0.8e-6,
                      knee_v=np.array([0.0, 0.001, 1.0]), knee=np.array([0.0, 1.0, 1.0]))
    vsoft = channel.vsoft(np.array([0, 1, 50, 99]))
    assert vsoft == pytest.approx([0.8, 0.792, 0.4, 0.008], abs=1e-9)


def test_knee_solved_on_both_sides():
    # g(V) = V / 0.8, so VSOFT = VREFB / (1 + R I0 code / 0.8)
    channel = Channel(vref_v=0.79, vos_v=0.01, rs_ohm=9e3, rout_ohm=1e3, i0_a=0.8e-6,
                      knee_v=np.array([0.0, 1.0]), knee=np.array([0.0, 1.25]))
    codes = np.array([10, 100])
    expected = 0.8 / (1 + 10e3 * 0.8e-6 * codes / 0.8)
    assert channel.vsoft(codes) == pytest.approx(expected, abs=1e-9)


def test_bit_error_moves_only_its_codes():
    errors = np.zeros(BITS)
    errors[3] = 0.1
    channel = model_runs.channel(errors)
    nominal = model_runs.channel()
    shift = (nominal.vsoft(np.array([7, 8, 24])) - channel.vsoft(np.array([7, 8, 24]))) * 1e3
    assert shift[0] == pytest.approx(0.0, abs=1e-6)
    assert shift[1] == pytest.approx(6.53, abs=0.05)
    assert shift[2] == pytest.approx(6.53, abs=0.05)


def test_settling_residual_after_each_clock():
    settled = np.array([[0.2, 0.3]])
    assert sampled_ramp(settled, 2.5e-6, 0)[0] == pytest.approx(
        [0.2 * (1 - np.exp(-1)), 0.3 + (0.2 * (1 - np.exp(-1)) - 0.3) * np.exp(-1)])
    assert sampled_ramp(settled, 2.5e-6, 1)[0][0] == pytest.approx(0.2 * (1 - np.exp(-2)))


def test_noise_of_rs_alone():
    channel = model_runs.channel()
    channel.noise_hz = np.array([1.0, 1e6])
    channel.divider_v2hz = np.zeros(2)
    channel.buffer_v2hz = np.zeros(2)
    channel.tau_s = 0.0
    expected = np.sqrt(4 * 1.380649e-23 * 300.15 * 10.2e3 * (1e6 - 1))
    assert channel.noise_rms_v() == pytest.approx(expected, rel=1e-9)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def test_fit_recovers_known_channel(known_run):
    table, noise = known_run
    channel = fit.fit_channel(table, noise, 27.0)
    known = model_runs.KNOWN
    assert channel.vref_v == pytest.approx(known["vref_v"], abs=1e-7)
    assert channel.vos_v == pytest.approx(known["vos_v"], abs=1e-6)
    assert channel.rout_ohm == pytest.approx(known["rout_ohm"], abs=0.05)
    assert channel.rs_ohm == pytest.approx(known["rs_ohm"], rel=1e-4)
    assert channel.i0_a == pytest.approx(known["i0_a"], rel=1e-4)
    assert channel.tau_s == pytest.approx(known["tau_s"], rel=0.01)
    # the knee is read on a 10 mV grid from rows 21 mV apart
    volts = np.array([0.05, 0.1, 0.3, 0.6])
    assert channel.compliance(volts) == pytest.approx(model_runs.knee(volts), abs=0.015)
    assert channel.divider_v2hz[0] == pytest.approx(model_runs.DIVIDER_DENSITY ** 2)
    assert channel.buffer_v2hz[0] == pytest.approx(model_runs.BUFFER_DENSITY ** 2)
    assert fit.fit_gm_id(table) == pytest.approx(model_runs.GM_ID, rel=1e-6)


def test_fit_reads_bit_errors_in_a_sampled_run():
    # the weighted errors add to zero, so I0 is the mean unit
    errors = np.array([0.02, -0.01, 0.005, 0.0, -0.002, 0.001, -0.0003125])
    assert np.dot(2.0 ** np.arange(BITS), errors) == pytest.approx(0.0, abs=1e-12)
    channel = fit.fit_channel(model_runs.table(errors), model_runs.noise(), 27.0,
                              with_errors=True)
    assert channel.errors == pytest.approx(errors, abs=1e-4)
    assert channel.i0_a == pytest.approx(0.8e-6, rel=1e-4)


def test_count_values_read_before_each_change(known_run):
    table, _ = known_run
    values = fit.count_values(table)
    known = model_runs.channel()
    assert sorted(values) == list(range(64))
    # each code is read 50 ns before the next, 7.67 time constants after its
    # own, between rows 0.1 us apart
    settled = known.vsoft(np.arange(65))
    left = np.exp(-(1.2e-6 - 50e-9) / 0.15e-6)
    for code, previous in ((63, 0.0), (24, settled[25]), (0, settled[1])):
        expected = settled[code] + (previous - settled[code]) * left
        assert values[code] == pytest.approx(expected, abs=2e-5)


def test_model_agrees_with_its_own_channel(known_run):
    table, noise = known_run
    figures, _, _ = bench.evaluate(table, noise, 27.0, sampled=False)
    assert figures["agreement_mv"] < 0.01
    assert figures["monotonic_pct"] == 100.0


def test_unequal_bit_misses_agreement():
    # bit 4 sinks 5% more than 16 units: 0.64 uA, 6.5 mV in RS
    errors = np.zeros(BITS)
    errors[4] = 0.05
    figures, _, _ = bench.evaluate(model_runs.table(errors), model_runs.noise(), 27.0,
                                   sampled=False)
    assert 5.5 < figures["agreement_mv"] < 7.0


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
TRANSISTOR = {0: 0.8, 10: 0.72, 20: 0.64, 30: 0.56, 60: 0.32}


@pytest.mark.parametrize("first, second", [(1e-3, -3e-3), (-3e-3, 1e-3)])
def test_worst_code_in_either_order(first, second):
    model = dict(TRANSISTOR)
    model[10] += first
    model[30] += second
    worst_mv, code = bench.agreement(model, TRANSISTOR)
    assert worst_mv == pytest.approx(3.0, abs=1e-9)
    assert code == (30 if abs(second) > abs(first) else 10)


def test_codes_under_400_mv_not_compared():
    model = dict(TRANSISTOR)
    model[60] += 0.05
    model[20] -= 0.5e-3
    assert bench.agreement(model, TRANSISTOR) == (pytest.approx(0.5, abs=1e-9), 20)


def test_missing_model_code_fails():
    model = dict(TRANSISTOR)
    del model[20]
    with pytest.raises(MeasureError, match="CODE 20"):
        bench.agreement(model, TRANSISTOR)


# ----------------------------------------------------------------------------
# Monte Carlo
# ----------------------------------------------------------------------------
def test_kit_unit_sigma():
    # gm/ID 10 and 0.7 mV of VT spread, 0.05% of beta
    assert montecarlo.kit_unit_sigma(10.0) == pytest.approx(np.hypot(7e-3, 5e-4), rel=1e-9)


def test_unit_sigma_read_from_bit_errors():
    errors = 0.01 / np.sqrt(2.0 ** np.arange(BITS))
    assert montecarlo.sampled_unit_sigma(errors) == pytest.approx(0.01)
    assert montecarlo.sampled_unit_sigma(-errors) == pytest.approx(0.01)


def test_ideal_ramps_are_monotonic():
    spread = montecarlo.Spreads(unit=0.0, rs=0.0, offset_v=0.0)
    ramps = montecarlo.settled_ramps(model_runs.channel(), spread, ramps=4)
    steps = np.diff(ramps, axis=-1)[:, -50:] * 1e3
    assert steps == pytest.approx(np.full_like(steps, 8.16), abs=0.01)
    assert montecarlo.monotonic_pct(ramps, 0.15e-6) == 100.0


def test_wide_spread_breaks_monotonic_ramps():
    # a 30% unit spread makes the carry 32 to 31 fall in a good share of ramps
    spread = montecarlo.Spreads(unit=0.3, rs=0.0, offset_v=0.0)
    ramps = montecarlo.settled_ramps(model_runs.channel(), spread, ramps=400)
    assert 1.0 < montecarlo.monotonic_pct(ramps, 0.15e-6) < 90.0


def test_ramps_repeat_with_the_seed():
    spread = montecarlo.Spreads(unit=0.01, rs=0.01, offset_v=1e-3)
    first = montecarlo.settled_ramps(model_runs.channel(), spread, ramps=8)
    again = montecarlo.settled_ramps(model_runs.channel(), spread, ramps=8)
    assert np.array_equal(first, again)


# ----------------------------------------------------------------------------
# Missing and garbled runs
# ----------------------------------------------------------------------------
def test_missing_output_fails(tmp_path):
    model_runs.write(tmp_path, model_runs.table(), model_runs.noise())
    (tmp_path / "noise_vrefb.dat").unlink()
    with pytest.raises(MeasureError, match="not found"):
        bench.read_run(tmp_path)


def test_garbled_output_fails(tmp_path):
    model_runs.write(tmp_path, model_runs.table(), model_runs.noise())
    path = tmp_path / "model.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        bench.read_run(tmp_path)


def test_written_run_reads_back(tmp_path):
    model_runs.write(tmp_path, model_runs.table(), model_runs.noise())
    table, noise = bench.read_run(tmp_path)
    figures, _, _ = bench.evaluate(table, noise, 27.0, sampled=False)
    assert figures["agreement_mv"] < 0.01


def test_missing_sweep_fails():
    def drop_bit_five(table):
        table["mark"][(table["phase"] > 0.5) & (table["mark"] == 32)] = 0
    with pytest.raises(MeasureError, match="CODE 32"):
        fit.fit_channel(model_runs.table(garble=drop_bit_five), model_runs.noise(), 27.0)


def test_truncated_count_fails():
    def stop_at_code_5(table):
        keep = (table["phase"] < 0.5) & (table["mark"] >= 5)
        for name in table:
            table[name] = table[name][keep]
    with pytest.raises(MeasureError, match="ends before CODE 5 changes"):
        fit.count_values(model_runs.table(garble=stop_at_code_5))


def test_failed_simulation_exits_non_zero(tmp_path):
    # a header without the kit's models: ngspice stops on the first device
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.option seed=1\n.temp 27\n.param vdd=3.3\n.param vddd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_TEMP="27", SIGNOFF_SEED="")
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "model:" in result.stderr
    assert "agreement_mv" not in result.stdout


def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2


def test_integrated_noise_of_a_flat_spectrum():
    spectrum = {"frequency": np.array([1.0, 1e3, 1e6]),
                "onoise_spectrum": np.array([50e-9, 50e-9, 50e-9])}
    assert fit.integrated_noise(spectrum) == pytest.approx(50e-9 * np.sqrt(1e6 - 1))


def test_missing_simulator_exits_non_zero(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_TEMP="27", SIGNOFF_SEED="",
                       PATH=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "ngspice" in result.stderr
