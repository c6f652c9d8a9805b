import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import measure  # noqa: E402
from model import loop, loop_model  # noqa: E402


def plain(zeta=1 / math.sqrt(2), **changes):
    """A textbook type-II loop: no bias pole, no sampling delay, kp = kv."""
    base = dict(icp1=20e-6, icp2=20e-6, kv=6e9, kp=6e9, c1=12e-12, gm_b=1e-4, n=16,
                fref=250e6, f_bias=None, sampling_delay=False)
    base.update(changes)
    p = loop.LoopParams(**base)
    # icp2 sets R, so pick it for the damping asked for
    r = 2 * zeta / (p.c1 * loop.natural_frequency(p))
    return replace(p, icp2=r * p.gm_b * p.icp1 * p.kv / p.kp)


# LOOP EQUATIONS

def test_plan_numbers():
    p = loop.LoopParams(icp1=20e-6, icp2=30e-6, kv=6e9, kp=2.7e9, c1=12e-12, gm_b=1e-4,
                        n=16, fref=250e6)
    assert loop.natural_frequency(p) / (2 * math.pi) == pytest.approx(3.979e6, rel=1e-3)
    assert loop.resistance(p) == pytest.approx(6750, rel=1e-9)
    assert loop.damping(p) == pytest.approx(1.0125, rel=1e-3)


def test_bandwidth_of_textbook_loop():
    p = plain()
    fn = loop.natural_frequency(p) / (2 * math.pi)
    assert loop.bandwidth(p) / fn == pytest.approx(2.058, rel=2e-3)


def test_phase_margin_of_textbook_loop():
    # G = wn^2 (1 + 2 zeta s / wn) / s^2 crosses unity at wc, with PM = atan(2 zeta wc / wn)
    for zeta in (1 / math.sqrt(2), 1.0):
        p = plain(zeta)
        ratio = math.sqrt(2 * zeta**2 + math.sqrt(4 * zeta**4 + 1))
        expected = math.degrees(math.atan(2 * zeta * ratio))
        assert loop.phase_margin(p) == pytest.approx(expected, abs=0.05)
        fc = loop.unity_gain_frequency(p)
        assert fc == pytest.approx(ratio * loop.natural_frequency(p) / (2 * math.pi), rel=1e-4)


def test_sampling_delay_takes_its_phase():
    p = plain(1.0)
    fc = loop.unity_gain_frequency(p)
    delayed = replace(p, sampling_delay=True)
    assert loop.unity_gain_frequency(delayed) == pytest.approx(fc, rel=1e-6)
    lost = 360 * fc * p.period / 2
    assert loop.phase_margin(p) - loop.phase_margin(delayed) == pytest.approx(lost, abs=0.01)


def test_bias_pole_lowers_margin():
    p = plain(1.0)
    near = replace(p, f_bias=20e6)
    far = replace(p, f_bias=200e6)
    assert loop.phase_margin(near) < loop.phase_margin(far) < loop.phase_margin(p)


def test_double_current_moves_wn_by_root_two():
    p = plain()
    doubled = replace(p, icp1=2 * p.icp1)
    ratio = loop.natural_frequency(doubled) / loop.natural_frequency(p)
    assert ratio == pytest.approx(math.sqrt(2), rel=1e-12)
    assert loop.damping(doubled) == pytest.approx(loop.damping(p) / math.sqrt(2), rel=1e-12)


def test_kp_sets_damping_not_wn():
    p = plain()
    half = replace(p, kp=p.kp / 2)
    assert loop.natural_frequency(half) == loop.natural_frequency(p)
    assert loop.damping(half) == pytest.approx(loop.damping(p) / 2, rel=1e-12)


# STEP RESPONSE

def test_step_response_matches_continuous_loop():
    # At wn T = 0.01 the sampled loop follows e(t) = exp(-zeta wn t)(cos wd t - zeta/sqrt(1-zeta^2) sin wd t)
    zeta = 0.5
    p = plain(zeta, fref=2.5e9)
    wn = loop.natural_frequency(p)
    assert wn * p.period == pytest.approx(0.01, rel=0.05)
    step = 50e-12
    errors = loop.step_response(p, step, 1500)
    t = np.arange(errors.size) * p.period
    wd = wn * math.sqrt(1 - zeta**2)
    expected = step * np.exp(-zeta * wn * t) * (
        np.cos(wd * t) - zeta / math.sqrt(1 - zeta**2) * np.sin(wd * t))
    assert errors[0] == pytest.approx(step)
    assert np.max(np.abs(errors - expected)) < 0.02 * step
    assert np.min(errors) < -0.1 * step


