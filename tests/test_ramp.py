# ============================================================================
# test_ramp.py  ramp post-processor against known staircases
# ============================================================================
import math
import pathlib

import numpy as np
import pytest

from measure import ramp
from measure.waveform import MeasureError, read_table
from tests.cases import staircase
from tests.cases.commands import post_command

CASES = pathlib.Path(__file__).parent / "cases"


def test_clean_staircase():
    figures = ramp.measure(staircase.staircase())
    landing = staircase.FAST_TAU * math.log(2) * 1e6
    assert figures["ramp_us"] == pytest.approx(250.0 + landing, abs=0.005)
    assert figures["final_mv"] == pytest.approx(800.0, abs=0.01)
    assert figures["settle_error_mv"] < 0.01
    assert figures["glitch_mv"] < 0.01
    assert figures["overshoot_mv"] < 0.01
    assert figures["undershoot_mv"] < 0.01
    assert figures["iq_ua"] == pytest.approx(38.2, rel=1e-3)
    assert figures["pgood_rises"] == 1
    assert figures["pgood_vsoft_mv"] == pytest.approx(640.0, abs=0.1)


def test_slow_edge_sets_settling_error():
    figures = ramp.measure(staircase.staircase(slow={37: (8e-3, 0.5e-6)}))
    expected = staircase.settle_error(8e-3, 0.5e-6) * 1e3
    assert figures["settle_error_mv"] == pytest.approx(expected, rel=0.01)


