# ============================================================================
# test_ramp.py  ramp post-processor against known staircases
# ============================================================================
import math
import pathlib

import numpy as np
import pytest

from measure import ramp
from measure.waveform import MeasureError, read_table
from tests.cases import bad_tables, staircase
from tests.cases.commands import post_command

CASES = pathlib.Path(__file__).parent / "cases"
FIRST_NAMES = ["ramp_us", "settle_error_mv", "glitch_mv", "overshoot_mv", "undershoot_mv",
               "final_mv", "iq_ua", "pgood_rises", "pgood_vsoft_mv", "step_min_mv", "step_max_mv"]
SECOND_NAMES = ["ramp2_us", "settle_error2_mv", "glitch2_mv", "overshoot2_mv", "undershoot2_mv",
                "final2_mv", "pgood2_rises", "pgood2_vsoft_mv", "vsoft_disturbance_mv",
                "vsoft2_before_mv", "iq_seq_high_ua"]
LANDING_US = staircase.FAST_TAU * math.log(2) * 1e6


def test_clean_staircase():
    figures = ramp.measure(staircase.staircase())
    assert figures["ramp_us"] == pytest.approx(250.0 + LANDING_US, abs=0.005)
    assert figures["final_mv"] == pytest.approx(800.0, abs=0.01)
    assert figures["settle_error_mv"] < 0.01
    assert figures["glitch_mv"] < 0.01
    assert figures["overshoot_mv"] < 0.01
    assert figures["undershoot_mv"] < 0.01
    assert figures["iq_ua"] == pytest.approx(38.2, rel=1e-3)
    assert figures["pgood_rises"] == 1
    assert figures["pgood_vsoft_mv"] == pytest.approx(640.0, abs=0.1)
    assert figures["step_min_mv"] == pytest.approx(8.0, abs=1e-3)
    assert figures["step_max_mv"] == pytest.approx(8.0, abs=1e-3)
    assert figures["iq_seq_low_ua"] == pytest.approx(38.2, rel=1e-3)
    assert list(figures) == FIRST_NAMES + ["iq_seq_low_ua"]


def test_slow_edge_sets_settling_error():
    figures = ramp.measure(staircase.staircase(slow={37: (8e-3, 0.5e-6)}))
    expected = staircase.settle_error(8e-3, 0.5e-6) * 1e3
    assert figures["settle_error_mv"] == pytest.approx(expected, rel=0.01)


