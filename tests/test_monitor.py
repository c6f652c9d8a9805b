import numpy as np
import pytest
from scipy.special import ndtr

import monitor as mon

N = 4096
Z = 1.6563238653408074  # sqrt(2) erfinv(1 - 2 * 200 / 4096)


def lines(coarse_step=8.66, fine_step=0.525):
    return np.arange(128) * coarse_step + 40.0, np.arange(128) * fine_step + 12.0


def front(div_n=16, phase=37.0, jitter=3.0, window=0.0, offsets=(0.0, 0.0),
          coarse_step=8.66, fine_step=0.525):
    coarse, fine = lines(coarse_step, fine_step)
    return mon.FrontEnd(coarse, fine, fine.copy(), div_n, phase, jitter, window, offsets)


def drive(gen, counts):
    try:
        window = next(gen)
        while True:
            window = gen.send(counts(window))
    except StopIteration as stop:
        return stop.value


def measure(config, fe, seed=1, held=None, cal=True):
    return mon.measure(config, mon.BinomialCounts(fe, np.random.default_rng(seed), config.n),
                       held, cal)


# INTERPOLATION

def test_interpolate_midway_in_both_orders():
    assert mon.interpolate(10, 300, 11, 100, 200) == 10 * 256 + 128
    assert mon.interpolate(11, 100, 10, 300, 200) == 10 * 256 + 128


def test_interpolate_quarter():
    assert mon.interpolate(10, 300, 11, 100, 250) == 10 * 256 + 64
    assert mon.interpolate(11, 100, 10, 300, 250) == 10 * 256 + 64


@pytest.mark.parametrize("hits_low, hits_high, target, frac", [
    (300, 100, 400, 0),      # target above both counts
    (300, 100, 50, 256),     # target below both counts
    (100, 300, 200, 128),    # counts rise with code
    (200, 200, 200, 128),    # equal counts
])
def test_interpolate_limits(hits_low, hits_high, target, frac):
    assert mon.interpolate(20, hits_low, 21, hits_high, target) == 20 * 256 + frac


# UPDATE RUNS

def sigmoid(center_top, center_bottom, width=3.0):
    def counts(window):
        _, top, bottom = window
        return (round(N * float(ndtr((center_top - top) / width))),
                round(N * float(ndtr((center_bottom - bottom) / width))))
    return counts


