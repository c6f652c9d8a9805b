import math

import numpy as np

from model import loop

F_LOW = 10e3                    # Hz, integration band
F_HIGH = 125e6
GRID_POINTS = 4000
CONTROL_SOURCES = ("icp1", "icp2", "bias_replica", "bias_buffer", "hold")
EDGE_SOURCES = ("dividers", "pfd", "d2s")


class NoiseError(ValueError):
    """Noise data that cannot give a budget; never read it as a result."""


# INPUT CHECKS

def _number(value, name, positive=False, allow_zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise NoiseError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise NoiseError(f"{name} must be finite, got {value!r}")
    if positive and not (value > 0 or (allow_zero and value == 0)):
        raise NoiseError(f"{name} must be {'non-negative' if allow_zero else 'positive'}, got {value!r}")
    return value


def _density(freq, values, name):
    """A measured one-sided density on increasing frequencies, checked and as arrays."""
    freq = np.asarray(freq, dtype=float)
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name}: density is not numeric") from None
    if freq.ndim != 1 or freq.size < 3 or values.shape != freq.shape:
        raise NoiseError(f"{name}: density and frequencies differ in shape")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise NoiseError(f"{name}: density holds NaN or infinity")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise NoiseError(f"{name}: frequencies are not positive and increasing")
    if np.any(values < 0):
        raise NoiseError(f"{name}: negative power density")
    if freq[0] > F_LOW or freq[-1] < F_HIGH:
        raise NoiseError(f"{name}: sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz does not cover the band")
    return freq, values


def on_grid(freq, values, grid, name):
    """A measured density interpolated in log-log onto grid; zeros stay zero."""
    freq, values = _density(freq, values, name)
    floor = np.where(values > 0, values, np.nan)
    if np.all(np.isnan(floor)):
        return np.zeros_like(grid)
    logged = np.log(np.where(values > 0, values, np.nanmin(floor) * 1e-30))
    return np.exp(np.interp(np.log(grid), np.log(freq), logged))


def band_grid(f_low=F_LOW, f_high=F_HIGH, points=GRID_POINTS):
    return np.geomspace(f_low, f_high, points)


# TRANSFER FUNCTIONS

def bias_response(p, f):
    """B(f) = 1 / (1 + j f / f_bias), the vbp pole; 1 when the fit has none."""
    f = np.asarray(f, dtype=float)
    if p.f_bias is None:
        return np.ones_like(f, dtype=complex)
    return 1.0 / (1 + 1j * f / p.f_bias)


def control_gain(p, f):
    """Kc(f) = Kv - Kp + Kp B(f) in Hz/V: a voltage on vctrl moves vbn at once and vbp through the pole."""
    return p.kv - p.kp + p.kp * bias_response(p, f)


def error_transfer(p, f):
    """E(f) = 1 / (1 + G(f)), from a phase added at the oscillator to the output phase."""
    return 1.0 / (1 + loop.open_loop(p, f))


def tracking_transfer(p, f):
    """T(f) = N G(f) / (1 + G(f)), from a phase at the phase detector to the output phase."""
    gain = loop.open_loop(p, f)
    return p.n * gain / (1 + gain)


def vctrl_voltage_transfer(p, f):
    """rad/V from a voltage on vctrl to the output phase: 2 pi Kc(f) / (j 2 pi f) x E(f)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return 2 * math.pi * control_gain(p, f) / s * error_transfer(p, f)


def vbp_voltage_transfer(p, f):
    """rad/V from a voltage on vbp to the output phase: 2 pi Kp / (j 2 pi f) x E(f).

    The density it takes is already the vbp node's own, so the pole is not applied again.
    """
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return 2 * math.pi * p.kp / s * error_transfer(p, f)


def vctrl_current_transfer(p, f):
    """rad/A from a current into vctrl: 1 / (j 2 pi f C1) into the vctrl voltage transfer.

    The hold switch's resistance in series with C1 is left out, so above the frequency where
    it exceeds C1's impedance (about 100 MHz at tt and 30 MHz at ss) the pump noise is
    underestimated by that ratio.
    """
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return vctrl_voltage_transfer(p, f) / (s * p.c1)


def vbp_current_transfer(p, f):
    """rad/A from a current into vbp: B(f) / gm_b into 2 pi Kp / (j 2 pi f) x E(f)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return 2 * math.pi * p.kp * bias_response(p, f) / (p.gm_b * s) * error_transfer(p, f)