def test_release_edge_is_counted():
    figures = ramp.measure(staircase.staircase(slow={0: (0.3, 0.4e-6)}))
    expected = staircase.settle_error(0.3, 0.4e-6) * 1e3
    assert figures["settle_error_mv"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("first, second", [(10, 60), (60, 10)])
def test_worst_edge_in_either_order(first, second):
    slow = {first: (8e-3, 0.6e-6), second: (8e-3, 0.3e-6)}
    figures = ramp.measure(staircase.staircase(slow=slow))
    expected = staircase.settle_error(8e-3, 0.6e-6) * 1e3
    assert figures["settle_error_mv"] == pytest.approx(expected, rel=0.01)


def test_done_edge_is_counted():
    figures = ramp.measure(staircase.staircase(slow={101: (-5e-3, 0.5e-6)}))
    expected = staircase.settle_error(-5e-3, 0.5e-6) * 1e3
    assert figures["settle_error_mv"] == pytest.approx(abs(expected), rel=0.01)


@pytest.mark.parametrize("edge, counted", [
    (staircase.START_EDGE - 1, False),
    (staircase.START_EDGE, True),
    (staircase.RELEASE_EDGE + 40, True),
    (staircase.DONE_EDGE, True),
    (staircase.DONE_EDGE + 1, False),
])
def test_glitch_from_start_to_done_edge(edge, counted):
    figures = ramp.measure(staircase.spike(staircase.staircase(), edge, 6e-3))
    assert figures["glitch_mv"] == pytest.approx(6.0 if counted else 0.0, abs=0.05)


def test_glitch_downward():
    figures = ramp.measure(staircase.spike(staircase.staircase(), staircase.DONE_EDGE, -9e-3))
    assert figures["glitch_mv"] == pytest.approx(9.0, abs=0.05)


def test_glitch_inside_the_step_is_none():
    # a step of 8 mV that overshoots nothing stays inside its own band
    figures = ramp.measure(staircase.staircase(slow={50: (8e-3, 0.2e-6)}))
    assert figures["glitch_mv"] < 0.01


def test_glitch_after_one_us_is_not_counted():
    figures = ramp.measure(staircase.spike(staircase.staircase(), 60, 6e-3, delay=1.1e-6))
    assert figures["glitch_mv"] < 0.01


@pytest.mark.parametrize("first, second", [(20, 90), (90, 20)])
def test_worst_glitch_in_either_order(first, second):
    table = staircase.spike(staircase.staircase(), first, 7e-3)
    table = staircase.spike(table, second, 3e-3)
    assert ramp.measure(table)["glitch_mv"] == pytest.approx(7.0, abs=0.05)


def test_overshoot_above_final():
    figures = ramp.measure(staircase.staircase(bump=3e-3))
    assert figures["overshoot_mv"] == pytest.approx(3.0, abs=0.02)
    assert figures["final_mv"] == pytest.approx(800.0, abs=0.01)


def test_undershoot_is_no_overshoot():
    figures = ramp.measure(staircase.staircase(bump=-3e-3))
    assert figures["overshoot_mv"] < 0.01
    assert figures["undershoot_mv"] == pytest.approx(3.0, abs=0.02)


def test_undershoot_at_done_edge():
    table = staircase.spike(staircase.staircase(), staircase.DONE_EDGE, -4e-3, delay=10e-9,
                            width=200e-9)
    figures = ramp.measure(table)
    assert figures["undershoot_mv"] == pytest.approx(4.0, abs=0.02)
    assert figures["overshoot_mv"] < 0.01


def test_pgood_rise_at_its_vsoft():
    table = staircase.staircase()
    table["pgood"] = np.where(table["vsoft"] >= 0.6, 3.3, 0.0)
    figures = ramp.measure(table)
    assert figures["pgood_rises"] == 1
    assert figures["pgood_vsoft_mv"] == pytest.approx(600.0, abs=0.1)


def test_pgood_pulse_at_start_counts():
    table = staircase.staircase()
    start = staircase.edge_time(staircase.START_EDGE)
    pulse = (table["time"] > start) & (table["time"] < start + 0.3e-6)
    table["pgood"] = np.where(pulse, 3.3, table["pgood"])
    figures = ramp.measure(table)
    assert figures["pgood_rises"] == 2
    assert figures["pgood_vsoft_mv"] < 1


def test_pgood_during_power_up_is_not_counted():
    table = staircase.staircase()
    time = table["time"]
    table["vdda"] = np.minimum(3.3, 3.3 * time / 10e-6)
    early = (time > 1.2e-6) & (time < 1.4e-6)
    table["pgood"] = np.where(early, 0.3, table["pgood"])
    figures = ramp.measure(table)
    assert figures["pgood_rises"] == 1
    assert figures["pgood_vsoft_mv"] == pytest.approx(640.0, abs=0.1)


def test_pgood_pulse_once_powered_counts():
    table = staircase.staircase()
    time = table["time"]
    table["vdda"] = np.minimum(3.3, 3.3 * time / 10e-6)
    pulse = (time > 12e-6) & (time < 12.3e-6)
    table["pgood"] = np.where(pulse, 3.3, table["pgood"])
    assert ramp.measure(table)["pgood_rises"] == 2


def test_pgood_half_swing_is_no_rise():
    table = staircase.staircase()
    table["pgood"] = table["pgood"] * 0.45
    with pytest.raises(MeasureError, match="PGOOD never rises"):
        ramp.measure(table)


def test_late_done_fails():
    table = staircase.staircase()
    late = staircase.edge_time(staircase.DONE_EDGE + 1) + 10e-9
    table["done"] = np.where(table["time"] >= late, 1.2, 0.0)
    with pytest.raises(MeasureError, match="DONE rises 102 clocks"):
        ramp.measure(table)


def test_ramp_from_release_edge_not_falling_clock():
    figures = ramp.measure(staircase.staircase())
    assert abs(figures["ramp_us"] - 250.0) < 0.1


def test_currents_add_up():
    table = staircase.staircase()
    table["i_vdda"] = table["i_vdda"] * 2
    assert ramp.measure(table)["iq_ua"] == pytest.approx(68.2, rel=1e-3)


def test_short_run_fails():
    with pytest.raises(MeasureError, match="DONE never"):
        ramp.measure(staircase.staircase(stop=200e-6))


def test_no_release_fails():
    table = staircase.staircase()
    table["release"] = table["release"] * 0
    with pytest.raises(MeasureError, match="RELEASE"):
        ramp.measure(table)


def test_currents_give_iq_seq_low():
    table = staircase.staircase()
    table["i_vbg"] = table["i_vbg"] * 3
    figures = ramp.measure(table)
    assert figures["iq_seq_low_ua"] == pytest.approx(46.2, rel=1e-3)
    assert figures["iq_seq_low_ua"] == figures["iq_ua"]


# ----------------------------------------------------------------------------
# Steps of the first channel and DIV
# ----------------------------------------------------------------------------
def test_step_sign_and_code_direction():
    # VSOFT at code 32 is 3 mV low: step 32 to 31 grows, step 33 to 32 shrinks
    figures = ramp.measure(staircase.staircase(errors={32: -3e-3}))
    assert figures["step_max_mv"] == pytest.approx(11.0, abs=1e-3)
    assert figures["step_min_mv"] == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("large, small", [(40, 20), (20, 40)])
def test_worst_steps_in_either_order(large, small):
    figures = ramp.measure(staircase.staircase(errors={large: -3e-3, small: -1e-3}))
    assert figures["step_max_mv"] == pytest.approx(11.0, abs=1e-3)
    assert figures["step_min_mv"] == pytest.approx(5.0, abs=1e-3)


def test_steps_below_400_mv_not_counted():
    # code 60 sits at 0.32 V, code 51 at 0.392 V
    figures = ramp.measure(staircase.staircase(errors={60: -3e-3, 51: -3e-3}))
    assert figures["step_max_mv"] == pytest.approx(8.0, abs=1e-3)
    assert figures["step_min_mv"] == pytest.approx(8.0, abs=1e-3)


def test_step_counted_from_its_upper_code():
    # code 50 at 0.402 V counts its step to 49 (6 mV), but not the step
    # from code 51 at 0.392 V (10 mV)
    figures = ramp.measure(staircase.staircase(errors={50: 2e-3}))
    assert figures["step_min_mv"] == pytest.approx(6.0, abs=1e-3)
    assert figures["step_max_mv"] == pytest.approx(8.0, abs=1e-3)


def test_code_zero_read_before_done_edge():
    # code 0 sits 3 mV above the level of DONE
    figures = ramp.measure(staircase.staircase(errors={0: 3e-3}))
    assert figures["step_max_mv"] == pytest.approx(11.0, abs=1e-3)
    assert figures["step_min_mv"] == pytest.approx(8.0, abs=1e-3)


def test_no_step_above_400_mv_fails():
    table = staircase.staircase()
    table["vsoft"] = table["vsoft"] * 0.45
    with pytest.raises(MeasureError, match="VSOFT never rises above 0.4 V"):
        ramp.measure(table)


@pytest.mark.parametrize("div", [0, 1, 2, 3])
def test_div_from_done_edge(div):
    figures = ramp.measure(staircase.staircase(div=div))
    assert figures["ramp_us"] == pytest.approx(250.0 * 2 ** div + LANDING_US, abs=0.005)
    assert figures["step_min_mv"] == pytest.approx(8.0, abs=1e-3)
    assert figures["step_max_mv"] == pytest.approx(8.0, abs=1e-3)
    assert figures["settle_error_mv"] < 0.01
    assert figures["overshoot_mv"] < 0.01
    assert figures["undershoot_mv"] < 0.01


@pytest.mark.parametrize("clocks", [100, 102, 200, 202, 400, 402, 1601])
def test_done_between_div_settings_fails(clocks):
    done = staircase.RELEASE_EDGE + clocks
    table = staircase.staircase(stop=staircase.edge_time(done + 11), spacing=50e-9)
    table["done"] = staircase.high_between(table["time"], [(done, None)], 1.2)
    with pytest.raises(MeasureError, match=f"DONE rises {clocks} clocks after RELEASE, one of "
                                           "101, 201, 401, 801 expected"):
        ramp.measure(table)


def test_div2_settles_until_next_code_edge():
    # code 30 settles with 2 us, read 1 us after its edge and just before
    # the next code edge, four clocks on
    figures = ramp.measure(staircase.staircase(div=2, slow={70: (8e-3, 2e-6)}))
    gap = 4 * staircase.PERIOD
    expected = staircase.settle_error(8e-3, 2e-6, gap=gap) * 1e3
    assert figures["settle_error_mv"] == pytest.approx(expected, rel=0.01)
    left = 8.0 * math.exp(-(gap - ramp.BEFORE_EDGE) / 2e-6)
    assert figures["step_min_mv"] == pytest.approx(8.0 - left, abs=2e-3)
    assert figures["step_max_mv"] == pytest.approx(8.0 + left, abs=2e-3)


def test_div2_glitch_between_code_edges():
    edge = staircase.RELEASE_EDGE + 4 * 40 + 2
    table = staircase.spike(staircase.staircase(div=2), edge, 6e-3)
    assert ramp.measure(table)["glitch_mv"] == pytest.approx(6.0, abs=0.05)


# ----------------------------------------------------------------------------
# Sequenced run
# ----------------------------------------------------------------------------
EDGES = staircase.sequence(0)


def sequenced(**options):
    return staircase.staircase(seq=True, **options)


def redraw(table, name, pieces, level):
    table[name] = staircase.high_between(table["time"], pieces, level)
    return table


def test_clean_sequenced_run():
    figures = ramp.measure(sequenced())
    assert list(figures) == FIRST_NAMES + SECOND_NAMES
    assert figures["ramp_us"] == pytest.approx(250.0 + LANDING_US, abs=0.005)
    assert figures["ramp2_us"] == pytest.approx(250.0 + LANDING_US, abs=0.005)
    assert figures["final_mv"] == pytest.approx(800.0, abs=0.01)
    assert figures["final2_mv"] == pytest.approx(800.0, abs=0.01)
    for name in ["settle_error2_mv", "glitch2_mv", "overshoot2_mv", "undershoot2_mv",
                 "vsoft_disturbance_mv", "vsoft2_before_mv"]:
        assert figures[name] < 0.01, name
    assert figures["pgood2_rises"] == 1
    assert figures["pgood2_vsoft_mv"] == pytest.approx(640.0, abs=0.1)
    assert figures["iq_seq_high_ua"] == pytest.approx(38.2, rel=1e-3)


def test_ramp2_from_release2_edge_to_vsoft2_landing():
    # only VSOFT2's last step is slow
    figures = ramp.measure(sequenced(slow2={100: (8e-3, 0.3e-6)}))
    assert figures["ramp2_us"] == pytest.approx(250.0 + 0.3 * math.log(2), abs=0.005)
    assert figures["ramp_us"] == pytest.approx(250.0 + LANDING_US, abs=0.005)


def test_final2_is_vsoft2_over_last_10_us():
    table = sequenced()
    late = table["time"] >= staircase.edge_time(EDGES["done2"])
    table["vsoft2"] = table["vsoft2"] + np.where(late, 2e-3, 0.0)
    figures = ramp.measure(table)
    assert figures["final2_mv"] == pytest.approx(802.0, abs=0.01)
    assert figures["final_mv"] == pytest.approx(800.0, abs=0.01)


def test_iq_seq_high_is_iq():
    table = sequenced()
    table["i_vdda"] = table["i_vdda"] * 2
    figures = ramp.measure(table)
    assert figures["iq_seq_high_ua"] == pytest.approx(68.2, rel=1e-3)
    assert figures["iq_seq_high_ua"] == figures["iq_ua"]


@pytest.mark.parametrize("first, second", [(0.7e-3, -1.2e-3), (-1.2e-3, 0.7e-3)])
def test_disturbance_worst_in_either_order(first, second):
    table = staircase.spike(sequenced(), EDGES["done"] + 1, first)
    table = staircase.spike(table, EDGES["release2"] + 30, second)
    assert ramp.measure(table)["vsoft_disturbance_mv"] == pytest.approx(1.2, abs=0.01)


def test_disturbance_against_final():
    # VSOFT moves 0.3 mV up at START2 and stays there, with a 1 mV spike on top
    table = sequenced()
    moved = table["time"] >= staircase.edge_time(EDGES["start2"])
    table["vsoft"] = table["vsoft"] + np.where(moved, 0.3e-3, 0.0)
    table = staircase.spike(table, EDGES["release2"] + 30, 1e-3)
    figures = ramp.measure(table)
    assert figures["final_mv"] == pytest.approx(800.3, abs=0.01)
    assert figures["vsoft_disturbance_mv"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("edge, delay, counted", [
    (EDGES["done"] - 1, staircase.PERIOD - 100e-9, False),
    (EDGES["done"], 20e-9, True),
    (EDGES["done2"] + 2, 0.5e-6, True),
])
def test_disturbance_from_fall_of_sink_en(edge, delay, counted):
    table = staircase.spike(sequenced(), edge, 0.9e-3, delay=delay)
    figures = ramp.measure(table)
    assert figures["vsoft_disturbance_mv"] == pytest.approx(0.9 if counted else 0.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(4e-3, 7e-3), (7e-3, 4e-3)])
def test_vsoft2_before_worst_in_either_order(first, second):
    table = staircase.hold(sequenced(), EDGES["start"] + 3, first)
    table = staircase.hold(table, EDGES["start2"] - 2, second)
    assert ramp.measure(table)["vsoft2_before_mv"] == pytest.approx(7.0, abs=0.01)


@pytest.mark.parametrize("edge, counted", [
    (EDGES["start"] - 1, False),
    (EDGES["start"], True),
    (EDGES["start2"] - 1, True),
    (EDGES["start2"], False),
])
def test_vsoft2_before_from_start_to_start2(edge, counted):
    table = staircase.hold(sequenced(), edge, 6e-3)
    figures = ramp.measure(table)
    assert figures["vsoft2_before_mv"] == pytest.approx(6.0 if counted else 0.0, abs=0.01)


def test_vsoft2_before_reads_settled_values():
    table = staircase.spike(sequenced(), EDGES["start2"] - 1, 20e-3, delay=3e-9,
                            signal="vsoft2")
    table = staircase.hold(table, EDGES["start2"] - 3, 3e-3)
    assert ramp.measure(table)["vsoft2_before_mv"] == pytest.approx(3.0, abs=0.01)


def test_vsoft2_before_is_highest_not_farthest():
    table = staircase.hold(sequenced(), EDGES["start"] + 20, -5e-3)
    assert ramp.measure(table)["vsoft2_before_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("edge, counted", [
    (EDGES["start2"] - 1, False),
    (EDGES["start2"], True),
    (EDGES["release2"] + 40, True),
    (EDGES["done2"], True),
    (EDGES["done2"] + 1, False),
])
def test_glitch2_from_start2_to_done2(edge, counted):
    figures = ramp.measure(staircase.spike(sequenced(), edge, 6e-3, signal="vsoft2"))
    assert figures["glitch2_mv"] == pytest.approx(6.0 if counted else 0.0, abs=0.05)
    assert figures["glitch_mv"] < 0.01


