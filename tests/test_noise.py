import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import noise_sources  # noqa: E402
from model import codes, loop, noise  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"
MeasureError = noise_sources.measure.MeasureError
F0 = 4e9


def params(icp1=1.5e-6, icp2=15e-6, f_bias=None, sampling_delay=False, kp=12e9):
    return loop.LoopParams(icp1=icp1, icp2=icp2, kv=32e9, kp=kp, c1=12e-12, gm_b=0.29e-3, n=16,
                           fref=250e6, f_bias=f_bias, sampling_delay=sampling_delay)


class Fit:
    """Stands in for a corner fit: pump currents per code, every other figure fixed."""

    def __init__(self, icp1_unit=0.185e-6, icp2_unit=0.35e-6, **changes):
        self.icp1_unit = icp1_unit
        self.icp2_unit = icp2_unit
        self.changes = changes

    def loop_params(self, n, icp1_code, icp2_code):
        base = dict(icp1=icp1_code * self.icp1_unit, icp2=icp2_code * self.icp2_unit,
                    f_bias=88e6, sampling_delay=True)
        base.update(self.changes)
        return params(**base)


def flat_sources():
    # The case's icp1 density is flat, so it stands at the product's icp1 code for N = 16.
    sources = noise_sources.from_json(json.loads((CASES / "sources_flat.json").read_text()))
    sources["icp1"] = dict(sources["icp1"], code=codes.icp1_code(16))
    return sources


def quiet(sources):
    """The same set with every source at zero."""
    out = dict(sources)
    zero = np.zeros_like(sources["freq"])
    out["icp1"] = dict(sources["icp1"], density=zero)
    out["icp2"] = dict(sources["icp2"], density={code: zero for code in sources["icp2"]["density"]})
    out["bias"] = dict(sources["bias"], vctrl=zero, vbp=zero)
    out["hold"] = dict(sources["hold"], vctrl=zero)
    for name in ("d2s", "div2", "div58", "pfd"):
        out[name] = {"sigma": 0.0}
    return out


# INTEGRATION

def test_white_fm_integrates_to_closed_form():
    grid = noise.band_grid()
    white = 1e4
    # integral of white/f^2 from 10 kHz to 125 MHz, by hand
    expected = math.sqrt(white * (1 / 10e3 - 1 / 125e6)) / (2 * math.pi * F0) * 1e12
    assert expected == pytest.approx(39.7871, rel=1e-5)
    assert noise.integrated_jitter_ps(grid, white / grid ** 2, F0) == pytest.approx(expected, rel=1e-4)


def test_flat_density_integrates_to_band_times_level():
    grid = noise.band_grid()
    level = 1e-12
    expected = math.sqrt(level * (125e6 - 10e3)) / (2 * math.pi * F0) * 1e12
    assert noise.integrated_jitter_ps(grid, np.full_like(grid, level), F0) == pytest.approx(expected, rel=1e-4)


def test_jitter_scales_with_root_of_density_and_inverse_frequency():
    grid = noise.band_grid()
    one = noise.integrated_jitter_ps(grid, 1e4 / grid ** 2, F0)
    assert noise.integrated_jitter_ps(grid, 4e4 / grid ** 2, F0) == pytest.approx(2 * one, rel=1e-9)
    assert noise.integrated_jitter_ps(grid, 1e4 / grid ** 2, 2 * F0) == pytest.approx(one / 2, rel=1e-9)


@pytest.mark.parametrize("grid, density", [
    (np.geomspace(125e6, 10e3, 50), np.ones(50)),                  # decreasing grid
    (np.geomspace(10e3, 125e6, 50), -np.ones(50)),                 # negative density
    (np.geomspace(10e3, 125e6, 50), np.full(50, np.nan)),          # NaN
    (np.geomspace(10e3, 125e6, 50), np.ones(49)),                  # lengths differ
])
def test_integral_refuses_garbled_input(grid, density):
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter_ps(grid, density, F0)


def test_dbc_is_half_the_one_sided_density():
    assert noise.dbc_per_hz(2e-10) == pytest.approx(-100.0, abs=1e-9)


# TRANSFER FUNCTIONS

