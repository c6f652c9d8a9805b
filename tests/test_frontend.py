import math
from pathlib import Path

import numpy as np
import pytest

import frontend
from frontend import (
    HANG,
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


@pytest.mark.parametrize("hits", [[0, 0, 0, 1, 1, 1], [1, 1, 1, 1, 1, 1], [1, 0, 1, 0, 0, 0],
                                  [1, 1, 2, 0, 0, 0]])
def test_flip_point_refuses_bad_decisions(hits):
    with pytest.raises(MeasureError):
        flip_point([-2.0, -1.0, 0.0, 0.5, 1.0, 2.0], hits)


def test_flip_point_refuses_nan():
    with pytest.raises(MeasureError):
        flip_point([-1.0, np.nan, 1.0], [1, 1, 0])


def test_flip_point_takes_hung_trials():
    assert flip_point([-2.0, -1.0, 0.5, 0.7, 2.0], [1, 1, HANG, HANG, 0]) == pytest.approx(0.6)
    assert flip_point([2.0, 0.7, 0.5, -1.0, -2.0], [0, HANG, HANG, 1, 1]) == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        flip_point([-2.0, -1.0, 0.5, 2.0], [1, HANG, 1, 0])
    with pytest.raises(MeasureError):
        flip_point([-2.0, -1.0, 0.5, 2.0], [1, 0, HANG, 0])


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
    assert decision(flat - 0.03, flat + 0.03, 0.7, hang=True) == HANG
    assert decision(np.linspace(0.7, 0.02, n), np.full(n, 0.69), 0.7, hang=True) == 1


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


# CLOCK EDGES

def test_d_edges_toggle_around_the_rise():
    p = frontend.OUT_PERIOD
    one = frontend.d_edges(500 * PS, history=1)
    assert [t for t, _ in one] == pytest.approx([500 * PS - p / 2, 500 * PS, 500 * PS + p / 2])
    assert [level for _, level in one] == [0, 1, 0]
    two = frontend.d_edges(800 * PS, history=2)
    assert [level for _, level in two] == [0, 1, 0, 1, 0]
    assert two[2][0] == pytest.approx(800 * PS - p / 2)
    assert np.diff([t for t, _ in two]) == pytest.approx(np.full(4, p / 2))
    with pytest.raises(ValueError):
        frontend.d_edges(800 * PS, history=0)


def test_fall_ramp_of_known_edge():
    t = np.arange(0, 300 * PS, 0.5 * PS)
    # rise at 20 ps (ignored), fall from 100 ps over 60 ps full swing
    v = np.clip((t - 20 * PS) * 0.07 / PS, 0, 0.7) - np.clip((t - 100 * PS) * 0.7 / (60 * PS), 0, 0.7)
    assert frontend.fall_ramp(t, v, 0.7, 0.0) == pytest.approx(60 * PS, rel=1e-3)
    with pytest.raises(MeasureError):
        frontend.fall_ramp(t, v, 0.7, 200 * PS)


def test_rising_slopes_of_each_edge():
    t = np.arange(0, 1000 * PS, 0.5 * PS)
    # 250 ps clock, rises of 0.02 then 0.04 V/ps alternately
    v = np.zeros_like(t)
    for k, start in enumerate(np.arange(0, 1000, 250) * PS):
        rate = 0.02 if k % 2 == 0 else 0.04
        v = np.where(t >= start, np.clip((t - start) * rate / PS, 0, 0.7), v)
        v = np.where(t >= start + 125 * PS, 0.0, v)
    slopes = frontend.rising_slopes(t, v, 0.33, 0.0)
    assert slopes * PS == pytest.approx([0.02, 0.04, 0.02, 0.04], rel=1e-6)
    with pytest.raises(MeasureError):
        frontend.rising_slopes(t, v, 0.33, 600 * PS)


# OFFSET SEARCH
# A fake round stands for the trial decks: every (cell, code) has a known flip at the pins and
# each code a known skew from source to pin offsets; q is high below the flip.

class FakeBench:
    netlist = ".subckt edge_cmp d clk q vdd vss\nNa q d vss vss nmos_slvt nfin=1 l=20n\n.ends edge_cmp\n"
    cells_text = []


def fake_round(flips, skew):
    def round_(bench, cells, offsets_ps, tag, history=1):
        deltas = np.array([off + skew[code] for (_, code), off in zip(cells, offsets_ps)])
        highs = np.array([int(d < flips[cell]) for cell, d in zip(cells, deltas)])
        n = len(cells)
        return deltas, highs, np.full(n, 6e-12), np.full(n, 0.02e12), np.full(n, 0.05e12)
    return round_


@pytest.mark.parametrize("codes", [(127, 0), (0, 127)])
def test_offset_search_finds_known_flips(monkeypatch, codes):
    seeds = (1, 2, 3)
    skew = {127: 10.2, 0: 20.5}
    nominal = {127: 3.1, 0: -1.7}
    shift = {1: 0.4, 2: -0.9, 3: 1.3}
    flips = {("edge_cmp", c): nominal[c] for c in codes}
    flips.update({(f"edge_cmp_s{s}", c): nominal[c] + shift[s] * (1 if c == 127 else 0.5)
                  for s in seeds for c in codes})
    monkeypatch.setattr(frontend, "offset_round", fake_round(flips, skew))
    per_code, slope = frontend.measure_offsets(FakeBench(), seeds=seeds, codes=codes)
    resolution = 2 * frontend.NARROW_PS / 2 ** frontend.ROUNDS
    for c in codes:
        assert per_code[c]["flip"] == pytest.approx(nominal[c], abs=resolution)
        scale = 1 if c == 127 else 0.5
        assert per_code[c]["offsets"] == pytest.approx([shift[s] * scale for s in seeds], abs=resolution)
    assert slope == pytest.approx(0.02e12)
    assert per_code[codes[0]]["clock_slope"] == pytest.approx(0.05e12)


@pytest.mark.parametrize("far", [3.0, -5.5])
def test_offset_search_goes_beyond_the_narrow_bracket(monkeypatch, far):
    flips = {("edge_cmp", 127): 0.0, ("edge_cmp", 0): 0.0, ("edge_cmp_s1", 127): far,
             ("edge_cmp_s1", 0): 0.3}
    monkeypatch.setattr(frontend, "offset_round", fake_round(flips, {127: 1.0, 0: -2.0}))
    per_code, _ = frontend.measure_offsets(FakeBench(), seeds=(1,))
    assert per_code[127]["offsets"][0] == pytest.approx(far, abs=0.25)
    assert per_code[0]["offsets"][0] == pytest.approx(0.3, abs=0.25)


def test_offset_search_fails_far_outside(monkeypatch):
    flips = {("edge_cmp", 127): 0.0, ("edge_cmp", 0): 0.0, ("edge_cmp_s1", 127): 12.0,
             ("edge_cmp_s1", 0): 0.0}
    monkeypatch.setattr(frontend, "offset_round", fake_round(flips, {127: 0.0, 0: 0.0}))
    with pytest.raises(MeasureError):
        frontend.measure_offsets(FakeBench(), seeds=(1,))


def per_code_case(slow_offsets, fast_offsets):
    return {127: {"flip": 2.0, "offsets": np.array(slow_offsets)},
            0: {"flip": -1.0, "offsets": np.array(fast_offsets)}}


@pytest.mark.parametrize("wide", ["slow", "fast"])
def test_offset_figures_take_the_wider_code(wide):
    narrow, broad = [0.1, -0.1, 0.05, -0.05], [0.4, -0.4, 0.2, -0.2]
    case = per_code_case(broad, narrow) if wide == "slow" else per_code_case(narrow, broad)
    fig = frontend.offset_figures(case)
    assert fig["comparator_offset_ps"] == pytest.approx(offset_3sigma(broad))
    assert fig["comparator_offsets_ps"] == pytest.approx(broad)
    assert fig["comparator_offset_code"] == (127 if wide == "slow" else 0)
    assert fig["comparator_flip_nominal_ps"] == pytest.approx(2.0 if wide == "slow" else -1.0)
    assert fig["comparator_flip_slow_ps"] == pytest.approx(2.0)
    assert fig["comparator_flip_fast_ps"] == pytest.approx(-1.0)


def test_offset_figures_refuse_a_missing_code():
    with pytest.raises(KeyError):
        frontend.offset_figures({127: {"flip": 2.0, "offsets": np.zeros(4)}})


# CLOCK OUTPUT BLOCKS

def stub_env(tmp_path, blocks):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {b} a b\n.ends {b}\n" for b in blocks))
    return frontend.spice_run.Env(header=tmp_path / "header.sp", netlist=netlist, workdir=tmp_path,
                                  vdd=0.7, corner="tt", process="tt", rscale=1.0, cscale=1.0,
                                  cwire=1.5e-16)


def test_d2s_from_netlist_or_repository(tmp_path):
    lines = ["coarse_dly", "vcdl", "edge_cmp"]
    own = frontend.Bench(stub_env(tmp_path, lines + ["d2s", "div2"]), tmp_path / "a")
    assert own.out_from_netlist and own.out_blocks is None
    repo = frontend.Bench(stub_env(tmp_path, lines), tmp_path / "b")
    assert not repo.out_from_netlist
    text = repo.out_blocks.read_text()
    assert ".subckt d2s" in text and ".subckt div2" in text


def test_bench_refuses_a_netlist_without_the_comparator(tmp_path):
    with pytest.raises(frontend.SimError):
        frontend.Bench(stub_env(tmp_path, ["coarse_dly", "vcdl"]), tmp_path / "c")
