import math
from pathlib import Path

import numpy as np
import pytest

import monitor_pwl as pwl
from measure import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"
PS = 1e-12
VDD = 0.7


# PWL WRITER

@pytest.mark.parametrize("sigma", [3.0, 8.0])
def test_offsets_have_the_stated_rms(sigma):
    n = 4000
    rms = float(np.std(pwl.gaussian_offsets(n, sigma, 1)))
    # the sample rms scatters by sigma / sqrt(2 n), 1.1 %; four of those is the bound
    assert abs(rms / sigma - 1) < 4 / math.sqrt(2 * n)
    # a factor-2 error in either direction lies far outside it
    assert abs(rms / (2 * sigma) - 1) > 0.4 and abs(rms / (sigma / 2) - 1) > 0.4


def test_offsets_repeat_with_the_seed_and_differ_without():
    a = pwl.gaussian_offsets(50, 3.0, [1, 0, 1])
    assert np.array_equal(a, pwl.gaussian_offsets(50, 3.0, [1, 0, 1]))
    assert not np.array_equal(a, pwl.gaussian_offsets(50, 3.0, [1, 1, 1]))


@pytest.mark.parametrize("n, sigma", [(0, 3.0), (10, 0.0), (10, -3.0)])
def test_offsets_refuse_bad_arguments(n, sigma):
    with pytest.raises(pwl.PwlError):
        pwl.gaussian_offsets(n, sigma, 1)


def lines(delay_top=780 * PS, delay_bot=790 * PS, driver=27 * PS):
    shape = np.linspace(-15, 15, pwl.SHAPE_LEVELS.size) * PS
    return {"dtop": {"delay": delay_top, "shape": shape},
            "dbot": {"delay": delay_bot, "shape": shape}, "driver": driver}


@pytest.mark.parametrize("jitter", [3.0, 8.0])
def test_plan_writes_strictly_increasing_edges_with_the_stated_rms(jitter):
    plan = pwl.decision_plan(lines(), 785 * PS, jitter, 400, [1, 0, 0], VDD)
    times = np.array([t for t, _ in plan["d_points"]])
    assert np.all(np.diff(times) > 0)
    levels = {v for _, v in plan["d_points"]}
    assert levels == {0.0, VDD}
    # the decisive rises carry the jitter, with n = 400 the rms is within 4 / sqrt(800)
    rms = float(np.std(plan["decisive"])) / PS
    assert abs(rms / jitter - 1) < 4 / math.sqrt(800)
    # each decisive rise at the source is the pin placement less the driver and half a ramp
    starts = pwl.REF_START + plan["counted"] * pwl.DECISION_CYCLES * pwl.OUT_PERIOD
    assert np.allclose(plan["d_rises"] - starts, 785 * PS)
    corners = times[1::2][2 * pwl.DECISION_CYCLES * pwl.LEAD_CYCLES::2 * pwl.DECISION_CYCLES]
    expected = plan["d_rises"] - 27 * PS - pwl.EDGE / 2 + plan["decisive"]
    assert np.allclose(corners[:expected.size], expected, atol=1e-16)


def test_plan_reads_each_decision_two_clock_edges_later():
    plan = pwl.decision_plan(lines(), 785 * PS, 3.0, 10, 1, VDD)
    period = pwl.DECISION_CYCLES * pwl.OUT_PERIOD
    for line in ("dtop", "dbot"):
        gap = plan[line]["reads"] - plan[line]["edges"]
        assert np.allclose(gap, 3 * period - pwl.SAMPLE_BEFORE)
    assert plan["dbot"]["edges"][0] - plan["dtop"]["edges"][0] == pytest.approx(10 * PS)
    assert plan["stop"] > plan["dbot"]["reads"][-1]


