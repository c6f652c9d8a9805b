import math
from types import SimpleNamespace

import numpy as np
import pytest

import isf
from measure import MeasureError
from spice_run import SimError

PS = 1e-12
FC = 1e-15
PERIOD = 250 * PS


# SYNTHETIC EDGES

def kicked_edges(kicks, steps, period=PERIOD, count=200, t0=0.1e-9, ringing=0.4 * PS):
    """Edges on a grid of period, each kick moving every later edge by its step, with a decaying
    disturbance on the first two edges after it that the fit must leave out."""
    edges = t0 + period * np.arange(count)
    for kick, step in zip(kicks, steps):
        later = edges > kick
        edges[later] += step
        first = np.nonzero(later)[0][:2]
        edges[first] += ringing * np.array([1.0, -0.5])[: first.size]
    return edges


def test_steps_of_both_signs_and_sizes():
    kicks = 0.1e-9 + PERIOD * np.array([10.2, 16.55, 22.9, 29.35])
    steps = np.array([0.30, -0.12, 0.05, -0.61]) * PS
    found, phases, periods = isf.kick_steps(kicked_edges(kicks, steps), kicks, PERIOD)
    assert found == pytest.approx(steps, abs=1e-6 * PS)
    # Each phase is taken against the edges as earlier kicks left them.
    moved = np.concatenate([[0.0], np.cumsum(steps)[:-1]]) / PERIOD
    expected = 2 * np.pi * np.mod(np.array([0.2, 0.55, 0.9, 0.35]) - moved, 1.0)
    assert phases == pytest.approx(expected, abs=1e-6)
    assert periods == pytest.approx(PERIOD, rel=1e-9)


def test_recovery_edges_are_left_out():
    kicks = 0.1e-9 + PERIOD * np.array([10.5, 16.5])
    steps = np.array([0.2, 0.2]) * PS
    edges = kicked_edges(kicks, steps, ringing=5 * PS)
    found, *_ = isf.kick_steps(edges, kicks, PERIOD)
    assert found == pytest.approx(steps, abs=1e-6 * PS)
    # Kept in the fit, the ringing moves the step.
    wrong, *_ = isf.kick_steps(edges, kicks, PERIOD, recovery=0.6)
    assert abs(wrong[0] - steps[0]) > 0.1 * PS


def test_steps_under_a_settling_period():
    # The period shortens by 0.01 ps a cycle, as the bias settles early in the run.
    kicks = 0.1e-9 + PERIOD * np.array([10.3, 16.6, 22.1])
    steps = np.array([0.25, -0.4, 0.1]) * PS
    edges = kicked_edges(kicks, steps)
    cycles = np.arange(edges.size)
    edges -= 0.5 * 0.01 * PS * cycles ** 2
    found, _, periods = isf.kick_steps(edges, kicks, PERIOD)
    assert found == pytest.approx(steps, abs=0.002 * PS)
    assert periods[1] < periods[0]


def test_later_edge_is_a_phase_lag():
    # 1 ps later in 250 ps is -2 pi / 250 rad; over 0.5 fC that is -5.03e13 rad/C.
    h = isf.sensitivity([1 * PS, -1 * PS], [PERIOD, PERIOD], 0.5 * FC)
    assert h[0] == pytest.approx(-2 * np.pi / 250 / (0.5 * FC), rel=1e-12)
    assert h[1] == pytest.approx(-h[0], rel=1e-12)
    # A negative charge turns the sign.
    assert isf.sensitivity([1 * PS], [PERIOD], -0.5 * FC)[0] == pytest.approx(-h[0])


def test_kick_steps_refuses_garbled_edges():
    kicks = np.array([0.1e-9 + 10.5 * PERIOD])
    edges = kicked_edges(kicks, [0.1 * PS])
    with pytest.raises(MeasureError):
        isf.kick_steps(edges[::-1], kicks, PERIOD)
    with pytest.raises(MeasureError):
        isf.kick_steps(np.delete(edges, 40), kicks, PERIOD)
    with pytest.raises(MeasureError):
        isf.kick_steps(edges[:12], kicks, PERIOD)
    with pytest.raises(MeasureError):
        isf.kick_steps(edges, [], PERIOD)
    with pytest.raises(MeasureError):
        isf.kick_steps(np.where(np.arange(edges.size) == 5, np.nan, edges), kicks, PERIOD)
    with pytest.raises(MeasureError):
        isf.sensitivity([1 * PS], [PERIOD], 0.0)


