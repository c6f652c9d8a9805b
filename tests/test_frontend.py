import math
from pathlib import Path

import numpy as np
import pytest

import frontend
from frontend import (
    comparator_window,
    dac_current,
    decision,
    first_after,
    flip_point,
    input_noise,
    integration_time,
    level_where_equal,
    line_curve,
    line_figures,
    offset_3sigma,
    slope_at,
)
from measure import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9


# DELAY CURVES
# A binary DAC whose bits are 3% off their weights, starving stages with a fixed part:
# delay = 50 ps + k/I + k2/I^2, with uneven steps at the carries.

def binary_dac(codes=128):
    weights = np.array([1, 2, 4, 8, 16, 32, 64]) * np.array([1.03, 0.98, 1.01, 0.97, 1.02, 1.0, 0.99])
    resistance = 40e3 + 2.4e3 * np.array([sum(w for k, w in enumerate(weights) if (c >> k) & 1)
                                          for c in range(codes)])
    return 0.4 / resistance


def true_delay(current):
    return 50.0 + 1.8e-3 / current + 2.0e-9 / current ** 2


def test_curve_follows_uneven_steps():
    current = binary_dac()
    truth = true_delay(current)
    codes = frontend.COARSE_CODES
    curve = line_curve(current, codes, truth[list(codes)])
    assert np.max(np.abs(curve - truth)) < 0.05
    # the carry into bit 6 is the step that the weights make uneven
    assert np.diff(curve)[63] == pytest.approx(np.diff(truth)[63], rel=0.02)
    assert np.diff(curve)[63] < 0.9 * np.diff(curve)[62]


def test_curve_points_are_kept():
    current = binary_dac()
    truth = true_delay(current)
    codes = frontend.FINE_CODES
    curve = line_curve(current, codes, truth[list(codes)])
    assert curve[list(codes)] == pytest.approx(truth[list(codes)], abs=1e-9)


@pytest.mark.parametrize("change", ["nan", "flat", "length", "falling", "outside"])
def test_curve_refuses_garbled_input(change):
    current = binary_dac()
    codes = list(frontend.COARSE_CODES)
    delays = true_delay(current)[codes]
    if change == "nan":
        current = current.copy()
        current[5] = np.nan
    elif change == "flat":
        current = current.copy()
        current[9] = current[8]
    elif change == "length":
        delays = delays[:-1]
    elif change == "falling":
        delays = delays[::-1]
    elif change == "outside":
        codes[-1] = 128
    with pytest.raises(MeasureError):
        line_curve(current, codes, delays)


def test_line_figures_known_curve():
    curve = 20.0 + 0.5 * np.arange(128)
    curve[40] += 0.3
    fig = line_figures(curve)
    assert fig["range"] == pytest.approx(63.5)
    assert fig["step"] == pytest.approx(0.5)
    assert fig["step_max"] == pytest.approx(0.8)
    assert fig["step_min"] == pytest.approx(0.2)
    assert fig["nonmonotonic"] == 0
    curve[41] = curve[40] - 0.1
    assert line_figures(curve)["nonmonotonic"] == 1


# DAC SWEEP

