import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cold_sequence  # noqa: E402
from model.fit import CornerFit  # noqa: E402


# EVENT DUMP

def test_bus_values_at_each_change():
    changes = cold_sequence.read_changes(CASES / "cold_events.vcd")
    times, values = cold_sequence.bus(changes, ["band2", "band1", "band0"])
    assert np.allclose(times, [0.0, 1e-9, 2.5e-9])
    assert list(values) == [4, 6, 3]


def test_bit_order_is_most_significant_first():
    changes = cold_sequence.read_changes(CASES / "cold_events.vcd")
    _, values = cold_sequence.bus(changes, ["band0", "band1", "band2"])
    assert list(values) == [1, 3, 6]


def test_single_bit_rises_once():
    changes = cold_sequence.read_changes(CASES / "cold_events.vcd")
    times, values = cold_sequence.bus(changes, ["locked"])
    assert list(values) == [0, 1]
    assert times[1] == pytest.approx(4e-9)


def test_garbled_dump_fails():
    with pytest.raises(cold_sequence.ColdStartError, match="time"):
        cold_sequence.read_changes(CASES / "cold_events_garbled.vcd")


def test_missing_dump_fails(tmp_path):
    with pytest.raises(cold_sequence.ColdStartError, match="no event dump"):
        cold_sequence.read_changes(tmp_path / "none.vcd")


def test_missing_signal_fails():
    changes = cold_sequence.read_changes(CASES / "cold_events.vcd")
    with pytest.raises(cold_sequence.ColdStartError, match="icp2_0"):
        cold_sequence.bus(changes, ["icp2_0"])


# COSIM OUTPUT ORDER

HEADER = ["VL_DATA(8,state_o,3,0)", "VL_DATA(16,estimate_o,15,0)", "VL_DATA(,out_o,31,0)",
          "VL_DATA(,line_o,20,0)"]


def write_header(path, lines):
    path.write_text("/* Generated code: do not edit. */\n" + "\n".join(lines) + "\n")
    return path


def test_output_order_follows_the_header(tmp_path):
    names = cold_sequence.output_names(write_header(tmp_path / "outputs.h", HEADER))
    assert len(names) == 73
    assert names[:4] == ["st3", "st2", "st1", "st0"]
    assert names.index("locked") == 4 + 16 + 8
    assert names[-1] == "fb0"


def test_output_order_in_another_order(tmp_path):
    names = cold_sequence.output_names(write_header(tmp_path / "outputs.h", HEADER[::-1]))
    assert names[0] == "cc6"
    assert names.index("locked") == 21 + 8


def test_output_of_wrong_width_fails(tmp_path):
    lines = HEADER[:3] + ["VL_DATA(,line_o,19,0)"]
    with pytest.raises(cold_sequence.ColdStartError, match="line_o"):
        cold_sequence.output_names(write_header(tmp_path / "outputs.h", lines))


def test_missing_vector_fails(tmp_path):
    with pytest.raises(cold_sequence.ColdStartError, match="expected"):
        cold_sequence.output_names(write_header(tmp_path / "outputs.h", HEADER[:3]))


def test_missing_header_fails(tmp_path):
    with pytest.raises(cold_sequence.ColdStartError, match="make cosim"):
        cold_sequence.output_names(tmp_path / "outputs.h")


# BAND LAW AND ESTIMATE

def fit_with_bands(step):
    fit = CornerFit.load(ROOT / "model" / "fits" / "tt.json")
    base = dataclasses.replace(fit.ratio(16), f_lock=4e9, vc_lock=0.33, kv=32e9, kv2=0.0, band=0)
    others = [dataclasses.replace(fit.ratio(n), vc_lock=0.33 + du, band=band,
                                  f_lock=(4e9 + 32e9 * du) / (1 + step * band))
              for n, band, du in ((10, 6, -0.01), (12, 3, 0.0), (14, 1, 0.005))]
    return dataclasses.replace(fit, ratios=tuple(others + [base]))


def test_band_step_known_answer():
    assert cold_sequence.band_step(fit_with_bands(0.08)) == pytest.approx(0.08, rel=1e-9)
    assert cold_sequence.band_step(fit_with_bands(0.04)) == pytest.approx(0.04, rel=1e-9)