# NOISE FIT

def test_flicker_fit_recovers_a_and_b():
    freq = np.logspace(3, 10, 71)
    a, b = 5.5e-23, 2.1e-17
    found_a, found_b, residual = isf.flicker_fit(freq, a + b / freq)
    assert found_a == pytest.approx(a, rel=1e-9)
    assert found_b == pytest.approx(b, rel=1e-9)
    assert residual < 1e-9


def test_flicker_fit_reports_a_wrong_slope():
    freq = np.logspace(3, 10, 71)
    *_, residual = isf.flicker_fit(freq, 1e-22 + 1e-15 / freq ** 1.3)
    assert residual > isf.FIT_RESIDUAL


def test_flicker_fit_refuses_bad_spectra():
    freq = np.logspace(3, 10, 71)
    good = 1e-22 + 1e-17 / freq
    with pytest.raises(MeasureError):
        isf.flicker_fit(freq, -good)
    with pytest.raises(MeasureError):
        isf.flicker_fit(freq, np.where(freq > 1e6, np.nan, good))
    with pytest.raises(MeasureError):
        isf.flicker_fit(freq[:-1], good)
    with pytest.raises(MeasureError):
        isf.flicker_fit(freq, good, band=(1e5, 5e6))
    with pytest.raises(MeasureError):
        isf.flicker_fit(freq, 1e-22 - 1e-17 / freq + 1e-20)


# COMBINATION

GRID = isf.cycle_grid(360)


def test_constant_isf_gives_mean_density():
    a = 1e-23 * (1.5 + np.cos(GRID))
    assert isf.node_white(np.full(GRID.size, 3e13), a) == pytest.approx(9e26 * 1.5e-23, rel=1e-9)


def test_pair_white_with_and_without_correlation():
    h_p = 2e13 * np.sin(GRID)
    h_n = -h_p
    a = np.full(GRID.size, 4e-23)
    # Apart, the two outputs add.
    apart = isf.pair_white(h_p, h_n, a, a, 2 * a)
    assert apart == pytest.approx(2 * isf.node_white(h_p, a), rel=1e-9)
    # One current into both outputs (a common-mode source) moves nothing when h_n = -h_p.
    assert isf.pair_white(h_p, h_n, a, a, np.zeros(GRID.size)) == pytest.approx(0, abs=1e-9 * apart)
    # Opposite currents double the amplitude, four times one output's share.
    assert isf.pair_white(h_p, h_n, a, a, 4 * a) == pytest.approx(2 * apart, rel=1e-9)
    with pytest.raises(MeasureError):
        isf.pair_white(h_p, h_n, a, a, 5 * a)


def test_flicker_takes_the_cycle_mean_first():
    h = 1e13 * np.sin(GRID)
    assert isf.node_flicker(h, np.full(GRID.size, 1e-17)) == pytest.approx(0, abs=1e-12)
    b = 1e-17 * (1 + np.sin(GRID)) ** 2
    assert isf.node_flicker(h, b) == pytest.approx((0.5e13 * math.sqrt(1e-17)) ** 2, rel=1e-6)


def test_device_flicker_at_one_output():
    h_p = 2e13 * (np.sin(GRID) + 0.3 * np.cos(GRID))
    h_n = isf.on_grid(GRID, h_p, GRID + np.pi)
    b = 1e-17 * (1 + np.sin(GRID)) ** 2
    zero = np.zeros(GRID.size)
    t_p, t_n, departure = isf.device_shares(b, zero, b)
    assert departure == 0 and np.all(t_n == 0)
    assert isf.device_flicker(h_p, h_n, t_p, t_n) == pytest.approx(isf.node_flicker(h_p, b), rel=1e-9)