def test_ring_through_tiny_loop_keeps_its_closed_form():
    p = params(icp1=1e-15, icp2=1e-15)
    grid = noise.band_grid()
    ring = {"white": 1e4, "flicker": 0.0}
    density = noise.ring_density(ring, grid) * np.abs(noise.error_transfer(p, grid)) ** 2
    expected = math.sqrt(1e4 * (1 / 10e3 - 1 / 125e6)) / (2 * math.pi * F0) * 1e12
    assert noise.integrated_jitter_ps(grid, density, F0) == pytest.approx(expected, rel=1e-4)


def test_ring_is_suppressed_inside_the_loop():
    p = params()
    assert abs(noise.error_transfer(p, 10e3)) < 1e-3
    assert abs(noise.error_transfer(p, 1e9)) == pytest.approx(1.0, abs=0.01)


def test_integral_pump_in_band_is_two_pi_n_over_icp1():
    # Deep in band the loop returns a pump's noise current as phase through its own gain.
    p = params(icp2=1e-12)
    assert abs(noise.vctrl_current_transfer(p, 1e3)) == pytest.approx(2 * math.pi * 16 / 1.5e-6,
                                                                       rel=1e-3)


def test_proportional_pump_out_of_band_is_kp_over_gm_f():
    p = params(icp1=1e-15, icp2=1e-15)
    f = 1e6
    assert abs(noise.vbp_current_transfer(p, f)) == pytest.approx(12e9 / (0.29e-3 * f), rel=1e-6)
    # The bias pole halves the power at f_bias.
    pole = params(icp1=1e-15, icp2=1e-15, f_bias=50e6)
    ratio = abs(noise.vbp_current_transfer(pole, 50e6)) / abs(noise.vbp_current_transfer(p, 50e6))
    assert ratio == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_vctrl_voltage_sees_kv_below_the_pole_and_kv_less_kp_above():
    p = params(icp1=1e-19, icp2=1e-19, f_bias=1e6)
    low = abs(noise.vctrl_voltage_transfer(p, 1e3)) * 1e3
    high = abs(noise.vctrl_voltage_transfer(p, 1e9)) * 1e9
    assert low == pytest.approx(32e9, rel=1e-3)
    assert high == pytest.approx(20e9, rel=1e-2)


def test_phase_detector_sources_carry_n_in_band():
    p = params()
    assert abs(noise.tracking_transfer(p, 1e3)) == pytest.approx(16, rel=1e-3)


def test_edge_density_integrates_back_to_its_sigma():
    sigma = 50e-15
    rate = F0
    grid = np.geomspace(1.0, rate / 2, 2000)
    density = noise.edge_density(sigma, rate, F0, grid)
    assert noise.integrated_jitter_ps(grid, density, F0) == pytest.approx(sigma * 1e12, rel=1e-3)


# BUDGET

def test_divider_edge_in_band_gives_n_squared_at_the_output():
    sources = quiet(flat_sources())
    sources["div2"] = {"sigma": 100e-15}
    result = noise.budget(Fit(), sources, None, 16, 41)
    density = result["spectra"]["dividers"]
    # In band T = N, so S = (2 pi N fref)^2 2 sigma^2 / fref, not N^2 more than that.
    expected = (2 * math.pi * F0) ** 2 * 2 * (100e-15) ** 2 / 250e6
    assert density[0] == pytest.approx(expected, rel=0.01)


def test_total_is_the_quadrature_sum_and_control_leaves_out_ring_and_edges():
    sources = flat_sources()
    ring = {"white": 9000.0, "flicker": 1e8}
    result = noise.budget(Fit(), sources, ring, 16, 41)
    shares = result["sources_ps"]
    parts = [name for name in shares if name != "bias"]
    assert math.sqrt(sum(shares[name] ** 2 for name in parts)) == pytest.approx(result["total_ps"], rel=1e-6)
    control = math.sqrt(sum(shares[name] ** 2 for name in noise.CONTROL_SOURCES))
    assert result["control_ps"] == pytest.approx(control, rel=1e-6)
    assert shares["bias"] == pytest.approx(math.hypot(shares["bias_replica"], shares["bias_buffer"]),
                                           rel=1e-6)
    assert result["control_ps"] < result["total_ps"]


