import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import codes  # noqa: E402,F401  (the package, before benches/ joins the path)
from benches import loop as bench  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = bench.PERIOD


# FREQUENCY ERROR

def test_frequency_error_of_a_slow_ring():
    # fb period 6.2 ps long: the ring runs 0.155 % slow
    edges = 20 * NS + np.arange(3) * (PERIOD + 6.2 * PS)
    period, error = bench.frequency_error(edges)
    assert period == pytest.approx(PERIOD + 6.2 * PS)
    assert error == pytest.approx(PERIOD / (PERIOD + 6.2 * PS) - 1)
    assert error < 0


def test_frequency_error_of_a_fast_ring_has_the_other_sign():
    _, error = bench.frequency_error([20 * NS, 20 * NS + PERIOD - 8 * PS])
    assert error == pytest.approx(8 * PS / (PERIOD - 8 * PS), rel=1e-9)


@pytest.mark.parametrize("edges", [[20e-9], [], [20e-9, float("nan")], [24e-9, 20e-9]])
def test_frequency_error_refuses_too_few_or_garbled_edges(edges):
    with pytest.raises(bench.BenchError):
        bench.frequency_error(edges)


# TRIM

def test_trim_raises_vctrl_for_a_fast_ring():
    # 0.1 % fast at Kv 32 GHz/V: 4 MHz / 32 GHz/V = 0.125 mV up
    assert bench.trim_voltage(1e-3, 32e9) == pytest.approx(0.125e-3)
    assert bench.trim_voltage(-1e-3, 32e9) == pytest.approx(-0.125e-3)


def test_trim_refuses_a_kv_that_is_not_positive():
    with pytest.raises(bench.BenchError):
        bench.trim_voltage(1e-3, 0.0)


# FIRST COMPARED EDGE

def test_first_compared_edge_is_the_next_edge_when_there_is_room():
    edge = bench.first_compared_edge(40 * NS, PERIOD, 40.2 * NS, 12 * PS)
    assert edge == pytest.approx(40 * NS + PERIOD)


def test_first_compared_edge_skips_an_edge_too_close_to_now():
    # the PFD must leave reset half a cycle before the reference edge, after now
    edge = bench.first_compared_edge(40 * NS, PERIOD, 42.5 * NS, 12 * PS)
    assert edge == pytest.approx(40 * NS + 2 * PERIOD)
    release = edge - bench.STEP - 12 * PS - 0.5 * PERIOD
    assert release > 42.5 * NS



# SETTLING RUN LENGTH

CASES = ROOT / "tests" / "cases"


def tt_params():
    from model import fit as corner_fit
    fit = corner_fit.CornerFit.load(CASES / "loop_fit_tt.json")
    return fit.loop_params(bench.N, *bench.pump_codes())


def test_settle_cycles_of_the_tt_fit():
    # The CI fit at tt: the model's error stays within 0.25 ps from cycle 93 on, 10/wn is 120.
    assert bench.settle_cycles(tt_params()) == 93 + bench.LAST
    assert bench.wn_cycles(tt_params()) == 120 + bench.LAST


def test_settle_cycles_end_where_the_model_stays_within_the_bound():
    from model import loop as equations
    params = tt_params()
    settled = bench.settle_cycles(params) - bench.LAST
    errors = equations.step_response(params, bench.STEP, 400)
    assert abs(errors[settled - 1]) >= bench.SETTLE_MODEL_BOUND
    assert np.all(np.abs(errors[settled:]) < bench.SETTLE_MODEL_BOUND)


def test_settle_cycles_follow_a_slower_loop(monkeypatch):
    from dataclasses import replace
    params = tt_params()
    slow = replace(params, icp1=params.icp1 / 4, icp2=params.icp2 / 2)
    assert bench.settle_cycles(slow) > bench.settle_cycles(params)
    # a bound twice as wide ends the run sooner
    fast = bench.settle_cycles(params)
    monkeypatch.setattr(bench, "SETTLE_MODEL_BOUND", 2 * bench.SETTLE_MODEL_BOUND)
    assert bench.settle_cycles(params) < fast