def test_device_flicker_keeps_the_sign_between_outputs():
    # A tail source sends a share s into outp and 1 - s into outn, both of one sign.
    h_p = 2e13 * (np.sin(GRID) + 0.3 * np.cos(GRID))
    h_n = isf.on_grid(GRID, h_p, GRID + np.pi)
    share = 0.5 * (1 + np.sin(GRID))
    level = 1e-17
    b_pp, b_nn = level * share ** 2, level * (1 - share) ** 2
    same = level * (2 * share - 1) ** 2
    t_p, t_n, departure = isf.device_shares(b_pp, b_nn, same)
    expected = np.mean(h_p * share + h_n * (1 - share)) ** 2 * level
    assert isf.device_flicker(h_p, h_n, t_p, t_n) == pytest.approx(expected, rel=1e-9)
    assert departure < 1e-6
    # Opposite shares (a pair device's current returning through the other side) differ.
    t_p, t_n, _ = isf.device_shares(b_pp, b_nn, np.full(GRID.size, level))
    turned = isf.device_flicker(h_p, h_n, t_p, t_n)
    assert turned == pytest.approx(np.mean(h_p * share - h_n * (1 - share)) ** 2 * level, rel=1e-9)
    assert abs(turned - expected) > 0.1 * expected
    # Shares that no single source can give are refused.
    with pytest.raises(MeasureError):
        isf.device_shares(b_pp, b_nn, 0.5 * same)
    with pytest.raises(MeasureError):
        isf.device_shares(b_pp, -b_nn, same)
    with pytest.raises(MeasureError):
        isf.device_flicker(h_p, h_n, t_p[:-1], t_n)


def test_flicker_floor_passes_a_shunted_band_switch_only():
    freq = np.logspace(4, 8, 41)
    flicker = 1e-16  # the output's b
    corner = 3e7
    shape = (freq / corner) ** 2 / (1 + (freq / corner) ** 2) / freq
    # an off band switch behind its tie, 1e-5 of the output's flicker at the top of the band
    _, departure = isf.flicker_level(freq, 1e-5 * flicker * shape, floor=isf.FLICKER_FLOOR * flicker)
    assert departure < isf.FIT_RESIDUAL
    # the same shape at a thousandth of the output's flicker fails
    _, departure = isf.flicker_level(freq, 1e-3 * flicker * shape, floor=isf.FLICKER_FLOOR * flicker)
    assert departure > isf.FIT_RESIDUAL


def test_flicker_level_of_one_generator():
    freq = np.logspace(3, 10, 71)
    level, departure = isf.flicker_level(freq, 3e-18 / freq)
    assert level == pytest.approx(3e-18, rel=1e-9) and departure < 1e-9
    _, departure = isf.flicker_level(freq, 3e-18 / freq + 1e-24)
    assert departure > isf.FIT_RESIDUAL
    assert isf.flicker_level(freq, np.zeros(freq.size)) == (0.0, 0.0)
    # A generator rising with f through a small capacitor is judged against the floor given.
    tiny = 1e-42 * (freq / 1e4)
    _, departure = isf.flicker_level(freq, tiny / freq)
    assert departure > isf.FIT_RESIDUAL
    _, departure = isf.flicker_level(freq, tiny / freq, floor=1e-24)
    assert departure < 1e-9
    with pytest.raises(MeasureError):
        isf.flicker_level(freq, -3e-18 / freq)
    with pytest.raises(MeasureError):
        isf.flicker_level(freq, 3e-18 / freq, band=(2e3, 3e3))


def test_combination_refuses_garbled_input():
    with pytest.raises(MeasureError):
        isf.node_white(np.ones(10), np.ones(9))
    with pytest.raises(MeasureError):
        isf.node_white(np.ones(10), -np.ones(10))
    with pytest.raises(MeasureError):
        isf.node_flicker(np.ones(10), np.full(10, np.nan))
    with pytest.raises(MeasureError):
        isf.on_grid([0.1, 0.1 + 2 * np.pi, 1.0], [1, 2, 3], GRID)


def test_grid_wraps_around_the_period():
    found = isf.on_grid([0.5 * np.pi, 1.5 * np.pi], [1.0, 3.0], np.array([0.0, np.pi, 0.25 * np.pi]))
    assert found == pytest.approx([2.0, 2.0, 1.5])