def test_ring_none_leaves_the_ring_out():
    sources = flat_sources()
    with_ring = noise.budget(Fit(), sources, {"white": 9000.0, "flicker": 0.0}, 16, 41)
    without = noise.budget(Fit(), sources, None, 16, 41)
    assert "ring" not in without["sources_ps"]
    assert without["total_ps"] == pytest.approx(
        math.sqrt(with_ring["total_ps"] ** 2 - with_ring["sources_ps"]["ring"] ** 2), rel=1e-6)


@pytest.mark.parametrize("quiet_code, loud_code", [(27, 63), (63, 27)])
def test_least_code_follows_the_quieter_pump_in_both_orders(quiet_code, loud_code):
    sources = quiet(flat_sources())
    zero = np.zeros_like(sources["freq"])
    sources["icp2"]["density"] = {quiet_code: zero, loud_code: np.full_like(zero, 1e-18)}
    by_code = noise.jitter_by_code(Fit(), sources, {"white": 9000.0, "flicker": 0.0}, 16,
                                   [27, 63])
    assert noise.least_jitter_code(by_code) == quiet_code


@pytest.mark.parametrize("values, least", [({27: 5.0, 28: 4.0}, 28), ({27: 4.0, 28: 5.0}, 27),
                                           ({27: 4.0, 28: 4.0}, 27)])
def test_least_jitter_code(values, least):
    assert noise.least_jitter_code(values) == least


@pytest.mark.parametrize("shares, largest", [({"ring": 1.0, "bias": 2.0}, "bias"),
                                             ({"ring": 2.0, "bias": 1.0}, "ring")])
def test_largest_source(shares, largest):
    assert noise.largest_source(shares) == largest


@pytest.mark.parametrize("values", [{}, {27: float("nan")}, {27: -1.0}, {27: "4"}])
def test_least_code_refuses_garbled_input(values):
    with pytest.raises(noise.NoiseError):
        noise.least_jitter_code(values)


@pytest.mark.parametrize("ring", [{"white": 1.0}, {"white": 1.0, "flicker": -1.0},
                                  {"white": "x", "flicker": 0.0}, [1.0, 0.0],
                                  {"white": 1.0, "flicker": 0.0, "extra": 1.0}])
def test_ring_must_be_white_and_flicker(ring):
    with pytest.raises(noise.NoiseError):
        noise.budget(Fit(), flat_sources(), ring, 16, 41)


def test_budget_refuses_codes_and_ratios_it_has_no_noise_for():
    sources = flat_sources()
    with pytest.raises(noise.NoiseError):
        noise.budget(Fit(), sources, None, 16, 40)        # no icp2 noise at 40
    with pytest.raises(noise.NoiseError):
        noise.budget(Fit(), sources, None, 16, 41, icp1_code=9)
    with pytest.raises(noise.NoiseError):
        noise.budget(Fit(), sources, None, 10, 41)


@pytest.mark.parametrize("case", ["sources_negative.json", "sources_short_sweep.json"])
def test_garbled_source_files_fail(case):
    with pytest.raises(noise.NoiseError):
        noise_sources.from_json(json.loads((CASES / case).read_text()))


def test_missing_source_fails():
    data = json.loads((CASES / "sources_flat.json").read_text())
    del data["hold"]
    with pytest.raises(noise.NoiseError):
        noise_sources.from_json(data)


def test_json_round_trip_keeps_codes_as_integers():
    sources = flat_sources()
    again = noise_sources.from_json(json.loads(json.dumps(noise_sources.to_json(sources))))
    assert sorted(again["icp2"]["density"]) == [27, 41, 63]


# SOURCE MEASUREMENTS

def ramp(edge, t_mid=100e-12, duration=10e-12, vdd=0.7):
    """A linear edge with a 0 to 100% time of duration, so 10 to 90% takes 0.8 of it."""
    t = np.linspace(0, 200e-12, 2001)
    rising = np.clip((t - t_mid) / duration + 0.5, 0, 1) * vdd
    return t, rising if edge == "rise" else vdd - rising


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_figures_on_a_ramp(edge):
    t, v = ramp(edge)
    slope, duration, t_mid = noise_sources.edge_figures(t, v, 0, 0.7, edge, after=0.0)
    assert slope == pytest.approx(0.7 / 10e-12, rel=1e-3)
    assert duration == pytest.approx(8e-12, rel=1e-3)
    assert t_mid == pytest.approx(100e-12, abs=1e-15)


