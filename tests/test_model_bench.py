import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import codes, loop  # noqa: E402  (the package, before benches/ joins the path)
from model.fit import CornerFit, RatioFit  # noqa: E402
from benches import model as bench  # noqa: E402
import measure  # noqa: E402
from spice_run import SimError  # noqa: E402


def ratio(n, **changes):
    values = dict(n=n, band=3, f_lock=n * 250e6, vc_lock=0.33, vbp_offset=-0.0007, vbn=0.27,
                  kv=32e9, kv2=28e9, kp=12.2e9, gm_b=0.289e-3, f_bias=88e6, c_vbp=0.523e-12,
                  ring_load_vbp=0.023e-12, icp1_up=0.185e-6, icp1_dn=0.185e-6,
                  icp2_up=0.353e-6, icp2_dn=0.353e-6)
    values.update(changes)
    return RatioFit(**values)


# the tt pump start: a first-order rise after a dead time
START = {"icp1": {"delay": 8.5e-9, "tau": 18.8e-9, "settle": 95e-9},
         "icp2": {"delay": 7.0e-9, "tau": 18.5e-9, "settle": 91e-9}}


def corner(**changes):
    values = dict(corner="tt", vdd=0.7, cscale=1.0, c1=12e-12, droop=1.2e-4, balance_icp1_ps=None,
                  balance_icp2_ps=None, ratios=tuple(ratio(n) for n in (10, 12, 14, 16)),
                  pump_start=START)
    values.update(changes)
    return CornerFit(**values)


# PUMP FIGURES

def test_pump_figures_take_icp1_at_its_code_and_icp2_as_a_unit(monkeypatch):
    asked = []

    def fake_currents(env, vbn, vctrl, vbp, code_list, library=None, name=None, icp1_code=None,
                      source_stepping=False):
        asked.append((vbn, vctrl, vbp, tuple(code_list), icp1_code))
        # icp1 sinks 0.2 uA a code on up and 0.21 on dn, icp2 0.35 and 0.36, with a leak of 0.1 uA
        return {"icp1": {"up": {icp1_code: 0.2e-6 * icp1_code + 0.1e-6},
                         "dn": {icp1_code: 0.21e-6 * icp1_code}},
                "icp2": {"up": {c: 0.35e-6 * c for c in code_list},
                         "dn": {c: 0.36e-6 * c for c in code_list}}}

    monkeypatch.setattr(bench.pump, "pump_currents", fake_currents)
    result = bench.pump_figures(None, {16: (0.27, 0.37, 0.369)}, library="cells")
    code = codes.icp1_code(16)
    # icp2 alone steps its three codes, with icp1 held at its own
    assert asked == [(0.27, 0.37, 0.369, (codes.ICP2_MIN, codes.ICP2_NOMINAL, codes.ICP2_MAX),
                      code)]
    assert result[16]["icp1_up"] == pytest.approx(0.2e-6 + 0.1e-6 / code)
    assert result[16]["icp1_dn"] == pytest.approx(0.21e-6)
    assert result[16]["icp2_up"] == pytest.approx(0.35e-6)
    assert result[16]["icp2_dn"] == pytest.approx(0.36e-6)


def test_pump_figures_refuse_a_wrong_sign(monkeypatch):
    def fake_currents(env, vbn, vctrl, vbp, code_list, library=None, name=None, icp1_code=None,
                      source_stepping=False):
        return {"icp1": {"up": {icp1_code: 1e-7}, "dn": {icp1_code: 1e-7}},
                "icp2": {"up": {c: -1e-7 for c in code_list}, "dn": {c: 1e-7 for c in code_list}}}

    monkeypatch.setattr(bench.pump, "pump_currents", fake_currents)
    with pytest.raises(measure.MeasureError):
        bench.pump_figures(None, {16: (0.27, 0.37, 0.369)}, library="cells")


# RELOCK

def test_wake_errors_span_one_ring_period_after_one_period():
    errors = bench.wake_errors(corner(), 16)
    period = 1 / 4e9
    assert len(errors) == 8
    assert errors[0] == pytest.approx(period)
    assert errors[-1] == pytest.approx(1.875 * period)
    assert np.all(np.diff(errors) > 0)


def test_relock_counts_wake_wait_and_settling():
    fit = corner()
    params = fit.loop_params(16, codes.icp1_code(16), codes.ICP2_NOMINAL)
    error0 = 300e-12
    gains = fit.start_gains(bench.RELOCK_CYCLES)
    errors = loop.free_response(params, error0, bench.RELOCK_CYCLES, control0=fit.droop,
                                gains=gains)
    cycle = loop.settled_cycle(errors, 10e-12)
    assert 10 < cycle < 200
    expected = (100e-9 + (4 + cycle) * 4e-9) * 1e9
    assert bench.relock_ns(fit, 16, codes.ICP2_NOMINAL, error0) == pytest.approx(expected)
    # a larger wake error never relocks sooner
    assert bench.relock_ns(fit, 16, codes.ICP2_NOMINAL, 2 * error0) >= expected


