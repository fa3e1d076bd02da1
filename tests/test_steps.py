# ============================================================================
# test_steps.py  steps post-processor against known sweeps
# ============================================================================
import pathlib
import subprocess
import sys

import pytest

from measure import steps
from measure.waveform import MeasureError
from tests.cases import dac_sweeps

ROOT = pathlib.Path(__file__).parent.parent


def test_ideal_dac():
    figures = steps.measure(dac_sweeps.codes(), dac_sweeps.compliance())
    assert figures["step_min_mv"] == pytest.approx(8.0, abs=1e-6)
    assert figures["step_max_mv"] == pytest.approx(8.0, abs=1e-6)
    assert figures["first_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["final_mv"] == pytest.approx(800.0, abs=1e-6)
    assert figures["compliance_mv"] == pytest.approx(346.5, abs=0.5)


def test_step_sign_and_code_direction():
    # VSOFT at code 32 is 3 mV low: step 32 to 31 grows, step 33 to 32 shrinks
    figures = steps.measure(dac_sweeps.codes({32: -3e-3}), dac_sweeps.compliance())
    assert figures["step_max_mv"] == pytest.approx(11.0, abs=1e-6)
    assert figures["step_min_mv"] == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("large, small", [(40, 20), (20, 40)])
def test_worst_steps_in_either_order(large, small):
    figures = steps.measure(dac_sweeps.codes({large: -3e-3, small: -1e-3}),
                            dac_sweeps.compliance())
    assert figures["step_max_mv"] == pytest.approx(11.0, abs=1e-6)
    assert figures["step_min_mv"] == pytest.approx(5.0, abs=1e-6)


def test_steps_below_400_mv_not_counted():
    # code 60 sits at 0.32 V
    figures = steps.measure(dac_sweeps.codes({60: -3e-3}), dac_sweeps.compliance())
    assert figures["step_max_mv"] == pytest.approx(8.0, abs=1e-6)


def test_first_and_final():
    figures = steps.measure(dac_sweeps.codes({100: 0.25}, final=0.803), dac_sweeps.compliance())
    assert figures["first_mv"] == pytest.approx(250.0, abs=1e-6)
    assert figures["final_mv"] == pytest.approx(803.0, abs=1e-6)


def test_compliance_follows_knee():
    assert steps.compliance(dac_sweeps.compliance(knee=0.2)) == pytest.approx(198.0, abs=0.5)


def test_swapped_currents_fail():
    with pytest.raises(MeasureError, match="not positive"):
        steps.compliance(dac_sweeps.compliance(swap=True))


def test_missing_code_fails():
    table = dac_sweeps.codes()
    table = {name: values[1:] for name, values in table.items()}
    with pytest.raises(MeasureError, match="each of CODE"):
        steps.measure(table, dac_sweeps.compliance())


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "measure.steps", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command(tmp_path):
    dac_sweeps.write(dac_sweeps.codes(), tmp_path / "steps_codes.dat")
    dac_sweeps.write(dac_sweeps.compliance(), tmp_path / "steps_compliance.dat")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["step_min_mv", "step_max_mv", "first_mv", "final_mv", "compliance_mv"]


def test_command_missing_sweep_fails(tmp_path):
    dac_sweeps.write(dac_sweeps.codes(), tmp_path / "steps_codes.dat")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "steps_compliance.dat: file not found" in result.stderr


def test_command_garbled_fails(tmp_path):
    dac_sweeps.write(dac_sweeps.compliance(), tmp_path / "steps_compliance.dat")
    (tmp_path / "steps_codes.dat").write_text("code vsoft\n100 0.0\n99 0.008 0.1\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "fields" in result.stderr