# SOURCES AT THE OUTPUT

def ring_density(ring, f):
    """S_ring(f) = white / f^2 + flicker / f^3 in rad^2/Hz, one-sided, of the free-running ring."""
    if not isinstance(ring, dict) or set(ring) != {"white", "flicker"}:
        raise NoiseError(f"ring must be a dict with keys white and flicker, got {ring!r}")
    white = _number(ring["white"], "ring white", positive=True, allow_zero=True)
    flicker = _number(ring["flicker"], "ring flicker", positive=True, allow_zero=True)
    f = np.asarray(f, dtype=float)
    return white / f ** 2 + flicker / f ** 3


def edge_density(sigma, rate, f0, f):
    """S_phi = (2 pi f0)^2 x 2 sigma^2 / rate: edge timing noise of rms sigma, white from edge to
    edge at rate edges a second, as one-sided carrier phase density below rate / 2."""
    sigma = _number(sigma, "edge sigma", positive=True, allow_zero=True)
    rate = _number(rate, "edge rate", positive=True)
    return np.full_like(np.asarray(f, dtype=float), (2 * math.pi * f0) ** 2 * 2 * sigma ** 2 / rate)


def output_spectra(p, sources, ring, icp2_code, icp1_code, grid):
    """Output phase density of each source in rad^2/Hz, one-sided, on grid.

        ring      S_ring |E|^2
        icp1      S_i1 |2 pi Kc / (s^2 C1)|^2 |E|^2           (current into vctrl)
        icp2      S_i2 |2 pi Kp B / (s gm_b)|^2 |E|^2         (current into vbp)
        bias_replica  S_e |2 pi Kc / s|^2 |E|^2               (replica, referred to vctrl)
        bias_buffer   S_b |2 pi Kp / s|^2 |E|^2               (vbp buffer, on vbp)
        hold      S_h |2 pi Kc / s|^2 |E|^2                    (voltage in series with C1)
        dividers  (2 pi fref)^2 2 sigma^2 / fref |T|^2         (timing at the phase detector)
        pfd       the same
        d2s       (2 pi f0)^2 2 sigma^2 / f0 |E|^2             (timing at the output)

    with s = j 2 pi f, E = 1/(1+G), T = N G/(1+G) and Kc = Kv - Kp + Kp B.
    """
    freq = sources["freq"]
    error = np.abs(error_transfer(p, grid)) ** 2
    track = np.abs(tracking_transfer(p, grid)) ** 2
    f0 = p.n * p.fref

    pump2 = sources["icp2"]["density"]
    if icp2_code not in pump2:
        raise NoiseError(f"no icp2 noise at code {icp2_code}")
    if sources["icp1"]["code"] != icp1_code:
        raise NoiseError(f"icp1 noise was taken at code {sources['icp1']['code']}, not {icp1_code}")

    spectra = {}
    if ring is not None:
        spectra["ring"] = ring_density(ring, grid) * error
    spectra["icp1"] = (on_grid(freq, sources["icp1"]["density"], grid, "icp1")
                       * np.abs(vctrl_current_transfer(p, grid)) ** 2)
    spectra["icp2"] = (on_grid(freq, pump2[icp2_code], grid, f"icp2 code {icp2_code}")
                       * np.abs(vbp_current_transfer(p, grid)) ** 2)
    spectra["bias_replica"] = (on_grid(freq, sources["bias"]["vctrl"], grid, "bias on vctrl")
                               * np.abs(vctrl_voltage_transfer(p, grid)) ** 2)
    spectra["bias_buffer"] = (on_grid(freq, sources["bias"]["vbp"], grid, "buffer on vbp")
                              * np.abs(vbp_voltage_transfer(p, grid)) ** 2)
    spectra["hold"] = (on_grid(freq, sources["hold"]["vctrl"], grid, "hold")
                       * np.abs(vctrl_voltage_transfer(p, grid)) ** 2)
    dividers = math.hypot(sources["div2"]["sigma"], sources["div58"]["sigma"])
    # Edges at the phase detector are phase of the reference, which T carries to the output.
    spectra["dividers"] = edge_density(dividers, p.fref, p.fref, grid) * track
    spectra["pfd"] = edge_density(sources["pfd"]["sigma"], p.fref, p.fref, grid) * track
    spectra["d2s"] = edge_density(sources["d2s"]["sigma"], f0, f0, grid) * error
    return spectra