def test_relock_takes_the_pump_start():
    # pumps at full current from the first edge relock sooner than after the measured start,
    # and a start twice as slow relocks later still
    fit = corner()
    params = fit.loop_params(16, codes.icp1_code(16), codes.ICP2_NOMINAL)
    full = loop.free_response(params, 300e-12, bench.RELOCK_CYCLES, control0=fit.droop)
    at_once = (100e-9 + (4 + loop.settled_cycle(full, 10e-12)) * 4e-9) * 1e9
    measured = bench.relock_ns(fit, 16, codes.ICP2_NOMINAL, 300e-12)
    slow = corner(pump_start={name: {"delay": 2 * rise["delay"], "tau": 2 * rise["tau"],
                                     "settle": 2 * rise["settle"]}
                              for name, rise in START.items()})
    assert at_once + 4 <= measured < bench.relock_ns(slow, 16, codes.ICP2_NOMINAL, 300e-12)


def test_relock_without_a_measured_start_fails():
    with pytest.raises(ValueError, match="no pump start"):
        bench.relock_ns(corner(pump_start=None), 16, codes.ICP2_NOMINAL, 300e-12)


def test_relock_rows_print_worst_of_each_ratio():
    printed = []
    worst, misses = bench.relock_rows(corner(), lambda name, value: printed.append((name, value)))
    assert misses == []
    judged = [value for name, value in printed if name == "relock_ns"]
    assert judged == [worst[n] for n in (10, 12, 14, 16)]
    assert [value for name, value in printed if name.startswith("relock_n1")] == judged
    assert all(value > 100 for value in judged)


def test_leak_sets_a_static_error_and_can_stop_relock():
    # 0.2 nA drawn from vctrl leaves well under 1 ps; a leak of 5 times 4 ps of icp1's charge
    # a cycle leaves about -20 ps, past the 10 ps that relock asks for.
    icp1 = codes.icp1_code(16) * 0.185e-6
    small = corner(leak=0.2e-9)
    assert bench.relock_ns(small, 16, codes.ICP2_NOMINAL, 300e-12) < 1000
    leak = 20e-12 * icp1 / 4e-9
    large = corner(leak=leak)
    printed = []
    worst, misses = bench.relock_rows(large, lambda name, value: printed.append((name, value)))
    assert 16 not in worst and any("N = 16" in miss for miss in misses)
    assert "relock_ns" not in [name for name, _ in printed]
    settled = dict(printed)["relock_n16_settled_error_ps"]
    assert settled == pytest.approx(-leak * 4e-9 / icp1 * 1e12, rel=0.02)


def test_loop_rows_print_twelve_judged_pairs():
    printed = []
    bench.loop_rows(corner(), lambda name, value: printed.append((name, value)))
    names = [name for name, _ in printed]
    assert names.count("bandwidth_mhz") == 12 and names.count("phase_margin_deg") == 12
    labelled = dict(printed)
    assert labelled["bandwidth_n16_min_mhz"] < labelled["bandwidth_n16_max_mhz"]
    assert labelled["phase_margin_n16_min_deg"] < labelled["phase_margin_n16_nom_deg"]


def test_one_ratio_without_relock_withholds_every_relock_value():
    # 2 nA leaves a few ps at 0.185 uA a code, and N = 10's unit is set so that it leaves 20 ps
    unit = 2e-9 * 4e-9 / (20e-12 * codes.icp1_code(10))
    weak = ratio(10, icp1_up=unit, icp1_dn=unit)
    fit = corner(leak=2e-9, ratios=(weak,) + tuple(ratio(n) for n in (12, 14, 16)))
    printed = []
    worst, misses = bench.relock_rows(fit, lambda name, value: printed.append((name, value)))
    names = [name for name, _ in printed]
    assert sorted(worst) == [12, 14, 16] and len(misses) == 1
    assert "relock_ns" not in names
    assert "relock_n16_ns" in names and "relock_n10_settled_error_ps" in names