def test_glitch2_downward():
    table = staircase.spike(sequenced(), EDGES["done2"], -9e-3, signal="vsoft2")
    assert ramp.measure(table)["glitch2_mv"] == pytest.approx(9.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(20, 90), (90, 20)])
def test_worst_glitch2_in_either_order(first, second):
    table = staircase.spike(sequenced(), EDGES["release2"] + first, 7e-3, signal="vsoft2")
    table = staircase.spike(table, EDGES["release2"] + second, 3e-3, signal="vsoft2")
    assert ramp.measure(table)["glitch2_mv"] == pytest.approx(7.0, abs=0.05)


def test_glitch_of_vsoft_is_not_glitch2():
    figures = ramp.measure(staircase.spike(sequenced(), EDGES["release"] + 40, 6e-3))
    assert figures["glitch_mv"] == pytest.approx(6.0, abs=0.05)
    assert figures["glitch2_mv"] < 0.01


def test_overshoot2_above_final2():
    figures = ramp.measure(sequenced(bump2=3e-3))
    assert figures["overshoot2_mv"] == pytest.approx(3.0, abs=0.02)
    assert figures["undershoot2_mv"] < 0.01
    assert figures["overshoot_mv"] < 0.01


def test_undershoot2_is_no_overshoot2():
    figures = ramp.measure(sequenced(bump2=-3e-3))
    assert figures["undershoot2_mv"] == pytest.approx(3.0, abs=0.02)
    assert figures["overshoot2_mv"] < 0.01
    assert figures["undershoot_mv"] < 0.01