def fit_in_band_one(step):
    """A fit whose N = 16 ratio sits in band 1, at 4 GHz and 32 GHz/V there."""
    fit = fit_with_bands(step)
    law0 = (1 + step) * 4e9, (1 + step) * 32e9
    ratios = []
    for item in fit.ratios:
        du = item.vc_lock - 0.33
        if item.n == 16:
            ratios.append(dataclasses.replace(item, band=1))
        else:
            ratios.append(dataclasses.replace(item, f_lock=(law0[0] + law0[1] * du)
                                              / (1 + step * item.band)))
    return dataclasses.replace(fit, ratios=tuple(ratios))


def test_band_step_from_a_base_outside_band_zero():
    assert cold_sequence.band_step(fit_in_band_one(0.08)) == pytest.approx(0.08, rel=1e-9)
    assert cold_sequence.band_step(fit_in_band_one(0.03)) == pytest.approx(0.03, rel=1e-9)


def test_band0_law_scales_the_base():
    f0, kv, _, _ = cold_sequence.band0_law(fit_in_band_one(0.08))
    assert f0 == pytest.approx(4.32e9, rel=1e-9)
    assert kv == pytest.approx(32e9 * 1.08, rel=1e-9)


def test_band_step_needs_a_ratio_in_another_band():
    fit = fit_with_bands(0.08)
    ratios = tuple(dataclasses.replace(r, band=2) for r in fit.ratios)
    with pytest.raises(cold_sequence.ColdStartError, match="band 2"):
        cold_sequence.band_step(dataclasses.replace(fit, ratios=ratios))


def test_estimate_in_ps():
    setup = dataclasses.replace(cold_sequence.ColdSetup(), fine_step_ps=0.525)
    # 10 fine codes of 0.525 ps over 2 x 1.6563
    assert setup.sigma_ps(2560) == pytest.approx(10 * 0.525 / (2 * 1.6563), rel=1e-3)


# EVENTS
# The dumps come from tests/cases/make_cold_cases.py.

def sequence_signals():
    return cold_sequence.read_signals(cold_sequence.read_changes(CASES / "cold_sequence.vcd"))


def test_event_times_of_a_known_sequence():
    marks = cold_sequence.events(sequence_signals())
    expected = {"reset_release": 20e-9, "search_start": 160e-9, "search_end": 4.5e-6,
                "lock": 5e-6, "calibration_start": 5.2e-6, "first_estimate": 600e-6,
                "trim_step": 600.004e-6}
    assert set(marks) == set(expected)
    for name, when in expected.items():
        assert marks[name] == pytest.approx(when, abs=1e-13), name


def test_trim_step_is_the_first_code_change_after_the_estimate():
    out = sequence_signals()
    t, v = out["icp2"]
    out["icp2"] = (np.append(t[:1], t[2:]), np.append(v[:1], v[2:]))
    assert cold_sequence.events(out)["trim_step"] == pytest.approx(610e-6, abs=1e-13)


def test_events_not_reached_are_none():
    out = sequence_signals()
    out["estimate"] = (out["estimate"][0][:1], out["estimate"][1][:1])
    marks = cold_sequence.events(out)
    assert marks["lock"] == pytest.approx(5e-6, abs=1e-13)
    assert marks["first_estimate"] is None and marks["trim_step"] is None


def test_phase_error_sign_and_size():
    _, error = sequence_signals()["phase"]
    assert np.allclose(error, 7e-12, atol=1e-15)
    ref = np.array([0.0, 4e-9, 8e-9])
    _, error = cold_sequence.phase_errors(ref, ref - 5e-12)
    assert np.allclose(error, -5e-12)


def test_phase_error_without_edges_fails():
    with pytest.raises(cold_sequence.ColdStartError, match="no reference or fb edge"):
        cold_sequence.phase_errors(np.array([0.0, 4e-9]), np.array([]))


def test_missing_release_fails():
    changes = cold_sequence.read_changes(CASES / "cold_sequence.vcd")
    del changes["rstn"]
    with pytest.raises(cold_sequence.ColdStartError, match="rstn"):
        cold_sequence.read_signals(changes)


# SUPPLY STEP

def supply(name):
    out = cold_sequence.read_signals(cold_sequence.read_changes(CASES / name))
    return cold_sequence.supply_response(out, [10e-6, 20e-6], 30e-6)


def test_relock_time_and_peak_of_a_known_record():
    lost, held = supply("cold_supply.vcd")
    assert lost["lost"] == 1 and lost["relock_ns"] == pytest.approx(800, abs=1e-3)
    assert held["lost"] == 0 and held["relock_ns"] == 0
    # the worst of each window: +30 ps lagging, then -18 ps leading
    assert lost["peak_error_ps"] == pytest.approx(30, abs=1e-6)
    assert held["peak_error_ps"] == pytest.approx(18, abs=1e-6)
    assert lost["met"] == 1 and held["met"] == 1