def test_phase_noise_and_jitter():
    result = {"white": 200.0, "flicker": 3e8}
    assert isf.phase_noise(result, 1e6) == pytest.approx(200 / 1e12 + 3e8 / 1e18)
    # L(1 MHz) = -100 dBc/Hz at 4 GHz is white FM with sigma^2(tau) = c tau,
    # c = L f^2 / f0^2 = 6.25e-18 s, so the period jitter is sqrt(c / f0) = 39.53 fs.
    assert isf.cycle_jitter(200.0, 4e9) == pytest.approx(39.528e-15, rel=1e-4)
    with pytest.raises(MeasureError):
        isf.phase_noise({"white": 1.0}, 1e6)
    with pytest.raises(MeasureError):
        isf.phase_noise(result, 0.0)
    with pytest.raises(MeasureError):
        isf.cycle_jitter(-1.0, 4e9)


# DECKS AND INPUTS

def test_kick_points_carry_the_charge():
    text = isf.kick_points([1e-9, 2e-9], [0.5 * FC, 0.25 * FC])
    values = np.array([float(word) for word in text.split()])
    t, i = values[0::2], values[1::2]
    assert np.all(np.diff(t) > 0) and i[0] == 0 and i[-1] == 0
    first = t < 1.5e-9
    assert np.trapezoid(i[first], t[first]) == pytest.approx(0.5 * FC, rel=1e-6)
    assert np.trapezoid(i[~first], t[~first]) == pytest.approx(0.25 * FC, rel=1e-6)
    assert np.sum((t * i)[first]) / np.sum(i[first]) == pytest.approx(1e-9, abs=0.01 * PS)
    assert np.max(i[first]) == pytest.approx(2 * 0.5 * FC / isf.KICK_WIDTH)
    with pytest.raises(MeasureError):
        isf.kick_points([1e-9, 1.01e-9], [FC, FC])
    with pytest.raises(MeasureError):
        isf.kick_points([2 * PS], [FC])
    with pytest.raises(MeasureError):
        isf.kick_points([1e-9], [FC, FC])


def test_kick_time_lands_on_the_phase():
    edges = 0.1e-9 + 248 * PS * np.arange(10)
    now = edges[-1] + 100 * PS
    for phase in (0.0, 0.3, 0.95):
        centre, period = isf.kick_time(edges, now, phase)
        assert period == pytest.approx(248 * PS)
        assert np.mod((centre - edges[0]) / period + 1e-9, 1.0) == pytest.approx(phase, abs=1e-6)
        assert now + isf.KICK_MARGIN * period <= centre < now + (isf.KICK_MARGIN + 1) * period
    with pytest.raises(MeasureError):
        isf.kick_time(edges[:1], now, 0.3)


def run_data(edges, stop, step=1 * PS):
    """Waveforms whose p1 - n1 rises through zero at the edges given."""
    t = np.arange(0, stop, step)
    cycles = np.interp(t, edges, np.arange(edges.size))
    ahead = t < edges[0]
    cycles[ahead] = (t[ahead] - edges[0]) / (edges[1] - edges[0])
    wave = 0.15 * np.sin(2 * np.pi * cycles)
    return {"time": t, "p1": 0.5 + wave, "n1": 0.5 - wave}


def test_settled_reads_the_period_drift():
    cycles = np.arange(20)
    steady = 0.1e-9 + 250 * PS * cycles
    assert isf.settled(steady)
    # 0.1 ps less a period, every period: 0.4 ps over four periods, 1.6e-3 of the period.
    assert not isf.settled(steady - 0.5 * 0.1 * PS * cycles ** 2)
    assert not isf.settled(steady[:8])


def test_plan_waits_for_the_ring_to_settle():
    period = 250 * PS
    cycles = np.arange(60)
    edges = 0.1e-9 + period * cycles - 0.5 * 0.1 * PS * cycles ** 2
    plan = isf.KickPlan(period)
    commands, stop, last = plan(run_data(edges, isf.FIRST_PAUSE))
    assert commands == [] and not last and not plan.times
    assert stop == pytest.approx(isf.FIRST_PAUSE + isf.SETTLE_PERIODS * period)
    with pytest.raises(MeasureError):
        plan(run_data(edges, isf.SETTLE_LIMIT + period))