def test_run_finds_both_medians():
    held = mon.Held()
    top, bottom = drive(mon.run(held, 64, (N // 2, N // 2), (64, 64), 41), sigmoid(70.3, 50.6))
    assert top / 256 == pytest.approx(70.3, abs=0.05)
    assert bottom / 256 == pytest.approx(50.6, abs=0.05)
    assert held.top in (70, 71) and held.bottom in (50, 51)


def test_run_finds_tails():
    held = mon.Held()
    top, bottom = drive(mon.run(held, 64, (N - 200, 200), (64, 64), 41), sigmoid(64.0, 64.0))
    assert top / 256 == pytest.approx(64.0 - 3.0 * Z, abs=0.1)
    assert bottom / 256 == pytest.approx(64.0 + 3.0 * Z, abs=0.1)


def test_run_cap():
    windows = []

    def counts(window):
        windows.append(window)
        return N // 2 + 1, N // 2 + 1

    with pytest.raises(mon.MonitorFail, match="cap"):
        drive(mon.run(mon.Held(), 64, (N // 2, N // 2), (40, 40), 0), counts)
    assert len(windows) == mon.RUN_CAP


def test_run_clamp():
    with pytest.raises(mon.MonitorFail, match="clamp"):
        drive(mon.run(mon.Held(), 64, (N // 2, N // 2), (64, 64), 41), lambda w: (N, N // 2))


# KNOWN ANSWERS

def test_known_gaussian_gives_sigma():
    config = mon.Config(n=16384, m=800, k=164, div_n=16)
    outcome = measure(config, front(jitter=3.0, offsets=(0.7, -0.3)))
    assert outcome.cause is None
    assert mon.fine_step_ps(outcome.held, 16) == pytest.approx(0.525, rel=0.02)
    assert mon.sigma_ps(outcome, config) == pytest.approx(3.0, rel=0.03)


def test_step_calibration_follows_a_doubled_fine_step():
    config = mon.Config(n=16384, m=800, k=164, div_n=10)
    outcome = measure(config, front(div_n=10, phase=150.0, jitter=3.0, fine_step=1.05))
    assert outcome.cause is None
    assert mon.fine_step_ps(outcome.held, 10) == pytest.approx(1.05, rel=0.02)
    assert mon.sigma_ps(outcome, config) == pytest.approx(3.0, rel=0.03)


def test_dead_zone_sign_and_line_roles():
    config = mon.Config(div_n=16)
    outcome = measure(config, front(jitter=3.0))
    # top ends early, bottom late: 2 z sigma / step = 18.9 fine codes between them
    assert outcome.held.top < outcome.held.bottom
    assert outcome.dead_zone / 256 == pytest.approx(2 * Z * 3.0 / 0.525, rel=0.06)


def test_swapped_comparators_fail():
    fe = front(jitter=3.0)
    counts = mon.BinomialCounts(fe, np.random.default_rng(2), N)
    outcome = mon.measure(mon.Config(div_n=16), lambda window: counts(window)[::-1])
    assert outcome.dead_zone is None
    assert outcome.cause is not None


def test_offsets_cancel():
    config = mon.Config(div_n=16)
    outcome = measure(config, front(jitter=3.0, offsets=(3.0, -3.0)))
    assert mon.sigma_ps(outcome, config) == pytest.approx(3.0, rel=0.08)


def test_measure_only_recentres_after_drift():
    config = mon.Config(div_n=16)
    first = measure(config, front(jitter=8.0))
    second = measure(config, front(jitter=8.0, phase=37.0 + 8.66), seed=2, held=first.held,
                     cal=False)
    assert second.cause is None
    assert second.held.coarse == first.held.coarse + 1
    assert mon.sigma_ps(second, config) == pytest.approx(8.0, rel=0.1)


# FAILURES

def test_flat_coarse_line_finds_no_edge():
    outcome = measure(mon.Config(div_n=10), front(div_n=10, coarse_step=0.0))
    assert outcome.cause == "no_edge"


def test_fine_line_at_its_end():
    outcome = measure(mon.Config(div_n=16), front(offsets=(40.0, -40.0)))
    assert outcome.cause == "clamp"


@pytest.mark.parametrize("config", [
    mon.Config(m=0),
    mon.Config(m=2048),
    mon.Config(div_n=9),
    mon.Config(div_n=17),
])
def test_bad_parameters(config):
    assert measure(config, front()).cause == "params"


def test_measure_without_calibration():
    assert measure(mon.Config(), front(), cal=False).cause == "not_calibrated"


# INPUTS

@pytest.mark.parametrize("bad", [
    np.arange(127) * 1.0,
    np.where(np.arange(128) == 5, np.nan, np.arange(128) * 1.0),
    np.arange(128)[::-1] * 1.0,
    ["a"] * 128,
    None,
])
def test_garbled_curve_is_refused(bad):
    coarse, fine = lines()
    with pytest.raises(mon.MonitorInputError):
        mon.FrontEnd(coarse, bad, fine, 16, 0.0, 3.0)
    with pytest.raises(mon.MonitorInputError):
        mon.monitor_rows(bad, fine, fine, 1.0, (0.0, 0.0), 1)


@pytest.mark.parametrize("window, offsets, seed", [
    (1.0, (0.0,), 1),
    (1.0, None, 1),
    ("x", (0.0, 0.0), 1),
    (1.0, (0.0, 0.0), -1),
    (1.0, (0.0, 0.0), 1.5),
])
def test_garbled_arguments_are_refused(window, offsets, seed):
    coarse, fine = lines()
    with pytest.raises(mon.MonitorInputError):
        mon.monitor_rows(coarse, fine, fine, window, offsets, seed)


# ROWS

def test_error_pct():
    assert mon.error_pct(3.3, 3.0) == pytest.approx(10.0)
    assert mon.error_pct(2.4, 3.0) == pytest.approx(20.0)
    assert mon.error_pct(None, 3.0) == 100.0


def test_worst_error_in_both_orders():
    assert mon.worst_error([3.3, 2.4], 3.0) == pytest.approx(20.0)
    assert mon.worst_error([2.4, 3.3], 3.0) == pytest.approx(20.0)
    assert mon.worst_error([3.3, None], 3.0) == 100.0
    assert mon.worst_error([None, 3.3], 3.0) == 100.0
    with pytest.raises(mon.MonitorInputError):
        mon.worst_error([], 3.0)


def test_rows_at_tt_from_linear_lines():
    coarse, fine = lines()
    rows = mon.monitor_rows(coarse, fine, fine, 1.0, (0.5, -0.5), 1)
    assert rows["monitor_cases"] == 32
    assert rows["monitor_fail_3ps"] == 0 and rows["monitor_fail_8ps"] == 0
    assert 0.0 < rows["monitor_error_3ps_pct"] < 25.0
    assert 0.0 < rows["monitor_error_8ps_pct"] < 25.0
    assert rows["cpu_s"] < 60.0


def test_rows_count_a_failure_as_a_miss():
    coarse, fine = lines(coarse_step=0.0)
    rows = mon.monitor_rows(coarse, fine, fine, 1.0, (0.0, 0.0), 1, phases=2)
    assert rows["monitor_fail_3ps"] == 4 and rows["monitor_fail_8ps"] == 4
    assert rows["monitor_error_3ps_pct"] == 100.0
