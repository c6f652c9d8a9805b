import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import fit  # noqa: E402
from model.fit import CornerFit, FitError, RatioFit  # noqa: E402


def ratio(n=16, **changes):
    values = dict(n=n, band=3, f_lock=n * 250e6, vc_lock=0.345, vbp_offset=-0.004, vbn=0.31,
                  kv=32e9, kv2=-20e9, kp=10.9e9, gm_b=0.284e-3, f_bias=82.5e6,
                  c_vbp=0.548e-12, ring_load_vbp=0.048e-12, icp1_up=0.21e-6, icp1_dn=0.23e-6,
                  icp2_up=0.42e-6, icp2_dn=0.44e-6)
    values.update(changes)
    return RatioFit(**values)


def corner(**changes):
    values = dict(corner="tt", vdd=0.7, cscale=1.0, c1=12e-12, droop=7e-5, balance_icp1_ps=None,
                  balance_icp2_ps=0.4, ratios=(ratio(16), ratio(10)))
    values.update(changes)
    return CornerFit(**values)


# OSCILLATOR GAIN

def curve(x):
    return 4.0e9 + 32e9 * x - 20e9 * x * x


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 0, 1]])
def test_quadratic_gain_known_curve(order):
    centre = 0.345
    controls = np.array([centre - 0.01, centre, centre + 0.01])[order]
    kv, kv2, f0 = fit.quadratic_gain(controls, curve(controls - centre), centre)
    assert kv == pytest.approx(32e9, rel=1e-9)
    assert kv2 == pytest.approx(-20e9, rel=1e-6)
    assert f0 == pytest.approx(4.0e9, rel=1e-12)


def test_lock_control_solves_the_curve():
    centre = 0.345
    target = 4.1e9
    control = fit.lock_control(centre, 4.0e9, 32e9, -20e9, target)
    assert curve(control - centre) == pytest.approx(target, rel=1e-12)
    assert control - centre == pytest.approx(0.1e9 / 32e9, rel=0.01)
    below = fit.lock_control(centre, 4.0e9, 32e9, -20e9, 3.9e9)
    assert below < centre < control


@pytest.mark.parametrize("controls, freqs", [
    ([0.3, 0.31], [4e9, 4.3e9]),
    ([0.3, 0.3, 0.31], [4e9, 4e9, 4.3e9]),
    ([0.3, 0.31, float("nan")], [4e9, 4.3e9, 4.6e9]),
    ([0.3, 0.31, 0.32], [4e9, -4.3e9, 4.6e9]),
])
def test_quadratic_gain_refuses_bad_points(controls, freqs):
    with pytest.raises(FitError):
        fit.quadratic_gain(controls, freqs, 0.31)


def test_lock_control_refuses_unreachable_target():
    with pytest.raises(FitError):
        fit.lock_control(0.345, 4.0e9, 32e9, -200e9, 6e9)
    with pytest.raises(FitError):
        fit.lock_control(0.345, 4.0e9, -32e9, 0.0, 4.1e9)


# VBP STEP

def synthetic_step(kp=10.9e9, gm_b=0.284e-3, f_bias=82.5e6, current=3e-6, f0=4.0e9, t_step=3e-9,
                   stop=11e-9):
    """Ring edges and a sampled vbp for a current step out of vbp, with ring ripple on vbp."""
    tau = 1 / (2 * math.pi * f_bias)
    amplitude = -current / gm_b
    time = np.arange(0, stop, 0.5e-12)
    after = np.clip(time - t_step, 0, None)
    settle = amplitude * (1 - np.exp(-after / tau))
    vbp = 0.35 + settle + 2e-3 * np.sin(2 * math.pi * 2 * f0 * time)
    freq = f0 - kp * settle
    phase = np.cumsum(freq) * 0.5e-12
    edges = time[np.nonzero(np.diff(np.floor(phase)) > 0)[0] + 1]
    return time, vbp, edges, t_step, current


def test_vbp_step_known_answer():
    result = fit.vbp_step(*synthetic_step())
    assert result["kp"] == pytest.approx(10.9e9, rel=0.03)
    assert result["gm_b"] == pytest.approx(0.284e-3, rel=0.02)
    assert result["f_bias"] == pytest.approx(82.5e6, rel=0.05)
    assert result["dvbp"] < 0