def test_settle_cycles_refuse_a_loop_that_does_not_settle(monkeypatch):
    monkeypatch.setattr(bench, "SETTLE_HORIZON", 40)
    with pytest.raises(bench.BenchError):
        bench.settle_cycles(tt_params())


# PACING ENVELOPE

def envelope_at(expression, time):
    from math import cos, pi, tanh
    return eval(expression, {"cos": cos, "pi": pi, "tanh": tanh,
                             "u": lambda x: 1.0 if x > 0 else 0.0, "time": time})


def test_pacing_envelope_opens_over_the_window_of_every_edge():
    first = 4.13 * NS
    step_at = first + 4 * PERIOD - 0.25 * PERIOD
    text = bench.pace_expression(first, step_at, 50 * PS, (-40 * PS, 200 * PS))
    # before the step: rising edges at first + k T, falling edges half a period later
    for edge in (first - PERIOD, first, first + 0.5 * PERIOD, first + 3.5 * PERIOD):
        assert envelope_at(text, edge + 80 * PS) > 0.99
        assert envelope_at(text, edge - 40 * PS) == pytest.approx(0.5, abs=1e-6)
        assert envelope_at(text, edge + 200 * PS) == pytest.approx(0.5, abs=1e-6)
        assert envelope_at(text, edge - 100 * PS) < 0.01
        assert envelope_at(text, edge + 260 * PS) < 0.01
        assert envelope_at(text, edge + 1 * NS) < 1e-9
    # after the step every edge comes 50 ps earlier
    for edge in (first + 4 * PERIOD - 50 * PS, first + 6.5 * PERIOD - 50 * PS):
        assert envelope_at(text, edge - 40 * PS) == pytest.approx(0.5, abs=1e-6)
        assert envelope_at(text, edge + 200 * PS) == pytest.approx(0.5, abs=1e-6)
        assert envelope_at(text, edge + 230 * PS) < 0.1


def test_pacing_window_wider_than_half_the_grid_is_refused():
    with pytest.raises(bench.BenchError):
        bench.pace_expression(4 * NS, 20 * NS, 50 * PS, (-40 * PS, 2.1 * NS))
    with pytest.raises(bench.BenchError):
        bench.pace_expression(4 * NS, 20 * NS, 50 * PS, (40 * PS, 40 * PS))


# TEN-CYCLE RUN PAUSES

def test_next_pause_follows_the_first_edge_after_the_time():
    assert bench.next_pause(20 * NS, 4 * NS, 21 * NS) == pytest.approx(24 * NS + bench.PAUSE_SLACK)
    assert bench.next_pause(20 * NS, 4 * NS, 25 * NS) == pytest.approx(28 * NS + bench.PAUSE_SLACK)
    assert bench.next_pause(20 * NS, 4.01 * NS, 30 * NS) == pytest.approx(32.03 * NS + bench.PAUSE_SLACK)
    # drift widens the slack, whatever its sign
    assert bench.next_pause(20 * NS, 4 * NS, 21 * NS, -60 * PS) == pytest.approx(
        24 * NS + bench.PAUSE_SLACK + 60 * PS)


def test_next_pause_refuses_a_period_that_is_not_positive():
    for period in (0.0, -4 * NS, float("nan")):
        with pytest.raises(bench.BenchError):
            bench.next_pause(20 * NS, period, 21 * NS)


def test_free_run_settles_when_two_periods_agree():
    assert bench.free_run_settled([1.2e-3, 1.27e-3, 1.272e-3])
    assert not bench.free_run_settled([1.272e-3, 1.2e-3])
    assert not bench.free_run_settled([1.2e-3, 1.272e-3])
    assert not bench.free_run_settled([1.2e-3])
    assert not bench.free_run_settled([])
    # agreement within the residual, on either side
    assert bench.free_run_settled([-6.0e-3, -6.0e-3 + 0.9 * bench.RESIDUAL])
    assert bench.free_run_settled([-6.0e-3 + 0.9 * bench.RESIDUAL, -6.0e-3])
    assert not bench.free_run_settled([-6.0e-3, -6.0e-3 + 1.1 * bench.RESIDUAL])


