import math
from pathlib import Path

import numpy as np
import pytest

from measure import (
    MeasureError,
    band_overlap_pct,
    centred_bounds,
    count_errors,
    cycle_charges,
    crossings,
    cycle_counts,
    drift,
    final_error,
    frequency,
    periods,
    phase_errors,
    pushing_pct_per_pct,
    read_raw,
    read_wrdata,
    ripple_pushing_pct_per_pct,
    settling_time,
    sign_errors,
    tie,
    tie_pp,
    worst_magnitude,
)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9


def ramp_a(time):
    return np.interp(time, [0, 0.5 * NS, 1 * NS], [0, 1, 0])


def ramp_b(time):
    return 0.2 + 0.4 * time / NS


def modulated_edges(f0, depth, f_mod, count, phase=0.3):
    """Rising edges of a clock whose frequency is f0 * (1 + depth * sin(2 pi f_mod t + phase))."""
    index = np.arange(count)
    times = index / f0
    for _ in range(20):
        times = (index + f0 * depth * np.cos(2 * np.pi * f_mod * times + phase) / (2 * np.pi * f_mod)) / f0
    return times


# READ_WRDATA

@pytest.mark.parametrize("file, single", [
    ("ramp_pairs.txt", False),
    ("ramp_pairs_names.txt", False),
    ("ramp_single.txt", True),
    ("ramp_single_names.txt", True),
])
def test_read_wrdata_layouts(file, single):
    data = read_wrdata(CASES / file, ["v(a)", "v(b)"], single_scale=single)
    assert sorted(data) == ["time", "v(a)", "v(b)"]
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(1 * NS)
    assert np.allclose(data["v(a)"], ramp_a(data["time"]), atol=1e-6)
    assert np.allclose(data["v(b)"], ramp_b(data["time"]), atol=1e-6)


def test_read_wrdata_bare_names_match_header():
    data = read_wrdata(CASES / "ramp_pairs_names.txt", ["a", "b"])
    assert np.allclose(data["b"], ramp_b(data["time"]), atol=1e-6)


def test_read_wrdata_edges_of_case():
    data = read_wrdata(CASES / "ramp_single_names.txt", ["v(a)", "v(b)"], single_scale=True)
    assert crossings(data["time"], data["v(a)"], 0.5, "rise") == pytest.approx([0.25 * NS], rel=1e-6)
    assert crossings(data["time"], data["v(a)"], 0.5, "fall") == pytest.approx([0.75 * NS], rel=1e-6)
    assert crossings(data["time"], data["v(b)"], 0.5, "rise") == pytest.approx([0.75 * NS], rel=1e-6)


def test_read_wrdata_swapped_names_fail():
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(CASES / "ramp_pairs_names.txt", ["v(b)", "v(a)"])


@pytest.mark.parametrize("file, single, names", [
    ("ramp_single.txt", False, ["v(a)", "v(b)"]),
    ("ramp_pairs.txt", True, ["v(a)", "v(b)"]),
    ("ramp_pairs.txt", False, ["v(a)"]),
    ("ramp_pairs.txt", True, ["v(a)", "v(b)", "v(c)"]),
    ("ramp_single_names.txt", False, ["v(a)", "v(b)"]),
])
def test_read_wrdata_wrong_column_count(file, single, names):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / file, names, single_scale=single)


def test_read_wrdata_missing_and_empty(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(empty, ["v(a)"])
    blank = tmp_path / "blank.txt"
    blank.write_text("\n  \n")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(blank, ["v(a)"])
    header_only = tmp_path / "header.txt"
    header_only.write_text(" time v(a) time v(b)\n")
    with pytest.raises(MeasureError, match="no data"):
        read_wrdata(header_only, ["v(a)", "v(b)"])


def garble(tmp_path, row, edit):
    lines = (CASES / "ramp_pairs.txt").read_text().splitlines()
    lines[row] = edit(lines[row])
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda line: line.replace("e-", "x-", 1),
    lambda line: line.rsplit(None, 1)[0] + " nan",
    lambda line: line.rsplit(None, 1)[0] + " 1.0.0",
    lambda line: line.rsplit(None, 1)[0],
    lambda line: line + " 0.0",
    lambda line: "",
])
def test_read_wrdata_garbled_row(tmp_path, edit):
    with pytest.raises(MeasureError):
        read_wrdata(garble(tmp_path, 30, edit), ["v(a)", "v(b)"])


