# ============================================================================
# test_dip.py  dip post-processor against known supply dips
# ============================================================================
import dataclasses
import itertools

import numpy as np
import pytest

from measure import dip
from measure.waveform import MeasureError
from tests.cases import staircase
from tests.cases.commands import post_command
from tests.cases.dips import DONE_DIP, RAMP_DIP, SUPPLY_EDGE, Dip, dip_run

TWO_VDDA = ["vdda", "vdda"]


def bench_runs(spacing=10e-9, **changes):
    """Clean runs of both decks, the dips named in changes altered."""
    dips = {"first": Dip(RAMP_DIP), "second": Dip(DONE_DIP), "vddd": Dip(RAMP_DIP, "vddd")}
    for name, change in changes.items():
        dips[name] = dataclasses.replace(dips[name], **change)
    runs = {"vdda": dip_run(dips["first"], dips["second"], spacing=spacing),
            "vddd": dip_run(dips["vddd"], spacing=spacing)}
    return [runs[case] for case in dip.CASES]


# ----------------------------------------------------------------------------
# Clean runs
# ----------------------------------------------------------------------------
def test_clean_vdda_run():
    results = dip.run_dips(dip_run(Dip(RAMP_DIP), Dip(DONE_DIP)), TWO_VDDA)
    assert len(results) == 2
    for result in results:
        assert result["rise"] == pytest.approx(0.0, abs=1e-9)
        assert result["clocks"] == 101
        assert result["final"] == pytest.approx(0.8, abs=1e-9)


def test_clean_vddd_run():
    [result] = dip.run_dips(dip_run(Dip(RAMP_DIP, "vddd")), ["vddd"])
    assert result["rise"] == pytest.approx(0.0, abs=1e-9)
    assert result["clocks"] == 101
    assert result["final"] == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("supply, level, low, edges", [
    ("vdda", 3.3, 2.0, [RAMP_DIP, DONE_DIP]),
    ("vddd", 1.2, 0.5, [RAMP_DIP]),
])
def test_dip_windows_follow_the_supply(supply, level, low, edges):
    dips = [Dip(edge, supply) for edge in edges]
    table = dip_run(*dips)
    windows = dip.dip_windows(table["time"], table[supply])
    assert len(windows) == len(dips)
    for (start, end), made in zip(windows, dips):
        assert start == pytest.approx(made.start + SUPPLY_EDGE * 0.2 * level / (level - low),
                                      abs=2e-9)
        assert end == pytest.approx(made.end - SUPPLY_EDGE * 0.05 * level / (level - low),
                                    abs=2e-9)


def test_bounce_within_a_dip_is_one_dip():
    dips = [Dip(RAMP_DIP), Dip(DONE_DIP)]
    table = dip_run(*dips)
    time = table["time"]
    bounce = (time > dips[1].start + 0.6e-6) & (time < dips[1].start + 0.8e-6)
    table["vdda"][bounce] = 2.9
    windows = dip.dip_windows(time, table["vdda"])
    assert len(windows) == 2
    assert windows[1][0] == pytest.approx(dips[1].start + SUPPLY_EDGE * 0.2 * 3.3 / 1.3, abs=2e-9)
    assert windows[1][1] == pytest.approx(dips[1].end - SUPPLY_EDGE * 0.05 * 3.3 / 1.3, abs=2e-9)


# ----------------------------------------------------------------------------
# Each dip's own figures
# ----------------------------------------------------------------------------
def test_jump_after_vddd_dip():
    [result] = dip.run_dips(dip_run(Dip(RAMP_DIP, "vddd", jump=0.02)), ["vddd"])
    assert result["rise"] == pytest.approx(0.02, abs=1e-6)


@pytest.mark.parametrize("which", [0, 1])
def test_jump_belongs_to_its_dip(which):
    dips = [Dip(RAMP_DIP), Dip(DONE_DIP)]
    dips[which].jump = 0.75
    results = dip.run_dips(dip_run(*dips), TWO_VDDA)
    assert results[which]["rise"] == pytest.approx(0.75, abs=1e-6)
    assert results[1 - which]["rise"] == pytest.approx(0.0, abs=1e-9)


