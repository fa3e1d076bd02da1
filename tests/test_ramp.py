# ============================================================================
# test_ramp.py  ramp post-processor against known staircases
# ============================================================================
import math
import pathlib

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
    assert figures["overshoot_mv"] < 0.01
    assert figures["iq_ua"] == pytest.approx(38.2, rel=1e-3)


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


def test_overshoot_above_final():
    figures = ramp.measure(staircase.staircase(bump=3e-3))
    assert figures["overshoot_mv"] == pytest.approx(3.0, abs=0.02)
    assert figures["final_mv"] == pytest.approx(800.0, abs=0.01)


def test_undershoot_is_no_overshoot():
    figures = ramp.measure(staircase.staircase(bump=-3e-3))
    assert figures["overshoot_mv"] < 0.01


def test_ramp_from_release_edge_not_falling_clock():
    figures = ramp.measure(staircase.staircase())
    assert abs(figures["ramp_us"] - 250.0) < 0.1


def test_currents_add_up():
    table = staircase.staircase()
    table["i_vdda"] = table["i_vdda"] * 2
    assert ramp.measure(table)["iq_ua"] == pytest.approx(68.2, rel=1e-3)


def test_short_run_fails():
    with pytest.raises(MeasureError, match="clock edges"):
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
    assert names == ["ramp_us", "settle_error_mv", "overshoot_mv", "final_mv", "iq_ua"]


@pytest.mark.parametrize("case, message", [
    ("missing.dat", "file not found"),
    ("ramp_garbled.dat", "not a number"),
    ("ramp_no_current.dat", "missing columns"),
    ("ramp_truncated.dat", "fields"),
])
def test_bad_input_fails(case, message):
    result = run_post(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr


def test_reader_names_columns():
    with pytest.raises(MeasureError, match="i_vbg"):
        read_table(CASES / "ramp_no_current.dat", ramp.COLUMNS)