def test_free_run_refuses_garbled_errors():
    with pytest.raises(bench.BenchError):
        bench.free_run_settled([1e-3, float("nan")])
    with pytest.raises(bench.BenchError):
        bench.free_run_settled([[1e-3, 1e-3]])


# SETTLING RUN DECK

SPICE = ROOT / "spice"
CELLS = ("refbuf", "pfd", "cp", "hold", "bias_gen", "delay_cell", "d2s", "div2", "div58",
         "lock_det", "coarse_dly", "vcdl", "edge_cmp")


def settle_text(tmp_path, step=bench.STEP):
    from model import fit as corner_fit
    from spice_run import Env
    netlist = tmp_path / "cells.sp"
    netlist.write_text("\n".join((SPICE / f"{cell}.sp").read_text() for cell in CELLS))
    env = Env(header=tmp_path / "header.sp", netlist=netlist, workdir=tmp_path, vdd=0.7,
              corner="tt", process="tt", rscale=1.0, cscale=1.0, cwire=0.15e-15)
    item = corner_fit.CornerFit.load(CASES / "loop_fit_tt.json").ratio(bench.N)
    return bench.settle_deck("settle", env, item, 14, 54, 0.7 - item.vc_lock, 30, step=step), item


def test_settle_deck_runs_the_divided_oscillator_without_lock_det(tmp_path):
    (text, tstop, edges), item = settle_text(tmp_path)
    assert "adc_bridge" not in text and "d_fdiv" not in text and "dac_bridge" not in text
    assert "westrim_osc_fb" in text and " op on " not in text
    assert "xlock" not in text.lower().split("* ring, monitor")[0]
    assert "nlock_mflt1n lock_fla vdd up vss" in text
    # the fit's pushing on the one oscillator card, which ripple's behavioural runs check
    assert item.push == 0.0214
    assert text.count(" push=0.0214 ") == 1
    osc = " ".join(line for line in text.splitlines() if line.startswith(("Nosc", "+ f0", "+ voff")))
    values = dict(word.split("=") for word in osc.split() if "=" in word)
    assert int(values["ndiv"]) == bench.N
    assert float(values["trise"]) == pytest.approx(18.75 * PS)
    # fb rises FB_DELAY after the ring's phase reaches 16 cycles, at the crossing of the start
    crossing = (bench.N + 0.5) / item.f_lock
    assert float(values["phase0"]) == pytest.approx(-(crossing + bench.FB_DELAY) * item.f_lock, rel=1e-8)
    assert bench.FB_DELAY == pytest.approx(3 * PS + 15.625 * PS)
    assert edges[0] == pytest.approx(crossing + bench.FB_DELAY - bench.REFBUF_DELAY, abs=1e-16)
    assert edges.size == bench.LEAD + 30
    assert edges[bench.LEAD] - edges[bench.LEAD - 1] == pytest.approx(PERIOD - bench.STEP, abs=1e-16)


def test_settle_deck_paces_from_the_first_grid_edge(tmp_path):
    (text, _, edges), _ = settle_text(tmp_path)
    line = next(line for line in text.splitlines() if line.startswith("Benv_slow"))
    expression = line.split("V=", 1)[1]
    # the window around fb's rise one period before the first reference edge, and after the step
    assert envelope_at(expression, edges[0] - PERIOD + 80 * PS) > 0.99
    assert envelope_at(expression, edges[bench.LEAD] + 80 * PS) > 0.99
    assert envelope_at(expression, edges[bench.LEAD] + 260 * PS) < 0.01


# PUMP BIAS

VDD = 0.7
LEVELS = {"xtop.xcp1.pd": 0.32, "xtop.xcp1.nb": 0.32}


def bias_run(tau_pd=19 * NS, tau_nb=19 * NS, stop=120 * NS, start=3 * NS):
    # pd falls from vdd and nb rises from 0 after pump_en, each with its time constant
    t = np.arange(0.0, stop, 10 * PS)
    after = np.clip(t - start, 0.0, None)
    pd = VDD - (VDD - 0.32) * (1 - np.exp(-after / tau_pd))
    nb = 0.32 * (1 - np.exp(-after / tau_nb))
    return t, {"xtop.xcp1.pd": pd, "xtop.xcp1.nb": nb}


