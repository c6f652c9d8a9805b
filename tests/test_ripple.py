import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import codes  # noqa: E402,F401  (the package, before benches/ joins the path)
from benches import ripple as bench  # noqa: E402

PS = 1e-12
NS = 1e-9
CASES = ROOT / "tests" / "cases" / "ripple"
OUT_PERIOD = bench.PERIOD / bench.N


def clock(tie, count=160, start=3 * NS, period=OUT_PERIOD):
    index = np.arange(count)
    return start + index * period + tie(index * period)


# TIE PEAK-TO-PEAK

def test_ripple_tie_amplitude():
    # A supply sine from t = 0 gives a TIE of cosine phase, which the line leaves whole.
    peak = 3 * PS
    edges = clock(lambda t: peak * (1 - np.cos(2 * np.pi * 100e6 * t)))
    assert bench.dj_pp(edges) == pytest.approx(2 * peak, rel=0.03)


def test_ripple_tie_factor_two_fails():
    edges = clock(lambda t: 1.5 * PS * np.cos(2 * np.pi * 100e6 * t))
    assert abs(bench.dj_pp(edges) - 6 * PS) > 0.3 * 6 * PS


def test_sine_phase_reads_high_by_the_line_tilt():
    # Over four ripple periods the line takes a tilt from a sine-phase TIE, and the reading
    # rises by 15 %; the figure errs high, never low.
    peak = 3 * PS
    reading = bench.dj_pp(clock(lambda t: peak * np.sin(2 * np.pi * 100e6 * t)))
    assert 2 * peak < reading < 1.16 * 2 * peak


def test_linear_drift_is_removed_exactly():
    drift = clock(lambda t: 0 * t, period=OUT_PERIOD * (1 + 2e-4)) + 17 * PS
    assert bench.dj_pp(drift) < 1e-6 * PS
    modulated = lambda t: 2 * PS * np.cos(2 * np.pi * 200e6 * t)  # noqa: E731
    with_drift = clock(lambda t: modulated(t) + 0.01 * t)
    assert bench.dj_pp(with_drift) == pytest.approx(bench.dj_pp(clock(modulated)), abs=1e-6 * PS)


@pytest.mark.parametrize("sign", [1, -1])
def test_single_displaced_edge_either_sign(sign):
    def tie(t):
        out = np.zeros_like(t)
        out[80] = sign * 4 * PS
        return out
    reading = bench.dj_pp(clock(tie))
    assert reading == pytest.approx(4 * PS, rel=0.02)


def test_too_few_edges_raise():
    with pytest.raises(bench.measure.MeasureError):
        bench.dj_pp(clock(lambda t: 0 * t, count=bench.MIN_EDGES - 1))


def test_nan_edge_raises():
    edges = clock(lambda t: 0 * t)
    edges[40] = float("nan")
    with pytest.raises(bench.measure.MeasureError):
        bench.dj_pp(edges)


def test_missed_edge_raises():
    edges = np.delete(clock(lambda t: 0 * t), 50)
    with pytest.raises(bench.measure.MeasureError):
        bench.dj_pp(edges)


# RESTART JUMP

def test_restart_jump_known_shift():
    origin = 130 * NS
    continued = origin + 0.1 * NS + np.arange(5) * OUT_PERIOD
    restart = np.arange(160) * OUT_PERIOD + 0.1 * NS
    largest, mean = bench.restart_jump(continued, restart + 0.3 * PS, origin)
    assert largest == pytest.approx(0.3 * PS, abs=1e-6 * PS)
    assert mean == pytest.approx(0.3 * PS, abs=1e-6 * PS)
    largest, early = bench.restart_jump(continued, restart - 0.7 * PS, origin)
    assert early == pytest.approx(-0.7 * PS, abs=1e-6 * PS)
    assert largest == pytest.approx(0.7 * PS, abs=1e-6 * PS)


def test_restart_jump_takes_the_largest_either_sign():
    origin = 130 * NS
    continued = origin + np.arange(4) * OUT_PERIOD + 10 * PS
    for moves in ([0.1, -0.6, 0.2, 0.0], [0.6, -0.1, 0.2, 0.0]):
        restart = continued - origin + np.array(moves) * PS
        restart = np.concatenate([restart, restart[-1] + np.arange(1, 20) * OUT_PERIOD])
        assert bench.restart_jump(continued, restart, origin)[0] == pytest.approx(0.6 * PS, abs=1e-6 * PS)


def test_restart_jump_needs_edges_past_the_save():
    with pytest.raises(bench.measure.MeasureError):
        bench.restart_jump(130 * NS + np.arange(2) * OUT_PERIOD, np.arange(40) * OUT_PERIOD, 130 * NS)
    with pytest.raises(bench.measure.MeasureError):
        bench.restart_jump(130 * NS + np.arange(5) * OUT_PERIOD + 0.1 * OUT_PERIOD,
                           np.arange(40) * OUT_PERIOD + 0.6 * OUT_PERIOD, 130 * NS)


# FLAT LOCK

SIX = {"count": 6, "spread": 0.2 * PS}


def test_flat_lock_reads_the_last_cycles_only():
    errors = np.array([5.0, -3.0, 1.2, 0.30, 0.27, 0.24, 0.21, 0.18, 0.15]) * PS
    flat, spread = bench.flat_lock(errors, **SIX)
    assert flat and spread == pytest.approx(0.15 * PS, abs=1e-6 * PS)
    errors[2] = 0.6 * PS
    assert bench.flat_lock(errors, **SIX)[0]
    errors[3] = 0.6 * PS
    assert not bench.flat_lock(errors, **SIX)[0]


def test_flat_lock_default_is_three_cycles_within_0p3_ps():
    errors = np.array([4.0, 1.0, 0.50, 0.30, 0.21]) * PS
    assert bench.flat_lock(errors) == (True, pytest.approx(0.29 * PS, abs=1e-6 * PS))
    errors[-1] = 0.19 * PS
    assert bench.flat_lock(errors) == (False, pytest.approx(0.31 * PS, abs=1e-6 * PS))


def test_flat_lock_decay_known_spread():
    # A phase decaying as 2 ps * exp(-k / 10): the last six of twelve spread 2(e^-0.6 - e^-1.1).
    errors = 2 * PS * np.exp(-np.arange(12) / 10)
    flat, spread = bench.flat_lock(errors, **SIX)
    assert spread == pytest.approx(2 * PS * (np.exp(-0.6) - np.exp(-1.1)), rel=1e-9)
    assert not flat


def test_flat_lock_turning_point_is_not_flat():
    # A swing of 8 ps peaking at cycle 10: the four cycles about its peak spread 0.14 ps, the
    # last six 0.44 ps.
    k = np.arange(13)
    errors = 8 * PS * (k / 10) * np.exp(1 - k / 10)
    assert bench.flat_lock(errors, count=4, spread=0.2 * PS) == (True, pytest.approx(0.1402 * PS, abs=1e-4 * PS))
    assert bench.flat_lock(errors, **SIX) == (False, pytest.approx(0.4408 * PS, abs=1e-4 * PS))


@pytest.mark.parametrize("sign", [1, -1])
def test_flat_lock_step_in_either_direction(sign):
    errors = np.full(8, 0.4 * PS)
    errors[-2] += sign * 0.25 * PS
    flat, spread = bench.flat_lock(errors, **SIX)
    assert not flat and spread == pytest.approx(0.25 * PS, abs=1e-6 * PS)
    errors[-2] = 0.4 * PS + sign * 0.19 * PS
    assert bench.flat_lock(errors, **SIX)[0]


def test_flat_lock_needs_finite_cycles():
    with pytest.raises(bench.measure.MeasureError):
        bench.flat_lock(np.zeros(bench.FLAT_CYCLES - 1))
    errors = np.zeros(8)
    errors[-1] = float("nan")
    with pytest.raises(bench.measure.MeasureError):
        bench.flat_lock(errors)
    with pytest.raises(bench.measure.MeasureError):
        bench.flat_lock(np.zeros((2, 4)))


# SAVED STATE AND .IC

def test_nodes_from_wrnodev():
    time, state = bench.read_nodes(CASES / "settle_nodes.ic")
    assert time == pytest.approx(130.259 * NS, rel=1e-9)
    assert state == {"vsupply": 0.7, "vdd": 0.698731, "xtop.vctrl": 0.368406, "clk_out": 0.0123456}


@pytest.mark.parametrize("name", ["settle_nodes_garbled.ic", "settle_nodes_untimed.ic",
                                  "settle_nodes_nan.ic", "absent.ic"])
def test_garbled_node_file_raises(name):
    with pytest.raises((bench.measure.MeasureError, OSError)):
        bench.read_nodes(CASES / name)


def test_saved_state_takes_probed_values(tmp_path):
    (tmp_path / "settle_nodes.ic").write_text((CASES / "settle_nodes.ic").read_text())

    class Env:
        workdir = tmp_path
    settled = {"nodes": "settle_nodes.ic", "pause": 130.2591234 * NS,
               "probed": {"xtop.vctrl": 0.3684063127}}
    state, origin = bench.saved_state(Env, settled)
    assert state["xtop.vctrl"] == 0.3684063127
    assert state["vdd"] == 0.698731
    assert origin == settled["pause"]
    with pytest.raises(bench.BenchError):
        bench.saved_state(Env, dict(settled, pause=131 * NS))
    with pytest.raises(bench.BenchError):
        bench.saved_state(Env, dict(settled, probed={"xtop.vbn": 0.27}))


def test_ic_lines_keep_sub_microvolt():
    value = 0.369230123456789
    lines = bench.ic_lines({"xtop.vctrl": value, "clk_out": 0.7})
    assert lines[1].startswith(".ic v(xtop.vctrl)=")
    written = float(lines[1].split("=")[1])
    assert abs(written - value) < 1e-9
    with pytest.raises(bench.measure.MeasureError):
        bench.ic_lines({"xtop.vctrl": float("nan")})
    with pytest.raises(bench.measure.MeasureError):
        bench.ic_lines({})


# CONTINUED REFERENCE

def test_continued_reference_edge():
    ref_first = 70 * NS
    origin = ref_first + 16.75 * bench.PERIOD + 0.1 * PS
    assert bench.continued_edge(ref_first, origin) == pytest.approx(0.25 * bench.PERIOD - 0.1 * PS,
                                                                    abs=1e-6 * PS)


@pytest.mark.parametrize("phase", [0.1, 0.3, 0.999])
def test_restart_outside_the_low_half_raises(phase):
    with pytest.raises(ValueError):
        bench.continued_edge(70 * NS, 70 * NS + (16 + phase) * bench.PERIOD)


def test_restart_before_the_train_raises():
    with pytest.raises(ValueError):
        bench.continued_edge(70 * NS, 60 * NS)


CIRCUIT = """westrim core settle
Vdd vsupply 0 0.7
Rsupply vsupply vdd 0.5
Vref refsrc refmid pwl(0 0 1.8e-10 0 2.2e-10 0.7 4.8e-10 0.7 5.2e-10 0)
Vref_train refmid 0 pulse(0 0.7 0.999 3e-11 3e-11 2e-9 4e-9)
Vrun run_src 0 0.7
Vpump pump_src 0 0.7
Vdivrst divrst_src 0 0
Vpfdrst pfdrst_src pfdrst_mid 0.7
Vpfd_release pfdrst_mid 0 pulse(0 -0.7 1 3e-11 3e-11 10 20)
Itrim 0 xtop.vctrl pulse(0 0 1 5e-11 5e-11 9.5e-10 10)
.subckt inner a b
.ends
.ic v(xtop.xhold.inner)=-0.3
.ic v(xtop.vctrl)=-0.3
.options method=trap
.end
"""


def test_restart_deck_continues_every_source():
    circuit = CIRCUIT
    edge = 1 * NS
    text = bench.restart_deck("ripple_on", circuit, {"xtop.vctrl": 0.369}, 0.7, edge, 5e-3, 100e6,
                              40 * NS, 1.25 * PS)
    cards = {line.split()[0].lower(): line for line in text.splitlines() if line.split()}
    assert cards["vdd"] == "Vdd vsupply 0 sin(0.7 0.005 1e+08 0 0 0)"
    assert cards["rsupply"] == "Rsupply vsupply vdd 0.5"
    delay = float(cards["vref_train"].split("(")[1].split()[2])
    assert delay == pytest.approx(edge - 0.5 * bench.core_deck.EDGE / 0.8, abs=1e-18)
    assert cards["vrun"].endswith(" 0.7") and cards["vpump"].endswith(" 0.7")
    assert cards["vdivrst"].endswith(" 0") and cards["itrim"].endswith(" 0")
    assert ".ic v(xtop.vctrl)=3.690000000000e-01" in text
    assert "xhold.inner)=-0.3" not in text
    assert ".ends" in text and "uic" not in text
    off = bench.restart_deck("ripple_off", circuit, {"xtop.vctrl": 0.369}, 0.7, edge, 0.0, 100e6,
                             40 * NS, 1.25 * PS)
    assert "Vdd vsupply 0 0.7\n" in off


def test_restart_deck_needs_each_card_once():
    with pytest.raises(bench.BenchError):
        bench.with_cards(CIRCUIT.replace("Itrim", "*Itrim"), {"itrim": "Itrim 0 xtop.vctrl 0"})
    with pytest.raises(bench.BenchError):
        bench.with_cards(CIRCUIT + "Vrun x 0 0\n", {"vrun": "Vrun run_src 0 0.7"})


# SWEEP WINDOWS

@pytest.mark.parametrize("freq, period", [(100e6, 20 * NS), (1e9, 4 * NS), (25e6, 40 * NS),
                                          (1e6, 1000 * NS), (300e6, 20 * NS)])
def test_common_period(freq, period):
    assert bench.common_period(freq) == pytest.approx(period, rel=1e-12)


def test_sweep_window_holds_whole_common_periods():
    for freq in (1e9, 500e6, 200e6, 50e6, 10e6):
        window = bench.sweep_window(freq)
        assert window >= bench.SWEEP_MIN_WINDOW - 1e-18
        assert math.isclose(window / bench.common_period(freq), round(window / bench.common_period(freq)))


# SWEEP PLOT INPUT

def test_plot_refuses_a_sweep_without_figures(tmp_path):
    from benches import plot_ripple
    path = tmp_path / "sweep.json"
    path.write_text('{"corner": "tt", "points": [{"freq_hz": 1e6, "peak_v": 0.005, "not_run": "x"}]}')
    with pytest.raises(plot_ripple.PlotError):
        plot_ripple.load(path)
    path.write_text('{"corner": "tt", "points": [{"freq_hz": 1e8, "peak_v": 0.005, "dj_pp_ps": "x"}]}')
    with pytest.raises(plot_ripple.PlotError):
        plot_ripple.load(path)
    path.write_text('{"corner": "tt", "points": [{"freq_hz": 1e8, "peak_v": 0.005, "dj_pp_ps": 2.5,'
                    ' "kind": "whole transistor deck"}]}')
    corner, points, measured = plot_ripple.load(path)
    assert corner == "tt" and measured[0]["dj_pp_ps"] == 2.5
    plot_ripple.plot(path, tmp_path / "sweep.png")
    assert (tmp_path / "sweep.png").stat().st_size > 0


# RING-ALONE FREQUENCY AND STEADINESS

TARGET = bench.N * bench.FREF


def test_span_error_known_offset_and_sign():
    for share in (1e-4, -3e-4):
        edges = np.arange(60) * OUT_PERIOD / (1 + share)
        f, error = bench.span_error(edges, edges[-1] + 1 * PS, TARGET)
        assert error == pytest.approx(share, abs=1e-9)
        assert f == pytest.approx(TARGET * (1 + share), rel=1e-9)


@pytest.mark.parametrize("count", [40, 41])
def test_span_error_takes_whole_pairs_of_alternating_periods(count):
    # clk_out edges alternately 0.2 ps early and late, as div2's load leaves them
    edges = np.arange(count) * OUT_PERIOD + 0.2 * PS * (-1.0) ** np.arange(count)
    _, error = bench.span_error(edges, edges[-1], TARGET, span=7.9 * OUT_PERIOD)
    assert abs(error) < 1e-9


def test_span_error_reads_the_last_span_only():
    early = np.arange(20) * OUT_PERIOD * 1.01
    late = early[-1] + np.arange(1, 41) * OUT_PERIOD
    _, error = bench.span_error(np.concatenate([early, late]), late[-1], TARGET)
    assert abs(error) < 1e-9


def test_span_error_needs_edges():
    with pytest.raises(bench.measure.MeasureError):
        bench.span_error(np.arange(3) * OUT_PERIOD, 2 * OUT_PERIOD, TARGET)
    edges = np.arange(40) * OUT_PERIOD
    edges[-3] = float("nan")
    with pytest.raises(bench.measure.MeasureError):
        bench.span_error(edges, edges[-1], TARGET)


def test_ring_steady_compares_the_last_two():
    assert not bench.ring_steady([1e-4])
    assert bench.ring_steady([3e-4, 1e-4, 1.3e-4])
    assert not bench.ring_steady([1e-4, 1.6e-4])
    assert not bench.ring_steady([1.6e-4, 1e-4])
    assert bench.ring_steady([1e-3, 5e-4, 2e-4, 1e-4])


def test_ring_steady_refuses_missing_errors():
    with pytest.raises(bench.measure.MeasureError):
        bench.ring_steady([])
    with pytest.raises(bench.measure.MeasureError):
        bench.ring_steady([1e-4, float("nan")])


# SAVE AND ALIGNMENT

def test_save_point_before_the_next_fb_edge():
    save, following = bench.save_point([2 * NS, 6 * NS, 10 * NS], 4 * NS, 11 * NS, lead=2 * NS)
    assert (save, following) == (pytest.approx(12 * NS), pytest.approx(14 * NS))
    save, following = bench.save_point([10 * NS], 4 * NS, 12.5 * NS, lead=2 * NS)
    assert (save, following) == (pytest.approx(16 * NS), pytest.approx(18 * NS))


def test_save_point_refuses_bad_input():
    with pytest.raises(bench.measure.MeasureError):
        bench.save_point([], 4 * NS, 1 * NS)
    with pytest.raises(bench.measure.MeasureError):
        bench.save_point([1 * NS], -4 * NS, 1 * NS)
    with pytest.raises(bench.measure.MeasureError):
        bench.save_point([float("nan")], 4 * NS, 1 * NS)


def test_placement_aligns_the_reference_on_the_fb_edge():
    period = bench.PERIOD * (1 + 1e-4)
    first, ref_first, release = bench.placement(2.0 * NS, period, 13 * PS, 0.5 * NS, 0.6 * NS)
    assert first == pytest.approx(2.0 * NS)
    assert ref_first == pytest.approx(2.0 * NS - 13 * PS)
    assert release == pytest.approx(0.6 * NS)
    # too close: the next fb edge, with the PFD released half a cycle ahead of it
    first, ref_first, release = bench.placement(1.2 * NS, period, 13 * PS, 0.5 * NS, 0.6 * NS)
    assert first == pytest.approx(1.2 * NS + period)
    assert release == pytest.approx(ref_first - 0.5 * bench.PERIOD)
    assert release > first - period


def test_placement_refuses_bad_input():
    with pytest.raises(bench.measure.MeasureError):
        bench.placement(2 * NS, 0.0, 13 * PS, 0.5 * NS, 0.6 * NS)
    with pytest.raises(bench.measure.MeasureError):
        bench.placement(2 * NS, bench.PERIOD, -13 * PS, 0.5 * NS, 0.6 * NS)


# START STATE

def test_start_state_keeps_the_core_and_its_nets():
    nodes = {"vdd": 0.7, "vsupply": 0.7, "run": 0.7, "ring_run": 0.7, "clk_out": 0.01,
             "fb_clk": 0.69, "xtop.vctrl": 0.372, "xtop.xring.x1.o": 0.41}
    state = bench.start_state(nodes, {"xtop.vctrl": 0.3723456789})
    assert state == {"vdd": 0.7, "clk_out": 0.01, "fb_clk": 0.69, "xtop.vctrl": 0.3723456789,
                     "xtop.xring.x1.o": 0.41}


def test_start_state_refuses_a_missing_or_bad_node():
    nodes = {"vdd": 0.7, "clk_out": 0.01, "fb_clk": 0.69, "xtop.vctrl": 0.372}
    with pytest.raises(bench.measure.MeasureError):
        bench.start_state({k: v for k, v in nodes.items() if k != "fb_clk"}, {})
    with pytest.raises(bench.measure.MeasureError):
        bench.start_state(nodes, {"xtop.vbn": 0.28})
    with pytest.raises(bench.measure.MeasureError):
        bench.start_state(nodes, {"xtop.vctrl": float("nan")})


# COST

RUSAGE = "Accepted timepoints = {points}\nTransient analysis time = 12.5\n"


def test_points_of_every_run(tmp_path):
    (tmp_path / "a.log").write_text("ngspice\n" + RUSAGE.format(points=1200))
    (tmp_path / "b.log").write_text(RUSAGE.format(points=34))
    (tmp_path / "b_op.log").write_text("no rusage here\n")
    assert bench.points_run(tmp_path) == 1234


def test_points_refuse_a_garbled_log_or_none(tmp_path):
    (tmp_path / "a.log").write_text(RUSAGE.format(points="many"))
    with pytest.raises(bench.loop.BenchError):
        bench.points_run(tmp_path)
    with pytest.raises(bench.BenchError):
        bench.points_run(tmp_path / "empty")


# RING-ALONE AND SETTLE DECKS

SPICE = ROOT / "spice"
CELLS = ("refbuf", "pfd", "cp", "hold", "bias_gen", "delay_cell", "d2s", "div2", "div58",
         "lock_det", "coarse_dly", "vcdl", "edge_cmp")


def real_env(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text("\n".join((SPICE / f"{cell}.sp").read_text() for cell in CELLS))
    return bench.spice_run.Env(header=tmp_path / "header.sp", netlist=cells, workdir=tmp_path,
                               vdd=0.7, corner="tt", process="tt", rscale=1.0, cscale=1.0,
                               cwire=0.15e-15)


def test_ring_core_takes_the_oscillator_and_dividers_with_their_own_enable():
    ports, cards = bench.ring_core()
    names = [card.split()[0] for card in cards]
    assert names == list(bench.RING_KEEP)
    ring = next(card for card in cards if card.startswith("xring"))
    nets = bench.core_deck.card_nets(ring)
    assert "ring_run" in nets and "run" not in nets
    assert "run" in ports and "ring_run" not in ports
    assert "pump_en" not in ports and "ref_buf" not in ports


def test_core_nets_tie_codes_as_the_whole_deck_does(tmp_path):
    nets = bench.core_nets(real_env(tmp_path), band=1)
    assert (nets["band0"], nets["band1"], nets["band2"]) == ("vdd", "0", "0")
    assert (nets["hold_en"], nets["preset"], nets["run"]) == ("vdd", "0", "run")
    assert (nets["clk_out"], nets["fb_clk"], nets["vss"]) == ("clk_out", "fb_clk", "0")


def test_ring_deck_starts_from_an_operating_point(tmp_path):
    text = bench.ring_deck("ring", real_env(tmp_path), 1, 0.372, 40 * NS, 1.25 * PS)
    instance = next(line for line in text.splitlines() if line.startswith("xtop "))
    assert instance.split()[-2:] == ["ring_run", bench.RING_CORE]
    assert ".ic v(xtop.xhold.inner)=0.372000000 v(xtop.vctrl)=0.372000000" in text
    assert "uic" not in text and "tran 1.0000e-12 4.000000e-08 0 1.2500e-12" in text
    assert "Vdd vdd 0 0.7" in text and "Rsupply" not in text
    assert "xpfd" not in text and "xcp1" not in text


def test_settle_deck_continues_the_ring_state(tmp_path):
    start = {"band": 1, "vc_lock": 0.3277}
    ring = {"state": {"vdd": 0.7, "xtop.vctrl": 0.3723, "clk_out": 0.1}}
    circuit, tran = bench.settle_deck("settle", real_env(tmp_path), start, ring, 1.25 * PS, 30 * NS)
    cards = {line.split()[0].lower(): line for line in circuit.splitlines() if line.split()}
    assert cards["vdd"] == "Vdd vsupply 0 0.7" and cards["rsupply"] == "Rsupply vsupply vdd 0.5"
    assert cards["vdivrst"] == "Vdivrst divrst_src 0 0"
    assert cards["vrun"].endswith(" 0.7") and cards["vpump"].endswith(" 0.7")
    assert "xlock" not in cards and "nlock_mrd1p" in cards
    assert ".ic v(xtop.vctrl)=3.723000000000e-01" in circuit
    assert "xhold.inner)=" not in circuit
    assert "uic" not in tran and tran.startswith("tran ")


# OPERATING POINT FALLBACK

def fake_env(tmp_path):
    return bench.spice_run.Env(header=tmp_path / "h.sp", netlist=None, workdir=tmp_path, vdd=0.7,
                               corner="ff", process="ff", rscale=1.0, cscale=1.0, cwire=0.15e-15)


def test_staged_run_starts_from_a_solved_point_when_the_op_fails(tmp_path, monkeypatch):
    calls, resets = [], []

    def staged(workdir, name, circuit, tran, probes, stop, plan):
        calls.append((circuit, tran))
        if len(calls) == 1:
            (workdir / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
            raise bench.spice_run.SimError("unreadable output")
        return {"time": np.array([0.0, stop])}

    def from_op(workdir, name, text):
        assert text.rstrip().endswith(".end") and "tran 1e-12 5e-09 0 1.25e-12" in text
        return text.replace(".control", ".ic v(a)=0.1\n.control").replace("1.25e-12", "1.25e-12 uic")

    monkeypatch.setattr(bench.spice_run, "staged", staged)
    monkeypatch.setattr(bench.spice_run, "from_op", from_op)
    data = bench.staged_run(fake_env(tmp_path), "ring", "title\nR1 a 0 1k\n.end\n",
                            "tran 1e-12 5e-09 0 1.25e-12", ["a"], 1e-9, None,
                            lambda: resets.append(1))
    assert data["time"][-1] == 1e-9 and resets == [1]
    assert calls[1][1].endswith("uic") and ".ic v(a)=0.1" in calls[1][0]


def test_staged_run_raises_any_other_failure(tmp_path, monkeypatch):
    def staged(workdir, name, circuit, tran, probes, stop, plan):
        (workdir / f"{name}.log").write_text("Error: timestep too small\n")
        raise bench.spice_run.SimError("stopped")

    monkeypatch.setattr(bench.spice_run, "staged", staged)
    with pytest.raises(bench.spice_run.SimError):
        bench.staged_run(fake_env(tmp_path), "ring", "title\n.end\n", "tran 1e-12 5e-09",
                         ["a"], 1e-9, None, lambda: None)