def test_undershoot2_at_done2_edge():
    table = staircase.spike(sequenced(), EDGES["done2"], -4e-3, delay=10e-9, width=200e-9,
                            signal="vsoft2")
    figures = ramp.measure(table)
    assert figures["undershoot2_mv"] == pytest.approx(4.0, abs=0.02)
    assert figures["overshoot2_mv"] < 0.01


def test_settle_error2_from_vsoft2():
    figures = ramp.measure(sequenced(slow2={37: (8e-3, 0.5e-6)}))
    expected = staircase.settle_error(8e-3, 0.5e-6) * 1e3
    assert figures["settle_error2_mv"] == pytest.approx(expected, rel=0.01)
    assert figures["settle_error_mv"] < 0.01


@pytest.mark.parametrize("step, amplitude, tau", [(0, 0.3, 0.4e-6), (101, -5e-3, 0.5e-6)])
def test_settle_error2_release2_and_done2_edges(step, amplitude, tau):
    figures = ramp.measure(sequenced(slow2={step: (amplitude, tau)}))
    expected = abs(staircase.settle_error(amplitude, tau)) * 1e3
    assert figures["settle_error2_mv"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("first, second", [(10, 60), (60, 10)])
def test_worst_settle_error2_in_either_order(first, second):
    figures = ramp.measure(sequenced(slow2={first: (8e-3, 0.6e-6), second: (8e-3, 0.3e-6)}))
    expected = staircase.settle_error(8e-3, 0.6e-6) * 1e3
    assert figures["settle_error2_mv"] == pytest.approx(expected, rel=0.01)


def test_pgood2_rise_at_its_vsoft2():
    table = sequenced()
    table["pgood2"] = np.where(table["vsoft2"] >= 0.6, 3.3, 0.0)
    figures = ramp.measure(table)
    assert figures["pgood2_rises"] == 1
    assert figures["pgood2_vsoft_mv"] == pytest.approx(600.0, abs=0.1)
    assert figures["pgood_vsoft_mv"] == pytest.approx(640.0, abs=0.1)


def test_pgood2_pulse_at_start2_counts():
    table = sequenced()
    start2 = staircase.edge_time(EDGES["start2"])
    pulse = (table["time"] > start2) & (table["time"] < start2 + 0.3e-6)
    table["pgood2"] = np.where(pulse, 3.3, table["pgood2"])
    figures = ramp.measure(table)
    assert figures["pgood2_rises"] == 2
    assert figures["pgood2_vsoft_mv"] < 1
    assert figures["pgood_rises"] == 1


def test_no_pgood2_fails():
    table = sequenced()
    table["pgood2"] = table["pgood2"] * 0.45
    with pytest.raises(MeasureError, match="PGOOD2 never rises"):
        ramp.measure(table)


@pytest.mark.parametrize("name, pieces, level, message", [
    ("sink_en", [(EDGES["start"], EDGES["done"]), (EDGES["start2"] + 1, EDGES["done2"])], 3.3,
     "SINK_EN rises again 4 clocks after DONE, 3 expected"),
    ("sink_en", [(EDGES["start"], EDGES["done"]), (EDGES["start2"] - 1, EDGES["done2"])], 3.3,
     "SINK_EN rises again 2 clocks after DONE, 3 expected"),
    ("sink_en", [(EDGES["start"], EDGES["done"] + 1), (EDGES["start2"], EDGES["done2"])], 3.3,
     "SINK_EN falls 102 clocks after RELEASE, 101 expected"),
    ("sink_en", [(EDGES["start"], EDGES["done"] - 1), (EDGES["start2"], EDGES["done2"])], 3.3,
     "SINK_EN falls 100 clocks after RELEASE, 101 expected"),
    ("sink_en", [(EDGES["start"] + 1, EDGES["done"]), (EDGES["start2"], EDGES["done2"])], 3.3,
     "SINK_EN does not rise on the START edge"),
    ("release2", [(EDGES["release2"] + 1, None)], 3.3,
     "RELEASE2 rises 2 clocks after START2, 1 expected"),
    ("release2", [(EDGES["release2"] - 1, None)], 3.3,
     "RELEASE2 rises 0 clocks after START2, 1 expected"),
    ("done2", [(EDGES["done2"] + 1, None)], 1.2,
     "DONE2 rises 102 clocks after RELEASE2, 101 expected"),
    ("done2", [(EDGES["done2"] - 1, None)], 1.2,
     "DONE2 rises 100 clocks after RELEASE2, 101 expected"),
    ("done", [(EDGES["done"] + 1, None)], 1.2, "DONE rises 102 clocks after RELEASE"),
    ("done", [(EDGES["done"] - 1, None)], 1.2, "DONE rises 100 clocks after RELEASE"),
    ("run", [(EDGES["start"] - 1, None)], 3.3, "RELEASE rises 2 clocks after RUN, 1 expected"),
    ("run", [(EDGES["start"] + 1, None)], 3.3, "RELEASE rises 0 clocks after RUN, 1 expected"),
])
def test_edge_moved_by_one_clock_fails(name, pieces, level, message):
    table = redraw(sequenced(), name, pieces, level)
    with pytest.raises(MeasureError, match=message):
        ramp.measure(table)


def test_div2_sequenced_run():
    edges = staircase.sequence(2)
    figures = ramp.measure(staircase.staircase(div=2, seq=True, errors2={30: -3e-3}))
    assert figures["ramp_us"] == pytest.approx(1000.0 + LANDING_US, abs=0.005)
    assert figures["ramp2_us"] == pytest.approx(1000.0 + LANDING_US, abs=0.005)
    assert figures["step_min_mv"] == pytest.approx(8.0, abs=1e-3)
    for name in ["settle_error2_mv", "glitch2_mv", "overshoot2_mv", "undershoot2_mv",
                 "vsoft_disturbance_mv", "vsoft2_before_mv"]:
        assert figures[name] < 0.01, name
    assert figures["pgood2_rises"] == 1
    assert edges["done2"] - edges["release2"] == 401


def test_div2_done2_moved_by_one_clock_fails():
    edges = staircase.sequence(2)
    table = staircase.staircase(div=2, seq=True, spacing=20e-9)
    redraw(table, "done2", [(edges["done2"] + 1, None)], 1.2)
    with pytest.raises(MeasureError, match="DONE2 rises 402 clocks after RELEASE2, 401 expected"):
        ramp.measure(table)


def test_run_ending_within_10_us_of_done2_fails():
    stop = staircase.edge_time(EDGES["done2"]) + 9.9e-6
    with pytest.raises(MeasureError, match="us after the DONE2 edge, 10 us needed"):
        ramp.measure(sequenced(stop=stop))


def test_run_ending_10_us_after_done2_passes():
    stop = staircase.edge_time(EDGES["done2"]) + 10.1e-6
    assert ramp.measure(sequenced(stop=stop))["final2_mv"] == pytest.approx(800.0, abs=0.01)


def test_run_ending_before_done2_fails():
    stop = staircase.edge_time(EDGES["done2"]) - 1e-6
    with pytest.raises(MeasureError, match="DONE2 never"):
        ramp.measure(sequenced(stop=stop))


def test_sink_en_again_without_release2_fails():
    table = sequenced()
    table["release2"] = table["release2"] * 0
    with pytest.raises(MeasureError, match="SINK_EN rises again, but RELEASE2 never rises"):
        ramp.measure(table)


def test_release2_without_start2_fails():
    table = redraw(sequenced(), "sink_en", [(EDGES["start"], EDGES["done"])], 3.3)
    with pytest.raises(MeasureError, match="RELEASE2 rises, but SINK_EN never rises again"):
        ramp.measure(table)


def test_release2_below_half_vdda_is_seq_low():
    table = staircase.staircase()
    table["release2"] = np.where(table["time"] > 100e-6, 1.5, 0.0)
    figures = ramp.measure(table)
    assert "iq_seq_low_ua" in figures
    assert "ramp2_us" not in figures


def test_no_sink_en_fails():
    table = staircase.staircase()
    table["sink_en"] = table["sink_en"] * 0
    with pytest.raises(MeasureError, match="SINK_EN never rises"):
        ramp.measure(table)


def run_post(path):
    return post_command("ramp", path)


def test_command_prints_figures(tmp_path):
    path = tmp_path / "ramp.dat"
    staircase.write(staircase.staircase(spacing=20e-9), path)
    result = run_post(path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == FIRST_NAMES + ["iq_seq_low_ua"]


@pytest.mark.parametrize("case, message", [
    ("missing.dat", "file not found"),
    ("ramp_garbled.dat", "not a number"),
    ("ramp_no_current.dat", "missing columns"),
    ("ramp_truncated.dat", "fields"),
    ("ramp_no_pgood.dat", "missing columns pgood\n"),
])
def test_bad_input_fails(case, message):
    result = run_post(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr


def test_reader_names_columns():
    with pytest.raises(MeasureError, match="i_vbg"):
        read_table(CASES / "ramp_no_current.dat", ramp.COLUMNS)


def test_command_prints_sequenced_figures(tmp_path):
    path = tmp_path / "ramp.dat"
    table = staircase.hold(staircase.staircase(seq=True, spacing=20e-9), EDGES["start"] + 3,
                           5e-3)
    staircase.write(table, path)
    result = run_post(path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIRST_NAMES + SECOND_NAMES
    assert "vsoft2_before_mv = 5.0000" in lines


@pytest.mark.parametrize("name", ["vsoft2", "release2", "sink_en", "done2", "pgood2"])
def test_missing_new_column_fails(tmp_path, name):
    path = tmp_path / "ramp.dat"
    path.write_text(bad_tables.table_text(f"no {name} column", [name], None, 0))
    result = run_post(path)
    assert result.returncode != 0
    assert f"missing columns {name}\n" in result.stderr


@pytest.mark.parametrize("name, purpose, dropped, garbled, cut", bad_tables.CASES)
def test_bad_tables_are_current(name, purpose, dropped, garbled, cut):
    assert (CASES / name).read_text() == bad_tables.table_text(purpose, dropped, garbled, cut)


def test_comment_inside_table_fails(tmp_path):
    lines = bad_tables.table_text("a comment among its rows", [], None, 0).splitlines()
    lines.insert(3, "# comment")
    path = tmp_path / "ramp.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="2 fields, header has 17"):
        read_table(path, ramp.COLUMNS)