def test_vbp_step_sees_halved_gain_and_doubled_pole():
    result = fit.vbp_step(*synthetic_step(kp=5.45e9, f_bias=165e6))
    assert result["kp"] == pytest.approx(5.45e9, rel=0.03)
    assert result["f_bias"] == pytest.approx(165e6, rel=0.05)


def interpolated_step(kp, current, ripple=2e-3, gm_b=0.284e-3, f_bias=82.5e6, f0=4.0e9,
                      t_step=3e-9, stop=11e-9):
    """As synthetic_step, with edges interpolated on the phase as the bench's crossings are."""
    tau = 1 / (2 * math.pi * f_bias)
    time = np.arange(0, stop, 0.5e-12)
    settle = -current / gm_b * (1 - np.exp(-np.clip(time - t_step, 0, None) / tau))
    vbp = 0.35 + settle + ripple * np.sin(2 * math.pi * 2 * f0 * time)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (f0 - kp * settle[1:] + f0 - kp * settle[:-1])
                                             * np.diff(time))])
    edges = np.interp(np.arange(1, int(phase[-1])), phase, time)
    return time, vbp, edges, t_step, current


@pytest.mark.parametrize("kp", [10.9e9, 5.45e9])
@pytest.mark.parametrize("current", [0.35e-6, -0.35e-6])
def test_vbp_step_holds_at_one_millivolt(kp, current):
    # 0.35 uA on 0.284 mS is 1.2 mV, under the 2 mV of ring ripple on vbp that the period
    # means take out, and a frequency change of 0.3 %.
    result = fit.vbp_step(*interpolated_step(kp, current))
    assert abs(result["dvbp"]) == pytest.approx(0.35e-6 / 0.284e-3, rel=0.02)
    assert result["kp"] == pytest.approx(kp, rel=0.01)
    assert result["gm_b"] == pytest.approx(0.284e-3, rel=0.02)
    assert result["f_bias"] == pytest.approx(82.5e6, rel=0.05)


def pair_run(kp, current, curvature=30e9, drift=60e-6, gm_b=0.547e-3, f_bias=208e6, f0=4.0e9,
             t_step=3e-9, stop=11e-9, dt=0.5e-12):
    """One run of a step pair: vbp settles from the operating point by drift (falling with a
    4 ns time constant) and steps by -current/gm_b; the ring follows vdd - vbp with a curved
    gain, and 2 mV of ring ripple rides on vbp."""
    tau = 1 / (2 * math.pi * f_bias)
    time = np.arange(0, stop, dt)
    settle = -current / gm_b * (1 - np.exp(-np.clip(time - t_step, 0, None) / tau))
    shift = settle + drift * np.exp(-time / 4e-9)
    vbp = 0.35 + shift + 2e-3 * np.sin(2 * math.pi * 2 * f0 * time)
    freq = f0 - kp * shift + curvature * shift ** 2
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * dt)])
    edges = np.interp(np.arange(1, int(phase[-1])), phase, time)
    return time, vbp, edges


@pytest.mark.parametrize("kp", [4.5e9, 2.25e9])
def test_vbp_step_pair_takes_out_drift_and_curvature(kp):
    # 0.35 uA on 0.547 mS is 0.64 mV, as at ff; the drift before the step is 4 % of it
    plus, minus = pair_run(kp, 0.35e-6), pair_run(kp, -0.35e-6)
    result = fit.vbp_step_pair(plus, minus, 3e-9, 0.35e-6)
    assert result["kp"] == pytest.approx(kp, rel=0.005)
    assert result["gm_b"] == pytest.approx(0.547e-3, rel=0.01)
    assert result["f_bias"] == pytest.approx(208e6, rel=0.03)
    assert result["dvbp"] == pytest.approx(-0.35e-6 / 0.547e-3, rel=0.01)
    # a single run of the pair reads the drift into the step, 4 % low
    single = fit.vbp_step(*plus, 3e-9, 0.35e-6)
    assert abs(single["gm_b"] / 0.547e-3 - 1) > 0.03


