from pathlib import Path

import numpy as np
import pytest

import mismatch
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"
PS = 1e-12
NS = 1e-9
VDD = 0.7


# FLAG STATES

def flag_wave(rise, fall, stop=4 * NS):
    """A flag low, high from rise to fall, with 10 ps edges, on a 1 ps grid."""
    t = np.arange(0, stop, 1 * PS)
    up = np.clip((t - rise) / (10 * PS), 0, 1)
    down = np.clip((t - fall) / (10 * PS), 0, 1)
    return t, VDD * (up - down)


def test_flag_read_in_and_out_of_its_pulse():
    t, flag = flag_wave(1 * NS, 2 * NS)
    states = mismatch.flag_states(t, flag, [0.5 * NS, 1.5 * NS, 2.5 * NS], VDD)
    assert states.tolist() == [False, True, False]


def test_flag_read_on_an_edge_fails():
    t, flag = flag_wave(1 * NS, 2 * NS)
    with pytest.raises(MeasureError, match="not settled"):
        mismatch.flag_states(t, flag, [1 * NS + 5 * PS], VDD)


def test_flag_read_outside_the_run_fails():
    t, flag = flag_wave(1 * NS, 2 * NS)
    with pytest.raises(MeasureError, match="outside"):
        mismatch.flag_states(t, flag, [5 * NS], VDD)


def test_flag_garbled_fails():
    t, flag = flag_wave(1 * NS, 2 * NS)
    flag[10] = np.nan
    with pytest.raises(MeasureError):
        mismatch.flag_states(t, flag, [1.5 * NS], VDD)
    t, flag = flag_wave(1 * NS, 2 * NS)
    with pytest.raises(MeasureError, match="samples"):
        mismatch.flag_states(t, flag[:-1], [1.5 * NS], VDD)


# THRESHOLD

def test_threshold_is_the_first_raising_error():
    errors = np.arange(40, 61) * PS
    raised = errors >= 47 * PS
    assert mismatch.flag_threshold(errors, raised) == pytest.approx(47 * PS)


def test_threshold_takes_the_first_rise_of_a_ragged_sweep():
    errors = np.arange(40, 50) * PS
    raised = np.array([False, False, True, False, True, True, True, True, True, True])
    assert mismatch.flag_threshold(errors, raised) == pytest.approx(42 * PS)


@pytest.mark.parametrize("raised, words", [
    ([True, True, True], "already"),
    ([False, False, False], "no flag"),
])
def test_threshold_not_bracketed_fails(raised, words):
    with pytest.raises(MeasureError, match=words):
        mismatch.flag_threshold(np.array([10, 20, 30]) * PS, np.array(raised))


def test_threshold_garbled_fails():
    with pytest.raises(MeasureError):
        mismatch.flag_threshold(np.array([10, 20, 30]) * PS, np.array([0, 1, 1]))
    with pytest.raises(MeasureError, match="increasing"):
        mismatch.flag_threshold(np.array([30, 20, 10]) * PS, np.array([False, True, True]))


# WINDOW AND WORST

def test_window_is_the_smaller_side_in_either_order():
    assert mismatch.window_of(60 * PS, 45 * PS) == pytest.approx(45 * PS)
    assert mismatch.window_of(45 * PS, 60 * PS) == pytest.approx(45 * PS)


def test_window_of_missing_side_fails():
    with pytest.raises(MeasureError):
        mismatch.window_of(None, 45 * PS)


def test_worst_balance_takes_magnitude_in_either_order():
    assert mismatch.worst_balance([0.4, -0.9]) == pytest.approx(0.9)
    assert mismatch.worst_balance([-0.9, 0.4]) == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        mismatch.worst_balance([])


def test_window_margin():
    assert mismatch.window_margin(60.0, 12.0) == pytest.approx(33.0)
    assert mismatch.window_margin(20.0, 12.0) == pytest.approx(-7.0)
    with pytest.raises(MeasureError):
        mismatch.window_margin(60.0, -1.0)


# PERIODIC JITTER

def test_ps_per_fc_from_the_fit():
    fit = mismatch.lock_control(CASES / "fit_n16.json")[1]
    # 12 GHz/V over 0.3 mS at 4 GHz: 1e-2 cycles a fC of 250 ps, 10 ps
    assert mismatch.ps_per_fc(fit) == pytest.approx(10.0)
    assert mismatch.ps_per_fc(fit, ratio=10) == pytest.approx(8.4e9 / (2.8e-4 * 2.5e9) * 1e-3)