def test_edge_figures_picks_first_after_and_last_before():
    t = np.linspace(0, 400e-12, 4001)
    v = 0.7 * (np.clip((t - 100e-12) / 10e-12 + 0.5, 0, 1) - np.clip((t - 200e-12) / 10e-12 + 0.5, 0, 1)
               + np.clip((t - 300e-12) / 20e-12 + 0.5, 0, 1))
    _, _, first = noise_sources.edge_figures(t, v, 0, 0.7, "rise", after=150e-12)
    assert first == pytest.approx(300e-12, abs=1e-15)
    slope, _, last = noise_sources.edge_figures(t, v, 0, 0.7, "rise", before=250e-12)
    assert last == pytest.approx(100e-12, abs=1e-15)
    assert slope == pytest.approx(0.7 / 10e-12, rel=1e-3)


def test_edge_figures_refuses_a_missing_edge():
    t, v = ramp("rise")
    with pytest.raises(MeasureError):
        noise_sources.edge_figures(t, v, 0, 0.7, "fall", after=0.0)
    with pytest.raises(MeasureError):
        noise_sources.edge_figures(t, v, 0, 0.7, "rise", after=0.0, before=1.0)


def test_edge_sigma_is_band_noise_over_slope():
    freq = np.geomspace(1e3, 1e11, 81)
    density = np.full_like(freq, 1e-9)         # V/rtHz
    rise = 10e-12
    band = noise_sources.EDGE_BANDWIDTH / rise
    expected = 1e-9 * math.sqrt(band - 1e3) / 70e9
    assert noise_sources.edge_sigma(freq, density, 70e9, rise) == pytest.approx(expected, rel=1e-3)


def test_band_rms_refuses_a_band_outside_the_sweep():
    freq = np.geomspace(1e3, 1e9, 61)
    with pytest.raises(MeasureError):
        noise_sources.band_rms(freq, np.ones_like(freq), 1e3, 1e10)


def test_buffer_share_subtracts_the_replica_in_power():
    total = np.array([5.0, 5.0])
    gain = np.array([1.0, 0.5])
    referred = np.array([3.0, 6.0])
    assert noise_sources.vbp_buffer_density(total, gain, referred) == pytest.approx([16.0, 16.0])
    with pytest.raises(MeasureError):
        noise_sources.vbp_buffer_density(total, gain, np.array([6.0, 6.0]))


def test_pump_codes_between_measured_ones_are_linear():
    densities = {27: np.array([1.0]), 31: np.array([5.0])}
    result = noise_sources.between_codes(densities, [27, 28, 30, 31])
    assert [float(result[code][0]) for code in (27, 28, 30, 31)] == [1.0, 2.0, 4.0, 5.0]
    with pytest.raises(MeasureError):
        noise_sources.between_codes(densities, [32])


def test_measured_codes_hold_the_ends_and_nominal():
    chosen = noise_sources.measured_codes(list(range(codes.ICP2_MIN, codes.ICP2_MAX + 1)))
    assert chosen[0] == codes.ICP2_MIN and chosen[-1] == codes.ICP2_MAX
    assert codes.ICP2_NOMINAL in chosen
    assert all(b - a <= 4 for a, b in zip(chosen, chosen[1:]))


def test_duty_share():
    assert noise_sources.duty_share(50e-12, 4e-9) == pytest.approx(0.0125)
    with pytest.raises(MeasureError):
        noise_sources.duty_share(5e-9, 4e-9)


# PLOT INPUT

def test_plot_refuses_a_file_that_is_no_budget():
    from benches import plot_noise
    with pytest.raises(SystemExit):
        plot_noise.load(CASES / "sources_flat.json")


# FLICKER SCALING

def test_flicker_split_recovers_white_and_flicker():
    freq = np.logspace(3, 9, 61)
    white, flicker = 2e-18, 3e-13
    got = noise.flicker_split(freq, white + flicker / freq, "known")
    assert got[0] == pytest.approx(white, rel=1e-6)
    assert got[1] == pytest.approx(flicker, rel=1e-6)


