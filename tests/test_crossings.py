from pathlib import Path

import numpy as np
import pytest

import crossings
import kick
import measure
import vco
from crossings import CrossingError

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
REFBUF = crossings.BENCHES["refbuf"].figures


# FIGURE LINES

def test_figure_lines_of_a_deck_log():
    figures = crossings.read_figures((CASES / "refbuf_run.log").read_text(), REFBUF)
    assert figures == {"delay_rise_ps": 14.484, "delay_fall_ps": 15.802, "edge_rise_ps": 7.728,
                       "failed_measures": 0.0}


def test_meas_line_keeps_its_value_not_its_time():
    text = "t_rel               =  1.062512e-09 at=  2.000000e-09\n"
    assert crossings.read_figures(text, ("t_rel",)) == {"t_rel": pytest.approx(1.062512e-9)}


def test_last_of_repeated_figure_counts():
    text = "f0_ghz = 3.9\nf0_ghz = 4.0014\n"
    assert crossings.read_figures(text, ("f0_ghz",))["f0_ghz"] == 4.0014


def test_missing_figure_fails():
    with pytest.raises(CrossingError, match="edge_rise_ps"):
        crossings.read_figures((CASES / "refbuf_missing.log").read_text(), REFBUF)


def test_garbled_figure_fails():
    with pytest.raises(CrossingError, match="garbled"):
        crossings.read_figures((CASES / "refbuf_garbled.log").read_text(), REFBUF)


@pytest.mark.parametrize("value", ["nan", "inf", "1e999"])
def test_figure_that_is_no_finite_number_fails(value):
    with pytest.raises(CrossingError):
        crossings.read_figures(f"swing_mv = {value}\n", ("swing_mv",))


def test_empty_log_fails():
    with pytest.raises(CrossingError, match="missing"):
        crossings.read_figures("", REFBUF)


# VERDICTS

def lock_flags(lag, lead):
    figures = {"failed_measures": 0}
    for case in ("30", "60", "200"):
        figures[f"early_lag{case}"], figures[f"late_lag{case}"] = lag if case != "30" else (0, 0)
        figures[f"early_lead{case}"], figures[f"late_lead{case}"] = lead if case != "30" else (0, 0)
    return figures


def test_lock_detector_flags():
    assert crossings.faults_lock_det(lock_flags((0, 1), (1, 0))) == []
    assert len(crossings.faults_lock_det(lock_flags((1, 0), (0, 1)))) == 6
    both = lock_flags((0, 1), (1, 0))
    both["early_lag200"] = 1
    assert crossings.faults_lock_det(both) == ["early_lag200 = 1, expected 0"]


def test_lock_detector_window_past_60_ps_is_a_note():
    figures = lock_flags((0, 1), (1, 0))
    figures["late_lag60"] = 0
    assert crossings.faults_lock_det(figures) == []
    assert crossings.notes_of("lock_det", figures) == ["no late flag at 60 ps"]
    figures["early_lead30"] = 1
    assert crossings.faults_lock_det(figures) == []
    assert crossings.notes_of("lock_det", figures) == ["no late flag at 60 ps", "early flag at 30 ps"]
    figures["late_lag200"] = 0
    assert crossings.faults_lock_det(figures) == ["late_lag200 = 0, expected 1"]


def pfd_widths(lag, lead):
    figures = {"failed_measures": 0, "rst_clears_up": 1, "up_ps_0": 52.0, "dn_ps_0": 50.7}
    for case, (up, dn) in (("lag20", lag), ("lead20", lead), ("lag60", lag), ("lead60", lead)):
        figures[f"up_ps_{case}"], figures[f"dn_ps_{case}"] = up, dn
    return figures


def test_pfd_pulse_difference_follows_the_error():
    assert crossings.faults_pfd(pfd_widths((72.0, 52.0), (52.0, 72.0))) == []
    assert len(crossings.faults_pfd(pfd_widths((52.0, 72.0), (72.0, 52.0)))) == 4


def test_pfd_dead_zone_fails():
    figures = pfd_widths((72.0, 52.0), (52.0, 72.0))
    figures["dn_ps_0"] = 0.0
    assert crossings.faults_pfd(figures) == ["dead zone: no up or dn pulse at zero error"]


def test_div58_ratio_off_by_a_factor_fails():
    figures = {"ratio_sel0": 10.0, "ratio_sel1": 12.0, "ratio_sel2": 14.0, "ratio_sel3": 16.0, "fmax_ghz": 7.0}
    assert crossings.faults_div58(figures) == []
    figures["ratio_sel1"] = 6.0
    assert crossings.faults_div58(figures) == ["sel 1 divides by 6.00"]
    figures["ratio_sel1"] = 12.0
    figures["fmax_ghz"] = 0.0
    assert len(crossings.faults_div58(figures)) == 1