def test_slow_relock_is_not_met():
    lost, _ = supply("cold_supply_slow.vcd")
    assert lost["relock_ns"] == pytest.approx(1200, abs=1e-3)
    assert lost["met"] == 0


def test_band_search_after_lock_is_not_met():
    rows = supply("cold_supply_search.vcd")
    assert all(row["searches"] > 0 and row["met"] == 0 for row in rows)


def test_step_before_lock_fails():
    out = cold_sequence.read_signals(cold_sequence.read_changes(CASES / "cold_supply.vcd"))
    with pytest.raises(cold_sequence.ColdStartError, match="must follow the first lock"):
        cold_sequence.supply_response(out, [1e-6], 30e-6)


def test_step_without_phase_record_fails():
    out = cold_sequence.read_signals(cold_sequence.read_changes(CASES / "cold_supply.vcd"))
    with pytest.raises(cold_sequence.ColdStartError, match="no phase error"):
        cold_sequence.supply_response(out, [10e-6, 25e-6], 30e-6)


def test_garbled_supply_record_fails(tmp_path):
    text = (CASES / "cold_supply.vcd").read_text().splitlines()
    path = tmp_path / "cut.vcd"
    path.write_text("\n".join(text[:200] + ["#10x300000"] + text[200:]) + "\n")
    with pytest.raises(cold_sequence.ColdStartError, match="time"):
        cold_sequence.read_changes(path)


# SUPPLY SOURCE AND FIT

def test_supply_steps_in_the_deck():
    setup = dataclasses.replace(cold_sequence.ColdSetup(),
                                supply_steps=((10e-6, 0.95), (20e-6, 1.0)))
    text = cold_sequence.supply_source(0.7, setup)
    values = [float(x) for x in text[4:-1].split()]
    assert values[1::2] == pytest.approx([0.7, 0.7, 0.665, 0.665, 0.7])
    assert values[0::2] == pytest.approx([0.0, 10e-6, 10.001e-6, 20e-6, 20.001e-6])


def test_supply_steps_out_of_order_fail():
    setup = dataclasses.replace(cold_sequence.ColdSetup(),
                                supply_steps=((20e-6, 0.95), (10e-6, 1.0)))
    with pytest.raises(cold_sequence.ColdStartError, match="out of order"):
        cold_sequence.supply_source(0.7, setup)


def test_fit_without_pushing_or_window_fails():
    fit = CornerFit.load(ROOT / "model" / "fits" / "tt.json")
    fit = dataclasses.replace(fit, ratios=tuple(dataclasses.replace(r, push=None)
                                                if hasattr(r, "push") else r
                                                for r in fit.ratios))
    if hasattr(fit, "window_lag"):
        fit = dataclasses.replace(fit, window_lag=None, window_lead=None)
    with pytest.raises(cold_sequence.ColdStartError, match="no pushing or lock_det window"):
        cold_sequence.supply_fit(fit, cold_sequence.ColdSetup())


def test_rehearsal_takes_no_fit():
    setup = dataclasses.replace(cold_sequence.ColdSetup(), fitted=False)
    push, late, early = cold_sequence.supply_fit(None, setup)
    assert push == 0 and late == early == cold_sequence.REHEARSAL_FLAG_DELAY


class StubFit:
    """Stands in for a fit that holds pushing and lock_det's window."""

    class Ratio:
        def pushing(self):
            return -0.0193

    def ratio(self, n):
        return self.Ratio()

    def window(self):
        return 30e-12, 45e-12


def test_flag_delays_take_each_side_of_the_window():
    push, late, early = cold_sequence.supply_fit(StubFit(), cold_sequence.ColdSetup())
    assert push == pytest.approx(-0.0193)
    assert late == pytest.approx(30e-12 + cold_sequence.PFD_RESET)
    assert early == pytest.approx(45e-12 + cold_sequence.PFD_RESET)


def test_milestones_read_the_codes_at_their_events():
    out = sequence_signals()
    marks = cold_sequence.milestones(out, cold_sequence.ColdSetup())
    assert marks["icp2_at_trim"] == 55
    assert marks["lock_band"] == 3
    assert marks["first_estimate_ps"] == pytest.approx(
        cold_sequence.ColdSetup().sigma_ps(300.0), rel=1e-12)