def test_read_wrdata_time_columns_disagree(tmp_path):
    path = garble(tmp_path, 30, lambda line: " ".join(line.split()[:2] + ["9.9e-10"] + line.split()[3:]))
    with pytest.raises(MeasureError, match="time column"):
        read_wrdata(path, ["v(a)", "v(b)"])


def test_read_wrdata_second_sweep_fails(tmp_path):
    text = (CASES / "ramp_pairs.txt").read_text()
    path = tmp_path / "sweep.txt"
    path.write_text(text + text)
    with pytest.raises(MeasureError, match="monotonic"):
        read_wrdata(path, ["v(a)", "v(b)"])


# READ_RAW

def test_read_raw_case():
    # ramp of 1 V/ns into 1 kohm and 1 pF: i(C) = 1 mA (1 - exp(-t/1 ns)) into its first node
    data = read_raw(CASES / "raw_ramp.raw", ["v(a)", "@c1[i]"])
    t = data["time"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(1 * NS)
    assert data["v(a)"] == pytest.approx(t / NS, abs=1e-12)
    assert data["@c1[i]"] == pytest.approx(1e-3 * (1 - np.exp(-t / NS)), rel=2e-3, abs=1e-9)
    assert read_raw(CASES / "raw_ramp.raw", ["a", "i(@c1[i])"])["a"] == pytest.approx(t / NS)


def test_read_raw_swapped_names_fail():
    with pytest.raises(MeasureError, match="do not match"):
        read_raw(CASES / "raw_ramp.raw", ["@c1[i]", "a"])
    with pytest.raises(MeasureError, match="do not match"):
        read_raw(CASES / "raw_ramp.raw", ["a"])


def test_read_raw_run_still_going(tmp_path):
    whole = (CASES / "raw_ramp.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[:-30])
    with pytest.raises(MeasureError, match="bytes"):
        read_raw(cut, ["a", "@c1[i]"])
    data = read_raw(cut, ["a", "@c1[i]"], partial=True)
    full = read_raw(CASES / "raw_ramp.raw", ["a", "@c1[i]"])
    assert data["time"].size == full["time"].size - 2
    assert data["a"] == pytest.approx(full["a"][:-2])


@pytest.mark.parametrize("edit", [
    lambda b: b.replace(b"Binary:", b"Values:"),
    lambda b: b.replace(b"Flags: real", b"Flags: complex"),
    lambda b: b.replace(b"No. Variables: 3", b"No. Variables: x"),
    lambda b: b[:b.find(b"Binary:") + 8] + b"\x00" * 40,
    lambda b: b[:b.find(b"Binary:") + 8] + b"\x00\x00\x00\x00\x00\x00\xf8\x7f" * 6,
])
def test_read_raw_garbled(tmp_path, edit):
    bad = tmp_path / "bad.raw"
    bad.write_bytes(edit((CASES / "raw_ramp.raw").read_bytes()))
    with pytest.raises(MeasureError):
        read_raw(bad, ["a", "@c1[i]"], partial=True)


def test_read_raw_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_raw(tmp_path / "none.raw", ["a"])
    with pytest.raises(MeasureError):
        read_raw(CASES / "raw_ramp.raw", [])


# CROSSINGS

def test_crossings_piecewise_exact():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.0, 0.0, 1.0]
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_sine_rise_and_fall():
    period = 250 * PS
    t = np.arange(0, 10 * period, period / 50)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * t / period)
    rise = crossings(t, v, 0.525, "rise")
    fall = crossings(t, v, 0.525, "fall")
    assert rise == pytest.approx((np.arange(10) + 1 / 12) * period, abs=1e-3 * period)
    assert fall == pytest.approx((np.arange(10) + 5 / 12) * period, abs=1e-3 * period)


def test_crossings_sample_on_level_counted_once():
    assert crossings([0, 1, 2], [0, 0.5, 1], 0.5, "rise") == pytest.approx([1.0])
    assert crossings([0, 1, 2], [1, 0.5, 0], 0.5, "fall") == pytest.approx([1.0])