def test_vbp_step_pair_sign_and_settling():
    plus, minus = pair_run(4.5e9, 0.35e-6), pair_run(4.5e9, -0.35e-6)
    # the runs swapped, or the current's sign swapped, move vbp the wrong way
    with pytest.raises(FitError):
        fit.vbp_step_pair(minus, plus, 3e-9, 0.35e-6)
    with pytest.raises(FitError):
        fit.vbp_step_pair(plus, minus, 3e-9, -0.35e-6)
    with pytest.raises(FitError):
        fit.vbp_step_pair(plus, minus, 3e-9, 0.0)
    # a drift of 0.3 mV, half the step, is still settling at the step
    far = pair_run(4.5e9, 0.35e-6, drift=1.5e-3), pair_run(4.5e9, -0.35e-6, drift=1.5e-3)
    with pytest.raises(fit.SettlingError):
        fit.vbp_step_pair(*far, 3e-9, 0.35e-6)


def test_vbp_step_pair_refuses_short_or_garbled_runs():
    plus, minus = pair_run(4.5e9, 0.35e-6), pair_run(4.5e9, -0.35e-6)
    time, vbp, edges = plus
    with pytest.raises(FitError):
        fit.vbp_step_pair((time, vbp, edges[edges < 4e-9]), minus, 3e-9, 0.35e-6)
    with pytest.raises(FitError):
        fit.vbp_step_pair((time, vbp[:-3], edges), minus, 3e-9, 0.35e-6)
    with pytest.raises(FitError):
        fit.vbp_step_pair(plus, (time, vbp, edges[::-1]), 3e-9, 0.35e-6)
    with pytest.raises(FitError):
        fit.vbp_step_pair(plus, minus, 10.5e-9, 0.35e-6)


def test_vbp_step_sign_of_current_matters():
    time, vbp, edges, t_step, current = synthetic_step()
    with pytest.raises(FitError):
        fit.vbp_step(time, vbp, edges, t_step, -current)
    with pytest.raises(FitError):
        fit.vbp_step(time, vbp, edges, t_step, 0.0)


def test_vbp_step_refuses_short_or_garbled_runs():
    time, vbp, edges, t_step, current = synthetic_step()
    with pytest.raises(FitError):
        fit.vbp_step(time, vbp, edges[edges < t_step + 1e-9], t_step, current)
    with pytest.raises(FitError):
        fit.vbp_step(time, vbp[:-5], edges, t_step, current)
    with pytest.raises(FitError):
        fit.vbp_step(time, vbp, edges[::-1], t_step, current)


def test_vbp_step_refuses_drift_before_the_step():
    time, vbp, edges, t_step, current = synthetic_step()
    drifting = vbp + 4e-3 * np.exp(-time / 1e-9)
    with pytest.raises(fit.SettlingError):
        fit.vbp_step(time, drifting, edges, t_step, current)
    # the same drift is settled when the step comes 8 ns later
    time, vbp, edges, t_step, current = synthetic_step(t_step=9e-9, stop=17e-9)
    result = fit.vbp_step(time, vbp + 4e-3 * np.exp(-time / 1e-9), edges, t_step, current)
    assert result["gm_b"] == pytest.approx(0.284e-3, rel=0.02)


def test_period_means_known_answer():
    time = np.linspace(0, 4, 401)
    values = np.where(time < 2, 1.0, 3.0)
    means = fit.period_means(time, values, [0, 1, 3, 4])
    assert means == pytest.approx([1.0, 2.0, 3.0], abs=0.01)


# PUMP CURRENTS

def test_unit_current_known_answer():
    unit, spread = fit.unit_current([20, 32, 44], [4.0e-6, 6.4e-6, 8.8e-6])
    assert unit == pytest.approx(0.2e-6, rel=1e-12)
    assert spread == pytest.approx(0, abs=1e-9)
    # unit = (10 x 2.0 + 20 x 4.4) / 500 uA = 0.216 uA, and code 10 sits 7.41% below it
    unit, spread = fit.unit_current([10, 20], [2.0e-6, 4.4e-6])
    assert unit == pytest.approx(0.216e-6, rel=1e-9)
    assert spread == pytest.approx(7.407, abs=0.01)


@pytest.mark.parametrize("codes, currents", [
    ([0, 32], [0.0, 6e-6]), ([12.5], [2e-6]), ([12], [-2e-6]), ([12, 13], [2e-6]),
    ([], []), ([12], [float("nan")]),
])
def test_unit_current_refuses_garbled(codes, currents):
    with pytest.raises(FitError):
        fit.unit_current(codes, currents)