def test_step_response_sign_and_settling():
    p = replace(plain(1.0), f_bias=60e6, sampling_delay=True)
    errors = loop.step_response(p, -50e-12, 300)
    assert errors[0] == pytest.approx(-50e-12)
    assert errors[1] > errors[0]
    assert abs(errors[-1]) < 0.1e-12


def test_leak_leaves_static_error():
    # A leak out of vctrl speeds the ring up, so fb settles early (negative error)
    p = replace(plain(1.0), f_bias=60e6)
    errors = loop.step_response(p, 0.0, 600, leak=1e-9)
    assert errors[-1] == pytest.approx(-1e-9 * p.period / p.icp1, rel=0.02)


def test_agreement():
    reference = np.array([50, 30, 10, 0]) * 1e-12
    assert loop.step_agreement_pct(reference, reference, 50e-12) == 0
    model = reference + np.array([0, 5, -2, 0]) * 1e-12
    assert loop.step_agreement_pct(model, reference, 50e-12) == pytest.approx(10)
    assert loop.step_agreement_pct(reference, model, -50e-12) == pytest.approx(10)


# BAD INPUT

@pytest.mark.parametrize("name, value", [
    ("kv", None), ("c1", -12e-12), ("icp1", 0.0), ("fref", float("nan")), ("n", 16.5),
    ("gm_b", "1e-4"), ("f_bias", 0.0), ("sampling_delay", 1),
])
def test_invalid_input_raises(name, value):
    with pytest.raises(ValueError):
        plain(**{name: value})


def test_missing_input_raises():
    with pytest.raises(TypeError):
        loop.LoopParams(icp1=20e-6, icp2=30e-6, kv=6e9, kp=2.7e9, c1=12e-12, gm_b=1e-4, n=16)


def test_bad_agreement_input_raises():
    with pytest.raises(ValueError):
        loop.step_agreement_pct([1e-12, 2e-12], [1e-12], 50e-12)
    with pytest.raises(ValueError):
        loop.step_agreement_pct([1e-12], [float("nan")], 50e-12)
    with pytest.raises(ValueError):
        loop.step_agreement_pct([1e-12], [1e-12], 0.0)


# BEHAVIOURAL DECK

VCD = """$date December 20, 2026 06:54:23 $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! refd $end
$var wire 1 " fbd $end
$enddefinitions $end
$dumpvars
0!
1"
$end
#100000
1!
#150000
0"
#2100000
0!
#4100000
1!
#4120000
1"
"""


def test_read_vcd(tmp_path):
    path = tmp_path / "run.vcd"
    path.write_text(VCD)
    edges = loop_model.read_vcd(path)
    assert edges["refd"] == pytest.approx([100e-12, 4100e-12], abs=1e-18)
    # fb starts high, so its first rise is the one at 4.12 ns
    assert edges["fbd"] == pytest.approx([4120e-12], abs=1e-18)


@pytest.mark.parametrize("text", [
    VCD.replace("1 fs", "1 furlong"),
    VCD.replace("#4100000", "#41e5"),
    VCD.replace("#2100000\n0!", "#2100000\n0?"),
    "",
])
def test_read_vcd_refuses_garbled(tmp_path, text):
    path = tmp_path / "run.vcd"
    path.write_text(text)
    with pytest.raises(loop_model.ModelError):
        loop_model.read_vcd(path)


def test_read_vcd_edges_rises_and_falls(tmp_path):
    path = tmp_path / "run.vcd"
    path.write_text(VCD)
    edges = loop_model.read_vcd_edges(path)
    assert edges["refd"][0] == pytest.approx([100e-12, 4100e-12], abs=1e-18)
    assert edges["refd"][1] == pytest.approx([2100e-12], abs=1e-18)
    assert edges["fbd"][0] == pytest.approx([4120e-12], abs=1e-18)
    assert edges["fbd"][1] == pytest.approx([150e-12], abs=1e-18)


def test_read_vcd_missing(tmp_path):
    with pytest.raises(loop_model.ModelError):
        loop_model.read_vcd(tmp_path / "none.vcd")