def test_crossings_none_is_empty():
    assert crossings([0, 1, 2], [0, 0.1, 0.2], 0.5, "rise").size == 0


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, float("nan")], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, 1, 0], "up"),
    ([0], [0], "rise"),
    ([], [], "rise"),
])
def test_crossings_bad_input(t, v, edge):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5, edge)


# PERIODS AND FREQUENCY

def test_frequency_and_periods():
    edges = np.arange(11) * 250 * PS + 3 * PS
    assert frequency(edges) == pytest.approx(4e9, rel=1e-12)
    assert periods([0.0, 1.0, 3.0]) == pytest.approx([1.0, 2.0])
    assert frequency([0.0, 1.0, 3.0]) == pytest.approx(2 / 3)


@pytest.mark.parametrize("edges", [[], [1.0], [0.0, 2.0, 1.0], [0.0, 1.0, 1.0], [0.0, float("inf")]])
def test_frequency_bad_input(edges):
    with pytest.raises(MeasureError):
        frequency(edges)
    with pytest.raises(MeasureError):
        periods(edges)


# PHASE ERRORS

def reference(count, period=4 * NS):
    return np.arange(count) * period


def test_phase_errors_sign_and_value():
    ref = reference(6)
    offsets = np.array([30, -50, 30, -50, 120, -7]) * PS
    errors = phase_errors(ref, ref + offsets)
    assert errors == pytest.approx(offsets, abs=1e-16)


def test_phase_errors_ignore_fb_outside_reference_span():
    ref = reference(4)
    fb = np.concatenate([[-4 * NS], ref + 10 * PS, [16 * NS]])
    assert phase_errors(ref, fb) == pytest.approx(np.full(4, 10 * PS), abs=1e-16)


def test_phase_errors_missed_edge_fails():
    ref = reference(6)
    fb = np.delete(ref + 10 * PS, 3)
    with pytest.raises(MeasureError, match="cycle 3"):
        phase_errors(ref, fb)


def test_phase_errors_extra_edge_fails():
    ref = reference(6)
    fb = np.sort(np.append(ref + 10 * PS, 2 * 4 * NS + 900 * PS))
    with pytest.raises(MeasureError, match="2 fb edges"):
        phase_errors(ref, fb)


@pytest.mark.parametrize("ref, fb", [
    ([0.0], [0.0]),
    (reference(4), []),
    (reference(4)[::-1], reference(4)),
    (reference(4), [0.0, float("nan"), 8 * NS, 12 * NS]),
])
def test_phase_errors_bad_input(ref, fb):
    with pytest.raises(MeasureError):
        phase_errors(ref, fb)


# FINAL ERROR AND SETTLING

def test_final_error_window_and_both_orders():
    early = [50 * PS] * 10
    window = [1 * PS] * 18
    assert final_error(early + window + [3 * PS, -7 * PS]) == pytest.approx(7 * PS)
    assert final_error(early + window + [-7 * PS, 3 * PS]) == pytest.approx(7 * PS)
    assert final_error(early + [-7 * PS] + window + [3 * PS]) == pytest.approx(7 * PS)
    assert final_error([-7 * PS] + window + [3 * PS]) == pytest.approx(7 * PS)
    assert final_error([9 * PS] + [-7 * PS] + window + [3 * PS]) == pytest.approx(7 * PS)


@pytest.mark.parametrize("errors", [[1 * PS] * 19, [], [1 * PS] * 19 + [float("nan")]])
def test_final_error_bad_input(errors):
    with pytest.raises(MeasureError):
        final_error(errors)


def test_drift_of_a_ramp_both_signs():
    early = [50 * PS] * 10
    rising = list(np.arange(20) * 0.1 * PS)
    assert drift(early + rising) == pytest.approx(1.9 * PS)
    assert drift(early + rising[::-1]) == pytest.approx(-1.9 * PS)
    assert drift(rising[::-1] + rising, last=20) == pytest.approx(1.9 * PS)
    assert drift(rising + rising[::-1], last=20) == pytest.approx(-1.9 * PS)