def test_overlapping_edges_are_refused():
    with pytest.raises(pwl.PwlError):
        pwl.pwl_points([(100 * PS, 1), (110 * PS, 0)], VDD)
    shifts = np.array([[0.0, -120 * PS]])
    with pytest.raises(pwl.PwlError):
        pwl.pwl_points(pwl.clock_out_edges([100 * PS], shifts), VDD, start=0)


def test_pwl_levels_must_be_logic():
    with pytest.raises(pwl.PwlError):
        pwl.pwl_points([(100 * PS, 0.5)], VDD)


# BINOMIAL DEVIATION

def test_binomial_sigma_known_answers():
    assert pwl.binomial_sigma(60, 100, 0.5) == pytest.approx(2.0)
    assert pwl.binomial_sigma(40, 100, 0.5) == pytest.approx(2.0)
    # 95 of 100 against p = 0.9: 5 / 3
    assert pwl.binomial_sigma(95, 100, 0.9) == pytest.approx(5 / 3)


def test_binomial_sigma_clips_near_zero_and_one():
    # p is taken as 1/n: 0 hits is one expected hit away, 3 hits two
    assert pwl.binomial_sigma(0, 100, 0.0) == pytest.approx(1 / math.sqrt(0.99))
    assert pwl.binomial_sigma(3, 100, 1e-9) == pytest.approx(2 / math.sqrt(0.99))
    assert pwl.binomial_sigma(100, 100, 1.0) == pytest.approx(1 / math.sqrt(0.99))
    assert pwl.binomial_sigma(97, 100, 1 - 1e-9) == pytest.approx(2 / math.sqrt(0.99))
    # inside the clip p is used as given
    assert pwl.binomial_sigma(5, 100, 0.02) == pytest.approx(3 / math.sqrt(100 * 0.02 * 0.98))


@pytest.mark.parametrize("hits, n, p", [(-1, 100, 0.5), (101, 100, 0.5), (5, 0, 0.5),
                                        (5, 100, 1.5), (5, 100, float("nan")), (2.5, 100, 0.5)])
def test_binomial_sigma_refuses_bad_input(hits, n, p):
    with pytest.raises(pwl.PwlError):
        pwl.binomial_sigma(hits, n, p)


def test_worst_is_picked_in_both_orders():
    a = {"code": 58, "sigma": 1.2}
    b = {"code": 70, "sigma": 2.7}
    assert pwl.worst([a, b]) is b
    assert pwl.worst([b, a]) is b
    with pytest.raises(pwl.PwlError):
        pwl.worst([])


def test_hit_probability_sign_and_spread():
    assert pwl.hit_probability(0.0, 3.0, 0.1) == pytest.approx(0.5)
    # a later output edge is a hit; one spread of margin gives 84 %
    assert pwl.hit_probability(5.0, 3.0, 4.0) == pytest.approx(0.8413, abs=1e-4)
    assert pwl.hit_probability(-5.0, 3.0, 4.0) == pytest.approx(0.1587, abs=1e-4)


def test_end_codes_straddle_both_ends():
    fine = np.arange(128) * 0.5 + 30.0
    pairs = pwl.end_codes(fine, 64, 3.0, 1.656, (-0.5, 0.5))
    # 1.156 x 3 = 3.47 ps is 7 codes; 2.156 x 3 = 6.47 ps is 13 codes
    assert pairs == [(57, 71), (51, 77)]
    with pytest.raises(pwl.PwlError):
        pwl.end_codes(fine, 64, 20.0, 1.656, (0.5,))


def test_flip_between_the_clock_codes():
    fe = {"comparator_flip_fast_ps": 3.0, "comparator_flip_slow_ps": 4.27}
    assert pwl.flip_at(fe, 0) == pytest.approx(3.0)
    assert pwl.flip_at(fe, 127) == pytest.approx(4.27)
    assert pwl.flip_at(fe, 64) == pytest.approx(3.0 + 1.27 * 64 / 127)


# DECISIONS FROM WAVEFORMS

