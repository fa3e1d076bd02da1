# ============================================================================
# test_dip.py  dip post-processor against known supply dips
# ============================================================================
import pytest

from measure import dip
from measure.waveform import MeasureError
from tests.cases import staircase
from tests.cases.commands import post_command
from tests.cases.dips import dip_run

DONE_DIP = 114            # 5 clocks after the first DONE edge
RAMP_DIP = 60             # CODE 50 to 49


def three_dips(**worst):
    """Clean runs of the three cases, the one named in worst changed."""
    runs = {"done": dict(dip_edge=DONE_DIP), "ramp": dict(dip_edge=RAMP_DIP),
            "vddd": dict(dip_edge=RAMP_DIP, supply="vddd")}
    for case, change in worst.items():
        runs[case].update(change)
    return [dip_run(**runs[case]) for case in dip.CASES]


def test_clean_dips():
    for edge in (DONE_DIP, RAMP_DIP):
        result = dip.one_dip(dip_run(edge))
        assert result["rise"] == pytest.approx(0.0, abs=1e-9)
        assert result["clocks"] == 101
        assert result["final"] == pytest.approx(0.8, abs=1e-9)


def test_clean_vddd_dip():
    result = dip.one_dip(dip_run(RAMP_DIP, supply="vddd"), "vddd")
    assert result["rise"] == pytest.approx(0.0, abs=1e-9)
    assert result["clocks"] == 101
    assert result["final"] == pytest.approx(0.8, abs=1e-9)


def test_dip_window_follows_the_supply():
    table = dip_run(RAMP_DIP, supply="vddd")
    start, end = dip.dip_window(table["time"], table["vddd"])
    dip_from = staircase.FIRST_EDGE + RAMP_DIP * staircase.PERIOD + 0.45e-6
    assert start == pytest.approx(dip_from + 50e-9 * (1.2 - 0.96) / 0.7, abs=2e-9)
    assert end == pytest.approx(dip_from + 1.5e-6 - 50e-9 * 0.06 / 0.7, abs=2e-9)


def test_jump_after_vddd_dip():
    result = dip.one_dip(dip_run(RAMP_DIP, supply="vddd", jump=0.02), "vddd")
    assert result["rise"] == pytest.approx(0.02, abs=1e-6)


def test_jump_after_dip():
    result = dip.one_dip(dip_run(DONE_DIP, jump=0.75))
    assert result["rise"] == pytest.approx(0.75, abs=1e-6)


def test_jump_a_clock_later_is_not_counted():
    table = dip_run(DONE_DIP)
    end = staircase.FIRST_EDGE + DONE_DIP * staircase.PERIOD + 0.45e-6 + 1.5e-6
    late = (table["time"] > end + 2.6e-6) & (table["time"] < end + 3e-6)
    table["vsoft"][late] += 0.3
    assert dip.one_dip(table)["rise"] == pytest.approx(0.0, abs=1e-9)


def test_resumed_ramp_is_short():
    result = dip.one_dip(dip_run(RAMP_DIP, steps=49))
    assert result["clocks"] == 50


@pytest.mark.parametrize("order", [("done", "vddd"), ("vddd", "done")])
def test_worst_dip_either_way(order):
    larger, smaller = order
    tables = three_dips(**{larger: dict(jump=0.009, final=0.797),
                           smaller: dict(jump=0.004, final=0.8015)})
    figures = dip.measure(tables)
    assert figures["rise_mv"] == pytest.approx(9.0, abs=1e-3)
    assert figures["final_mv"] == pytest.approx(797.0, abs=1e-3)
    assert figures["restart_clocks"] == 101


@pytest.mark.parametrize("case", ["done", "ramp", "vddd"])
def test_restart_farther_from_full_ramp(case):
    assert dip.measure(three_dips(**{case: dict(steps=49)}))["restart_clocks"] == 50


def test_two_runs_fail():
    with pytest.raises(MeasureError, match="2 runs"):
        dip.measure(three_dips()[:2])


def test_no_dip_fails():
    table = dip_run(DONE_DIP)
    table["vdda"] = table["vdda"] * 0 + 3.3
    with pytest.raises(MeasureError, match="never dips"):
        dip.one_dip(table)


def test_vdda_dip_in_vddd_run_fails():
    table = dip_run(RAMP_DIP)
    with pytest.raises(MeasureError, match="never dips"):
        dip.one_dip(table, "vddd")


def test_dead_supply_fails():
    table = dip_run(RAMP_DIP, supply="vddd")
    table["vddd"] = table["vddd"] * 0
    with pytest.raises(MeasureError, match="never rises"):
        dip.one_dip(table, "vddd")


def test_sequencer_left_in_done_fails():
    table = dip_run(DONE_DIP)
    table["done"] = table["done"] * 0 + 1.2 * (table["time"] > 280e-6)
    with pytest.raises(MeasureError, match="after the dip: DONE"):
        dip.one_dip(table)


def write(tables, folder):
    for case, table in zip(dip.CASES, tables):
        (folder / f"dip_{case}").mkdir()
        staircase.write(table, folder / f"dip_{case}" / "dip.dat")


def test_command(tmp_path):
    write([dip_run(DONE_DIP, spacing=20e-9), dip_run(RAMP_DIP, jump=0.005, spacing=20e-9),
           dip_run(RAMP_DIP, supply="vddd", spacing=20e-9)], tmp_path)
    result = post_command("dip", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["rise_mv = 5.0000", "restart_clocks = 101.0000",
                                          "final_mv = 800.0000"]


def test_command_missing_case_fails(tmp_path):
    write([dip_run(DONE_DIP, spacing=20e-9), dip_run(RAMP_DIP, spacing=20e-9),
           dip_run(RAMP_DIP, supply="vddd", spacing=20e-9)], tmp_path)
    (tmp_path / "dip_vddd" / "dip.dat").unlink()
    result = post_command("dip", tmp_path)
    assert result.returncode != 0
    assert "dip_vddd/dip.dat: file not found" in result.stderr


def test_command_without_vddd_column_fails(tmp_path):
    tables = [dip_run(DONE_DIP, spacing=20e-9), dip_run(RAMP_DIP, spacing=20e-9),
              dip_run(RAMP_DIP, supply="vddd", spacing=20e-9)]
    del tables[2]["vddd"]
    write(tables, tmp_path)
    result = post_command("dip", tmp_path)
    assert result.returncode != 0
    assert "missing columns vddd" in result.stderr