def test_drift_of_a_flat_and_a_ringing_tail():
    assert drift([50 * PS] + [-3 * PS] * 20) == pytest.approx(0.0, abs=1e-18)
    rising = np.arange(20) * 0.1 * PS
    assert drift(rising - 7 * PS) == pytest.approx(drift(rising + 7 * PS))
    assert drift(np.arange(40) * 0.1 * PS, last=40) == pytest.approx(3.9 * PS)


@pytest.mark.parametrize("errors, last", [
    ([1 * PS] * 19, 20),
    ([], 20),
    ([1 * PS] * 19 + [float("nan")], 20),
    ([1 * PS] * 20, 1),
    ([1 * PS] * 20, 2.5),
])
def test_drift_bad_input(errors, last):
    with pytest.raises(MeasureError):
        drift(errors, last)


def decaying(count=60):
    cycle = np.arange(count)
    return cycle * 4 * NS, 50 * PS * np.exp(-cycle / 10) * (-1.0) ** cycle


def test_settling_time_decay():
    times, errors = decaying()
    # |error| < 10 ps from cycle ceil(10 ln 5) = 17
    assert settling_time(times, errors, 10 * PS) == pytest.approx(17 * 4 * NS)


def test_settling_time_late_excursion():
    times, errors = decaying()
    errors[25] = -12 * PS
    assert settling_time(times, errors, 10 * PS) == pytest.approx(26 * 4 * NS)
    errors[25] = 12 * PS
    assert settling_time(times, errors, 10 * PS) == pytest.approx(26 * 4 * NS)


def test_settling_time_never_settles():
    times, errors = decaying()
    errors[-1] = 11 * PS
    with pytest.raises(MeasureError, match="never settles"):
        settling_time(times, errors, 10 * PS)


def test_settling_time_too_short_a_hold():
    times, errors = decaying()
    errors[-5] = 11 * PS
    with pytest.raises(MeasureError, match="only 4 cycles"):
        settling_time(times, errors, 10 * PS)


@pytest.mark.parametrize("times, errors, bound", [
    (decaying()[0][:-1], decaying()[1], 10 * PS),
    (decaying()[0], decaying()[1], 0.0),
    (decaying()[0][::-1], decaying()[1], 10 * PS),
    ([], [], 10 * PS),
])
def test_settling_time_bad_input(times, errors, bound):
    with pytest.raises(MeasureError):
        settling_time(times, errors, bound)


# CYCLE COUNT

def output_edges(ref, n):
    period = ref[1] - ref[0]
    return np.concatenate([start + np.arange(n) * period / n + 5 * PS for start in ref[:-1]])


def test_count_errors_divide_by_16():
    ref = reference(5, 4 * NS)
    out = output_edges(ref, 16)
    assert cycle_counts(ref, out).tolist() == [16, 16, 16, 16]
    assert count_errors(ref, out, 16) == 0
    assert count_errors(ref, out, 8) == 4
    assert count_errors(ref, output_edges(ref, 8), 16) == 4


def test_count_errors_missing_and_extra_edge():
    ref = reference(5, 4 * NS)
    out = output_edges(ref, 16)
    assert cycle_counts(ref, np.delete(out, 40)).tolist() == [16, 16, 15, 16]
    assert count_errors(ref, np.delete(out, 40), 16) == 1
    extra = np.sort(np.append(out, 100 * PS))
    assert cycle_counts(ref, extra).tolist() == [17, 16, 16, 16]
    assert count_errors(ref, extra, 16) == 1


def test_count_errors_edge_on_reference_edge():
    ref = np.array([0.0, 1.0, 2.0])
    assert cycle_counts(ref, [0.0, 0.5, 1.0, 1.5]).tolist() == [2, 2]


def test_count_errors_no_output_is_not_a_pass():
    ref = reference(5)
    assert count_errors(ref, [], 16) == 4


@pytest.mark.parametrize("ref, out, n", [
    ([0.0], [0.1], 1),
    (reference(3), [0.2, 0.1], 1),
    (reference(3), [0.1, float("nan")], 1),
    (reference(3), [0.1], 0),
    (reference(3), [0.1], 2.5),
    (reference(3), [0.1], None),
])
def test_count_errors_bad_input(ref, out, n):
    with pytest.raises(MeasureError):
        count_errors(ref, out, n)


