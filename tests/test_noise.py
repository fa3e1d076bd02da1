# ============================================================================
# test_noise.py  noise post-processor against known densities
# ============================================================================
import math
import pathlib
import shutil

import pytest

from measure import noise
from measure.waveform import MeasureError
from tests.cases import densities, staircase
from tests.cases.commands import post_command

CASES = pathlib.Path(__file__).parent / "cases"


def rms_uv(table):
    return noise.integrated(table["frequency"], table["onoise_spectrum"]) * 1e6


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------
def test_white_density():
    # 100 nV/sqrt(Hz) over 1 MHz is 100 uV
    assert rms_uv(densities.flat(100e-9)) == pytest.approx(100.0 * math.sqrt(1 - 1e-6), rel=1e-6)


def test_flicker_density():
    # 1 uV/sqrt(Hz) at 1 Hz falling as 1/f gives 1 uV times sqrt(ln 1e6)
    expected = math.sqrt(math.log(1e6))
    assert rms_uv(densities.flicker(1e-6)) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("corner", [1e3, 1e4, 1e5])
def test_single_pole(corner):
    expected = densities.one_pole_rms(100e-9, corner) * 1e6
    assert rms_uv(densities.one_pole(100e-9, corner)) == pytest.approx(expected, rel=0.01)


def test_band_ends_at_1_mhz():
    wide = densities.flat(100e-9, lowest=0.1, highest=1e7)
    assert rms_uv(wide) == pytest.approx(100.0 * math.sqrt(1 - 1e-6), rel=1e-4)


def test_short_band_fails():
    with pytest.raises(MeasureError, match="does not cover"):
        rms_uv(densities.flat(100e-9, highest=1e5))


def test_zero_density_fails():
    table = densities.flat(100e-9)
    table["onoise_spectrum"][40] = 0.0
    with pytest.raises(MeasureError, match="not positive"):
        rms_uv(table)


def test_frequency_out_of_order_fails():
    table = densities.flat(100e-9)
    table["frequency"] = table["frequency"][::-1]
    with pytest.raises(MeasureError, match="not increasing"):
        rms_uv(table)


# ----------------------------------------------------------------------------
# Worse state
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("done, code50", [(100e-9, 50e-9), (50e-9, 100e-9)])
def test_worse_state_either_way(done, code50):
    figures = noise.measure({"done": densities.flat(done), "code50": densities.flat(code50)})
    assert figures["done_noise_uv"] == pytest.approx(done * 1e9, rel=1e-4)
    assert figures["code50_noise_uv"] == pytest.approx(code50 * 1e9, rel=1e-4)
    assert figures["vsoft_noise_uv"] == pytest.approx(100.0, rel=1e-4)


# ----------------------------------------------------------------------------
# Command, as signoff runs it
# ----------------------------------------------------------------------------
def write_states(folder, done, code50):
    staircase.write(done, folder / "noise_done.dat")
    staircase.write(code50, folder / "noise_code50.dat")


def figures_of(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def test_command(tmp_path):
    write_states(tmp_path, densities.flat(30e-9), densities.one_pole(100e-9, 1e4))
    result = post_command("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert list(figures) == ["vsoft_noise_uv", "done_noise_uv", "code50_noise_uv"]
    assert figures["vsoft_noise_uv"] == pytest.approx(30.0, rel=1e-3)
    assert figures["code50_noise_uv"] == pytest.approx(
        densities.one_pole_rms(100e-9, 1e4) * 1e6, rel=0.01)


def test_command_missing_state_fails(tmp_path):
    staircase.write(densities.flat(30e-9), tmp_path / "noise_done.dat")
    result = post_command("noise", tmp_path)
    assert result.returncode != 0
    assert "noise_code50.dat: file not found" in result.stderr
    assert result.stdout == ""


def test_command_garbled_fails(tmp_path):
    staircase.write(densities.flat(30e-9), tmp_path / "noise_done.dat")
    shutil.copy(CASES / "noise_garbled.dat", tmp_path / "noise_code50.dat")
    result = post_command("noise", tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr or "not finite" in result.stderr
    assert result.stdout == ""


def test_command_short_band_fails(tmp_path):
    write_states(tmp_path, densities.flat(30e-9), densities.flat(30e-9, highest=1e5))
    result = post_command("noise", tmp_path)
    assert result.returncode != 0
    assert "CODE = 50" in result.stderr