def test_plan_places_full_half_and_null_kicks():
    period = 250 * PS
    plan = isf.KickPlan(period * 1.01)
    edges = 0.1e-9 + period * np.arange(400)
    now = isf.FIRST_PAUSE
    while True:
        commands, stop, last = plan(run_data(edges, now))
        assert commands[0].startswith("alter @ikick[pwl] = [ 0.000000e+00 0.000000e+00 ")
        centre, charge = plan.times[-1], plan.charges[-1]
        # h peaks at phase 0.3: a kick there moves later edges by 0.5 ps, elsewhere by 0.1 ps.
        place = np.mod((centre - edges[edges < centre][-1]) / period, 1.0)
        weight = 0.5 if abs(place - 0.3) < 0.02 else 0.1
        edges = np.where(edges > centre, edges + weight * PS * charge / isf.KICK_CHARGE, edges)
        assert stop > centre + (isf.SPACING - 1) * period
        if last:
            break
        now = stop
    charges = np.array(plan.charges)
    assert np.count_nonzero(charges == isf.KICK_CHARGE) == isf.KICKS
    assert np.count_nonzero(charges == isf.HALF_SHARE * isf.KICK_CHARGE) == 2 and charges[-1] == 0
    assert plan.peak == pytest.approx(0.3, abs=0.01)
    assert np.all(np.diff(plan.times) >= isf.SPACING * period)


def test_noise_deck_holds_every_port_and_names_sparse():
    env = SimpleNamespace(header="h.spice", netlist="c.spice")
    snap = {probe: 0.3 for probe in isf.PROBES}
    text = isf.noise_deck(env, 5, [snap, snap])
    lines = [line.lower() for line in text.splitlines() if not line.startswith("*")]
    assert ".options sparse" in lines and not any("klu" in line for line in lines)
    for source in isf.HELD:
        assert text.count(f"alter {source} dc=") == 2
    assert "Vb0 b0 0 dc {1*vdd}" in text and "Vb1 b1 0 dc {0*vdd}" in text
    assert "setplot noise11" in text and "setplot noise13" not in text


def test_read_noise_refuses_short_runs(tmp_path):
    freq = np.logspace(3, 10, 8)
    columns = []
    for k in range(len(isf.NOISE_VECTORS)):
        columns += [freq, np.full(freq.size, 1e-11 / (k + 1))]
    for j in range(2):
        for output in isf.OUTPUTS:
            np.savetxt(tmp_path / f"noise_{j}_{output}.dat", np.column_stack(columns))
    log = "westrim_tail 0 0.19\nwestrim_tail 1 0.2\nwestrim_noise_done\n"
    spectra, tails = isf.read_noise(tmp_path, log, 2)
    assert spectra["dd"][1][1] == pytest.approx(np.full(8, 1e-22))
    assert spectra["nn"][2][0]["nm2"] == pytest.approx(np.full(8, 1e-22 / 9))
    assert tails == pytest.approx([0.19, 0.2])
    with pytest.raises(SimError):
        isf.read_noise(tmp_path, log.replace("westrim_noise_done", ""), 2)
    with pytest.raises(SimError):
        isf.read_noise(tmp_path, log.replace("westrim_tail 1 0.2\n", ""), 2)
    (tmp_path / "noise_1_nn.dat").write_text("1e3 garbled\n")
    with pytest.raises(MeasureError):
        isf.read_noise(tmp_path, log, 2)


def test_fit_item_must_be_whole():
    item = SimpleNamespace(band=0, f_lock=4e9, vc_lock=0.33)
    assert isf._item_figures(item) == (0, 4e9, 0.33)
    with pytest.raises(MeasureError):
        isf._item_figures(SimpleNamespace(band=0, vc_lock=0.33))
    with pytest.raises(MeasureError):
        isf._item_figures(SimpleNamespace(band=9, f_lock=4e9, vc_lock=0.33))
    with pytest.raises(MeasureError):
        isf._item_figures(SimpleNamespace(band=0, f_lock="fast", vc_lock=0.33))


def test_snapshots_need_a_cycle_before_the_first_kick():
    edges = 0.1e-9 + PERIOD * np.arange(12)
    times, start = isf.snapshot_times(edges, 0.1e-9 + 5.5 * PERIOD, PERIOD)
    assert start == pytest.approx(0.1e-9 + 4 * PERIOD)
    assert times.size == isf.SNAPSHOTS and times[-1] < 0.1e-9 + 5 * PERIOD
    with pytest.raises(MeasureError):
        isf.snapshot_times(edges, 0.1e-9 + 0.5 * PERIOD, PERIOD)