def test_periodic_jitter_of_a_known_offset():
    # 10 ps at 15 uA is 0.15 fC, at 10 ps/fC 1.5 ps
    assert mismatch.periodic_jitter_pp(10.0, 15e-6, 10.0) == pytest.approx(1.5)
    assert mismatch.periodic_jitter_pp(-10.0, 15e-6, 10.0) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        mismatch.periodic_jitter_pp(10.0, 0.0, 10.0)


def test_lock_control_from_the_fit():
    dv, _ = mismatch.lock_control(CASES / "fit_n16.json")
    assert dv == pytest.approx(0.331)
    assert mismatch.lock_control(CASES / "fit_n16.json", ratio=10)[0] == pytest.approx(0.324)


@pytest.mark.parametrize("name", ["fit_garbled.json", "no_such_fit.json"])
def test_lock_control_of_a_bad_fit_fails(name):
    with pytest.raises(MeasureError):
        mismatch.lock_control(CASES / name)


def test_ps_per_fc_without_the_ratio_fails():
    fit = mismatch.lock_control(CASES / "fit_n16.json")[1]
    with pytest.raises(MeasureError):
        mismatch.ps_per_fc(fit, ratio=14)


# SWEEP PLAN

def test_window_plan_puts_lag_after_and_lead_before():
    ref, fb, errors = mismatch.window_plan([20 * PS, 30 * PS], [25 * PS])
    assert [kind for kind, _ in errors] == ["lag", "lag", "lead"]
    assert fb[0] == pytest.approx(ref[0])
    assert (fb - ref)[1:] == pytest.approx([20 * PS, 30 * PS, -25 * PS])
    assert np.diff(ref) == pytest.approx(mismatch.WINDOW_PERIOD)


def test_fine_sweep_spans_the_centre():
    sweep = mismatch.fine_sweep(50 * PS)
    step, span = mismatch.FINE_STEP, mismatch.FINE_SPAN
    assert sweep[0] == pytest.approx(50 * PS - span) and sweep[-1] == pytest.approx(50 * PS + span)
    assert np.diff(sweep) == pytest.approx(step)
    assert mismatch.fine_sweep(1 * PS)[0] == pytest.approx(step)


def test_within_step_brackets_the_coarse_step():
    sweep = mismatch.within_step(76 * PS)
    assert sweep[0] == pytest.approx(76 * PS - mismatch.COARSE_STEP)
    assert sweep[-1] == pytest.approx(76 * PS)
    assert np.diff(sweep) == pytest.approx(mismatch.FINE_STEP)


def test_centres_sit_half_a_step_under():
    centres = mismatch.centres_of({"lag": 78 * PS, "lead": 74 * PS})
    assert centres["lag"] == pytest.approx(78 * PS - 0.5 * mismatch.FINE_STEP)
    assert centres["lead"] == pytest.approx(74 * PS - 0.5 * mismatch.FINE_STEP)


# PUMP INPUT LOAD

def test_input_load_keeps_the_gated_devices_on_the_output():
    text = (CASES / "cp_small.sp").read_text()
    load = mismatch.input_load(text)
    lines = [line.split() for line in load.splitlines() if line.startswith("N")]
    assert [words[0] for words in lines] == ["Nmupo", "Nmdb1p", "Nmdno", "Nmdnd"]
    # drains and sources off the ports go to out; gates, rails and sizes stay
    assert lines[0][1:5] == ["out", "up", "out", "vss"]
    assert lines[1][1:5] == ["out", "upb", "vdd", "vdd"]
    assert "nfin=8" in lines[2] and "$" not in load
    assert load.splitlines()[0].startswith(".subckt cp_inputs up upb dn dnb out vdd vss")


def test_input_load_of_a_missing_or_garbled_cell_fails():
    text = (CASES / "cp_small.sp").read_text()
    with pytest.raises(mismatch.SimError):
        mismatch.input_load(text, cell="pfd")
    with pytest.raises(mismatch.SimError, match="port"):
        mismatch.input_load(text.replace(" dnb c0", " c0"))
    with pytest.raises(mismatch.SimError, match="no device"):
        mismatch.input_load(".subckt cp up upb dn dnb out vdd vss\nR1 out vss 1k\n.ends cp\n")