# INTEGRATION

def integrated_jitter_ps(grid, density, f0):
    """jitter_rms = sqrt(integral of S_phi df) / (2 pi f0), in ps; the integral in log f."""
    grid = np.asarray(grid, dtype=float)
    density = np.asarray(density, dtype=float)
    if grid.ndim != 1 or grid.size < 2 or density.shape != grid.shape:
        raise NoiseError("density and grid differ in shape")
    if np.any(np.diff(grid) <= 0):
        raise NoiseError("grid is not increasing")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("phase density is negative, NaN or infinite")
    f0 = _number(f0, "f0", positive=True)
    power = np.trapezoid(density * grid, np.log(grid))
    return math.sqrt(power) / (2 * math.pi * f0) * 1e12


def dbc_per_hz(density):
    """L(f) = 10 log10(S_phi / 2) in dBc/Hz."""
    return 10 * np.log10(np.asarray(density, dtype=float) / 2)


# FLICKER SCALING
# The kit's cards carry no noise parameters, so every flicker density is the device model's
# default. The budget is also given with every flicker coefficient ten times larger. A measured
# density is split into white and flicker parts by a fit of W + F/f below FLICKER_FIT_HIGH,
# under the bias and buffer poles, and only the F/f part is scaled.
FLICKER_FIT_HIGH = 3e6