# CORRECTION SIGN

FC = 1e-15


def test_cycle_charges_square_current():
    period = 4 * NS
    t = np.arange(0, 3 * period + 1e-15, period / 200)
    current = np.where((t % period) < period / 2, 10e-6, -25e-6)
    ref = np.array([0.0, 1.0, 2.0, 3.0]) * period
    expected = (10e-6 - 25e-6) * period / 2
    assert cycle_charges(t, current, ref) == pytest.approx([expected] * 3, rel=0.01)


def test_cycle_charges_ramp_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, 1.0, 2.0, 3.0])
    # integral of i = t from 0.5 to 2.5 is (2.5**2 - 0.5**2) / 2 = 3
    assert cycle_charges(t, current, [0.5, 2.5]) == pytest.approx([3.0])
    assert cycle_charges(t, current, [0.5, 1.5, 2.5]) == pytest.approx([1.0, 2.0])


def test_centred_bounds():
    ref = np.array([1.0, 2.0, 3.0, 4.5]) * 4 * NS
    bounds = centred_bounds(ref)
    assert bounds == pytest.approx(np.array([0.5, 1.5, 2.5, 3.75, 5.0]) * 4 * NS)


@pytest.mark.parametrize("ref", [[1.0], [2.0, 1.0], [1.0, float("nan")]])
def test_centred_bounds_bad_input(ref):
    with pytest.raises(MeasureError):
        centred_bounds(ref)


def pump_current(t, ref, widths, current):
    """Capacitor current of pump pulses that start at each reference edge (a negative width
    starts the pulse that much before it, as when fb leads)."""
    out = np.zeros_like(t)
    for edge, width in zip(ref, widths):
        start, stop = (edge, edge + width) if width > 0 else (edge + width, edge)
        sign = -1.0 if width > 0 else 1.0
        out += np.where((t >= start) & (t < stop), sign * current, 0.0)
    return out


def test_capacitor_charge_per_cycle_both_signs():
    # fb lags by 30 ps (up sinks 2 uA from C1), then leads by 20 ps (dn sources 2 uA)
    period = 4 * NS
    ref = np.arange(1, 4) * period
    t = np.arange(0, 4.5 * period, 0.25 * PS)
    widths = [30 * PS, -20 * PS, 30 * PS]
    current = pump_current(t, ref, widths, 2e-6)
    charges = cycle_charges(t, current, centred_bounds(ref))
    assert charges == pytest.approx([-60e-18, 40e-18, -60e-18], rel=0.02)
    errors = [30 * PS, -20 * PS, 30 * PS]
    assert sign_errors(errors, charges) == 0
    assert sign_errors(errors, -charges) == 3
    # bounded at the edges themselves, the leading pulse falls in the cycle before
    assert cycle_charges(t, current, ref) == pytest.approx([40e-18 - 60e-18, -60e-18], rel=0.02)


@pytest.mark.parametrize("t, current, ref", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [0.5, 2.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [-0.5, 1.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [1.5, 0.5]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0], [0.0, 1.0]),
])
def test_cycle_charges_bad_input(t, current, ref):
    with pytest.raises(MeasureError):
        cycle_charges(t, current, ref)


def test_sign_errors_right_polarity():
    errors = [10 * PS, -10 * PS, 1 * PS]
    assert sign_errors(errors, [-1 * FC, 1 * FC, 1 * FC]) == 0


def test_sign_errors_each_wrong_sign():
    assert sign_errors([10 * PS, -10 * PS], [1 * FC, 1 * FC]) == 1
    assert sign_errors([10 * PS, -10 * PS], [-1 * FC, -1 * FC]) == 1
    assert sign_errors([10 * PS, -10 * PS], [1 * FC, -1 * FC]) == 2
    assert sign_errors([-10 * PS, 10 * PS], [-1 * FC, 1 * FC]) == 2


def test_sign_errors_zero_charge_is_wrong():
    assert sign_errors([10 * PS, -10 * PS], [0.0, 1 * FC]) == 1


def test_sign_errors_threshold():
    assert sign_errors([2.5 * PS, -2.5 * PS], [1 * FC, -1 * FC]) == 2
    assert sign_errors([2.5 * PS, 1.5 * PS], [-1 * FC, 1 * FC]) == 0


