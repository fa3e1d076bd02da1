# ============================================================================
# test_steps.py  steps post-processor against known code sweeps
# ============================================================================
import math

import numpy as np
import pytest

from measure import steps
from measure.waveform import MeasureError
from tests.cases import dac_sweeps, staircase
from tests.cases.commands import post_command


def test_ideal_dac():
    figures = steps.measure(dac_sweeps.table())
    assert figures["step_min_mv"] == pytest.approx(8.0, abs=1e-3)
    assert figures["step_max_mv"] == pytest.approx(8.0, abs=1e-3)
    assert figures["first_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["final_mv"] == pytest.approx(800.0, abs=1e-3)
    assert figures["compliance_mv"] == pytest.approx(346.5, abs=0.5)
    assert figures["step2_min_mv"] == pytest.approx(8.0, abs=1e-3)
    assert figures["step2_max_mv"] == pytest.approx(8.0, abs=1e-3)
    assert figures["first2_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["final2_mv"] == pytest.approx(800.0, abs=1e-3)


def test_step_sign_and_code_direction():
    # VSOFT at code 32 is 3 mV low: step 32 to 31 grows, step 33 to 32 shrinks
    figures = steps.measure(dac_sweeps.table({32: -3e-3}))
    assert figures["step_max_mv"] == pytest.approx(11.0, abs=1e-3)
    assert figures["step_min_mv"] == pytest.approx(5.0, abs=1e-3)
    assert figures["step2_max_mv"] == pytest.approx(8.0, abs=1e-3)
    assert figures["step2_min_mv"] == pytest.approx(8.0, abs=1e-3)


@pytest.mark.parametrize("large, small", [(40, 20), (20, 40)])
def test_worst_steps_in_either_order(large, small):
    figures = steps.measure(dac_sweeps.table({large: -3e-3, small: -1e-3}))
    assert figures["step_max_mv"] == pytest.approx(11.0, abs=1e-3)
    assert figures["step_min_mv"] == pytest.approx(5.0, abs=1e-3)


def test_steps_below_400_mv_not_counted():
    # code 60 sits at 0.32 V
    figures = steps.measure(dac_sweeps.table({60: -3e-3}))
    assert figures["step_max_mv"] == pytest.approx(8.0, abs=1e-3)


def test_first_and_final():
    figures = steps.measure(dac_sweeps.table({100: 0.25}, final=0.803))
    assert figures["first_mv"] == pytest.approx(250.0, abs=1e-3)
    assert figures["final_mv"] == pytest.approx(803.0, abs=1e-3)


def test_value_read_just_before_the_next_code():
    # code 30 settles with 0.2 us from code 31, read 50 ns before code 29,
    # whose mark comes halfway between two 10 ns rows
    figures = steps.measure(dac_sweeps.table(slow={30: 0.2e-6}))
    left = 8.0 * math.exp(-(0.6e-6 - 5e-9 - 50e-9) / 0.2e-6)
    assert figures["step_max_mv"] == pytest.approx(8.0 + left, abs=0.02)
    assert figures["step_min_mv"] == pytest.approx(8.0 - left, abs=0.02)


def test_compliance_follows_knee():
    figures = steps.measure(dac_sweeps.table(knee=0.2))
    assert figures["compliance_mv"] == pytest.approx(198.0, abs=0.5)


def test_swapped_sweeps_fail():
    with pytest.raises(MeasureError, match="not positive"):
        steps.measure(dac_sweeps.table(swap=True))


def test_missing_code_fails():
    data = dac_sweeps.table()
    data["mark"] = np.where(np.rint(data["mark"]) == 57, 58, data["mark"])
    with pytest.raises(MeasureError, match="CODE 57"):
        steps.measure(data)


def test_passing_glitch_is_ignored():
    # code 57 shows for 10 ns while code 60 changes to code 59
    data = dac_sweeps.table()
    marks = np.rint(data["mark"])
    rows = np.nonzero(marks == 59)[0][:1]
    data["mark"][rows] = 57
    data["vsoft"][rows] = 0.0
    figures = steps.measure(data)
    assert figures["step_max_mv"] == pytest.approx(8.0, abs=1e-3)
    assert figures["step_min_mv"] == pytest.approx(8.0, abs=1e-3)


def test_code_too_short_fails():
    data = dac_sweeps.table()
    marks = np.rint(data["mark"])
    rows = np.nonzero(marks == 40)[0]
    data["mark"][rows[2:]] = 39
    with pytest.raises(MeasureError, match="CODE 40 never holds"):
        steps.measure(data)


def test_missing_sweep_fails():
    data = dac_sweeps.table()
    data["sweep"] = np.where(data["sweep"] == 2, 0, data["sweep"])
    with pytest.raises(MeasureError, match="sweep 2"):
        steps.measure(data)


# ----------------------------------------------------------------------------
# VSOFT2 case
# ----------------------------------------------------------------------------
def test_second_step_sign_and_code_direction():
    figures = steps.measure(dac_sweeps.table(errors2={32: -3e-3}))
    assert figures["step2_max_mv"] == pytest.approx(11.0, abs=1e-3)
    assert figures["step2_min_mv"] == pytest.approx(5.0, abs=1e-3)
    assert figures["step_max_mv"] == pytest.approx(8.0, abs=1e-3)
    assert figures["step_min_mv"] == pytest.approx(8.0, abs=1e-3)


@pytest.mark.parametrize("large, small", [(40, 20), (20, 40)])
def test_worst_second_steps_in_either_order(large, small):
    figures = steps.measure(dac_sweeps.table(errors2={large: -3e-3, small: -1e-3}))
    assert figures["step2_max_mv"] == pytest.approx(11.0, abs=1e-3)
    assert figures["step2_min_mv"] == pytest.approx(5.0, abs=1e-3)


def test_second_steps_below_400_mv_not_counted():
    # code 51 sits at 0.389 V
    figures = steps.measure(dac_sweeps.table(errors2={51: -3e-3}))
    assert figures["step2_max_mv"] == pytest.approx(8.0, abs=1e-3)
    assert figures["step2_min_mv"] == pytest.approx(8.0, abs=1e-3)


def test_second_step_counted_from_its_upper_code():
    # code 50 at 0.402 V counts its step to 49 (6 mV), but not the step
    # from code 51 at 0.392 V (10 mV)
    figures = steps.measure(dac_sweeps.table(errors2={50: 2e-3}))
    assert figures["step2_min_mv"] == pytest.approx(6.0, abs=1e-3)
    assert figures["step2_max_mv"] == pytest.approx(8.0, abs=1e-3)


def test_second_code_63_above_400_mv_fails():
    with pytest.raises(MeasureError, match="VSOFT2 at code 63 is above 0.4 V"):
        steps.measure(dac_sweeps.table(errors2={63: 110e-3}))


def test_second_first_and_final():
    # DONE2 lies 3 mV above code 0, which is no step
    figures = steps.measure(dac_sweeps.table(errors2={100: 0.2}, final2=0.803))
    assert figures["first2_mv"] == pytest.approx(200.0, abs=1e-3)
    assert figures["final2_mv"] == pytest.approx(803.0, abs=1e-3)
    assert figures["step2_min_mv"] == pytest.approx(8.0, abs=1e-3)
    assert figures["first_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["final_mv"] == pytest.approx(800.0, abs=1e-3)


def test_final2_read_before_end_of_run():
    # DONE2 settles with 0.5 us and lasts to the end, read 50 ns before it
    figures = steps.measure(dac_sweeps.table(final2=0.803, slow2={-1: 0.5e-6}))
    left = 3.0 * math.exp(-(3 * dac_sweeps.CODE_TIME - 10e-9 - 50e-9) / 0.5e-6)
    assert figures["final2_mv"] == pytest.approx(803.0 - left, abs=2e-3)


def test_second_value_read_just_before_the_next_code():
    figures = steps.measure(dac_sweeps.table(slow2={30: 0.2e-6}))
    left = 8.0 * math.exp(-(0.6e-6 - 5e-9 - 50e-9) / 0.2e-6)
    assert figures["step2_max_mv"] == pytest.approx(8.0 + left, abs=0.02)
    assert figures["step2_min_mv"] == pytest.approx(8.0 - left, abs=0.02)
    assert figures["step_max_mv"] == pytest.approx(8.0, abs=1e-3)


@pytest.mark.parametrize("mark, name", [(230, "VSOFT2 CODE 30"), (300, "VSOFT2 CODE 100"),
                                        (-4, "DONE2")])
def test_missing_second_mark_fails(mark, name):
    data = dac_sweeps.table()
    data["mark"] = np.where(np.rint(data["mark"]) == mark, -5, data["mark"])
    with pytest.raises(MeasureError, match=f"{name} never appears"):
        steps.measure(data)


def test_second_case_ignores_first_case_marks():
    # VSOFT2 is read only under its own marks, so first-case code 63
    # showing for 10 ns as the second case reaches code 63 changes nothing
    data = dac_sweeps.table()
    rows = np.nonzero(np.rint(data["mark"]) == 263)[0][:1]
    data["mark"][rows] = 63
    figures = steps.measure(data)
    assert figures["step2_min_mv"] == pytest.approx(8.0, abs=1e-3)
    assert figures["step_min_mv"] == pytest.approx(8.0, abs=1e-3)


def test_missing_vsoft2_column_fails(tmp_path):
    data = dac_sweeps.table(spacing=20e-9)
    del data["vsoft2"]
    staircase.write(data, tmp_path / "steps.dat")
    result = run_post(tmp_path / "steps.dat")
    assert result.returncode != 0
    assert "missing columns vsoft2\n" in result.stderr


def run_post(path):
    return post_command("steps", path)


def test_command(tmp_path):
    staircase.write(dac_sweeps.table(spacing=20e-9), tmp_path / "steps.dat")
    result = run_post(tmp_path / "steps.dat")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["step_min_mv", "step_max_mv", "first_mv", "final_mv", "compliance_mv",
                     "step2_min_mv", "step2_max_mv", "first2_mv", "final2_mv"]


def test_command_missing_file_fails(tmp_path):
    result = run_post(tmp_path / "steps.dat")
    assert result.returncode != 0
    assert "steps.dat: file not found" in result.stderr


def test_command_garbled_fails(tmp_path):
    (tmp_path / "steps.dat").write_text("time mark vsoft vsoft2 sweep i_force\n"
                                        "0 100 0.1 0 0 0\n1e-9 100 x 0 0 0\n")
    result = run_post(tmp_path / "steps.dat")
    assert result.returncode != 0
    assert "not a number" in result.stderr
