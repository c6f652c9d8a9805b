import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq


@dataclass(frozen=True)
class LoopParams:
    icp1: float                 # A, integral pump
    icp2: float                 # A, proportional pump into vbp
    kv: float                   # Hz/V of vdd - vctrl, vbp following
    kp: float                   # Hz/V of vdd - vbp at fixed vctrl
    c1: float                   # F
    gm_b: float                 # S, vbp buffer
    n: int
    fref: float                 # Hz
    f_bias: float | None = None     # Hz, bias pole; None leaves it out
    sampling_delay: bool = True     # T/2 of the reference sampling

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "sampling_delay":
                if not isinstance(value, bool):
                    raise ValueError(f"sampling_delay must be True or False, got {value!r}")
                continue
            if value is None and item.name == "f_bias":
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{item.name} must be a number, got {value!r}")
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{item.name} must be positive and finite, got {value!r}")
        if not isinstance(self.n, int):
            raise ValueError(f"n must be an integer, got {self.n!r}")

    @property
    def period(self):
        return 1.0 / self.fref

    @property
    def c_bias(self):
        return self.gm_b / (2 * math.pi * self.f_bias)


# LOOP EQUATIONS

def natural_frequency(p):
    """wn in rad/s, from wn^2 = Icp1 Kv / (N C1) with Kv in Hz/V."""
    return math.sqrt(p.icp1 * p.kv / (p.n * p.c1))


def resistance(p):
    """Effective loop resistor R = (Icp2/Icp1) (Kp/Kv) / gm_b."""
    return (p.icp2 / p.icp1) * (p.kp / p.kv) / p.gm_b


def damping(p):
    return resistance(p) * p.c1 * natural_frequency(p) / 2


def _rational(p, s):
    # Bias pole on vbp, which both the integral path (through the buffer) and the proportional pump see.
    bias = 1.0 if p.f_bias is None else 1.0 / (1 + s / (2 * math.pi * p.f_bias))
    integral = (p.kv - p.kp + p.kp * bias) * p.icp1 / (s * p.c1)
    proportional = p.kp * bias * p.icp2 / p.gm_b
    return (integral + proportional) / (s * p.n)