def settling_wave(tau, dwell=26 * NS, codes=8, kick=1e-3):
    # the drop top - bottom steps to 0.4 V at each code change, kicked by kick, and decays back
    # each change starts 0.1 ns after its dwell boundary, as the code edge does
    t = np.arange(0, codes * dwell + 0.05 * NS, 0.05 * NS)
    index = np.clip(((t - 0.1 * NS) // dwell).astype(int), 0, codes - 1)
    since = t - index * dwell - 0.1 * NS
    bottom = 0.30 - 0.001 * index
    top = bottom + 0.4 + np.where(index > 0, kick * np.exp(-since / tau), 0.0)
    return t, top, bottom


def test_dac_current_at_settled_ends():
    t, top, bottom = settling_wave(3 * NS)
    drop = dac_current(t, top, bottom, 26 * NS, codes=8)
    assert drop == pytest.approx(np.full(8, 0.4), rel=1e-6)


def test_dac_current_extrapolates_a_slow_decay():
    # at 5 ns the drop is still 5 uV from its final value at the end of each dwell
    t, top, bottom = settling_wave(5 * NS, kick=1e-3)
    ends = (np.arange(8) + 1) * 26 * NS - 1e-12
    plain = np.interp(ends, t, top - bottom)
    assert np.max(np.abs(plain[1:] - 0.4)) > 4e-6
    drop = dac_current(t, top, bottom, 26 * NS, codes=8)
    assert np.max(np.abs(drop - 0.4)) < 0.2e-6


def test_dac_current_refuses_unsettled_or_short():
    t, top, bottom = settling_wave(12 * NS)
    with pytest.raises(MeasureError, match="not settled"):
        dac_current(t, top, bottom, 26 * NS, codes=8)
    t, top, bottom = settling_wave(3 * NS)
    keep = t < 7.5 * 26 * NS
    with pytest.raises(MeasureError, match="ends before"):
        dac_current(t[keep], top[keep], bottom[keep], 26 * NS, codes=8)


def test_dac_current_refuses_a_ringing_settle():
    t, top, bottom = settling_wave(3 * NS)
    top = top + 30e-6 * np.sin(2 * np.pi * t / (6 * NS) + 0.3)
    with pytest.raises(MeasureError):
        dac_current(t, top, bottom, 26 * NS, codes=8)


# EDGES

def test_slope_and_crossing_of_a_ramp():
    t = np.arange(0, 200 * PS, 0.5 * PS)
    v = np.clip((t - 50 * PS) * 0.02 / PS, 0, 0.7)  # 0.02 V/ps from 50 ps
    assert first_after(t, v, 0.35, 0.0) == pytest.approx(67.5 * PS)
    assert slope_at(t, v, 0.3, 0.0) == pytest.approx(0.02 / PS, rel=1e-6)
    with pytest.raises(MeasureError):
        first_after(t, v, 0.35, 100 * PS)


def test_integration_time_of_known_fall():
    t = np.arange(0, 100 * PS, 0.1 * PS)
    clk = np.clip((t - 20 * PS) * 0.07 / PS, 0, 0.7)  # mid-rail at 25 ps
    op = np.clip(0.7 - np.maximum(t - 25 * PS, 0) * 0.01 / PS, 0, 0.7)
    on = np.clip(0.7 - np.maximum(t - 25 * PS, 0) * 0.03 / PS, 0, 0.7)
    # common mode 0.7 - 0.02 V/ps: a quarter of the supply down 8.75 ps after the clock
    assert integration_time(t, clk, op, on, 0.7) == pytest.approx(8.75 * PS, rel=1e-3)


def test_balance_level_where_inputs_meet():
    x = np.linspace(0, 0.7, 701)
    dp = 10 * (x - 0.33)
    db = -3 * (x - 0.33)
    assert level_where_equal(x, dp, db) == pytest.approx(0.33, abs=1e-6)
    with pytest.raises(MeasureError):
        level_where_equal(x, dp, dp + 0.1)


# COMPARATOR

def test_flip_point_in_both_orders():
    deltas = np.array([-2.0, -1.0, 0.0, 0.5, 1.0, 2.0])
    hits = np.array([1, 1, 1, 0, 0, 0])
    assert flip_point(deltas, hits) == pytest.approx(0.25)
    assert flip_point(deltas[::-1], hits[::-1]) == pytest.approx(0.25)
    rng = np.random.default_rng(3)
    order = rng.permutation(deltas.size)
    assert flip_point(deltas[order], hits[order]) == pytest.approx(0.25)


@pytest.mark.parametrize("hits", [[0, 0, 0, 1, 1, 1], [1, 1, 1, 1, 1, 1], [1, 0, 1, 0, 0, 0], [1, 1, 2, 0, 0, 0]])
def test_flip_point_refuses_bad_decisions(hits):
    with pytest.raises(MeasureError):
        flip_point([-2.0, -1.0, 0.0, 0.5, 1.0, 2.0], hits)


def test_flip_point_refuses_nan():
    with pytest.raises(MeasureError):
        flip_point([-1.0, np.nan, 1.0], [1, 1, 0])


def test_offset_three_sigma():
    flips = np.array([0.3, -0.3, 0.1, -0.1, 0.0])
    assert offset_3sigma(flips) == pytest.approx(3 * math.sqrt(0.2 / 4))
    assert offset_3sigma(flips[::-1]) == pytest.approx(offset_3sigma(flips))
    with pytest.raises(MeasureError):
        offset_3sigma([0.4])


def test_decision_reads_falling_op():
    n = 40
    assert decision(np.linspace(0.7, 0.02, n), np.full(n, 0.69), 0.7) == 1
    assert decision(np.full(n, 0.69), np.linspace(0.7, 0.02, n), 0.7) == 0
    # still regenerating: small but growing, either sign
    growing = 0.001 * np.exp(np.linspace(0, 4, n))
    assert decision(0.35 - growing, 0.35 + growing, 0.7) == 1
    assert decision(0.35 + growing, 0.35 - growing, 0.7) == 0


def test_decision_refuses_unresolved_pair():
    n = 40
    flat = np.full(n, 0.35)
    with pytest.raises(MeasureError):
        decision(flat - 0.03, flat + 0.03, 0.7)
    with pytest.raises(MeasureError):
        decision(flat, flat + 0.001, 0.7)


# NOISE

def test_input_noise_white_and_flicker():
    f = np.geomspace(1e4, 1e12, 161)
    white = np.full(f.size, 10e-9)
    assert input_noise(f, white, 1e6, 1e10) == pytest.approx(10e-9 * math.sqrt(1e10 - 1e6), rel=1e-3)
    # 1/f power: K ln(f2/f1)
    flicker = np.sqrt(1e-10 / f)
    assert input_noise(f, flicker, 1e5, 1e9) == pytest.approx(math.sqrt(1e-10 * math.log(1e4)), rel=1e-3)


def test_input_noise_refuses_bad_band_or_density():
    f = np.geomspace(1e4, 1e12, 161)
    white = np.full(f.size, 10e-9)
    with pytest.raises(MeasureError):
        input_noise(f, white, 1e3, 1e10)
    with pytest.raises(MeasureError):
        input_noise(f, white, 1e10, 1e6)
    bad = white.copy()
    bad[3] = -1e-9
    with pytest.raises(MeasureError):
        input_noise(f, bad, 1e6, 1e10)


def test_window_is_noise_over_slope():
    # 1 mV over 0.05 V/ps is 0.02 ps
    assert comparator_window(1e-3, 0.05 / PS) == pytest.approx(0.02)
    with pytest.raises(MeasureError):
        comparator_window(1e-3, -0.05 / PS)


# frontend_noise.dat is every fourth line of the noise.dat that benches/frontend.py wrote at tt;
# frontend_noise_garbled.dat is the same with its 20th line cut short.

def test_noise_spectrum_case_reads():
    data = read_wrdata(CASES / "frontend_noise.dat", ["onoise_spectrum", "inoise_spectrum"])
    window = comparator_window(input_noise(data["time"], data["inoise_spectrum"], 1e5, 2.5e10), 0.03 / PS)
    assert 0 < window < 1


def test_garbled_noise_case_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "frontend_noise_garbled.dat", ["onoise_spectrum", "inoise_spectrum"])