def test_pump_figures_keep_gmin_stepping_once_an_op_failed(monkeypatch):
    asked = []

    def fake_currents(env, vbn, vctrl, vbp, code_list, library=None, name=None, icp1_code=None,
                      source_stepping=False):
        asked.append(source_stepping)
        return {"icp1": {"up": {icp1_code: 1e-6}, "dn": {icp1_code: 1e-6}},
                "icp2": {"up": {c: 1e-7 * c for c in code_list},
                         "dn": {c: 1e-7 * c for c in code_list}}}

    monkeypatch.setattr(bench.pump, "pump_currents", fake_currents)
    monkeypatch.setattr(bench.spice_run, "RETRIES", [])
    bench.pump_figures(None, {16: (0.27, 0.37, 0.369)}, library="cells")
    monkeypatch.setattr(bench.spice_run, "RETRIES", ["b0_0:op"])
    bench.pump_figures(None, {16: (0.27, 0.37, 0.369)}, library="cells")
    assert asked == [True, False]


# LOCK DETECTOR WINDOW

def flag_wave(changes, vdd=0.7, stop=8.3e-9, dt=1e-12):
    """A flag that toggles at each given time, with a 10 ps ramp."""
    time = np.arange(0.0, stop, dt)
    level = np.zeros_like(time)
    for change in changes:
        level = np.where(time >= change, 1 - level, level)
    ramp = np.convolve(level, np.ones(10) / 10, mode="same")
    return time, ramp * vdd


def test_flag_lag_is_the_latest_change_after_its_edge():
    first, period = 0.3e-9, 0.8e-9
    # early changes 610 ps after edges 1 and 3, late 690 ps after edge 2, and 600 after edge 5
    time, early = flag_wave([first + period + 610e-12, first + 3 * period + 610e-12])
    _, late = flag_wave([first + 2 * period + 690e-12, first + 5 * period + 600e-12])
    for flags in ([early, late], [late, early]):
        assert bench.flag_lag(time, flags, 0.7) == pytest.approx(690e-12, abs=2e-12)
    assert bench.flag_lag(time, [early], 0.7) == pytest.approx(610e-12, abs=2e-12)
    # a flag that never changes gives nothing to check
    with pytest.raises(measure.MeasureError):
        bench.flag_lag(time, [np.zeros_like(time)], 0.7)
    with pytest.raises(measure.MeasureError):
        bench.flag_lag(time, [early[:-3]], 0.7)


def test_window_read_follows_the_slowest_flags():
    # the ss flags change at 697 ps; the read comes after them with the margin
    assert bench.WINDOW_READ - bench.WINDOW_FLAG_MARGIN > 697e-12
    assert bench.WINDOW_READ < bench.WINDOW_PAUSE < bench.mismatch.REPEAT_AFTER


def test_lock_window_takes_both_sides_of_the_searched_record(monkeypatch, tmp_path):
    from spice_run import Env
    env = Env(header=tmp_path / "h.sp", netlist=tmp_path / "n.sp", workdir=tmp_path, vdd=0.7,
              corner="tt", process="tt", rscale=1.0, cscale=1.0, cwire=0.15e-15)
    thresholds = {"lag": 77, "lead": 75}
    monkeypatch.setattr(bench.mismatch, "window_library", lambda env, library: library)
    monkeypatch.setattr(bench.mismatch, "released_guess", lambda *args: {})

    def staged(env, loads, bias, choosers, guess, cells, name, tmax, read_after, pause_after):
        assert read_after == bench.WINDOW_READ and pause_after == bench.WINDOW_PAUSE
        for side, chooser in choosers.items():
            while (error := chooser.next_error()) is not None:
                chooser.record(error, error >= thresholds[side])
        # flags that change 616 ps after each edge, as at tt
        time, early = flag_wave([0.3e-9 + 0.8e-9 * k + 616e-12 for k in (1, 3, 4)])
        np.savetxt(tmp_path / "window.dat", np.column_stack([time, early, time, early]))

    monkeypatch.setattr(bench.mismatch, "staged_window", staged)
    said = {}
    lag, lead = bench.lock_window(env, "cells", (0.29, 0.37, 0.37), said.__setitem__)
    assert (lag, lead) == (pytest.approx(77e-12), pytest.approx(75e-12))
    assert said["window_lag_ps"] == pytest.approx(77) and said["window_lead_ps"] == pytest.approx(75)
    # the sides swapped swap the thresholds
    thresholds.update(lag=75, lead=77)
    assert bench.lock_window(env, "cells", (0.29, 0.37, 0.37), said.__setitem__) == \
        (pytest.approx(75e-12), pytest.approx(77e-12))
    # flags that change past the read fail the run
    monkeypatch.setattr(bench, "WINDOW_READ", 0.62e-9)
    with pytest.raises(measure.MeasureError):
        bench.lock_window(env, "cells", (0.29, 0.37, 0.37), said.__setitem__)