def test_jump_a_clock_later_is_not_counted():
    dips = [Dip(RAMP_DIP), Dip(DONE_DIP)]
    table = dip_run(*dips)
    for made in dips:
        late = (table["time"] > made.end + 2.6e-6) & (table["time"] < made.end + 3e-6)
        table["vsoft"][late] += 0.3
    for result in dip.run_dips(table, TWO_VDDA):
        assert result["rise"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("which", [0, 1])
def test_resumed_ramp_is_short(which):
    dips = [Dip(RAMP_DIP), Dip(DONE_DIP)]
    dips[which].steps = 49
    dips[which].final = 0.79
    results = dip.run_dips(dip_run(*dips), TWO_VDDA)
    assert results[which]["clocks"] == 50
    assert results[which]["final"] == pytest.approx(0.79, abs=1e-9)
    assert results[1 - which]["clocks"] == 101
    assert results[1 - which]["final"] == pytest.approx(0.8, abs=1e-9)


# ----------------------------------------------------------------------------
# Worst over every dip
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("larger, smaller",
                         list(itertools.permutations(["first", "second", "vddd"], 2)))
def test_worst_dip_either_way(larger, smaller):
    tables = bench_runs(**{larger: dict(jump=0.009, final=0.797, steps=49),
                           smaller: dict(jump=0.004, final=0.8015, steps=102)})
    figures = dip.measure(tables)
    assert figures["rise_mv"] == pytest.approx(9.0, abs=1e-3)
    assert figures["final_mv"] == pytest.approx(797.0, abs=1e-3)
    assert figures["restart_clocks"] == 50


@pytest.mark.parametrize("which", ["first", "second", "vddd"])
def test_restart_farther_from_full_ramp(which):
    assert dip.measure(bench_runs(**{which: dict(steps=49)}))["restart_clocks"] == 50


# ----------------------------------------------------------------------------
# Dips missing, extra or out of place
# ----------------------------------------------------------------------------
def test_wrong_number_of_runs_fails():
    with pytest.raises(MeasureError, match="3 runs, the bench makes 2"):
        dip.measure(bench_runs() + bench_runs()[:1])


def test_missing_second_dip_fails():
    tables = bench_runs()
    tables[list(dip.CASES).index("vdda")] = dip_run(Dip(RAMP_DIP))
    with pytest.raises(MeasureError, match="dip_vdda: 1 VDDA dip found, the run makes 2"):
        dip.measure(tables)


def test_third_dip_fails():
    table = dip_run(Dip(RAMP_DIP), Dip(DONE_DIP), Dip(DONE_DIP + 20))
    with pytest.raises(MeasureError, match="3 VDDA dips found, the run makes 2"):
        dip.run_dips(table, TWO_VDDA)


def test_vdda_dip_in_vddd_run_fails():
    table = dip_run(Dip(RAMP_DIP, "vddd"), Dip(DONE_DIP))
    with pytest.raises(MeasureError, match="1 VDDA dip found, the run makes 0"):
        dip.run_dips(table, ["vddd"])


def test_no_dip_fails():
    table = dip_run(Dip(RAMP_DIP), Dip(DONE_DIP))
    table["vdda"] = table["vdda"] * 0 + 3.3
    with pytest.raises(MeasureError, match="VDDA never dips"):
        dip.run_dips(table, TWO_VDDA)


def test_dips_in_listed_order():
    table = dip_run(Dip(RAMP_DIP, "vddd"), Dip(DONE_DIP))
    results = dip.run_dips(table, ["vddd", "vdda"])
    assert [result["clocks"] for result in results] == [101, 101]
    with pytest.raises(MeasureError, match="dips of VDDD, VDDA in that order"):
        dip.run_dips(table, ["vdda", "vddd"])


def test_dead_supply_fails():
    table = dip_run(Dip(RAMP_DIP, "vddd"))
    table["vddd"] = table["vddd"] * 0
    with pytest.raises(MeasureError, match="VDDD: the supply never rises"):
        dip.run_dips(table, ["vddd"])


@pytest.mark.parametrize("edge", [120, 172])
def test_second_dip_before_first_read_fails(edge):
    table = dip_run(Dip(RAMP_DIP), Dip(edge))
    with pytest.raises(MeasureError, match="after VDDA dip 1: VSOFT is read at"):
        dip.run_dips(table, TWO_VDDA)


def test_second_dip_just_after_first_read():
    # DONE at edge 165, read 20 us later, dip 0.45 us after edge 173
    results = dip.run_dips(dip_run(Dip(RAMP_DIP), Dip(173)), TWO_VDDA)
    assert [result["clocks"] for result in results] == [101, 101]


def test_sequencer_left_in_done_fails():
    table = dip_run(Dip(RAMP_DIP), Dip(DONE_DIP))
    table["done"] = np.maximum(table["done"], 1.2 * (table["time"] > 420e-6))
    with pytest.raises(MeasureError, match="after VDDA dip 2: DONE"):
        dip.run_dips(table, TWO_VDDA)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def write(tables, folder):
    for case, table in zip(dip.CASES, tables):
        (folder / f"dip_{case}").mkdir()
        staircase.write(table, folder / f"dip_{case}" / "dip.dat")


def test_command(tmp_path):
    write(bench_runs(20e-9, second=dict(jump=0.005)), tmp_path)
    result = post_command("dip", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["rise_mv = 5.0000", "restart_clocks = 101.0000",
                                          "final_mv = 800.0000"]


def test_command_missing_case_fails(tmp_path):
    write(bench_runs(20e-9), tmp_path)
    (tmp_path / "dip_vddd" / "dip.dat").unlink()
    result = post_command("dip", tmp_path)
    assert result.returncode != 0
    assert "dip_vddd/dip.dat: file not found" in result.stderr


def test_command_without_vddd_column_fails(tmp_path):
    tables = bench_runs(20e-9)
    del tables[list(dip.CASES).index("vddd")]["vddd"]
    write(tables, tmp_path)
    result = post_command("dip", tmp_path)
    assert result.returncode != 0
    assert "missing columns vddd" in result.stderr