def open_loop(p, f):
    """Open-loop gain from phase error to fb phase at frequency f (Hz)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    gain = _rational(p, s)
    if p.sampling_delay:
        gain = gain * np.exp(-s * p.period / 2)
    return gain


def closed_loop(p, f):
    gain = open_loop(p, f)
    return gain / (1 + gain)


def _open_loop_phase_deg(p, f):
    # The delay's phase is added unwrapped, so a margin past -180 degrees reads as such.
    s = 2j * math.pi * f
    phase = math.degrees(np.angle(_rational(p, s)))
    if p.sampling_delay:
        phase -= math.degrees(2 * math.pi * f * p.period / 2)
    return phase


def unity_gain_frequency(p):
    """Hz where |open-loop gain| = 1."""
    low, high = 1.0, 0.5 * p.fref
    grid = np.logspace(math.log10(low), math.log10(high), 2000)
    magnitude = np.abs(open_loop(p, grid))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or magnitude[0] < 1:
        raise ValueError("open-loop gain does not cross unity below fref/2")
    index = below[0]
    return brentq(lambda f: abs(open_loop(p, f)) - 1, grid[index - 1], grid[index], xtol=1e-6)


def phase_margin(p):
    """Degrees, at the unity-gain frequency."""
    return 180.0 + _open_loop_phase_deg(p, unity_gain_frequency(p))


def bandwidth(p):
    """Closed-loop -3 dB frequency in Hz, above any peaking."""
    grid = np.logspace(3, math.log10(0.5 * p.fref), 4000)
    magnitude = np.abs(closed_loop(p, grid))
    target = 1 / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("closed-loop gain does not fall through -3 dB below fref/2")
    index = below[0]
    return brentq(lambda f: abs(closed_loop(p, f)) - target, grid[index - 1], grid[index],
                  xtol=1e-6)


# STEP RESPONSE

def step_response(p, step, cycles, leak=0.0):
    """Phase error (s, fb minus reference) at each reference edge after a reference step.

    The reference edges move earlier by step at cycle 0. The pumps deliver
    their charge as impulses at each edge, and the oscillator and bias pole
    run exactly between edges, so the reference sampling is modelled rather
    than approximated by a delay. leak (A) is drawn from vctrl.
    """
    return free_response(p, step, cycles, leak=leak)


def free_response(p, error0, cycles, control0=0.0, leak=0.0, gains=None):
    """Phase error (s, fb minus reference) at each reference edge from a given start.

    The first compared fb edge lags its reference edge by error0, and vdd - vctrl
    (and vbp with it) starts control0 (V) above its locking value. Pumps act from
    the first edge on, as after a wake or a reference step; gains, when given, holds
    a row (icp1, icp2) for each cycle, each pump's share of its current at that edge.
    """
    if not isinstance(cycles, int) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    for name, value in (("error0", error0), ("control0", control0), ("leak", leak)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value!r}")
    if gains is None:
        gains = np.ones((cycles, 2))
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 2 or gains.shape[1] != 2 or gains.shape[0] < cycles:
        raise ValueError(f"gains must hold a row (icp1, icp2) for each of {cycles} cycles")
    if not np.all(np.isfinite(gains)) or np.any(gains < 0):
        raise ValueError("gains must be finite and not negative")
    fvco = p.n * p.fref
    period = p.period

    # States: vdd - vctrl, vdd - vbp (V), oscillator phase (cycles), leak input.
    if p.f_bias is None:
        a = np.array([[0, 0, 0, leak / p.c1],
                      [0, 0, 0, leak / p.c1],
                      [p.kv - p.kp, p.kp, 0, 0],
                      [0, 0, 0, 0]], dtype=float)
    else:
        wb = 2 * math.pi * p.f_bias
        a = np.array([[0, 0, 0, leak / p.c1],
                      [wb, -wb, 0, 0],
                      [p.kv - p.kp, p.kp, 0, 0],
                      [0, 0, 0, 0]], dtype=float)
    transition = expm(a * period)

    state = np.array([control0, control0, 0.0, 1.0])
    errors = np.empty(cycles)
    for cycle in range(cycles):
        error = error0 - state[2] / fvco
        errors[cycle] = error

        # An error > 0 (fb lags) asserts up, which lowers vctrl and vbp.
        g1, g2 = gains[cycle]
        state[0] += g1 * p.icp1 * error / p.c1
        if p.f_bias is None:
            state[1] = state[0]
            state[2] += g2 * p.kp * p.icp2 * error / p.gm_b
        else:
            state[1] += g2 * p.icp2 * error / p.c_bias
        state = transition @ state
    return errors


def settled_cycle(errors, bound, hold=20):
    """First cycle from which |error| stays under bound to the end; raises when fewer than hold remain."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a finite 1-D sequence")
    if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not bound > 0:
        raise ValueError(f"bound must be positive, got {bound!r}")
    outside = np.nonzero(np.abs(errors) >= bound)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if errors.size - first < hold:
        raise ValueError(f"error stays under {bound:.3e} s for only {errors.size - first} cycles "
                         f"at the end, need {hold}")
    return first


def step_agreement_pct(errors, reference, step):
    """Largest difference of two step responses, cycle by cycle, in percent of the step."""
    errors = np.asarray(errors, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if errors.ndim != 1 or errors.shape != reference.shape or errors.size == 0:
        raise ValueError("step responses must be equal-length 1-D sequences")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(reference))):
        raise ValueError("step responses hold NaN or infinity")
    if not math.isfinite(step) or step == 0:
        raise ValueError("step must be finite and non-zero")
    return float(np.max(np.abs(errors - reference)) / abs(step) * 100)


def summary(p):
    wn = natural_frequency(p)
    return {
        "fn_mhz": wn / (2 * math.pi) / 1e6,
        "r_kohm": resistance(p) / 1e3,
        "zeta": damping(p),
        "unity_mhz": unity_gain_frequency(p) / 1e6,
        "bandwidth_mhz": bandwidth(p) / 1e6,
        "phase_margin_deg": phase_margin(p),
    }