def test_release_edge_is_counted():
    figures = ramp.measure(staircase.staircase(slow={0: (0.3, 0.4e-6)}))
    expected = staircase.settle_error(0.3, 0.4e-6) * 1e3
    assert figures["settle_error_mv"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("first, second", [(10, 60), (60, 10)])
def test_worst_edge_in_either_order(first, second):
    slow = {first: (8e-3, 0.6e-6), second: (8e-3, 0.3e-6)}
    figures = ramp.measure(staircase.staircase(slow=slow))
    expected = staircase.settle_error(8e-3, 0.6e-6) * 1e3
    assert figures["settle_error_mv"] == pytest.approx(expected, rel=0.01)


def test_done_edge_is_counted():
    figures = ramp.measure(staircase.staircase(slow={101: (-5e-3, 0.5e-6)}))
    expected = staircase.settle_error(-5e-3, 0.5e-6) * 1e3
    assert figures["settle_error_mv"] == pytest.approx(abs(expected), rel=0.01)


@pytest.mark.parametrize("edge, counted", [
    (staircase.START_EDGE - 1, False),
    (staircase.START_EDGE, True),
    (staircase.RELEASE_EDGE + 40, True),
    (staircase.DONE_EDGE, True),
    (staircase.DONE_EDGE + 1, False),
])
def test_glitch_from_start_to_done_edge(edge, counted):
    figures = ramp.measure(staircase.spike(staircase.staircase(), edge, 6e-3))
    assert figures["glitch_mv"] == pytest.approx(6.0 if counted else 0.0, abs=0.05)


def test_glitch_downward():
    figures = ramp.measure(staircase.spike(staircase.staircase(), staircase.DONE_EDGE, -9e-3))
    assert figures["glitch_mv"] == pytest.approx(9.0, abs=0.05)


def test_glitch_inside_the_step_is_none():
    # a step of 8 mV that overshoots nothing stays inside its own band
    figures = ramp.measure(staircase.staircase(slow={50: (8e-3, 0.2e-6)}))
    assert figures["glitch_mv"] < 0.01


def test_glitch_after_one_us_is_not_counted():
    figures = ramp.measure(staircase.spike(staircase.staircase(), 60, 6e-3, delay=1.1e-6))
    assert figures["glitch_mv"] < 0.01


@pytest.mark.parametrize("first, second", [(20, 90), (90, 20)])
def test_worst_glitch_in_either_order(first, second):
    table = staircase.spike(staircase.staircase(), first, 7e-3)
    table = staircase.spike(table, second, 3e-3)
    assert ramp.measure(table)["glitch_mv"] == pytest.approx(7.0, abs=0.05)


def test_overshoot_above_final():
    figures = ramp.measure(staircase.staircase(bump=3e-3))
    assert figures["overshoot_mv"] == pytest.approx(3.0, abs=0.02)
    assert figures["final_mv"] == pytest.approx(800.0, abs=0.01)


def test_undershoot_is_no_overshoot():
    figures = ramp.measure(staircase.staircase(bump=-3e-3))
    assert figures["overshoot_mv"] < 0.01
    assert figures["undershoot_mv"] == pytest.approx(3.0, abs=0.02)


def test_undershoot_at_done_edge():
    table = staircase.spike(staircase.staircase(), staircase.DONE_EDGE, -4e-3, delay=10e-9,
                            width=200e-9)
    figures = ramp.measure(table)
    assert figures["undershoot_mv"] == pytest.approx(4.0, abs=0.02)
    assert figures["overshoot_mv"] < 0.01


def test_pgood_rise_at_its_vsoft():
    table = staircase.staircase()
    table["pgood"] = np.where(table["vsoft"] >= 0.6, 3.3, 0.0)
    figures = ramp.measure(table)
    assert figures["pgood_rises"] == 1
    assert figures["pgood_vsoft_mv"] == pytest.approx(600.0, abs=0.1)


def test_pgood_pulse_at_start_counts():
    table = staircase.staircase()
    start = staircase.edge_time(staircase.START_EDGE)
    pulse = (table["time"] > start) & (table["time"] < start + 0.3e-6)
    table["pgood"] = np.where(pulse, 3.3, table["pgood"])
    figures = ramp.measure(table)
    assert figures["pgood_rises"] == 2
    assert figures["pgood_vsoft_mv"] < 1


def test_pgood_during_power_up_is_not_counted():
    table = staircase.staircase()
    time = table["time"]
    table["vdda"] = np.minimum(3.3, 3.3 * time / 10e-6)
    early = (time > 1.2e-6) & (time < 1.4e-6)
    table["pgood"] = np.where(early, 0.3, table["pgood"])
    figures = ramp.measure(table)
    assert figures["pgood_rises"] == 1
    assert figures["pgood_vsoft_mv"] == pytest.approx(640.0, abs=0.1)


def test_pgood_pulse_once_powered_counts():
    table = staircase.staircase()
    time = table["time"]
    table["vdda"] = np.minimum(3.3, 3.3 * time / 10e-6)
    pulse = (time > 12e-6) & (time < 12.3e-6)
    table["pgood"] = np.where(pulse, 3.3, table["pgood"])
    assert ramp.measure(table)["pgood_rises"] == 2


def test_pgood_half_swing_is_no_rise():
    table = staircase.staircase()
    table["pgood"] = table["pgood"] * 0.45
    with pytest.raises(MeasureError, match="PGOOD never rises"):
        ramp.measure(table)


def test_late_done_fails():
    table = staircase.staircase()
    late = staircase.edge_time(staircase.DONE_EDGE + 1) + 10e-9
    table["done"] = np.where(table["time"] >= late, 1.2, 0.0)
    with pytest.raises(MeasureError, match="DONE rises 102 clocks"):
        ramp.measure(table)


def test_ramp_from_release_edge_not_falling_clock():
    figures = ramp.measure(staircase.staircase())
    assert abs(figures["ramp_us"] - 250.0) < 0.1


def test_currents_add_up():
    table = staircase.staircase()
    table["i_vdda"] = table["i_vdda"] * 2
    assert ramp.measure(table)["iq_ua"] == pytest.approx(68.2, rel=1e-3)


def test_short_run_fails():
    with pytest.raises(MeasureError, match="DONE never"):
        ramp.measure(staircase.staircase(stop=200e-6))


def test_no_release_fails():
    table = staircase.staircase()
    table["release"] = table["release"] * 0
    with pytest.raises(MeasureError, match="RELEASE"):
        ramp.measure(table)


def run_post(path):
    return post_command("ramp", path)


def test_command_prints_figures(tmp_path):
    path = tmp_path / "ramp.dat"
    staircase.write(staircase.staircase(spacing=20e-9), path)
    result = run_post(path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["ramp_us", "settle_error_mv", "glitch_mv", "overshoot_mv", "undershoot_mv",
                     "final_mv", "iq_ua", "pgood_rises", "pgood_vsoft_mv"]


@pytest.mark.parametrize("case, message", [
    ("missing.dat", "file not found"),
    ("ramp_garbled.dat", "not a number"),
    ("ramp_no_current.dat", "missing columns"),
    ("ramp_truncated.dat", "fields"),
    ("ramp_no_pgood.dat", "missing columns pgood"),
])
def test_bad_input_fails(case, message):
    result = run_post(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr


def test_reader_names_columns():
    with pytest.raises(MeasureError, match="i_vbg"):
        read_table(CASES / "ramp_no_current.dat", ramp.COLUMNS)