def test_sign_errors_nothing_judged_fails():
    # run started in lock with the pump reversed
    with pytest.raises(MeasureError, match="no cycle"):
        sign_errors([1 * PS, -1.5 * PS, 0.5 * PS], [1 * FC, -1 * FC, 1 * FC])


@pytest.mark.parametrize("errors, charges", [
    ([10 * PS, -10 * PS], [1 * FC]),
    ([], []),
    ([10 * PS], [float("nan")]),
    ([float("nan")], [1 * FC]),
])
def test_sign_errors_bad_input(errors, charges):
    with pytest.raises(MeasureError):
        sign_errors(errors, charges)


# TIE

def test_tie_known_period():
    period = 250 * PS
    index = np.arange(40)
    wander = 2 * PS * np.sin(2 * np.pi * index / 20)
    error = tie(17 * PS + index * period + wander, period)
    assert error == pytest.approx(wander - wander.mean(), abs=1e-18)
    assert tie_pp(17 * PS + index * period + wander, period) == pytest.approx(4 * PS, rel=1e-9)


def test_tie_fitted_period():
    period = 250.25 * PS
    index = np.arange(100)
    edges = 5 * PS + index * period + 1 * PS * (-1.0) ** index
    assert tie_pp(edges) == pytest.approx(2 * PS, rel=0.05)
    # the nominal period leaves the 0.1% frequency error as a ramp
    assert tie_pp(edges, 250 * PS) == pytest.approx(99 * 0.25 * PS, rel=0.1)


def test_tie_missed_and_extra_edge_fail():
    edges = np.arange(40) * 250 * PS
    with pytest.raises(MeasureError, match="missed or extra"):
        tie(np.delete(edges, 20))
    with pytest.raises(MeasureError, match="missed or extra"):
        tie(np.sort(np.append(edges, 20.5 * 250 * PS)), 250 * PS)


@pytest.mark.parametrize("edges, period", [
    ([0.0, 1.0], None),
    ([0.0], 1.0),
    ([0.0, 2.0, 1.0], None),
    ([0.0, 1.0, 2.0], -1.0),
    ([0.0, 1.0, float("nan")], None),
])
def test_tie_bad_input(edges, period):
    with pytest.raises(MeasureError):
        tie(edges, period)


# RIPPLE PUSHING

@pytest.mark.parametrize("pushing", [0.15, 0.3])
def test_ripple_pushing_from_modulated_clock(pushing):
    f0, vdd, ripple, f_mod = 4e9, 0.7, 5e-3, 100e6
    depth = pushing * ripple / vdd
    # 40 ns, two common periods of ripple and reference
    edges = modulated_edges(f0, depth, f_mod, 160)
    expected_pp = 2 * pushing * (ripple / vdd) / (2 * np.pi * f_mod)
    measured_pp = tie_pp(edges, 1 / f0)
    assert measured_pp == pytest.approx(expected_pp, rel=0.01)
    assert ripple_pushing_pct_per_pct(measured_pp, ripple, vdd, f_mod) == pytest.approx(pushing, rel=0.01)


def test_ripple_pushing_architecture_figure():
    # 0.15 %/% at 100 MHz with 5 mV on 0.7 V gives 3.4 ps
    assert ripple_pushing_pct_per_pct(3.41 * PS, 5e-3, 0.7, 100e6) == pytest.approx(0.15, rel=0.01)


@pytest.mark.parametrize("args", [
    (-1 * PS, 5e-3, 0.7, 100e6),
    (1 * PS, 0.0, 0.7, 100e6),
    (1 * PS, 5e-3, 0.0, 100e6),
    (1 * PS, 5e-3, 0.7, 0.0),
    (float("nan"), 5e-3, 0.7, 100e6),
    ("", 5e-3, 0.7, 100e6),
])
def test_ripple_pushing_bad_input(args):
    with pytest.raises(MeasureError):
        ripple_pushing_pct_per_pct(*args)


# BAND OVERLAP

GHZ = 1e9
BANDS_FASTEST_FIRST = [(3.6 * GHZ, 4.4 * GHZ), (3.2 * GHZ, 3.9 * GHZ), (2.9 * GHZ, 3.45 * GHZ), (2.4 * GHZ, 3.0 * GHZ)]