@pytest.mark.parametrize("figures, misses", [
    ({"f_min_ghz": 1.2, "f_max_ghz": 5.1, "band_overlap_pct": 80.0}, []),
    ({"f_min_ghz": 2.6, "f_max_ghz": 5.1, "band_overlap_pct": 80.0}, ["f_min_ghz"]),
    ({"f_min_ghz": 1.2, "f_max_ghz": 3.9, "band_overlap_pct": 80.0}, ["f_max_ghz"]),
    ({"f_min_ghz": 1.2, "f_max_ghz": 5.1, "band_overlap_pct": 4.0}, ["band_overlap_pct"]),
])
def test_kick_rows(figures, misses):
    faults = crossings.faults_kick(figures)
    assert [fault.split()[0] for fault in faults] == misses


def test_budgets_are_noted():
    inside = {"comparator_offset_ps": 2.9, "fine_step_max_ps": 0.79, "coarse_step_max_ps": 14.9}
    assert crossings.notes_of("monitor_fe", inside) == []
    for name, value in (("comparator_offset_ps", 3.1), ("fine_step_max_ps", 0.81), ("coarse_step_max_ps", 15.7)):
        notes = crossings.notes_of("monitor_fe", {**inside, name: value})
        assert len(notes) == 1 and f"{value:.2f}" in notes[0]
    assert crossings.notes_of("kick", {"comparator_offset_ps": 9.0}) == []


# KICK BAND TABLE

def write_ring(path, f):
    """wrdata file of a ring at f in the kick bench's probe order."""
    t = np.arange(0, vco.SETTLE + 12 / f, 1 / f / 50)
    p3 = 0.5 + 0.15 * np.sin(2 * np.pi * f * t)
    n3 = 1.0 - p3
    rest = np.zeros_like(t)
    columns = [p3, n3, rest, rest, rest, rest, rest]
    rows = np.column_stack([value for column in columns for value in (t, column)])
    np.savetxt(path, rows)


@pytest.fixture
def band_runs(tmp_path):
    frequencies = {(0, 0): 2.0e9, (0, 1): 6.0e9, (7, 0): 1.0e9, (7, 1): 3.0e9}
    for (band, index), f in frequencies.items():
        write_ring(tmp_path / f"b{band}_{index}.dat", f)
    return tmp_path


def test_band_figures_from_the_outer_runs(band_runs):
    figures = crossings.band_figures(band_runs)
    assert figures["f_min_ghz"] == pytest.approx(1.0, rel=1e-3)
    assert figures["f_max_ghz"] == pytest.approx(6.0, rel=1e-3)
    assert figures["band0_slow_ghz"] == pytest.approx(2.0, rel=1e-3)
    assert figures["band7_fast_ghz"] == pytest.approx(3.0, rel=1e-3)
    table = kick.fill_bands([2.0, 6.0], [1.0, 3.0])
    assert figures["band_overlap_pct"] == pytest.approx(measure.band_overlap_pct(table), rel=1e-3)


def test_missing_band_run_fails(band_runs):
    (band_runs / "b7_1.dat").unlink()
    with pytest.raises(CrossingError, match="b7_1.dat"):
        crossings.band_figures(band_runs)


def test_garbled_band_run_fails(band_runs):
    path = band_runs / "b0_1.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        crossings.band_figures(band_runs)


# CLAMP AND OSCILLATOR AT THE CROSSINGS

CLAMP_FIGURES = {"clamp_dv_mv": 500.0, "gain_min": 1.8, "pulled_b0_ghz": 7.0, "pulled_b7_ghz": 3.0}


def test_clamp_that_works():
    assert crossings.faults_clamp(CLAMP_FIGURES) == []


@pytest.mark.parametrize("name, value, word", [
    ("gain_min", 1.4, "gain_min"),
    ("clamp_dv_mv", 440.0, "clamp"),
    ("pulled_b0_ghz", 0.0, "band"),
    ("pulled_b7_ghz", 0.0, "band"),
])
def test_clamp_faults(name, value, word):
    faults = crossings.faults_clamp({**CLAMP_FIGURES, name: value})
    assert len(faults) == 1 and faults[0].startswith(word)


def test_vco_divider_error_fails():
    figures = {"f_min_ghz": 2.2, "f_max_ghz": 5.0, "band_overlap_pct": 12.0, "div_errors": 0}
    assert crossings.faults_vco(figures) == []
    assert crossings.faults_vco({**figures, "div_errors": 2}) == ["div_errors = 2, expected 0"]
    assert len(crossings.faults_vco({**figures, "f_min_ghz": 2.6, "div_errors": 1})) == 2