def pulses(t, rises, width, ramp=20 * PS):
    level = np.zeros_like(t)
    for when in rises:
        level += (np.clip((t - when) / ramp + 0.5, 0, 1)
                  - np.clip((t - when - width) / ramp + 0.5, 0, 1))
    return level


def synthetic_run(hits_top, hits_bot, margin_ps=2.0):
    """Waveforms of a decision run whose q outputs show the given decisions."""
    plan = pwl.decision_plan(lines(), 785 * PS, 3.0, len(hits_top), 1, VDD)
    t = np.arange(0, plan["stop"], 1 * PS)
    data = {"time": t}
    # clk_out rises margin + offset after each line edge; both lines' clocks rise at their edges
    data["clk_out"] = VDD * pulses(t, plan["dtop"]["edges"] + margin_ps * PS + plan["decisive"],
                                   125 * PS)
    for line, k, q, hits in (("dtop", "ktop", "qtop", hits_top),
                             ("dbot", "kbot", "qbot", hits_bot)):
        data[k] = VDD * pulses(t, plan[line]["edges"], 250 * PS)
        # q low is a hit; it holds each decision around its read
        qv = np.full_like(t, VDD)
        for read, hit in zip(plan[line]["reads"], hits):
            if hit:
                qv[np.abs(t - read) < 50 * PS] = 0.0
        data[q] = qv
    return data, plan


def test_tally_counts_hits_and_margins():
    top = [1, 1, 0, 1, 1, 1, 0, 1]
    bot = [0, 0, 0, 1, 0, 0, 0, 0]
    data, plan = synthetic_run(top, bot, margin_ps=2.0)
    result = pwl.tally(data, plan, VDD)
    assert result["dtop"]["hits"] == 6 and result["dtop"]["n"] == 8
    assert result["dbot"]["hits"] == 1
    assert result["dtop"]["pin_margin_ps"] == pytest.approx(2.0, abs=0.05)
    # the bottom line's edge is 10 ps later, so its margin is 10 ps smaller
    assert result["dbot"]["pin_margin_ps"] == pytest.approx(-8.0, abs=0.05)


def test_tally_fails_on_a_missing_probe():
    data, plan = synthetic_run([1, 0], [0, 0])
    del data["qbot"]
    with pytest.raises(MeasureError):
        pwl.tally(data, plan, VDD)


def test_tally_fails_on_an_undecided_q():
    data, plan = synthetic_run([1, 0, 1], [0, 0, 0])
    data["qtop"][:] = VDD / 2
    with pytest.raises(MeasureError):
        pwl.tally(data, plan, VDD)


def test_tally_fails_on_a_run_that_stopped_early():
    data, plan = synthetic_run([1, 0, 1], [0, 0, 0])
    keep = data["time"] < plan["dtop"]["reads"][-1] - 10 * PS
    data = {name: values[keep] for name, values in data.items()}
    with pytest.raises(MeasureError):
        pwl.tally(data, plan, VDD)


def test_tally_fails_on_a_missing_clk_out_edge():
    data, plan = synthetic_run([1, 0, 1], [0, 0, 0])
    data["clk_out"][:] = 0.0
    with pytest.raises(MeasureError):
        pwl.tally(data, plan, VDD)


def test_garbled_and_missing_output_files_fail():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "monitor_pwl_garbled.dat", pwl.DECISION_PROBES)
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "monitor_pwl_missing.dat", pwl.DECISION_PROBES)


def test_edge_shape_of_a_known_ramp():
    t = np.arange(0, 400, 0.5) * PS
    v = VDD * np.clip((t - 200 * PS) / (40 * PS) + 0.5, 0, 1)
    shape = pwl.edge_shape(t, v, VDD, 0.0)
    assert np.allclose(shape / PS, (pwl.SHAPE_LEVELS - 0.5) * 40, atol=0.05)
    with pytest.raises(MeasureError):
        pwl.edge_shape(t, 0.9 * v, VDD, 0.0)
