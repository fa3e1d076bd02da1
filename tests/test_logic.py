# ============================================================================
# test_logic.py  logic bench figures against known testbench logs
# ============================================================================
import pytest

from measure.logic import summary
from measure.waveform import MeasureError
from tests.cases.commands import post_command

LOG = """FAIL 47500000 ns [whole ramp, DIV = 1] mid-cycle: STATE_RAMP, CODE 99, expected CODE 98
checks = 246310
failures = 3
unknown_outputs = 7
tb/sequencer_tb.sv:536: $finish called at 613006250000 (1ps)
"""


def test_known_summary():
    assert summary(LOG) == {"failures": 3, "unknown_outputs": 7}


def test_log_through_the_module(tmp_path):
    log = tmp_path / "logic.log"
    log.write_text(LOG)
    result = post_command("logic", log)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 3", "unknown_outputs = 7"]


@pytest.mark.parametrize("text, message", [
    ("", "no checks, failures, unknown_outputs"),
    ("FATAL: tb/sequencer_tb.sv:12: stopped\n", "no checks"),
    (LOG.replace("unknown_outputs = 7\n", ""), "no unknown_outputs"),
    (LOG.replace("failures = 3", "failures = x"), "not a count"),
    (LOG.replace("failures = 3", "failures = -3"), "not a count"),
    (LOG.replace("failures = 3", "failures ="), "not a count"),
    (LOG + "failures = 0\n", "printed twice"),
    (LOG.replace("checks = 246310", "checks = 0"), "no checks"),
])
def test_bad_summary_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        summary(text)


def test_missing_log_fails(tmp_path):
    result = post_command("logic", tmp_path / "logic.log")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "file not found" in result.stderr
