import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import kick
import vco
from measure import MeasureError

BENCHES = Path(__file__).resolve().parent.parent / "benches"
PS = 1e-12
NS = 1e-9
VDD = 0.7


# SYNTHETIC RUNS

def ring_data(t, cycles, **extra):
    """Run data whose differential ring phase p3 - n3 has rising zero crossings at whole cycles."""
    wave = 0.1 * np.sin(2 * np.pi * cycles)
    return {"time": t, "p3": 0.5 + wave, "n3": 0.5 - wave, **extra}


def chain_run(half_period=2, fb_period=10, f_ring=4e9, latency=37 * PS, stop=8 * NS):
    t = np.arange(0, stop, 0.5 * PS)
    cycles = f_ring * t
    delayed = f_ring * (t - latency)
    # Dividers idle in reset until the release, then rise where the delayed ring count reaches a
    # multiple of their ratio.
    q = np.where(t > vco.RELEASE, np.where(np.mod(delayed, half_period) < 0.5 * half_period, VDD, 0.0), 0.0)
    fb = np.where(t > vco.RELEASE, np.where(np.mod(delayed, fb_period) < fb_period - 2, VDD, 0.0), VDD)
    return ring_data(t, cycles, q=q, fb=fb)


def fm_edges(f0, depth, start, freq, t0, t1, theta=0.0, drift=0.0):
    """Rising edges of a clock at f0 (1 + drift (t - t0) + depth sin(2 pi freq (t - start) + theta))."""
    t = np.arange(t0, t1, 0.1 * PS)
    cycles = (f0 * (t - t0) + 0.5 * f0 * drift * (t - t0) ** 2
              - f0 * depth / (2 * np.pi * freq) * np.cos(2 * np.pi * freq * (t - start) + theta))
    cycles -= cycles[0]
    whole = np.arange(1, np.floor(cycles[-1]))
    return np.interp(whole, cycles, t)


# NETLIST CHECK

FULL = "\n".join(f".subckt {block} a b vdd vss\n.ends" for block in vco.BLOCKS + vco.CHAIN_BLOCKS)


def test_full_netlist_has_every_block():
    assert vco.missing_blocks(FULL) == []
    assert vco.missing_blocks(FULL, vco.CHAIN_BLOCKS) == []


def test_missing_block_is_named():
    text = FULL.replace(".subckt div58 ", "* .subckt div58 ").replace(".subckt hold ", "Xhold ")
    assert vco.missing_blocks(text, vco.BLOCKS + vco.CHAIN_BLOCKS) == ["hold", "div58"]


def test_instance_is_not_a_definition():
    text = FULL.replace(".subckt div2 a b vdd vss", "Xdiv2 a b vdd vss div2")
    assert vco.missing_blocks(text) == ["div2"]