@pytest.mark.parametrize("change", [
    {"icp1": 0.0}, {"kv": -6e9}, {"n": 16.0}, {"step": 2e-9}, {"tmax": 10e-12},
    {"step_cycle": 290}, {"kp_ratio": float("nan")},
])
def test_setup_refuses_bad_values(change):
    with pytest.raises(ValueError):
        loop_model.deck_text(replace(loop_model.LoopSetup(), **change), "osc.osdi", "run.vcd")


def test_reference_step_moves_edges_earlier():
    setup = loop_model.LoopSetup(cycles=60)
    edges = np.array(setup.reference_edges())
    steps = np.diff(edges)
    assert steps[setup.step_cycle - 1] == pytest.approx(setup.period - setup.step)
    assert np.delete(steps, setup.step_cycle - 1) == pytest.approx(setup.period)


def test_closed_loop_follows_equations(tmp_path):
    # A short run of the deck itself: it must lock, and correct the step as the equations say.
    setup = loop_model.LoopSetup(cycles=50)
    out = loop_model.run(setup, tmp_path, osdi=loop_model.build_osdi(tmp_path / "osc.osdi"))
    ref = out["ref"][:setup.cycles]
    errors = measure.phase_errors(ref, out["fb"])
    assert np.max(np.abs(errors[:setup.step_cycle])) < 2e-12
    p = loop.LoopParams(icp1=setup.icp1, icp2=setup.icp2, kv=setup.kv,
                        kp=setup.kp_ratio * setup.kv, c1=setup.c1, gm_b=setup.gm_b,
                        n=setup.n, fref=setup.fref, f_bias=setup.f_bias)
    predicted = loop.step_response(p, setup.step, setup.cycles - setup.step_cycle)
    after = errors[setup.step_cycle:]
    assert after[0] == pytest.approx(setup.step, abs=2e-12)
    assert loop.step_agreement_pct(after, predicted, setup.step) < 5


# FREE RESPONSE AND SETTLING

def test_free_response_equals_step_response():
    p = replace(plain(1.0), f_bias=60e6, sampling_delay=True)
    assert loop.free_response(p, 50e-12, 80) == pytest.approx(loop.step_response(p, 50e-12, 80))


def test_free_response_control_offset_runs_fast():
    # With pumps too weak to act, a control kv x 1 mV above lock gains kv x 1 mV x T cycles a
    # reference period, so fb leads by that over fvco each cycle.
    p = replace(plain(1.0), icp1=1e-18, icp2=1e-18)
    errors = loop.free_response(p, 0.0, 4, control0=1e-3)
    per_cycle = p.kv * 1e-3 * p.period / (p.n * p.fref)
    assert errors == pytest.approx([0, -per_cycle, -2 * per_cycle, -3 * per_cycle], rel=1e-6)
    slower = loop.free_response(p, 0.0, 4, control0=-1e-3)
    assert slower[3] == pytest.approx(3 * per_cycle, rel=1e-6)


def test_free_response_refuses_bad_start():
    with pytest.raises(ValueError):
        loop.free_response(plain(), float("nan"), 10)
    with pytest.raises(ValueError):
        loop.free_response(plain(), 0.0, 10, control0=None)
    with pytest.raises(ValueError):
        loop.free_response(plain(), 0.0, 0)


def test_settled_cycle_known_answer():
    errors = np.array([50, -20, 12, 9, -9.9, 3, 1, 0.5] + [0.1] * 20) * 1e-12
    assert loop.settled_cycle(errors, 10e-12) == 3
    assert loop.settled_cycle(errors[::-1][:8], 60e-12, hold=8) == 0


def test_settled_cycle_refuses_short_hold():
    errors = np.array([50] * 30 + [1] * 10) * 1e-12
    with pytest.raises(ValueError):
        loop.settled_cycle(errors, 10e-12)
    with pytest.raises(ValueError):
        loop.settled_cycle([], 10e-12)
    with pytest.raises(ValueError):
        loop.settled_cycle(errors, 0.0)


# DIVIDED OSCILLATOR

