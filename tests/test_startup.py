# ============================================================================
# test_startup.py  startup post-processor against known power-ups
# ============================================================================

import numpy as np
import pytest

from measure import startup
from measure.waveform import MeasureError
from tests.cases import staircase
from tests.cases.commands import post_command


def power_up(first=0.0, final=0.8, done_high=1.2, vdda_current=30e-6):
    """A ramp table with VSOFT held at first for the first code and a DONE flag.

    The supply currents add up to 8.2 uA besides the VDDA current.
    """
    table = staircase.staircase()
    table["i_vdda"] = table["i_vdda"] * vdda_current / 30e-6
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
    assert result["iq"] == pytest.approx(38.2e-6, rel=1e-4)


@pytest.mark.parametrize("name, scale, expected", [
    ("i_vdda", 2, 68.2), ("i_vddd", 3, 40.2), ("i_iref", 2, 41.4), ("i_vbg", 2, 42.2)])
def test_every_supply_current_counts(name, scale, expected):
    table = power_up()
    table[name] = table[name] * scale
    assert startup.one_order(table)["iq"] * 1e6 == pytest.approx(expected, rel=1e-4)


def test_current_over_last_10_us():
    # 100 uA until 10.5 us before the end, then 30 uA with 50 uA over the last 5 us
    table = power_up()
    time = table["time"]
    end = time[-1]
    table["i_vdda"] = np.select([time < end - 10.5e-6, time >= end - 5e-6], [100e-6, 50e-6],
                                30e-6)
    assert startup.one_order(table)["iq"] * 1e6 == pytest.approx(48.2, abs=0.02)


def test_run_ending_early_after_done_fails():
    table = power_up()
    keep = table["time"] < staircase.edge_time(staircase.DONE_EDGE) + 9e-6
    table = {name: values[keep] for name, values in table.items()}
    with pytest.raises(MeasureError, match="less than 10 us after DONE"):
        startup.one_order(table)


@pytest.mark.parametrize("swap", [False, True])
def test_worse_order_either_way(swap):
    tables = [power_up(first=0.05, final=0.797), power_up(first=0.26, final=0.8015)]
    if swap:
        tables.reverse()
    figures = startup.measure(tables)
    assert figures["first_mv"] == pytest.approx(260.0, abs=1e-3)
    assert figures["final_mv"] == pytest.approx(797.0, abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_larger_current_either_way(swap):
    tables = [power_up(vdda_current=45e-6), power_up(vdda_current=31e-6)]
    if swap:
        tables.reverse()
    assert startup.measure(tables)["iq_seq_low_ua"] == pytest.approx(53.2, rel=1e-4)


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
    assert result.stdout.splitlines() == ["first_mv = 200.0000", "final_mv = 800.0000",
                                          "iq_seq_low_ua = 38.2000"]


@pytest.mark.parametrize("swap", [False, True])
def test_command_worse_order_either_way(tmp_path, swap):
    orders = [power_up(first=0.1, final=0.8, vdda_current=40e-6),
              power_up(first=0.2, final=0.806)]
    if swap:
        orders.reverse()
    write(*orders, tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["first_mv = 200.0000", "final_mv = 806.0000",
                                          "iq_seq_low_ua = 48.2000"]


def test_command_missing_current_fails(tmp_path):
    first, second = power_up(), power_up()
    del second["i_vbg"]
    write(first, second, tmp_path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "startup_vdda_first/startup.dat: missing columns i_vbg" in result.stderr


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