@pytest.mark.parametrize("bench, block", [("vco.py", "div58"), ("vco.py", "div2"), ("kick.py", "hold")])
def test_bench_without_a_block_exits_with_message(tmp_path, bench, block):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FULL.replace(f".subckt {block} ", f".subckt {block}x "))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.7", SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt",
               SIGNOFF_RSCALE="1", SIGNOFF_CSCALE="1", SIGNOFF_CWIRE="0.15e-15")
    result = subprocess.run([sys.executable, str(BENCHES / bench)], env=env, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 1
    assert f"lacks {block}," in result.stderr
    assert "=" not in result.stdout


def test_oscillator_refuses_a_netlist_without_hold(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FULL.replace(".subckt hold ", ".subckt hold2 "))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in (("VDD", "0.7"), ("CORNER", "tt"), ("PROCESS", "tt"), ("RSCALE", "1"),
                        ("CSCALE", "1"), ("CWIRE", "0.15e-15")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(vco.BenchError, match="lacks hold"):
        vco.Oscillator()


@pytest.mark.parametrize("divider", [False, True])
@pytest.mark.parametrize("wake", [False, True])
def test_deck_uses_the_real_blocks(divider, wake):
    text = vco.deck("x", 0.35, 5, 1.0, False, 5e-9, 2e-12, "h.spice", "n.spice", wake=wake,
                    divider=divider)
    lines = text.splitlines()
    assert "Xhold vctrl en 0 vdd 0 hold" in lines
    assert "Xdiv2 clk rst q vdd 0 div2" in lines
    assert ("Xdiv58 q rst s0 s1 fb vdd 0 div58" in lines) == divider
    assert ("v(fb)" in text) == divider
    assert not any(line.startswith("C1 ") for line in lines)
    # band 5 is b0 and b2 high, sel 0 is both select lines low
    assert "Vb0 b0 0 dc {1*vdd*1.0}" in lines and "Vb1 b1 0 dc {0*vdd*1.0}" in lines
    if divider:
        assert "Vs0 s0 0 dc {0*vdd*1.0}" in lines and "Vs1 s1 0 dc {0*vdd*1.0}" in lines


def test_dividers_stay_in_reset_through_wake():
    assert "Vrst rstx 0 dc {vdd*1.0}" in vco.deck("x", 0.35, 0, 1.0, False, 5e-9, 2e-12, "h", "n",
                                                  wake=True)


def test_band_step_for_the_drift_run():
    text = vco.deck("x", 0.35, 0, 1.0, False, 5e-9, 2e-12, "h", "n", band_from=7)
    lines = text.splitlines()
    # every bit falls from vdd to 0 at the switch
    for bit in range(3):
        assert (f"Vb{bit} b{bit} 0 pwl(0 {{1*vdd*1.0}} 1.0000e-09 {{1*vdd*1.0}} 1.0250e-09 {{0*vdd*1.0}})"
                in lines)
    # band 6 to band 1 steps b0 up and b1 and b2 down
    lines = vco.deck("x", 0.35, 1, 1.0, False, 5e-9, 2e-12, "h", "n", band_from=6).splitlines()
    assert "Vb0 b0 0 pwl(0 {0*vdd*1.0} 1.0000e-09 {0*vdd*1.0} 1.0250e-09 {1*vdd*1.0})" in lines
    assert "Vb2 b2 0 pwl(0 {1*vdd*1.0} 1.0000e-09 {1*vdd*1.0} 1.0250e-09 {0*vdd*1.0})" in lines


# DIVIDER RATIO

def test_ring_periods_count_exactly():
    ring = np.arange(200) * 100 * PS
    fb = ring[5::10][:10] + 37 * PS
    assert np.allclose(vco.ring_periods(ring, fb), 10, atol=1e-9)


def test_ring_periods_follow_a_drifting_ring():
    # period grows 20% over the run, fb still every tenth ring edge plus a fixed delay
    ring = np.cumsum(np.linspace(80, 96, 300)) * PS
    fb = ring[3:280:10] + 20 * PS
    periods = vco.ring_periods(ring, fb)
    assert periods.size == 27
    assert np.all(np.abs(periods - 10) < 0.01)
    assert not vco.divide_fault(ring, fb, 10)


def test_correct_chain_passes():
    ring = np.arange(100) * 80 * PS
    assert not vco.divide_fault(ring, ring[7:60:10] + 30 * PS, 10)


@pytest.mark.parametrize("fb_step, ratio", [(20, 10), (10, 20), (5, 10), (9, 10), (11, 10), (12, 10)])
def test_wrong_ratio_is_a_fault(fb_step, ratio):
    ring = np.arange(200) * 80 * PS
    assert vco.divide_fault(ring, ring[7:150:fb_step] + 30 * PS, ratio)


def test_half_period_slip_is_a_fault():
    ring = np.arange(100) * 80 * PS
    fb = ring[7:60:10] + 30 * PS
    fb[2:] += 40 * PS
    assert vco.divide_fault(ring, fb, 10)


@pytest.mark.parametrize("index", [[5, 14, 24, 34], [5, 15, 25, 34], [5, 15, 24, 34]])
def test_one_wrong_period_among_good_ones_is_a_fault(index):
    ring = np.arange(100) * 80 * PS
    assert vco.divide_fault(ring, ring[index] + 30 * PS, 10)


@pytest.mark.parametrize("count", [0, 1])
def test_too_few_output_edges_is_a_fault(count):
    ring = np.arange(100) * 80 * PS
    assert vco.divide_fault(ring, ring[5:5 + count] + 30 * PS, 10)


@pytest.mark.parametrize("ratio", [10.0, True, 0, -10, "10", None])
def test_garbled_ratio_fails(ratio):
    ring = np.arange(100) * 80 * PS
    with pytest.raises(MeasureError):
        vco.divide_fault(ring, ring[5:90:10], ratio)


@pytest.mark.parametrize("fb", [
    [1 * NS, 0.5 * NS, 2 * NS],  # not increasing
    [0.5 * NS, np.nan, 2 * NS],
    [-1 * NS, 0.5 * NS],  # before the first ring edge
    [0.5 * NS, 20 * NS],  # after the last ring edge
    None,
    "edges",
])
def test_garbled_output_edges_fail(fb):
    ring = np.arange(100) * 80 * PS
    with pytest.raises(MeasureError):
        vco.divide_fault(ring, fb, 10)


@pytest.mark.parametrize("ring", [None, [1e-9], [2e-9, 1e-9, 3e-9], [np.inf, 1e-9]])
def test_garbled_ring_edges_fail(ring):
    with pytest.raises(MeasureError):
        vco.ring_periods(ring, [1.5e-9, 2.5e-9])


def test_chain_run_passes():
    assert vco.chain_faults(chain_run(), VDD) == (False, False)


def test_chain_run_wrong_fb_ratio():
    assert vco.chain_faults(chain_run(fb_period=12), VDD) == (False, True)


def test_chain_run_div2_toggling_every_edge():
    assert vco.chain_faults(chain_run(half_period=1), VDD) == (True, False)


def test_chain_run_stalled_fb():
    data = chain_run()
    data["fb"] = np.full_like(data["fb"], VDD)
    assert vco.chain_faults(data, VDD) == (False, True)


def test_chain_run_without_fb_fails():
    data = chain_run()
    del data["fb"]
    with pytest.raises(KeyError):
        vco.chain_faults(data, VDD)


# RIPPLE PUSHING FIT

@pytest.mark.parametrize("depth", [7e-4, 1.4e-3])
@pytest.mark.parametrize("theta", [0.0, 1.3, np.pi])
def test_ripple_fit_recovers_depth(depth, theta):
    edges = fm_edges(4e9, depth, 1.5 * NS, 100e6, 6.5 * NS, 21.5 * NS, theta)
    assert vco.ripple_fit(edges, 1.5 * NS, 100e6) == pytest.approx(depth, rel=0.01)


def test_ripple_fit_ignores_slow_drift():
    edges = fm_edges(2.5e9, 1e-3, 1.5 * NS, 100e6, 6.5 * NS, 21.5 * NS, drift=2e6)
    assert vco.ripple_fit(edges, 1.5 * NS, 100e6) == pytest.approx(1e-3, rel=0.02)


@pytest.mark.parametrize("f0", [2.5e9, 4e9])
def test_ripple_fit_over_the_bench_window(f0):
    # one ripple period and a little more, with drift, as the bench runs it
    start = vco.RIPPLE_START
    stop = start + vco.RIPPLE_PERIODS / vco.RIPPLE_FREQ
    # fm_edges leaves out the last whole cycle, which the run keeps
    edges = fm_edges(f0, 1e-3, start, 100e6, start + 0.5 / 100e6, stop + 1 / f0, theta=0.7, drift=2e6)
    assert edges[-1] < stop
    assert vco.ripple_fit(edges, start, 100e6) == pytest.approx(1e-3, rel=0.02)
    assert vco.ripple_fit(edges, start, 100e6) != pytest.approx(5e-4, rel=0.1)


def test_ripple_fit_of_a_clean_clock_is_zero():
    edges = np.arange(6.5 * NS, 21.5 * NS, 250 * PS)
    assert vco.ripple_fit(edges, 1.5 * NS, 100e6) < 1e-9


def test_ripple_pushing_from_run_data():
    # 0.1 %/% of pushing is a frequency depth of 0.1 x (5 mV / 0.7 V)
    depth = 0.1 * vco.RIPPLE_PEAK / VDD
    stop = vco.RIPPLE_START + vco.RIPPLE_PERIODS / vco.RIPPLE_FREQ
    t = np.arange(0, stop, 0.5 * PS)
    f0 = 4e9
    cycles = f0 * t - f0 * depth / (2 * np.pi * vco.RIPPLE_FREQ) * np.cos(
        2 * np.pi * vco.RIPPLE_FREQ * (t - vco.RIPPLE_START))
    assert vco.ripple_pushing(ring_data(t, cycles), VDD) == pytest.approx(0.1, rel=0.01)


@pytest.mark.parametrize("edges", [
    np.arange(7) * 250 * PS,  # too few
    np.arange(6.5 * NS, 12 * NS, 250 * PS),  # less than one ripple period
    np.r_[np.arange(6.5 * NS, 21.5 * NS, 250 * PS), np.nan],
    np.arange(21.5 * NS, 6.5 * NS, -250 * PS),
    None,
])
def test_ripple_fit_rejects_bad_edges(edges):
    with pytest.raises(MeasureError):
        vco.ripple_fit(edges, 1.5 * NS, 100e6)


# WAKE SETTLING

@pytest.mark.parametrize("sign", [1, -1])
def test_settled_edge(sign):
    # periods 10% off at first, decaying by e every three periods: off the 1% band until period 7
    period = 250 * PS * (1 + sign * 0.1 * np.exp(-np.arange(30) / 3))
    edges = 1 * NS + np.concatenate([[0.0], np.cumsum(period)])
    assert vco.settled_edge(edges) == edges[7]


def test_settled_from_the_first_edge():
    edges = 1 * NS + np.arange(20) * 250 * PS
    assert vco.settled_edge(edges) == edges[0]


def test_unsettled_ring_fails():
    period = 250 * PS * (1 + 0.05 * (-1) ** np.arange(20))
    edges = np.concatenate([[0.0], np.cumsum(period)])
    with pytest.raises(MeasureError):
        vco.settled_edge(edges)


@pytest.mark.parametrize("edges", [np.arange(5) * 1e-10, [1e-9, np.nan, 2e-9] * 3, None])
def test_settled_edge_rejects_bad_edges(edges):
    with pytest.raises(MeasureError):
        vco.settled_edge(edges)


# OPERATING POINT SEARCH

# f = 4 GHz sits at mid-span of (2, 8) GHz and 41.5% up the span of (3, 6) GHz.
WIDE = (2e9, 8e9)
NARROW = (3e9, 6e9)


@pytest.mark.parametrize("table, band", [([WIDE, NARROW], 0), ([NARROW, WIDE], 1)])
def test_band_nearest_mid_span(table, band):
    chosen, dv = vco.band_guess(table, 4e9)
    assert chosen == band
    assert dv == pytest.approx(0.35, abs=1e-12)


def test_band_guess_log_interpolates():
    _, dv = vco.band_guess([NARROW], 4e9)
    assert dv == pytest.approx(0.25 + 0.2 * np.log(4 / 3) / np.log(2), abs=1e-12)


def test_band_guess_skips_bands_that_miss():
    chosen, _ = vco.band_guess([(5e9, 9e9), NARROW, (1e9, 3.9e9)], 4e9)
    assert chosen == 1


def test_no_band_reaches_the_target():
    with pytest.raises(vco.BenchError):
        vco.band_guess([(1e9, 2e9), (2.5e9, 3.5e9)], 4e9)


@pytest.mark.parametrize("table", [[[2e9, np.nan]], [[2e9, 8e9, 1e9]], [[0, 8e9]], [2e9, 8e9]])
def test_garbled_band_table_fails(table):
    with pytest.raises(MeasureError):
        vco.band_guess(table, 4e9)


# NEXT BAND GUESS

# Periods 200 and 250 ps at the slow end, 100 and 120 ps at the fast end.
TWO_BANDS = [(5e9, 10e9), (4e9, 1 / 120e-12)]


def test_next_band_extrapolates_the_last_step():
    slow, fast = vco.next_band_guess(TWO_BANDS, 1)
    assert 1 / slow == pytest.approx(250e-12 + 1.1 * 50e-12, rel=1e-12)
    assert 1 / fast == pytest.approx(120e-12 + 1.1 * 20e-12, rel=1e-12)


def test_next_band_uses_the_last_two_bands():
    # A step taken from bands 0 and 1 (50 ps) instead of 1 and 2 (100 ps) lands elsewhere.
    table = TWO_BANDS + [(1 / 350e-12, 1 / 200e-12)]
    slow, fast = vco.next_band_guess(table, 2)
    assert 1 / slow == pytest.approx(350e-12 + 1.1 * 100e-12, rel=1e-12)
    assert 1 / fast == pytest.approx(200e-12 + 1.1 * 80e-12, rel=1e-12)


def test_next_band_from_band_0_takes_the_ratio():
    slow, fast = vco.next_band_guess(TWO_BANDS, 0)
    assert (slow, fast) == pytest.approx((0.80 * 5e9, 0.80 * 10e9), rel=1e-12)


def test_next_band_falls_back_where_the_ring_does_not_slow():
    # Fast end: band 1 runs faster than band 0, so its step is no guide.
    slow, fast = vco.next_band_guess([(5e9, 8e9), (4e9, 9e9)], 1)
    assert 1 / slow == pytest.approx(250e-12 + 1.1 * 50e-12, rel=1e-12)
    assert fast == pytest.approx(0.80 * 9e9, rel=1e-12)


def read_bands():
    rows = (Path(__file__).parent / "cases/vco_bands.csv").read_text().split()[1:]
    tables = {}
    for row in rows:
        corner, band, slow, fast = row.split(",")
        tables.setdefault(corner, []).append((float(slow) * 1e9, float(fast) * 1e9))
    return tables


# Bands measured at tt, ss and ff: every guess leaves the divider run long enough.
@pytest.mark.parametrize("corner, table", sorted(read_bands().items()))
def test_next_band_guess_holds_two_fb_periods(corner, table):
    table = np.array(table)
    for band in range(len(table) - 1):
        guess = np.array(vco.next_band_guess(table, band))
        held = vco.FB_PERIODS * table[band + 1] / guess
        assert np.all(held >= vco.FB_NEEDED), (corner, band, held)
        assert np.all(held < 1.1 * vco.FB_NEEDED), (corner, band, held)


@pytest.mark.parametrize("table, band", [
    ([(5e9, np.nan), (4e9, 8e9)], 1), ([(5e9, 9e9), (-4e9, 8e9)], 1), (TWO_BANDS, 2),
    (TWO_BANDS, -1), ([5e9, 9e9], 0), ([(5e9, 9e9, 1e9)], 0)])
def test_garbled_next_band_input_fails(table, band):
    with pytest.raises(MeasureError):
        vco.next_band_guess(table, band)


# The known points bend, so a step from any but the nearest bracket lands elsewhere.
@pytest.mark.parametrize("known", [
    [(0.25, 2e9), (0.45, 6e9), (0.30, 3.5e9), (0.40, 4.5e9)],
    [(0.40, 4.5e9), (0.30, 3.5e9), (0.45, 6e9), (0.25, 2e9)],
])
def test_secant_uses_the_nearest_bracket(known):
    assert vco.next_control(known, 4e9) == pytest.approx(0.35, abs=1e-12)
    assert vco.next_control(known, 4.25e9) == pytest.approx(0.375, abs=1e-12)


def test_secant_with_falling_frequency():
    known = [(0.25, 6e9), (0.45, 2e9)]
    assert vco.next_control(known, 5e9) == pytest.approx(0.30, abs=1e-12)


def test_secant_without_bracket_fails():
    with pytest.raises(MeasureError):
        vco.next_control([(0.25, 2e9), (0.45, 3e9)], 4e9)


# log f rises by 8 /V less 20 /V^2 from 2 GHz at 0.25 V
SLOPE, BEND = 8.0, 20.0


def log_quadratic(dv):
    return 2e9 * np.exp(SLOPE * (dv - 0.25) - BEND * (dv - 0.25) ** 2)


def quadratic_root(f):
    return 0.25 + (SLOPE - np.sqrt(SLOPE ** 2 - 4 * BEND * np.log(f / 2e9))) / (2 * BEND)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("target", [3.0e9, 4.0e9])
def test_curve_hits_a_log_quadratic_exactly(order, target):
    known = [(dv, log_quadratic(dv)) for dv in (0.25, 0.45, 0.35)][::order]
    exact = quadratic_root(target)
    assert vco.curve_control(known, target) == pytest.approx(exact, abs=1e-9)
    # the secant alone lands well away
    assert abs(vco.next_control(known, target) - exact) > 1e-3


def test_curve_falls_back_to_secant_with_two_points():
    known = [(0.25, 6e9), (0.45, 2e9)]
    assert vco.curve_control(known, 5e9) == pytest.approx(0.30, abs=1e-12)


def test_curve_with_falling_frequency():
    known = [(dv, log_quadratic(0.7 - dv)) for dv in (0.25, 0.45, 0.39)]
    exact = 0.7 - quadratic_root(3e9)
    assert vco.curve_control(known, 3e9) == pytest.approx(exact, abs=1e-9)


def test_curve_without_bracket_fails():
    with pytest.raises(MeasureError):
        vco.curve_control([(0.25, 2e9), (0.45, 3e9), (0.35, 2.5e9)], 4e9)


class CurveOscillator:
    """Stand-in for vco.Oscillator whose band 0 follows log_quadratic and band 1 runs 10% slower."""

    def __init__(self):
        self.calls = []

    def frequency(self, name, dv, band, f_guess):
        self.calls.append((name, dv, band))
        f = log_quadratic(dv) * (1.0, 0.9)[band]
        return f, {"name": name}, np.array([0.0, 1 / f])


def test_operating_point_search_keeps_points():
    table = np.array([[log_quadratic(dv) for dv in vco.SPAN], [0.9 * log_quadratic(dv) for dv in vco.SPAN]])
    osc = CurveOscillator()
    points = {}
    band, dv, f, *_ = vco.operating_point(osc, 3.5, table, points)
    assert (band, f) == (0, pytest.approx(3.5e9, rel=0.01))
    assert len(osc.calls) == 2
    assert len(points[0]) == 4
    # with the first search's points the next target in the band is hit in one run
    band, dv, f, *_ = vco.operating_point(osc, 3.3, table, points)
    assert (band, f) == (0, pytest.approx(3.3e9, rel=1e-6))
    assert len(osc.calls) == 3 and len(points[0]) == 5


def test_operating_point_borrows_the_shape_of_band_0():
    table = np.array([[log_quadratic(dv) for dv in vco.SPAN], [0.9 * log_quadratic(dv) for dv in vco.SPAN]])
    osc = CurveOscillator()
    points = {0: [(vco.SPAN[0], table[0, 0]), (vco.SPAN[1], table[0, 1]), (0.35, log_quadratic(0.35))]}
    # 2.6 GHz lies nearest mid-span in band 1, which has only its two ends
    band, dv, f, *_ = vco.operating_point(osc, 2.6, table, points)
    assert (band, f) == (1, pytest.approx(2.6e9, rel=1e-6))
    assert len(osc.calls) == 1
    assert len(points[0]) == 3


def test_borrowed_points_follow_the_offset():
    table = np.array([[2e9, 8e9], [1e9, 6e9]])
    moved = vco.borrowed_points([(0.25, 2e9), (0.35, 4e9), (0.45, 8e9)], table, 1)
    # offset is log(1/2) at the slow end and log(3/4) at the fast end, halfway at 0.35
    assert moved == [(0.35, pytest.approx(4e9 * np.sqrt(0.5 * 0.75)))]


# BAND 0 DRIFT

def drifting_edges(ppm_per_ns, t0=10 * NS, t1=130 * NS, f0=4e9):
    """Rising edges of a clock whose period grows linearly in time by ppm_per_ns."""
    rate = ppm_per_ns * 1e-6 / 1e-9
    edges = [t0]
    while edges[-1] < t1:
        edges.append(edges[-1] + (1 + rate * (edges[-1] - t0)) / f0)
    return np.array(edges)


@pytest.mark.parametrize("ppm", [0.05, 0.5, -0.3, 20.0])
def test_drift_recovers_a_linear_slope_and_sign(ppm):
    edges = drifting_edges(ppm)
    # the period at mid-window is 1 + rate (t - t0) times the first, so the slope per mean period
    # is a little under the rate
    mean = 1 + ppm * 1e-6 * (vco.DRIFT_WINDOW / 2 + 50 * NS - 10 * NS) / 1e-9
    assert vco.period_drift(edges, 50 * NS, vco.DRIFT_WINDOW) == pytest.approx(ppm / mean, rel=2e-3)


def test_drift_of_a_steady_clock_is_zero():
    edges = 10 * NS + np.arange(500) / 4e9
    assert abs(vco.period_drift(edges, 20 * NS, vco.DRIFT_WINDOW)) < 1e-6


def test_drift_reads_only_its_window():
    # a fast settle before the window and a steady ring inside it
    early = drifting_edges(200.0, t0=0.0, t1=20 * NS)
    steady = early[-1] + np.arange(1, 400) * (early[-1] - early[-2])
    edges = np.concatenate([early, steady])
    assert abs(vco.period_drift(edges, 30 * NS, vco.DRIFT_WINDOW)) < 1e-6
    assert vco.period_drift(edges, 5 * NS, vco.DRIFT_WINDOW) > 1.0


@pytest.mark.parametrize("end", [50 * NS, 70 * NS, 99 * NS])
def test_drift_record_short_of_the_window_fails(end):
    edges = drifting_edges(0.1, t1=end)
    with pytest.raises(MeasureError):
        vco.period_drift(edges, 50 * NS, vco.DRIFT_WINDOW)


def test_drift_record_starting_late_fails():
    edges = drifting_edges(0.1, t0=60 * NS)
    with pytest.raises(MeasureError):
        vco.period_drift(edges, 50 * NS, vco.DRIFT_WINDOW)


@pytest.mark.parametrize("edges", [[], [1e-9], [3e-9, 2e-9, 4e-9], [1e-9, np.nan, 3e-9], "edges"])
def test_drift_garbled_edges_fail(edges):
    with pytest.raises(MeasureError):
        vco.period_drift(edges, 0.0, vco.DRIFT_WINDOW)


def test_drift_with_too_few_edges_fails():
    edges = 50 * NS + np.arange(0, 51 * NS, 5 * NS)
    with pytest.raises(MeasureError):
        vco.period_drift(edges, 50 * NS, vco.DRIFT_WINDOW)


def sampled_sine(f0=4e9, step=5 * PS, stop=20 * NS, seed=3):
    # samples at an uneven step, as a simulator's, about a sine whose rising zeros are whole periods
    rng = np.random.default_rng(seed)
    t = np.cumsum(np.concatenate([[0.0], step * rng.uniform(0.6, 1.0, int(stop / step / 0.6))]))
    t = t[t < stop]
    return t, 0.2 * np.sin(2 * np.pi * f0 * t)


def test_cubic_edges_land_on_the_zeros():
    t, v = sampled_sine()
    edges = vco.cubic_edges(t, v)
    whole = np.round(edges * 4e9)
    assert edges.size == 79 and np.all(np.diff(whole) == 1)
    assert np.max(np.abs(edges - whole / 4e9)) < 1e-4 * PS
    # linear interpolation misses by far more at the same samples
    linear = vco.measure.crossings(t, v, 0.0, "rise")
    assert np.max(np.abs(linear - np.round(linear * 4e9) / 4e9)) > 1e-3 * PS


def test_cubic_edges_take_rising_edges_only():
    t, v = sampled_sine()
    falling = vco.cubic_edges(t, -v)
    assert np.allclose(falling * 4e9 - 0.5, np.round(falling * 4e9 - 0.5), atol=1e-6)


def test_cubic_edges_keep_the_later_of_a_repeated_sample():
    t, v = sampled_sine()
    t = np.insert(t, 100, t[100])
    v = np.insert(v, 100, v[100])
    assert vco.cubic_edges(t, v) == pytest.approx(vco.cubic_edges(*sampled_sine()), abs=1e-4 * PS)


@pytest.mark.parametrize("case", ["backwards", "sizes", "short", "nan"])
def test_cubic_edges_garbled_input_fails(case):
    t, v = sampled_sine()
    if case == "backwards":
        t[50], t[51] = t[51], t[50]
    elif case == "sizes":
        v = v[:-1]
    elif case == "short":
        t, v = t[:3], v[:3]
    else:
        v[10] = np.nan
    with pytest.raises(MeasureError):
        vco.cubic_edges(t, v)


def test_drift_control_inside_and_outside_band_0():
    known = [(dv, log_quadratic(dv)) for dv in (vco.SPAN[0], vco.SPAN[1], 0.35)]
    assert vco.drift_control(known, 4e9) == pytest.approx(quadratic_root(4e9), abs=1e-9)
    # a band 0 that starts above the target is held at the slow end, one that ends below it at the fast end
    assert vco.drift_control(known, 1e9) == vco.SPAN[0]
    assert vco.drift_control(known, 20e9) == vco.SPAN[1]


# DEVICE COUNT AND STEP COST

NETLIST = """.subckt inv a y vdd vss
Nm1 y a vdd vdd pmos_lvt nfin=2 l=20n
Nm2 y a vss vss nmos_lvt nfin=1 l=20n
Cw_y y vss {cwire}
.ends
.subckt buf a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
Nm3 y a vss vss nmos_lvt nfin=1 l=20n
R1 a y {1k*rscale}
.ends
"""


def test_count_devices_expands_instances():
    assert vco.count_devices([NETLIST], ["inv"]) == 2
    assert vco.count_devices([NETLIST], ["buf"]) == 5
    assert vco.count_devices([NETLIST], ["buf", "inv"]) == 7


def test_count_devices_missing_cell_fails():
    with pytest.raises(vco.BenchError):
        vco.count_devices([NETLIST], ["div58"])


def test_step_cost(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient analysis time = 12.5\nAccepted timepoints = 4000\n"
                   "Transient iterations = 12000\n")
    assert vco.step_cost(log) == (12.5, 4000, 12000)


@pytest.mark.parametrize("text", ["Transient analysis time = 12.5\nAccepted timepoints = 4000\n",
                                  "Transient analysis time = x\nAccepted timepoints = 4000\n"
                                  "Transient iterations = 12000\n", ""])
def test_step_cost_garbled_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(vco.BenchError):
        vco.step_cost(log)


# KICK BENCH BAND TABLE

def test_fill_bands_keeps_the_outer_bands():
    table = kick.fill_bands((1.6e9, 8e9), (1e9, 4e9))
    assert table.shape == (8, 2)
    assert np.allclose(table[0], (1.6e9, 8e9))
    assert np.allclose(table[7], (1e9, 4e9))


def test_fill_bands_steps_period_evenly():
    table = kick.fill_bands((2e9, 8e9), (1e9, 4e9))
    assert np.allclose(np.diff(1 / table, axis=0), [[0.5e-9 / 7, 0.125e-9 / 7]])
    assert table[1, 0] == pytest.approx(1 / (0.5e-9 + 0.5e-9 / 7))


@pytest.mark.parametrize("first, last", [((2e9, np.nan), (1e9, 4e9)), ((2e9,), (1e9, 4e9)),
                                         ((2e9, 8e9), (0, 4e9)), (None, (1e9, 4e9))])
def test_fill_bands_garbled_fails(first, last):
    with pytest.raises(MeasureError):
        kick.fill_bands(first, last)


# KICK ANALYSIS

F0 = 4e9
TAU = 1 * NS  # bias pole 159.2 MHz
DROP = 5e-3  # vbp drop at the kick
KP = -1e10  # Hz per volt on vbp, faster when vbp is lower
CHARGE = 2e-15


def kick_runs(sign=1, tau=TAU, kp=KP, offset=0.0, phase=0.3):
    """Reference and kicked runs, vbp moved by -sign DROP exp(-t/tau) and the ring following with gain kp."""
    t = np.arange(0, kick.STOP, 1 * PS)
    since = np.clip(t - kick.KICK_TIME, 0, None)
    on = t >= kick.KICK_TIME
    dvbp = np.where(on, -sign * DROP * np.exp(-since / tau), 0.0)
    # edge shift from the integrated frequency change
    shift = np.where(on, kp * sign * DROP * tau * (1 - np.exp(-since / tau)) / F0, 0.0)
    # by default the ring edges lie 75 ps off the kick time
    reference = ring_data(t, F0 * t + phase, vbp=np.full_like(t, 0.45), vbn=np.full_like(t, 0.3))
    kicked = ring_data(t, F0 * (t - shift - offset) + phase, vbp=0.45 + dvbp, vbn=0.3 - 0.4 * dvbp)
    return reference, kicked


def test_kick_figures():
    reference, kicked = kick_runs()
    figures = kick.analyse_kick(reference, kicked, CHARGE, F0)
    assert figures["shift"] == pytest.approx(KP * DROP * TAU / F0, rel=0.005)
    assert figures["shift"] < 0
    assert figures["area"] == pytest.approx(-DROP * TAU, rel=0.005)
    assert figures["area_vbn"] == pytest.approx(0.4 * DROP * TAU, rel=0.005)
    assert figures["gm_b"] == pytest.approx(CHARGE / (DROP * TAU), rel=0.005)
    assert figures["kp"] == pytest.approx(KP, rel=0.005)
    assert figures["pole"] == pytest.approx(1 / (2 * np.pi * TAU), rel=0.03)
    assert figures["rise"] == pytest.approx(TAU, rel=0.03)


def test_source_kick_flips_shift_and_area_not_gains():
    reference, kicked = kick_runs(sign=-1)
    figures = kick.analyse_kick(reference, kicked, -CHARGE, F0)
    assert figures["shift"] == pytest.approx(-KP * DROP * TAU / F0, rel=0.005)
    assert figures["area"] == pytest.approx(DROP * TAU, rel=0.005)
    assert figures["gm_b"] == pytest.approx(CHARGE / (DROP * TAU), rel=0.005)
    assert figures["kp"] == pytest.approx(KP, rel=0.005)


def test_late_edge_without_partner_is_left_out():
    # the last reference edge is 5 ps before the stop time, and its kicked partner 12.5 ps after it
    reference, kicked = kick_runs(sign=-1, phase=0.02)
    assert kick.late_shift(reference, kicked, F0) == pytest.approx(-KP * DROP * TAU / F0, rel=0.005)


def test_swapped_runs_flip_the_shift():
    reference, kicked = kick_runs()
    assert kick.late_shift(kicked, reference, F0) == pytest.approx(-KP * DROP * TAU / F0, rel=0.005)


@pytest.mark.parametrize("tau", [0.5 * NS, 2 * NS])
def test_bias_pole_and_rise_follow_tau(tau):
    reference, kicked = kick_runs(tau=tau)
    figures = kick.analyse_kick(reference, kicked, CHARGE, F0)
    assert figures["pole"] == pytest.approx(1 / (2 * np.pi * tau), rel=0.03)
    assert figures["rise"] == pytest.approx(tau, rel=0.04)


@pytest.mark.parametrize("offset", [0.08 * PS, -0.08 * PS, 1 * PS])
def test_runs_that_differ_before_the_kick_fail(offset):
    reference, kicked = kick_runs(offset=offset)
    with pytest.raises(MeasureError, match="before the kick"):
        kick.analyse_kick(reference, kicked, CHARGE, F0)


def test_small_difference_before_the_kick_passes():
    reference, kicked = kick_runs(offset=0.02 * PS)
    assert kick.early_shift(reference, kicked) == pytest.approx(0.02 * PS, rel=0.05)


def test_shift_beyond_a_quarter_period_fails():
    reference, kicked = kick_runs(kp=-1e11)
    with pytest.raises(MeasureError):
        kick.late_shift(reference, kicked, F0)


def test_kick_without_vbp_fails():
    reference, kicked = kick_runs()
    del kicked["vbp"]
    with pytest.raises(KeyError):
        kick.analyse_kick(reference, kicked, CHARGE, F0)


def test_flat_vbp_fails():
    reference, kicked = kick_runs()
    kicked["vbp"] = reference["vbp"].copy()
    with pytest.raises(MeasureError):
        kick.analyse_kick(reference, kicked, CHARGE, F0)


# TIME STEP

@pytest.mark.parametrize("divider, f_guess, step", [
    (True, 1e9, 3e-12), (False, 1e9, 2e-12), (True, 12e9, 1 / 12e9 / 50), (False, 4e9, 2e-12)])
def test_run_caps_the_step_by_deck_kind(monkeypatch, divider, f_guess, step):
    osc = vco.Oscillator.__new__(vco.Oscillator)
    osc.max_step, osc.chain_step = 2e-12, 3e-12
    osc.header, osc.netlist, osc.workdir, osc.runs, osc.op_alone = "h", "n", Path("."), 0, False
    osc.steps = {}
    seen = {}

    def fake_run(workdir, name, text, stop, probes, retry):
        seen["tran"] = next(line for line in text.splitlines() if line.startswith("tran "))
        return {}
    monkeypatch.setattr(vco.spice_run, "run", fake_run)
    osc.run("x", 0.35, 0, f_guess=f_guess, divider=divider)
    assert float(seen["tran"].split()[1]) == pytest.approx(step, rel=1e-3)


class StepOscillator:
    """Stand-in whose frequency reads 0.1% high per ps of step, and whose first run named in halve
    is retried at half the step."""

    def __init__(self, halve):
        self.halve = set(halve)
        self.steps = {}
        self.calls = []

    def frequency(self, name, dv, band, vdd_scale=1.0, f_guess=4e9, step=None):
        step = 4e-12 if step is None else step
        if name in self.halve:
            self.halve.discard(name)
            step /= 2
        self.steps[name] = step
        self.calls.append((name, step))
        return 4e9 * vdd_scale * (1 + 1e-3 * step / 1e-12), {}, np.empty(0)


@pytest.mark.parametrize("halved", ["up", "dn"])
def test_matched_frequencies_repeat_the_coarser_run(halved):
    osc = StepOscillator([halved])
    runs = [dict(name="up", dv=0.3, band=0, vdd_scale=1.02), dict(name="dn", dv=0.3, band=0, vdd_scale=0.98)]
    f_up, f_dn = vco.matched_frequencies(osc, runs)
    # both at 2 ps: the pair differs by the supply alone
    assert f_up / f_dn == pytest.approx(1.02 / 0.98, rel=1e-12)
    assert len(osc.calls) == 3 and osc.calls[-1][1] == 2e-12
    assert osc.calls[-1][0].startswith("dn" if halved == "up" else "up")


def test_matched_frequencies_leave_equal_steps_alone():
    osc = StepOscillator([])
    runs = [dict(name="lo", dv=0.29, band=0), dict(name="hi", dv=0.31, band=0)]
    vco.matched_frequencies(osc, runs)
    assert len(osc.calls) == 2


# REPEATED RUNS

def named_oscillator(monkeypatch, edges_of):
    """Oscillator whose runs record their names and steps, and whose ring edges come from edges_of(stop)."""
    osc = vco.Oscillator.__new__(vco.Oscillator)
    osc.steps, osc.names = {}, []

    def fake_run(name, dv, band, vdd_scale=1.0, periods=vco.PERIODS, f_guess=4e9, stop=None,
                 divider=False, step=None):
        stop = vco.SETTLE + periods / f_guess if stop is None else stop
        osc.names.append(name)
        osc.steps[name] = 1e-12 * len(osc.names)
        return {"stop": stop}
    monkeypatch.setattr(osc, "run", fake_run)
    monkeypatch.setattr(osc, "require", lambda blocks: None)
    monkeypatch.setattr(vco, "ring_edges", lambda data, after, required=0: edges_of(data["stop"]))
    return osc


def edges_at(f):
    return lambda stop: np.arange(vco.SETTLE + 10 * PS, stop, 1 / f)


def test_repeated_frequency_run_keeps_its_own_name(monkeypatch):
    # A 12 GHz guess leaves three 4 GHz edges; the repeat at 4 GHz holds eight.
    osc = named_oscillator(monkeypatch, edges_at(4e9))
    f, _, _ = osc.frequency("x", 0.35, 0, f_guess=12e9)
    assert f == pytest.approx(4e9, rel=1e-9)
    assert osc.names == ["x", "x_r1"]
    assert osc.steps["x"] == osc.steps["x_r1"] == 2e-12


def test_repeated_divider_run_keeps_its_own_name(monkeypatch):
    osc = named_oscillator(monkeypatch, edges_at(4e9))
    f, data = osc.divided("b0_slow", 0.25, 0, 8e9)
    assert f == pytest.approx(4e9, rel=1e-9)
    assert osc.names == ["b0_slow", "b0_slow_r1"]
    assert (data["stop"] - vco.RELEASE) * f >= vco.FB_NEEDED * vco.DIV_RATIO


def test_divider_run_at_a_good_guess_runs_once(monkeypatch):
    osc = named_oscillator(monkeypatch, edges_at(4e9))
    osc.divided("b0_slow", 0.25, 0, 4e9)
    assert osc.names == ["b0_slow"]


def test_band_table_asks_each_outer_end_at_its_own_guess():
    asked = []

    class FakeOscillator:
        # band 0 runs at 4 and 6 GHz, band 7 at 1.4 and 2.3 GHz
        ends = {(0, 0): 4e9, (0, 1): 6e9, (7, 0): 1.4e9, (7, 1): 2.3e9}

        def frequency(self, name, dv, band, f_guess):
            asked.append((name, dv, band, f_guess))
            return self.ends[(band, vco.SPAN.index(dv))], None, None

    table = kick.band_table(FakeOscillator())
    assert asked == [("b0_0", vco.SPAN[0], 0, 1.2e9), ("b0_1", vco.SPAN[1], 0, 6e9),
                     ("b7_0", vco.SPAN[0], 7, 1.2e9), ("b7_1", vco.SPAN[1], 7, 2e9)]
    assert table[0] == pytest.approx([4e9, 6e9])
    assert table[7] == pytest.approx([1.4e9, 2.3e9])
    assert np.all(np.diff(table[:, 0]) < 0)