def test_band_overlap_least_at_slow_end():
    # pairs give 0.3/3.75, 0.25/3.325 and 0.1/2.95
    assert band_overlap_pct(BANDS_FASTEST_FIRST) == pytest.approx(0.1 / 2.95 * 100, rel=1e-9)


def test_band_overlap_least_at_fast_end():
    bands = [(3.85 * GHZ, 4.4 * GHZ), (3.2 * GHZ, 3.9 * GHZ), (2.9 * GHZ, 3.45 * GHZ), (2.4 * GHZ, 3.1 * GHZ)]
    assert band_overlap_pct(bands) == pytest.approx(0.05 / 3.875 * 100, rel=1e-9)


def test_band_overlap_order():
    slowest_first = BANDS_FASTEST_FIRST[::-1]
    with pytest.raises(MeasureError, match="descending"):
        band_overlap_pct(slowest_first)
    with pytest.raises(MeasureError, match="ascending"):
        band_overlap_pct(BANDS_FASTEST_FIRST, descending=False)
    assert band_overlap_pct(slowest_first, descending=False) == pytest.approx(0.1 / 2.95 * 100, rel=1e-9)


def test_band_overlap_gap_is_negative():
    assert band_overlap_pct([(3.5 * GHZ, 4.0 * GHZ), (3.0 * GHZ, 3.4 * GHZ)]) == pytest.approx(-0.1 / 3.45 * 100)


@pytest.mark.parametrize("bands", [
    [(4.4 * GHZ, 3.6 * GHZ), (3.2 * GHZ, 3.9 * GHZ)],
    [(3.6 * GHZ, 4.4 * GHZ), (2.4 * GHZ, 3.0 * GHZ), (3.2 * GHZ, 3.9 * GHZ)],
    [(3.6 * GHZ, 4.4 * GHZ)],
    [],
    [3.6 * GHZ, 4.4 * GHZ],
    [(3.6 * GHZ, 4.4 * GHZ), (float("nan"), 3.9 * GHZ)],
    [(3.6 * GHZ, 4.4 * GHZ), (0.0, 3.9 * GHZ)],
])
def test_band_overlap_bad_input(bands):
    with pytest.raises(MeasureError):
        band_overlap_pct(bands)


# DC PUSHING

def test_pushing_value_and_sign():
    assert pushing_pct_per_pct(4e9, 4.012e9, 0.7, 0.735) == pytest.approx(0.06)
    assert pushing_pct_per_pct(4e9, 3.988e9, 0.7, 0.665) == pytest.approx(0.06)
    assert pushing_pct_per_pct(4e9, 3.988e9, 0.7, 0.735) == pytest.approx(-0.06)


def test_worst_pushing_both_orders():
    assert worst_magnitude([0.05, -0.12, 0.08]) == pytest.approx(0.12)
    assert worst_magnitude([0.08, -0.12, 0.05]) == pytest.approx(0.12)
    assert worst_magnitude([-0.08, 0.12]) == pytest.approx(0.12)
    assert worst_magnitude([0.12, -0.08]) == pytest.approx(0.12)
    assert worst_magnitude([-0.2, 0.12]) == pytest.approx(0.2)


@pytest.mark.parametrize("args", [
    (4e9, 4.01e9, 0.7, 0.7),
    (0.0, 4.01e9, 0.7, 0.735),
    (4e9, -1.0, 0.7, 0.735),
    (4e9, 4.01e9, float("nan"), 0.735),
    (4e9, None, 0.7, 0.735),
])
def test_pushing_bad_input(args):
    with pytest.raises(MeasureError):
        pushing_pct_per_pct(*args)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], ["x"]])
def test_worst_magnitude_bad_input(values):
    with pytest.raises(MeasureError):
        worst_magnitude(values)


# LOCK PLOT INPUT