def expected_settle(tau, start=3 * NS):
    # end of the first whole period whose mean lies within 1 %
    k = 0
    while True:
        a, b = k * PERIOD, (k + 1) * PERIOD
        mean = 1 - tau * (np.exp(-a / tau) - np.exp(-b / tau)) / PERIOD
        if mean >= 0.99:
            return start + k * PERIOD
        k += 1


def test_bias_settle_known_rise():
    t, traces = bias_run()
    at, last = bench.bias_settle(t, traces, LEVELS, VDD, 3 * NS)
    assert at == pytest.approx(expected_settle(19 * NS))
    assert 90 * NS < at < 100 * NS
    assert 0.99 < last < 1


def test_bias_settle_takes_the_slower_node_in_either_order():
    t, traces = bias_run(tau_pd=38 * NS, stop=250 * NS)
    slow = expected_settle(38 * NS)
    assert bench.bias_settle(t, traces, LEVELS, VDD, 3 * NS)[0] == pytest.approx(slow)
    t, traces = bias_run(tau_nb=38 * NS, stop=250 * NS)
    assert bench.bias_settle(t, traces, LEVELS, VDD, 3 * NS)[0] == pytest.approx(slow)
    # twice the time constant is caught
    assert slow > 1.8 * (expected_settle(19 * NS) - 3 * NS)


def test_bias_settle_reads_pd_as_a_drive_from_vdd():
    # 3.5 mV below its level is 0.9 % more drive on pd (vdd - pd = 0.3835 V against 0.38 V),
    # but 1.1 % less on nb
    t = np.arange(0.0, 40 * NS, 10 * PS)
    low = np.full(t.size, 0.3165)
    level = np.full(t.size, 0.32)
    at, last = bench.bias_settle(t, {"xtop.xcp1.pd": low, "xtop.xcp1.nb": level}, LEVELS, VDD,
                                 3 * NS)
    assert at == pytest.approx(3 * NS) and last == pytest.approx(0.3835 / 0.38)
    at, last = bench.bias_settle(t, {"xtop.xcp1.pd": level, "xtop.xcp1.nb": low}, LEVELS, VDD,
                                 3 * NS)
    assert at is None and last == pytest.approx(0.3165 / 0.32)


def test_bias_settle_none_while_still_rising():
    t, traces = bias_run(stop=60 * NS)
    at, last = bench.bias_settle(t, traces, LEVELS, VDD, 3 * NS)
    assert at is None and last < 0.99


@pytest.mark.parametrize("case", ["nan", "names", "node", "start", "short"])
def test_bias_settle_refuses_garbled_input(case):
    t, traces = bias_run()
    levels = dict(LEVELS)
    start = 3 * NS
    if case == "nan":
        traces["xtop.xcp1.pd"][500] = np.nan
    elif case == "names":
        levels = {"xtop.xcp2.pd": 0.32, "xtop.xcp1.nb": 0.32}
    elif case == "node":
        traces = {"xtop.xcp1.pd": traces["xtop.xcp1.pd"], "xtop.xcp1.vbn": traces["xtop.xcp1.nb"]}
        levels = {"xtop.xcp1.pd": 0.32, "xtop.xcp1.vbn": 0.32}
    elif case == "start":
        start = -1 * NS
    else:
        t, traces = t[:100], {node: trace[:100] for node, trace in traces.items()}
    with pytest.raises(bench.BenchError):
        bench.bias_settle(t, traces, levels, VDD, start)


def test_bias_check_fails_a_step_before_the_bias_settles():
    ten = {"bias_end": 1.0002, "bias_settle": 95 * NS, "first_ref": 43.7 * NS}
    failures = bench.bias_check(ten)
    assert len(failures) == 1 and "43.70 ns comes before" in failures[0]
    assert bench.bias_check(dict(ten, first_ref=96 * NS)) == []
    assert "still outside" in bench.bias_check(dict(ten, bias_settle=None))[0]
    assert "ends at" in bench.bias_check(dict(ten, first_ref=96 * NS, bias_end=0.99))[0]
