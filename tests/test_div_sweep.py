# ============================================================================
# test_div_sweep.py  DIV sweep table against known runs
# ============================================================================
import pytest

from tests.cases import staircase
from tests.cases.commands import post_command


def write_runs(folder, tables):
    """One run folder per DIV as signoff sim names them, with its ramp.dat."""
    for divide, table in tables.items():
        (folder / f"tt_div_{divide}.0").mkdir(parents=True)
        staircase.write(table, folder / f"tt_div_{divide}.0" / "ramp.dat")


def sweep(folder, output):
    return post_command("div_sweep", folder, output)


def rows(text):
    return [line for line in text.splitlines() if line.startswith("| ") and "DIV |" not in line]


def test_table_of_three_runs(tmp_path):
    tables = {divide: staircase.staircase(div=divide, spacing=40e-9) for divide in (1, 2, 3)}
    tables[2] = staircase.staircase(div=2, spacing=40e-9, errors={30: -3e-3})
    write_runs(tmp_path / "runs", tables)
    result = sweep(tmp_path / "runs", tmp_path / "div_sweep.md")
    assert result.returncode == 0, result.stderr
    table = rows((tmp_path / "div_sweep.md").read_text())
    assert len(table) == 3
    cells = [[cell.strip() for cell in row.strip("|").split("|")] for row in table]
    assert [row[:2] for row in cells] == [["1", "500.0"], ["2", "1000.0"], ["3", "2000.0"]]
    assert [float(row[2]) for row in cells] == pytest.approx([500.0, 1000.0, 2000.0], abs=0.1)
    assert [float(row[5]) for row in cells] == pytest.approx([8.0, 11.0, 8.0], abs=0.01)
    assert [float(row[4]) for row in cells] == pytest.approx([8.0, 5.0, 8.0], abs=0.01)
    assert float(cells[0][3]) == pytest.approx(800.0, abs=0.01)


def test_run_at_wrong_div_is_recorded(tmp_path):
    tables = {divide: staircase.staircase(div=divide, spacing=40e-9) for divide in (1, 3)}
    tables[2] = staircase.staircase(div=1, spacing=40e-9)
    write_runs(tmp_path / "runs", tables)
    result = sweep(tmp_path / "runs", tmp_path / "div_sweep.md")
    assert result.returncode == 1
    assert "DIV = 2: the run ramps at DIV = 1, not 2" in result.stderr
    table = rows((tmp_path / "div_sweep.md").read_text())
    assert "failed: the run ramps at DIV = 1, not 2" in table[1]
    assert len(table) == 3


def test_missing_run_is_recorded(tmp_path):
    write_runs(tmp_path / "runs", {1: staircase.staircase(div=1, spacing=40e-9)})
    result = sweep(tmp_path / "runs", tmp_path / "div_sweep.md")
    assert result.returncode == 1
    assert "0 run folders for DIV = 2" in result.stderr
    assert "0 run folders for DIV = 3" in result.stderr


def test_garbled_run_is_recorded(tmp_path):
    write_runs(tmp_path / "runs", {divide: staircase.staircase(div=divide, spacing=40e-9)
                                   for divide in (1, 2, 3)})
    path = tmp_path / "runs" / "tt_div_3.0" / "ramp.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = sweep(tmp_path / "runs", tmp_path / "div_sweep.md")
    assert result.returncode == 1
    assert "DIV = 3:" in result.stderr and "not a number" in result.stderr


def test_missing_runs_folder_fails(tmp_path):
    result = sweep(tmp_path / "runs", tmp_path / "div_sweep.md")
    assert result.returncode == 1
    assert "no such folder" in result.stderr
    assert not (tmp_path / "div_sweep.md").exists()