def test_plot_table_refuses_missing_and_garbled(tmp_path):
    import plot_lock
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([np.arange(12.0), np.ones(12), -np.ones(12)]))
    assert plot_lock.table(good, 3, 10).shape == (12, 3)
    with pytest.raises(MeasureError, match="no such file"):
        plot_lock.table(tmp_path / "none.txt", 3, 10)
    with pytest.raises(MeasureError):
        plot_lock.table(good, 3, 13)
    with pytest.raises(MeasureError):
        plot_lock.table(good, 2, 10)
    bad = tmp_path / "bad.txt"
    bad.write_text(good.read_text().replace("1.0", "x", 1).replace("1.000000000000000000e+00", "nan", 1))
    with pytest.raises(MeasureError):
        plot_lock.table(bad, 3, 10)


# STEP AGREEMENT

def loop_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "loop_bench", Path(__file__).resolve().parents[1] / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_agreement_known_answer_both_orders():
    bench = loop_bench()
    transistors = np.array([50.0, 40.0, 30.0, 20.0, 12.0, 6.0, 2.0, 0.0, -2.0, -3.0]) * PS
    model = transistors.copy()
    model[3] += 6 * PS
    model[6] -= 4 * PS
    lead = np.full(4, 1.5 * PS)
    # the model's own pre-step error is taken off before the comparison
    assert bench.agreement(model + 1.5 * PS, lead, transistors) == pytest.approx(12.0)
    assert bench.agreement(transistors + 1.5 * PS, lead, model) == pytest.approx(12.0)
    assert bench.agreement(model, np.zeros(4), transistors) == pytest.approx(12.0)
    assert bench.agreement(model + 1.5 * PS, np.zeros(4), transistors) == pytest.approx(15.0)


@pytest.mark.parametrize("model, lead, transistors", [
    ([1 * PS] * 10, [0.0], [1 * PS] * 9),
    ([1 * PS] * 10, [0.0], [float("nan")] + [1 * PS] * 9),
    ([], [0.0], []),
    ([1 * PS] * 10, [], [1 * PS] * 10),
])
def test_agreement_bad_input(model, lead, transistors):
    bench = loop_bench()
    with pytest.raises(ValueError):
        bench.agreement(model, lead, transistors)


def clock_wave(t, rises, vdd, edge=20 * PS, high=2 * NS):
    """Rail-to-rail clock with linear edges, rising at each time in rises."""
    wave = np.zeros_like(t)
    for rise in rises:
        wave = np.maximum(wave, np.interp(t, [rise - edge / 2, rise + edge / 2,
                                              rise + high - edge / 2, rise + high + edge / 2],
                                          [0, vdd, vdd, 0], left=0, right=0))
    return wave


def test_loop_errors_and_charges_from_waveforms():
    # fb lags 30 ps, leads 20 ps, lags 10 ps; C1 takes 2 uA for each pulse, sunk while fb lags
    bench = loop_bench()
    period = 4 * NS
    vdd = 0.7
    ref = np.array([1.0, 2.0, 3.0]) * period
    lag = np.array([30.0, -20.0, 10.0]) * PS
    t = np.arange(0, 3.6 * period, 0.25 * PS)
    current = pump_current(t, ref, lag, 2e-6)
    data = {"time": t, "ref_buf": clock_wave(t, ref, vdd), "fb_clk": clock_wave(t, ref + lag, vdd),
            "c1": current}
    edges, fb, errors, charges = bench.loop_errors(data, vdd, 0.5 * period, "c1")
    assert edges == pytest.approx(ref, abs=0.01 * PS)
    assert errors == pytest.approx(lag, abs=0.01 * PS)
    assert charges == pytest.approx([-60e-18, 40e-18, -20e-18], rel=0.02)
    assert sign_errors(errors, charges) == 0
    data["c1"] = -current
    assert sign_errors(*bench.loop_errors(data, vdd, 0.5 * period, "c1")[2:]) == 3


def test_loop_errors_refuse_a_missing_fb_edge():
    bench = loop_bench()
    period = 4 * NS
    ref = np.array([1.0, 2.0, 3.0]) * period
    t = np.arange(0, 3.6 * period, 1 * PS)
    data = {"time": t, "ref_buf": clock_wave(t, ref, 0.7), "fb_clk": clock_wave(t, ref[[0, 2]], 0.7),
            "c1": np.zeros_like(t)}
    with pytest.raises(MeasureError, match="no fb edge"):
        bench.loop_errors(data, 0.7, 0.5 * period, "c1")