def test_flicker_split_of_white_alone_has_no_flicker():
    freq = np.logspace(3, 9, 61)
    white, flicker = noise.flicker_split(freq, np.full_like(freq, 5e-18), "white")
    assert white == pytest.approx(5e-18, rel=1e-9)
    assert flicker == pytest.approx(0.0, abs=1e-30)


def test_scale_flicker_multiplies_only_the_flicker_part():
    sources = flat_sources()
    freq = np.asarray(sources["freq"], dtype=float)
    white, flicker = 1e-17, 1e-12
    shaped = dict(sources)
    shaped["bias"] = dict(sources["bias"], vctrl=white + flicker / freq, vbp=np.full_like(freq, white))
    scaled, ring = noise.scale_flicker(shaped, {"white": 1e-2, "flicker": 4e3}, 10)
    assert scaled["bias"]["vctrl"][0] == pytest.approx(white + 10 * flicker / freq[0], rel=1e-6)
    assert scaled["bias"]["vctrl"][-1] == pytest.approx(white + 10 * flicker / freq[-1], rel=1e-6)
    assert scaled["bias"]["vbp"][0] == pytest.approx(white, rel=1e-6)
    assert ring == {"white": 1e-2, "flicker": 4e4}
    assert shaped["bias"]["vctrl"][0] == pytest.approx(white + flicker / freq[0])


def test_scale_flicker_raises_jitter_of_a_flicker_source():
    sources = flat_sources()
    freq = np.asarray(sources["freq"], dtype=float)
    shaped = quiet(sources)
    shaped["bias"] = dict(shaped["bias"], vctrl=1e-16 + 1e-10 / freq)
    fit = Fit()
    one = noise.budget(fit, shaped, None, 16, 41)["total_ps"]
    scaled, _ = noise.scale_flicker(shaped, None, 10)
    ten = noise.budget(fit, scaled, None, 16, 41)["total_ps"]
    assert one < ten < math.sqrt(10) * one * 1.0001


def test_scale_flicker_refuses_garbled_input():
    sources = flat_sources()
    broken = dict(sources)
    broken["hold"] = dict(sources["hold"], vctrl=np.full(len(sources["freq"]), np.nan))
    with pytest.raises(noise.NoiseError, match="NaN"):
        noise.scale_flicker(broken, None, 10)
    with pytest.raises(noise.NoiseError):
        noise.scale_flicker(sources, None, 0)
    with pytest.raises(noise.NoiseError, match="fewer than three"):
        noise.flicker_split(np.logspace(3, 9, 7), np.ones(7), "sparse", f_high=2e4)


# EDGE RUN BIAS

def test_edge_runs_take_the_top_ratios_pump_bias():
    from types import SimpleNamespace

    def item(n, vc_lock, vbn):
        return SimpleNamespace(n=n, vc_lock=vc_lock, vbn=vbn, vbp_offset=-0.001)

    env = SimpleNamespace(vdd=0.7)
    ten, sixteen = item(10, 0.344, 0.294), item(16, 0.328, 0.287)
    # ratio() looks an item up by n, as CornerFit's does
    fit = SimpleNamespace(ratios=(ten, sixteen),
                          ratio=lambda n: {10: ten, 16: sixteen}[n])
    assert noise_sources.edge_run_bias(env, fit, 10) == pytest.approx(
        {"vctrl": 0.372, "vbn": 0.287, "vbp": 0.371})
    assert noise_sources.edge_run_bias(env, fit, 16) == noise_sources.locked_bias(env, fit, 16)
    # without N = 16 a ratio keeps its own bias
    alone = SimpleNamespace(ratios=(ten,), ratio=lambda n: {10: ten}[n])
    assert noise_sources.edge_run_bias(env, alone, 10) == pytest.approx(
        {"vctrl": 0.356, "vbn": 0.294, "vbp": 0.355})
    with pytest.raises(KeyError):
        noise_sources.edge_run_bias(env, SimpleNamespace(ratios=(), ratio=lambda n: {}[n]), 10)