# HOLD DROOP

def test_droop_known_answer_and_sign():
    time = np.linspace(0, 21e-6, 2101)
    falling = 0.355 - 3.5 * time          # vctrl falls 70 uV over 20 us: vdd - vctrl rises
    assert fit.droop(time, falling, 0.7, 0.5e-6) == pytest.approx(70e-6, rel=1e-6)
    assert fit.droop(time, 0.355 + 3.5 * time, 0.7, 0.5e-6) == pytest.approx(-70e-6, rel=1e-6)


def test_droop_refuses_short_run():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(FitError):
        fit.droop(time, np.full(101, 0.35), 0.7, 0.3e-6)


# CORNER FIT

def test_corner_fit_round_trip(tmp_path):
    original = corner()
    path = tmp_path / "fit.json"
    original.save(path)
    loaded = CornerFit.load(path)
    assert loaded == original
    assert [item.n for item in loaded.ratios] == [10, 16]
    assert loaded.ratio(16).kp == 10.9e9


def test_loop_params_use_mean_pump_current():
    params = corner().loop_params(16, 12, 32)
    assert params.icp1 == pytest.approx(12 * 0.22e-6)
    assert params.icp2 == pytest.approx(32 * 0.43e-6)
    assert params.kp == 10.9e9 and params.kv == 32e9 and params.c1 == 12e-12
    assert params.f_bias == 82.5e6
    assert corner().loop_params(16, 12, 32, f_bias=False).f_bias is None


@pytest.mark.parametrize("code", [0, 64, 12.0, True])
def test_loop_params_refuse_bad_codes(code):
    with pytest.raises(FitError):
        corner().loop_params(16, code, 32)


def test_missing_ratio_raises():
    with pytest.raises(FitError):
        corner().ratio(12)


@pytest.mark.parametrize("change", [
    {"n": 11}, {"band": 8}, {"kv": -1.0}, {"gm_b": float("nan")}, {"kp": "10e9"}, {"icp1_up": 0.0},
])
def test_ratio_fit_refuses_bad_values(change):
    with pytest.raises(FitError):
        ratio(**change)


def test_corner_fit_refuses_repeated_ratio():
    with pytest.raises(FitError):
        corner(ratios=(ratio(16), ratio(16)))
    with pytest.raises(FitError):
        corner(vdd=0.0)


@pytest.mark.parametrize("text", ["", "[1, 2]", '{"corner": "tt"}', "{not json"])
def test_load_refuses_garbled(tmp_path, text):
    path = tmp_path / "fit.json"
    path.write_text(text)
    with pytest.raises(FitError):
        CornerFit.load(path)


def test_load_refuses_missing_field(tmp_path):
    data = corner().to_dict()
    del data["ratios"][0]["kp"]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FitError):
        CornerFit.load(path)


def test_load_missing_file(tmp_path):
    with pytest.raises(FitError):
        CornerFit.load(tmp_path / "none.json")


def test_replace_keeps_checks():
    with pytest.raises(FitError):
        replace(ratio(), f_bias=0.0)


# PUMP START

def start_curve(delay=8e-9, tau=19e-9, stop=400e-9, step=0.5e-9):
    t = np.arange(0.0, stop + step / 2, step)
    return t, fit.start_gain(t, delay, tau)


def test_pump_start_known_rise():
    t, share = start_curve()
    rise = fit.pump_start(t, share)
    assert rise["tau"] == pytest.approx(19e-9, rel=1e-3)
    assert rise["delay"] == pytest.approx(8e-9, rel=1e-3)
    # 1 % left at delay + tau ln(100)
    assert rise["settle"] == pytest.approx(8e-9 + 19e-9 * math.log(100), rel=2e-3)
    assert rise["fit_rms"] < 1e-6


def test_pump_start_catches_twice_the_time_constant():
    t, share = start_curve(tau=38e-9, stop=600e-9)
    rise = fit.pump_start(t, share)
    assert rise["tau"] == pytest.approx(38e-9, rel=1e-3)
    assert rise["settle"] == pytest.approx(8e-9 + 38e-9 * math.log(100), rel=2e-3)