def flicker_split(freq, values, name, f_high=FLICKER_FIT_HIGH):
    """(W, F) of S(f) = W + F/f fitted to a density below f_high, each at least zero."""
    freq, values = _density(freq, values, name)
    keep = freq <= f_high
    if np.count_nonzero(keep) < 3:
        raise NoiseError(f"{name}: fewer than three points below {f_high:.3g} Hz")
    f, s = freq[keep], values[keep]
    if not np.any(s > 0):
        return 0.0, 0.0
    # Relative residuals, so the white floor is fitted as closely as the flicker end.
    weight = 1.0 / np.where(s > 0, s, np.max(s))
    matrix = np.column_stack([np.ones_like(f), 1.0 / f]) * weight[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, s * weight, rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def scale_flicker(sources, ring, factor):
    """Copies of the sources and the ring with every flicker part multiplied by factor.

    The edge sources (dividers, PFD, d2s) are timing figures without a split and stay as they
    are; their share is under a tenth of a percent of the total.
    """
    factor = _number(factor, "flicker factor", positive=True)
    check_sources(sources)
    freq = np.asarray(sources["freq"], dtype=float)

    def scaled(values, name):
        _, flicker = flicker_split(freq, values, name)
        return np.asarray(values, dtype=float) + (factor - 1.0) * flicker / freq

    out = dict(sources)
    out["icp1"] = dict(sources["icp1"], density=scaled(sources["icp1"]["density"], "icp1"))
    out["icp2"] = dict(sources["icp2"], density={
        code: scaled(density, f"icp2 code {code}")
        for code, density in sources["icp2"]["density"].items()})
    out["bias"] = dict(sources["bias"], vctrl=scaled(sources["bias"]["vctrl"], "bias vctrl"),
                       vbp=scaled(sources["bias"]["vbp"], "bias vbp"))
    out["hold"] = dict(sources["hold"], vctrl=scaled(sources["hold"]["vctrl"], "hold vctrl"))
    if ring is None:
        return out, None
    ring_density(ring, np.array([1e6]))
    return out, {"white": ring["white"], "flicker": ring["flicker"] * factor}


# BUDGET

def check_sources(sources):
    """The source set's keys and shapes, so that a garbled file fails here and not in a sum."""
    if not isinstance(sources, dict):
        raise NoiseError("sources must be a dict")
    needed = ("n", "freq", "icp1", "icp2", "bias", "hold", "div2", "div58", "pfd", "d2s")
    missing = [key for key in needed if key not in sources]
    if missing:
        raise NoiseError(f"sources lack {', '.join(missing)}")
    freq = sources["freq"]
    _density(freq, sources["icp1"]["density"], "icp1")
    for code, density in sources["icp2"]["density"].items():
        if isinstance(code, bool) or not isinstance(code, int):
            raise NoiseError(f"icp2 code {code!r} is not an integer")
        _density(freq, density, f"icp2 code {code}")
    for name, key in (("bias", "vctrl"), ("bias", "vbp"), ("hold", "vctrl")):
        _density(freq, sources[name][key], f"{name} {key}")
    for name in ("div2", "div58", "pfd", "d2s"):
        _number(sources[name]["sigma"], f"{name} sigma", positive=True, allow_zero=True)


def budget(fit, sources, ring, n, icp2_code, icp1_code=None):
    """Integrated output jitter 10 kHz to 125 MHz at N and the pump codes, total and by source.

    Returns total_ps, control_ps (pumps, bias, buffer and hold), sources_ps (each spectrum's
    share, and bias for replica and buffer together), and the spectra with their grid. ring None leaves the ring out of the total. Every figure
    is an estimate from simulated device noise and sensitivities.
    """
    from model import codes

    check_sources(sources)
    if n != sources["n"]:
        raise NoiseError(f"sources were taken at N = {sources['n']}, not {n}")
    if icp1_code is None:
        icp1_code = codes.icp1_code(n)
    params = fit.loop_params(n, icp1_code, icp2_code)
    grid = band_grid()
    spectra = output_spectra(params, sources, ring, icp2_code, icp1_code, grid)
    f0 = n * params.fref
    shares = {name: integrated_jitter_ps(grid, density, f0) for name, density in spectra.items()}
    shares["bias"] = integrated_jitter_ps(grid, spectra["bias_replica"] + spectra["bias_buffer"], f0)
    total = np.sum(list(spectra.values()), axis=0)
    control = np.sum([spectra[name] for name in CONTROL_SOURCES], axis=0)
    return {"n": n, "icp1_code": icp1_code, "icp2_code": icp2_code, "f0": f0,
            "ring_included": ring is not None,
            "total_ps": integrated_jitter_ps(grid, total, f0),
            "control_ps": integrated_jitter_ps(grid, control, f0),
            "sources_ps": shares, "grid": grid, "spectra": spectra, "total": total}


def jitter_by_code(fit, sources, ring, n, codes):
    """{icp2 code: total ps} over the given codes."""
    codes = list(codes)
    if not codes:
        raise NoiseError("no icp2 codes given")
    return {code: budget(fit, sources, ring, n, code)["total_ps"] for code in codes}


def least_jitter_code(by_code):
    """The code of least total jitter; the lower code where two are equal."""
    if not by_code:
        raise NoiseError("no codes to choose from")
    for code, value in by_code.items():
        _number(value, f"jitter at code {code}", positive=True, allow_zero=True)
    return min(sorted(by_code), key=lambda code: by_code[code])


def largest_source(shares):
    """Name of the source with the largest share; raises on an empty or garbled set."""
    if not shares:
        raise NoiseError("no source shares")
    for name, value in shares.items():
        _number(value, f"share of {name}", positive=True, allow_zero=True)
    return max(sorted(shares), key=lambda name: shares[name])
