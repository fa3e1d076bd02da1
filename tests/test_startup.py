# ============================================================================
# test_startup.py  startup post-processor against known power-ups
# ============================================================================

import numpy as np
import pytest

from measure import startup
from measure.waveform import MeasureError
from tests.cases import staircase
from tests.cases.commands import post_command



def power_up(first=0.0, final=0.8, done_high=1.2):
    """A ramp table with VSOFT held at first for the first code and a DONE flag."""
    table = staircase.staircase()
    time = table["time"]
    release = staircase.edge_time(staircase.RELEASE_EDGE)
    next_edge = staircase.edge_time(staircase.RELEASE_EDGE + 1)
    held = (time >= release) & (time < next_edge)
    table["vsoft"] = np.where(held, first, table["vsoft"])
    done_at = staircase.edge_time(staircase.RELEASE_EDGE + 101)
    table["done"] = np.where(time >= done_at, done_high, 0.0)
    table["vsoft"] = np.where(time >= done_at, final, table["vsoft"])
    return {name: table[name] for name in startup.COLUMNS}


def test_one_order_known_values():
    result = startup.one_order(power_up(first=0.123, final=0.805))
    assert result["first"] == pytest.approx(0.123, abs=1e-6)
    assert result["final"] == pytest.approx(0.805, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_worse_order_either_way(swap):
    tables = [power_up(first=0.05, final=0.797), power_up(first=0.26, final=0.8015)]
    if swap:
        tables.reverse()
    figures = startup.measure(tables)
    assert figures["first_mv"] == pytest.approx(260.0, abs=1e-3)
    assert figures["final_mv"] == pytest.approx(797.0, abs=1e-3)


def test_final_picks_the_farther_side():
    figures = startup.measure([power_up(final=0.812), power_up(final=0.795)])
    assert figures["final_mv"] == pytest.approx(812.0, abs=1e-3)


def test_no_done_fails():
    table = power_up()
    table["done"] = table["done"] * 0
    with pytest.raises(MeasureError, match="vdda_first: DONE"):
        startup.measure([power_up(), table])


def write(first_order, second_order, folder):
    """Each power-up in its own run folder, as the bench leaves them."""
    for order, table in zip(startup.ORDERS, (first_order, second_order)):
        (folder / f"startup_{order}").mkdir()
        staircase.write(table, folder / f"startup_{order}" / "startup.dat")


def run_post(folder):
    return post_command("startup", folder)


def test_command(tmp_path):
    write(power_up(first=0.1), power_up(first=0.2), tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["first_mv = 200.0000", "final_mv = 800.0000"]


@pytest.mark.parametrize("swap", [False, True])
def test_command_worse_order_either_way(tmp_path, swap):
    orders = [power_up(first=0.1, final=0.8), power_up(first=0.2, final=0.806)]
    if swap:
        orders.reverse()
    write(*orders, tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["first_mv = 200.0000", "final_mv = 806.0000"]


def test_command_missing_order_fails(tmp_path):
    write(power_up(), power_up(), tmp_path)
    (tmp_path / "startup_vdda_first" / "startup.dat").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "startup_vdda_first/startup.dat: file not found" in result.stderr


def test_command_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "startup_vddd_first/startup.dat: file not found" in result.stderr
