# ============================================================================
# test_stability.py  Tian's probe post-processor against known loops
# ============================================================================

import numpy as np
import pytest

from measure import stability
from measure.waveform import MeasureError
from tests.cases import loops, staircase
from tests.cases.commands import post_command



def analytic(gain, first, second):
    """Margin of a two-pole loop with no loading, solved on a dense grid."""
    frequency = np.logspace(0, 9, 400001)
    loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[index])), frequency[index]


def test_recovers_loop_gain():
    table, loop = loops.two_pole()
    assert np.allclose(stability.loop_gain(table), loop, rtol=1e-9)


@pytest.mark.parametrize("second", [1e6, 3e5, 3e6])
def test_margin_of_two_pole_loop(second):
    table, _ = loops.two_pole(second=second, source=1e-3)
    margin, crossover = stability.margins(table["frequency"], stability.loop_gain(table))
    expected_margin, expected_crossover = analytic(1000.0, 1e3, second)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_source_impedance_lowers_margin():
    plain, _ = loops.two_pole(source=1e-3)
    loaded, _ = loops.two_pole(source=20e3, load_cap=20e-12)
    assert (stability.margins(loaded["frequency"], stability.loop_gain(loaded))[0]
            < stability.margins(plain["frequency"], stability.loop_gain(plain))[0] - 5)


@pytest.mark.parametrize("poor_buffer", ["code0", "code100", "code100rs2"])
def test_worse_buffer_loop_either_way(poor_buffer):
    good, _ = loops.two_pole(second=3e6, source=1e-3)
    poor, _ = loops.two_pole(second=3e5, source=1e-3)
    tables = {name: poor if name == poor_buffer else good for name in stability.BUFFER}
    if poor_buffer == "code0":
        tables.update(helper0=good, helper100=poor)
    else:
        tables.update(helper0=poor, helper100=good)
    figures = stability.measure(tables)
    assert figures["helper_pm_deg"] == pytest.approx(analytic(1000.0, 1e3, 3e5)[0], abs=0.3)
    margin, crossover = analytic(1000.0, 1e3, 3e5)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["gbw_mhz"] == pytest.approx(min(crossover, analytic(1000.0, 1e3, 3e6)[1]) * 1e-6,
                                               rel=0.01)
    rs2 = analytic(1000.0, 1e3, 3e5 if poor_buffer == "code100rs2" else 3e6)[0]
    assert figures["pm_rs2_deg"] == pytest.approx(rs2, abs=0.3)


def test_positive_feedback_fails():
    table, _ = loops.two_pole(source=1e-3)
    for name in ("vx_re", "vx_im", "vy_re", "vy_im"):
        table[name] = -table[name] if name.startswith("vx") else table[name]
    with pytest.raises(MeasureError):
        stability.margins(table["frequency"], stability.loop_gain(table))


def test_no_crossover_fails():
    table, _ = loops.two_pole()
    short = {name: values[:200] for name, values in table.items()}
    with pytest.raises(MeasureError, match="never falls"):
        stability.margins(short["frequency"], stability.loop_gain(short))


def run_post(folder):
    return post_command("stability", folder)


def test_command(tmp_path):
    table, _ = loops.two_pole(source=1e-3)
    for name in stability.LOOPS:
        staircase.write(table, tmp_path / f"stability_{name}.dat")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["pm_deg", "gbw_mhz", "helper_pm_deg", "pm_rs2_deg"]


def test_worse_loop_picked_from_files(tmp_path):
    good, _ = loops.two_pole(second=3e6, source=1e-3)
    poor, _ = loops.two_pole(second=3e5, source=1e-3)
    for name in stability.LOOPS:
        staircase.write(poor if name == "helper100" else good, tmp_path / f"stability_{name}.dat")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    helper = float(result.stdout.splitlines()[2].split(" = ")[1])
    assert helper == pytest.approx(analytic(1000.0, 1e3, 3e5)[0], abs=0.3)


def test_command_missing_loop_fails(tmp_path):
    table, _ = loops.two_pole(source=1e-3)
    staircase.write(table, tmp_path / "stability_code0.dat")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "stability_code100.dat: file not found" in result.stderr
