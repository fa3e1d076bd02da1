# ============================================================================
# test_parallel.py  side-by-side deck runner on small decks
# ============================================================================
import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("parallel", ROOT / "benches" / "parallel.py")
parallel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(parallel)

HEADER = """* tt
.option seed=1
.temp 27
.param vdd=3.3
.param vddd=1.2
"""
NETLIST = """* The cells of bench test
.subckt load a b
R1 a b 1k
C1 a b 1p
.ends load
"""


def files(folder, deck_body):
    (folder / "cells").mkdir()
    (folder / "cells" / "load.spice").write_text(".subckt load a b\nR1 a b 2k\n.ends load\n")
    (folder / "cells" / "top.spice").write_text(
        ".include load.spice\n.subckt top in out\nXL in out load\n.ends top\n")
    deck = folder / "deck.sp"
    deck.write_text("Test deck\n.lib cornerMOShv.lib mos_tt\n.include cells/top.spice\n"
                    + deck_body + ".end\n")
    (folder / "header.spice").write_text(HEADER)
    (folder / "netlist.spice").write_text(NETLIST)
    return deck


GOOD = """V1 in 0 pulse(0 {vdd} 1n 1n 1n 5n 10n)
X1 in out top
R2 out 0 1k
.control
set num_threads=1
tran 0.1n 20n
wrdata out.dat v(out)
.endc
"""


def test_flatten_drops_models_and_listed_cells(tmp_path):
    deck = files(tmp_path, GOOD)
    lines = parallel.flatten(deck, {"load"})
    text = "\n".join(lines)
    assert ".subckt top in out" in text
    assert "R1 a b 2k" not in text
    assert ".lib" not in text
    assert ".include" not in text


def test_flatten_keeps_cells_not_listed(tmp_path):
    deck = files(tmp_path, GOOD)
    assert "R1 a b 2k" in "\n".join(parallel.flatten(deck, {"other"}))


def test_deck_takes_header_netlist_and_parameters_last(tmp_path):
    deck = files(tmp_path, GOOD)
    folder = tmp_path / "run"
    folder.mkdir()
    run = parallel.write_deck(deck, folder, tmp_path / "header.spice", tmp_path / "netlist.spice")
    lines = run.read_text().splitlines()
    assert lines[0] == "Test deck"
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert lines[2] == f'.include "{tmp_path / "netlist.spice"}"'
    assert lines[-3:] == [".param vdd=3.3", ".param vddd=1.2", ".end"]
    assert [line.lower() for line in lines].count(".end") == 1


def test_cosim_path_becomes_a_link(tmp_path):
    target = tmp_path / "Seq.vvp"
    target.write_text("")
    deck = files(tmp_path, f'.model seq d_cosim simulation="ivlng" sim_args=["{target}"]\n' + GOOD)
    folder = tmp_path / "run"
    folder.mkdir()
    run = parallel.write_deck(deck, folder, tmp_path / "header.spice", tmp_path / "netlist.spice")
    assert 'sim_args=["./Seq.vvp"]' in run.read_text()
    assert (folder / "Seq.vvp").resolve() == target


def test_runs_side_by_side(tmp_path):
    first = files(tmp_path, GOOD)
    second = tmp_path / "second.sp"
    second.write_text(first.read_text().replace("R2 out 0 1k", "R2 out 0 3k"))
    parallel.run_all([first, second], tmp_path, tmp_path / "header.spice",
                     tmp_path / "netlist.spice")
    assert (tmp_path / "deck" / "out.dat").is_file()
    assert (tmp_path / "second" / "out.dat").is_file()


def test_failed_run_fails(tmp_path):
    good = files(tmp_path, GOOD)
    bad = tmp_path / "bad.sp"
    bad.write_text(good.read_text().replace("X1 in out top", "X1 in out missing"))
    with pytest.raises(parallel.BenchError, match="bad.sp"):
        parallel.run_all([good, bad], tmp_path, tmp_path / "header.spice",
                         tmp_path / "netlist.spice")


def test_missing_include_fails(tmp_path):
    deck = files(tmp_path, GOOD)
    (tmp_path / "cells" / "top.spice").unlink()
    with pytest.raises(parallel.BenchError, match="not found"):
        parallel.flatten(deck, {"load"})


def test_command_outside_signoff_fails():
    result = subprocess.run([sys.executable, "benches/parallel.py", "startup", "x.sp"], cwd=ROOT,
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr
