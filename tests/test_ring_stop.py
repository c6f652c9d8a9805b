import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ring_stop"
sys.path.insert(0, str(ROOT))

from model import codes, loop_model, ring_stop  # noqa: E402
from model.fit import CornerFit, RatioFit  # noqa: E402
from model.ring_stop import StopCaseError  # noqa: E402

PERIOD = 4e-9


def corner():
    ratios = tuple(RatioFit(n=n, band=1, f_lock=n * 250e6, vc_lock=0.33, vbp_offset=0.0, vbn=0.28,
                            kv=9.5e9, kv2=12e9, kp=3.8e9, gm_b=0.34e-3, f_bias=106e6,
                            c_vbp=0.51e-12, ring_load_vbp=0.01e-12, icp1_up=0.63e-6,
                            icp1_dn=0.63e-6, icp2_up=1.22e-6, icp2_dn=1.21e-6,
                            push=0.021)
                   for n in (10, 12, 14, 16))
    return CornerFit(corner="tt", vdd=0.7, cscale=1.0, c1=12e-12, droop=1e-4,
                     balance_icp1_ps=None, balance_icp2_ps=None, ratios=ratios, leak=-1.6e-9)


# PHASE ERRORS

def test_phase_errors_mark_missing_and_double_cycles():
    ref = 1e-9 + PERIOD * np.arange(8)
    fb = [ref[0] + 30e-12, ref[1] + 30e-12, ref[2] - 50e-12,
          ref[4] + 0.5e-9, ref[4] + 1.8e-9,       # two in cycle 4
          ref[5] + 1.2e-9, ref[6] - 1.2e-9, ref[7] + 7e-12]
    errors = ring_stop.phase_errors(ref, fb, PERIOD)
    # fb lagging is positive
    assert errors[:3] == pytest.approx([30e-12, 30e-12, -50e-12], abs=1e-18)
    assert np.isnan(errors[3]) and np.isnan(errors[4])
    assert errors[5:] == pytest.approx([1.2e-9, -1.2e-9, 7e-12], abs=1e-18)


def test_phase_errors_without_fb_are_all_missing():
    assert np.all(np.isnan(ring_stop.phase_errors([1e-9, 5e-9], [], PERIOD)))


@pytest.mark.parametrize("ref, fb, period", [
    ([5e-9, 1e-9], [1e-9], PERIOD),
    ([1e-9, 5e-9], [1e-9, float("nan")], PERIOD),
    ([], [1e-9], PERIOD),
    ([1e-9, 5e-9], [1e-9], 0.0),
    ([1e-9, 5e-9], "edges", PERIOD),
])
def test_phase_errors_refuse_garbled(ref, fb, period):
    with pytest.raises(StopCaseError):
        ring_stop.phase_errors(ref, fb, period)


# RESTART

def test_restart_skips_the_slow_first_cycles():
    ring = [40e-9, 43.8e-9, 45.3e-9] + list(45.6e-9 + 0.3e-9 * np.arange(180))
    assert ring_stop.restart_time(ring, ring[-1] + 0.2e-9) == pytest.approx(45.3e-9)


def test_restart_takes_the_run_after_the_last_gap():
    ring = list(1e-9 + 0.3e-9 * np.arange(20)) + list(30e-9 + 0.3e-9 * np.arange(20))
    assert ring_stop.restart_time(ring, ring[-1] + 0.2e-9) == pytest.approx(30e-9)


def test_ring_running_from_the_start_restarts_at_its_first_edge():
    ring = 0.2e-9 + 0.3e-9 * np.arange(50)
    assert ring_stop.restart_time(ring, ring[-1] + 0.1e-9) == pytest.approx(0.2e-9)


@pytest.mark.parametrize("ring, stop", [
    ([], 100e-9),                                          # never ran
    (list(1e-9 + 0.3e-9 * np.arange(20)), 100e-9),         # stopped again before the end
    ([40e-9, 42e-9, 44e-9, 46e-9], 46.5e-9),               # every period too slow
])
def test_no_restart(ring, stop):
    assert ring_stop.restart_time(ring, stop) is None


@pytest.mark.parametrize("ring, stop", [
    ([2e-9, 1e-9], 10e-9),
    ([1e-9, 12e-9], 10e-9),
    ([1e-9, float("inf")], 10e-9),
    ([1e-9, 2e-9], -1.0),
])
def test_restart_refuses_garbled(ring, stop):
    with pytest.raises(StopCaseError):
        ring_stop.restart_time(ring, stop)


# RELOCK

def test_relock_counts_both_signs_and_missing_cycles():
    ref = 1e-9 + PERIOD * np.arange(60)
    errors = np.full(60, 5e-12)
    errors[:5] = [900e-12, np.nan, 300e-12, -80e-12, 20e-12]
    errors[20] = 15e-12
    errors[30] = -15e-12
    assert ring_stop.relock_time(ref, errors) == pytest.approx(ref[31])
    # the later excursion is the positive one: the answer moves with it
    errors[20], errors[30] = -15e-12, 15e-12
    errors[35] = 10e-12
    assert ring_stop.relock_time(ref, errors) == pytest.approx(ref[36])
    errors[38] = np.nan
    assert ring_stop.relock_time(ref, errors) == pytest.approx(ref[39])


def test_relock_needs_its_hold():
    ref = 1e-9 + PERIOD * np.arange(60)
    errors = np.full(60, 2e-12)
    errors[41] = 20e-12
    assert ring_stop.relock_time(ref, errors, hold=18) == pytest.approx(ref[42])
    assert ring_stop.relock_time(ref, errors, hold=19) is None
    errors[-1] = np.nan
    assert ring_stop.relock_time(ref, errors) is None


@pytest.mark.parametrize("errors, bound, hold", [
    (np.zeros(59), 10e-12, 20),
    (np.full(60, np.inf), 10e-12, 20),
    (np.zeros(60), -10e-12, 20),
    (np.zeros(60), 10e-12, 0),
])
def test_relock_refuses_garbled(errors, bound, hold):
    with pytest.raises(StopCaseError):
        ring_stop.relock_time(1e-9 + PERIOD * np.arange(60), errors, bound, hold)


# CASE FIGURES

def recorded(path):
    edges = loop_model.read_vcd(path)
    return {"ref": edges["refd"], "fb": edges["fbd"], "ring": edges["clkd"],
            "vctrl_final": 0.372, "vctrl_min": 0.365, "cpu_s": 1.0}


def test_setup_starts_stopped_at_the_reset_codes():
    fit = corner()
    setup = ring_stop.stop_setup(fit, cycles=40)
    item = fit.ratio(16)
    assert setup.n == 16 and setup.ustop == 0.25 and setup.step == 0.0 and setup.watch_ring
    assert setup.vdd - (setup.vdd - setup.vc0 + setup.preset_offset) == pytest.approx(0.15)
    assert setup.icp1 == pytest.approx(codes.icp1_code(16) * item.icp1_up)
    assert setup.icp2 == pytest.approx(codes.ICP2_NOMINAL * item.icp2_up)
    assert setup.leak == pytest.approx(-1.6e-9)
    # the fit's pushing reaches the oscillator card
    assert setup.push == 0.021
    assert " push=0.021 " in loop_model.deck_text(setup, "osc.osdi", "run.vcd")
    # a fit without pushing runs no deck
    bare = replace(fit, ratios=tuple(replace(item, push=None) for item in fit.ratios))
    with pytest.raises(loop_model.ModelError):
        ring_stop.stop_setup(bare)
    with pytest.raises(StopCaseError):
        ring_stop.stop_setup(fit, ustop=0.15, u_start=0.2)
    with pytest.raises(StopCaseError):
        ring_stop.stop_setup(fit, ustop=0.35)


def test_case_figures_of_a_recorded_run():
    # Synthetic run: ring stopped to 40 ns, a 2.5 ns period, then 250 ps from 42.5 ns; fb from
    # cycle 12, its last error over 10 ps (-12 ps) at cycle 19, then 4.0 falling to 1.0 ps.
    setup = ring_stop.stop_setup(corner(), cycles=40)
    figures = ring_stop.stop_figures(setup, recorded(CASES / "stop_run.vcd"))
    first = setup.first_edge
    assert figures["stopped_at_start"] == 1
    assert figures["restarted"] == 1 and figures["relocked"] == 1
    assert figures["restart_ns"] == pytest.approx(42.5, abs=1e-6)
    assert figures["first_fb_ns"] == pytest.approx((first + 12 * PERIOD + 1500e-12) * 1e9,
                                                   abs=1e-6)
    assert figures["relock_ns"] == pytest.approx((first + 20 * PERIOD) * 1e9, abs=1e-6)
    assert figures["relock_after_restart_ns"] == pytest.approx((first + 20 * PERIOD) * 1e9 - 42.5,
                                                               abs=1e-6)
    assert figures["final_error_ps"] == pytest.approx(1.0, abs=1e-3)
    assert figures["final_error_spread_ps"] == pytest.approx(3.0, abs=1e-3)
    assert figures["u_start_mv"] == pytest.approx(150)
    assert figures["u_final_mv"] == pytest.approx(328)
    assert figures["u_max_mv"] == pytest.approx(335)
    assert figures["fb_edges"] == 28


def test_case_sees_a_ring_that_never_stopped():
    setup = ring_stop.stop_setup(corner(), cycles=40)
    out = recorded(CASES / "stop_run.vcd")
    out["ring"] = list(0.2e-9 + 0.25e-9 * np.arange(int(setup.tstop / 0.25e-9) - 1))
    figures = ring_stop.stop_figures(setup, out)
    assert figures["stopped_at_start"] == 0


def test_case_without_fb_neither_relocks_nor_restarts():
    setup = ring_stop.stop_setup(corner(), cycles=40)
    out = recorded(CASES / "stop_run.vcd")
    out["fb"], out["ring"] = [], []
    figures = ring_stop.stop_figures(setup, out)
    assert (figures["restarted"], figures["relocked"]) == (0, 0)
    assert "relock_ns" not in figures and "final_error_ps" not in figures


def test_case_refuses_garbled_or_missing_runs():
    with pytest.raises(loop_model.ModelError):
        recorded(CASES / "stop_run_garbled.vcd")
    setup = ring_stop.stop_setup(corner(), cycles=40)
    out = recorded(CASES / "stop_run.vcd")
    del out["ring"]
    with pytest.raises(StopCaseError):
        ring_stop.stop_figures(setup, out)
    out = recorded(CASES / "stop_run.vcd")
    out["ref"] = out["ref"][:30]
    with pytest.raises(StopCaseError):
        ring_stop.stop_figures(setup, out)


# DECK AND OSCILLATOR

def test_deck_names_the_stop_only_when_set():
    plain = loop_model.deck_text(loop_model.LoopSetup(), "osc.osdi", "run.vcd")
    assert "ustop" not in plain and "clkd >" not in plain and "vecmin" not in plain
    stopping = loop_model.deck_text(loop_model.LoopSetup(ustop=0.25, watch_ring=True), "osc.osdi",
                                    "run.vcd")
    assert "+ ustop=0.25" in stopping and "clkd >" in stopping
    with pytest.raises(ValueError):
        loop_model.deck_text(loop_model.LoopSetup(ustop=-0.1), "osc.osdi", "run.vcd")


OSC_DECK = """oscillator stop
Vdd vdd 0 0.7
Vlo lo 0 0.55
Vhi hi 0 0.35
.model osc westrim_osc
Vb b 0 0
* u = 0.15 V and 0.35 V, without a stop, with ustop = 0 and with ustop = 0.25 V
Nlo lo lo vdd 0 b b b lo_p lo_n lo_qp lo_qn osc f0=4e9 vc0=0.35 kv=6e9 kp=2.7e9
Nlo0 lo lo vdd 0 b b b lo0_p lo0_n lo0_qp lo0_qn osc f0=4e9 vc0=0.35 kv=6e9 kp=2.7e9 ustop=0
Nlos lo lo vdd 0 b b b los_p los_n los_qp los_qn osc f0=4e9 vc0=0.35 kv=6e9 kp=2.7e9 ustop=0.25
Nhi hi hi vdd 0 b b b hi_p hi_n hi_qp hi_qn osc f0=4e9 vc0=0.35 kv=6e9 kp=2.7e9
Nhis hi hi vdd 0 b b b his_p his_n his_qp his_qn osc f0=4e9 vc0=0.35 kv=6e9 kp=2.7e9 ustop=0.25
.options method=trap
.tran 1e-12 10e-9 0 1e-12
.control
pre_osdi {osdi}
set num_threads=1
run
wrdata osc.dat v(lo_p)-v(lo_n) v(lo0_p)-v(lo0_n) v(los_p)-v(los_n) v(hi_p)-v(hi_n) v(his_p)-v(his_n)
.endc
.end
"""


def test_oscillator_stops_only_below_ustop(tmp_path):
    osdi = loop_model.build_osdi(tmp_path / "osc.osdi")
    (tmp_path / "osc.sp").write_text(OSC_DECK.format(osdi=osdi.resolve()))
    result = subprocess.run(["ngspice", "-b", "osc.sp"], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "osc.dat")
    time = data[:, 0]
    assert time[-1] == pytest.approx(10e-9, rel=1e-6)
    lo, lo0, los, hi, his = (data[:, k] for k in (1, 3, 5, 7, 9))

    def rises(wave):
        return int(np.count_nonzero((wave[:-1] < 0) & (wave[1:] >= 0)))

    # the law gives 2.8 GHz at 0.15 V and 4.0 GHz at 0.35 V over 10 ns
    assert rises(lo) in (27, 28, 29)
    assert rises(hi) in (39, 40, 41)
    assert np.max(np.abs(lo0 - lo)) == 0.0
    assert np.max(np.abs(his - hi)) < 1e-9
    assert rises(los) == 0
    assert np.ptp(los) < 1e-9