def test_pump_start_skips_the_enable_kick():
    # a spike of 6.5 at pump_en, as the tt run shows, does not move the fit
    t, share = start_curve(step=0.05e-9)
    share = share.copy()
    share[t < 0.15e-9] = 6.5
    rise = fit.pump_start(t, share)
    assert rise["tau"] == pytest.approx(19e-9, rel=1e-3)
    assert rise["delay"] == pytest.approx(8e-9, rel=1e-3)


def test_settle_time_of_an_overshoot_and_a_fall():
    # the last sample outside the bound counts, above or below
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert fit.settle_time(t, np.array([0.0, 1.03, 0.98, 1.0, 1.0])) == pytest.approx(2.5)
    assert fit.settle_time(t, np.array([0.0, 0.98, 1.03, 1.0, 1.0])) == pytest.approx(2 + 2 / 3)
    assert fit.settle_time(t, np.ones(5)) == 0.0


def test_pump_start_refuses_a_run_that_has_not_settled():
    t, share = start_curve(stop=60e-9)
    with pytest.raises(FitError):
        fit.pump_start(t, share)


@pytest.mark.parametrize("case", ["nan", "short", "unsorted", "flat", "mismatched"])
def test_pump_start_refuses_garbled_input(case):
    t, share = start_curve()
    share = share.copy()
    if case == "nan":
        share[100] = np.nan
    elif case == "short":
        t, share = t[:1], share[:1]
    elif case == "unsorted":
        t = t.copy()
        t[[10, 11]] = t[[11, 10]]
    elif case == "flat":
        share = np.zeros_like(share)
    else:
        share = share[:-1]
    with pytest.raises(FitError):
        fit.pump_start(t, share)


def test_corner_fit_keeps_the_pump_start(tmp_path):
    start = {"icp1": {"delay": 8e-9, "tau": 19e-9, "settle": 95e-9},
             "icp2": {"delay": 7e-9, "tau": 18e-9, "settle": 91e-9}}
    corner = CornerFit(corner="tt", vdd=0.7, cscale=1.0, c1=12e-12, droop=1e-4,
                       balance_icp1_ps=None, balance_icp2_ps=None, ratios=(ratio(),),
                       pump_start=start)
    corner.save(tmp_path / "fit.json")
    loaded = CornerFit.load(tmp_path / "fit.json")
    assert loaded.pump_start == start
    gains = loaded.start_gains(30)
    assert gains.shape == (30, 2)
    # edges 0 and 1 (0 and 4 ns) fall within the dead time, edge 10 at 40 ns
    assert gains[:2] == pytest.approx(0.0)
    assert gains[10] == pytest.approx([1 - math.exp(-32 / 19), 1 - math.exp(-33 / 18)])
    with pytest.raises(FitError):
        replace(corner, pump_start={"icp1": start["icp1"]})
    with pytest.raises(FitError):
        replace(corner, pump_start={**start, "icp2": {"delay": 7e-9, "tau": -1.0, "settle": 0.0}})
    with pytest.raises(FitError):
        replace(corner, pump_start=None).start_gains(30)


# SUPPLY PUSHING

def test_pushing_known_pair():
    # 0.05 %/%: 2 % of supply either side moves the ring by 0.1 % either side of 4 GHz
    assert fit.pushing(4e9 * (1 - 0.001), 4e9 * (1 + 0.001), 0.98, 1.02) == pytest.approx(0.05, rel=1e-6)
    # a falling ring gives a negative figure, and the frequencies swapped give the sign swapped
    assert fit.pushing(4e9 * (1 + 0.001), 4e9 * (1 - 0.001), 0.98, 1.02) == pytest.approx(-0.05, rel=1e-6)
    # the same change over 4 % of supply each side is half the pushing
    assert fit.pushing(4e9 * (1 - 0.001), 4e9 * (1 + 0.001), 0.96, 1.04) == pytest.approx(0.025, rel=1e-6)


@pytest.mark.parametrize("args", [
    (4e9, 4.1e9, 1.02, 0.98), (4e9, 4.1e9, 1.0, 1.0), (0.0, 4e9, 0.98, 1.02),
    (float("nan"), 4e9, 0.98, 1.02), ("4e9", 4e9, 0.98, 1.02), (4e9, 4e9, -0.98, 1.02),
])
def test_pushing_refuses_garbled(args):
    with pytest.raises(FitError):
        fit.pushing(*args)