FB_DECK = """divided oscillator
Vdd vdd 0 0.7
Vmid mid 0 0.35
Vlow low 0 0.25
Vb b 0 0
.model fbosc westrim_osc_fb
* vdd - vctrl = 0.35 V (4.0 GHz) and 0.45 V (4.6 GHz), start half a ring cycle before zero
Nmid mid mid vdd 0 b b b fbmid fbosc f0=4e9 vc0=0.35 kv=6e9 kp=2.7e9 phase0=-0.5 ndiv=16 trise=18.75e-12
Nlow low low vdd 0 b b b fblow fbosc f0=4e9 vc0=0.35 kv=6e9 kp=2.7e9 phase0=-0.5 ndiv=16 trise=18.75e-12
Neight mid mid vdd 0 b b b fbeight fbosc f0=4e9 vc0=0.35 kv=6e9 kp=2.7e9 phase0=-0.5 ndiv=8 trise=18.75e-12
.options method=trap
.tran 1e-12 12e-9 0 0.5e-12
.control
pre_osdi {osdi}
set num_threads=1
run
wrdata fb.dat v(fbmid) v(fblow) v(fbeight)
.endc
.end
"""


def test_divided_oscillator_rises_once_every_n_ring_cycles(tmp_path):
    import subprocess
    osdi = loop_model.build_osdi(tmp_path / "osc.osdi")
    (tmp_path / "fb.sp").write_text(FB_DECK.format(osdi=osdi.resolve()))
    result = subprocess.run(["ngspice", "-b", "fb.sp"], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "fb.dat")
    time = data[:, 0]
    assert time[-1] == pytest.approx(12e-9, rel=1e-6)
    mid, low, eight = data[:, 1], data[:, 3], data[:, 5]
    # rail to rail of vdd0, low at the start
    assert mid.min() == pytest.approx(0.0, abs=1e-6) and mid.max() == pytest.approx(0.7, abs=1e-6)
    assert mid[0] < 0.01
    # rising edges where the ring's phase reaches a multiple of N: 0.5 + 16 k cycles from the start
    rises = measure.crossings(time, mid, 0.35, "rise")
    np.testing.assert_allclose(rises, [0.125e-9, 4.125e-9, 8.125e-9], atol=0.02e-12)
    falls = measure.crossings(time, mid, 0.35, "fall")
    np.testing.assert_allclose(falls[:3], [2.125e-9, 6.125e-9, 10.125e-9], atol=0.02e-12)
    rises = measure.crossings(time, low, 0.35, "rise")
    np.testing.assert_allclose(np.diff(rises), 16 / 4.6e9, rtol=1e-6)
    rises = measure.crossings(time, eight, 0.35, "rise")
    np.testing.assert_allclose(np.diff(rises), 8 / 4e9, rtol=1e-6)
    # 20-80 % time of the edge
    r20 = measure.crossings(time, mid, 0.14, "rise")[1]
    r80 = measure.crossings(time, mid, 0.56, "rise")[1]
    assert r80 - r20 == pytest.approx(18.75e-12, rel=0.03)


# PUMP START

def test_free_response_gains_scale_each_pump():
    # Pumps off for the first three edges hold the error there; then they act as at full current.
    p = replace(plain(1.0), f_bias=60e6)
    gains = np.ones((40, 2))
    gains[:3] = 0.0
    held = loop.free_response(p, 50e-12, 40, gains=gains)
    assert held[:4] == pytest.approx([50e-12] * 4)
    assert held[3:] == pytest.approx(loop.free_response(p, 50e-12, 37))
    # icp2 alone at half its current acts less in the first cycle than at full
    half = np.ones((40, 2))
    half[:, 1] = 0.5
    assert loop.free_response(p, 50e-12, 2, gains=half)[1] > loop.free_response(p, 50e-12, 2)[1]


@pytest.mark.parametrize("gains", [np.ones((5, 2)), np.ones((40, 3)), -np.ones((40, 2)),
                                   np.full((40, 2), np.nan)])
def test_free_response_refuses_bad_gains(gains):
    with pytest.raises(ValueError):
        loop.free_response(plain(), 0.0, 40, gains=gains)


def test_deck_pumps_take_the_start():
    setup = loop_model.LoopSetup(start_at=40e-9, start_delay1=8e-9, start_tau1=19e-9,
                                 start_delay2=7e-9, start_tau2=18e-9)
    text = loop_model.deck_text(setup, Path("osc.osdi"), "x.vcd")
    assert "*(1-exp(-max(time-4.800000000000e-08,0)/1.900000e-08))" in text
    assert "*(1-exp(-max(time-4.700000000000e-08,0)/1.800000e-08))" in text
    plain_text = loop_model.deck_text(loop_model.LoopSetup(), Path("osc.osdi"), "x.vcd")
    assert "exp(" not in plain_text
    with pytest.raises(ValueError):
        loop_model.LoopSetup(start_at=40e-9, start_tau1=0.0).validate()