def test_ratio_fit_keeps_pushing(tmp_path):
    original = corner(ratios=(ratio(16, push=-0.0193), ratio(10, push=0.012)))
    original.save(tmp_path / "fit.json")
    loaded = CornerFit.load(tmp_path / "fit.json")
    assert loaded.ratio(16).pushing() == -0.0193 and loaded.ratio(10).pushing() == 0.012
    with pytest.raises(FitError):
        ratio(push=float("inf"))
    with pytest.raises(FitError):
        ratio(push="0.02")
    # a fit without pushing loads, but gives none to a deck
    with pytest.raises(FitError):
        ratio().pushing()


# LOCK DETECTOR WINDOW

PS = 1e-12


def flag_record(lag=48, lead=53):
    """A search's record: zero error, then each side bracketed to 1 ps, in the order tested."""
    errors = [0, 76, 75, 73, 69, 61, 45, 53, 49, 47, 48, -76, -75, -73, -69, -61, -45, -53, -49,
              -51, -52]
    errors = [error for error in errors if error != -53 or lead != 53]
    if lead == 53:
        errors.append(-53)
    raised = [error > 0 and error >= lag or error < 0 and -error >= lead for error in errors]
    return np.array(errors) * PS, np.array(raised)


@pytest.mark.parametrize("order", ["tested", "reversed", "sorted"])
def test_window_from_flag_record(order):
    errors, raised = flag_record(48, 53)
    index = {"tested": np.arange(errors.size), "reversed": np.arange(errors.size)[::-1],
             "sorted": np.argsort(errors)}[order]
    lag, lead = fit.quiet_window(errors[index], raised[index], resolution=1.5 * PS)
    assert lag == pytest.approx(48 * PS) and lead == pytest.approx(53 * PS)


def test_window_sides_follow_the_sign():
    # the same record with fb's sign swapped swaps the two sides
    errors, raised = flag_record(48, 53)
    lag, lead = fit.quiet_window(-errors, raised)
    assert lag == pytest.approx(53 * PS) and lead == pytest.approx(48 * PS)


def test_window_refuses_records_that_do_not_bracket():
    errors, raised = flag_record()
    # no lag error raises
    with pytest.raises(FitError):
        fit.quiet_window(errors, raised & (errors < 0))
    # every lead error raises
    with pytest.raises(FitError):
        fit.quiet_window(errors, raised | (errors < 0))
    # a quiet error above a raising one
    flipped = raised.copy()
    flipped[np.argmax(errors)] = False
    with pytest.raises(FitError):
        fit.quiet_window(errors, flipped)
    # a flag at zero error
    with pytest.raises(FitError):
        fit.quiet_window(errors, raised | (errors == 0))
    # a bracket wider than the resolution
    coarse = np.array([0, 10, 60, -10, -60]) * PS
    with pytest.raises(FitError):
        fit.quiet_window(coarse, coarse.__abs__() > 50 * PS, resolution=1.5 * PS)
    assert fit.quiet_window(coarse, np.abs(coarse) > 50 * PS) == pytest.approx((60 * PS, 60 * PS))


@pytest.mark.parametrize("case", ["short", "length", "flags", "nan", "empty"])
def test_window_refuses_garbled_record(case):
    errors, raised = flag_record()
    if case == "short":
        errors, raised = errors[:3], raised[:3]
    elif case == "length":
        raised = raised[:-1]
    elif case == "flags":
        raised = raised.astype(int)
    elif case == "nan":
        errors = errors.copy()
        errors[3] = float("nan")
    else:
        errors, raised = np.array([]), np.array([], dtype=bool)
    with pytest.raises(FitError):
        fit.quiet_window(errors, raised)


def test_corner_fit_keeps_the_window(tmp_path):
    original = corner(window_lag=48 * PS, window_lead=53 * PS)
    original.save(tmp_path / "fit.json")
    loaded = CornerFit.load(tmp_path / "fit.json")
    assert loaded.window() == (48 * PS, 53 * PS)
    with pytest.raises(FitError):
        corner().window()
    with pytest.raises(FitError):
        corner(window_lag=48 * PS).window()
    with pytest.raises(FitError):
        corner(window_lag=-48 * PS, window_lead=53 * PS)
