import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from model import loop

FREF = 250e6
RATIOS = (10, 12, 14, 16)
C1 = 12e-12                     # loop capacitor before cscale
C_VBP = 0.5e-12                 # bias_gen's own capacitor on vbp before cscale


class FitError(ValueError):
    """A fit from data that cannot give the figure; never read it as a result."""


def _finite(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise FitError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise FitError(f"{name} must be {'positive and ' if positive else ''}finite, got {value!r}")
    return value


# CORNER FIT

@dataclass(frozen=True)
class RatioFit:
    n: int
    band: int
    f_lock: float               # Hz, measured at vc_lock
    vc_lock: float              # V of vdd - vctrl giving n * fref
    vbp_offset: float           # V, vbp - vctrl at lock
    vbn: float                  # V at lock
    kv: float                   # Hz/V of vdd - vctrl, vbp following
    kv2: float                  # Hz/V^2
    kp: float                   # Hz/V of vdd - vbp at fixed vctrl
    gm_b: float                 # S, vbp buffer
    f_bias: float               # Hz, bias pole on vbp
    c_vbp: float                # F on vbp, gm_b / (2 pi f_bias)
    ring_load_vbp: float        # F of ring gate load on vbp, c_vbp less bias_gen's own capacitor
    icp1_up: float              # A per code of icp1 at this vbn, output at vctrl
    icp1_dn: float
    icp2_up: float              # A per code of icp2 at this vbn, output at vbp
    icp2_dn: float
    push: float | None = None   # %/% of supply at vc_lock, vdd - vctrl held; None when not measured

    def __post_init__(self):
        if isinstance(self.n, bool) or self.n not in RATIOS:
            raise FitError(f"n must be one of {RATIOS}, got {self.n!r}")
        if isinstance(self.band, bool) or not isinstance(self.band, int) or not 0 <= self.band <= 7:
            raise FitError(f"band must be an integer 0 to 7, got {self.band!r}")
        for item in fields(self)[2:]:
            if item.name == "push" and self.push is None:
                continue
            positive = item.name not in ("vbp_offset", "kv2", "ring_load_vbp", "push")
            object.__setattr__(self, item.name,
                               _finite(getattr(self, item.name), item.name, positive))

    def pushing(self):
        """Pushing in %/%; raises where the fit holds none, so no deck runs without it."""
        if self.push is None:
            raise FitError(f"no pushing measured at N = {self.n}")
        return self.push


@dataclass(frozen=True)
class CornerFit:
    corner: str
    vdd: float
    cscale: float
    c1: float                   # F, scaled by cscale
    droop: float                # V, rise of vdd - vctrl over 20 us of standby
    balance_icp1_ps: float | None   # static phase offset of each pump, None when not measured
    balance_icp2_ps: float | None
    ratios: tuple               # RatioFit for each N, in RATIOS order
    fref: float = FREF
    leak: float | None = None   # A drawn out of vctrl at lock, from the balance run
    # {"icp1": {"delay": s, "tau": s, "settle": s}, "icp2": ...}: each pump's first-order rise
    # after pump_en and its measured time to 1 %; None when not measured
    pump_start: dict | None = None
    # s of phase error at which lock_det starts to flag, fb lagging and fb leading the reference;
    # None when not measured
    window_lag: float | None = None
    window_lead: float | None = None

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise FitError(f"corner must be a name, got {self.corner!r}")
        for name in ("vdd", "cscale", "c1", "fref"):
            object.__setattr__(self, name, _finite(getattr(self, name), name, positive=True))
        object.__setattr__(self, "droop", _finite(self.droop, "droop"))
        for name in ("balance_icp1_ps", "balance_icp2_ps", "leak"):
            if getattr(self, name) is not None:
                object.__setattr__(self, name, _finite(getattr(self, name), name))
        for name in ("window_lag", "window_lead"):
            if getattr(self, name) is not None:
                object.__setattr__(self, name, _finite(getattr(self, name), name, positive=True))
        if self.pump_start is not None:
            if not isinstance(self.pump_start, dict) or set(self.pump_start) != {"icp1", "icp2"}:
                raise FitError("pump_start must give icp1 and icp2")
            start = {}
            for name, rise in self.pump_start.items():
                if not isinstance(rise, dict) or set(rise) != {"delay", "tau", "settle"}:
                    raise FitError(f"pump_start {name} must give delay, tau and settle")
                start[name] = {"delay": _finite(rise["delay"], f"{name} start delay"),
                               "tau": _finite(rise["tau"], f"{name} start tau", positive=True),
                               "settle": _finite(rise["settle"], f"{name} start settle")}
            object.__setattr__(self, "pump_start", start)
        ratios = tuple(self.ratios)
        if not ratios or not all(isinstance(item, RatioFit) for item in ratios):
            raise FitError("ratios must be RatioFit entries")
        if len({item.n for item in ratios}) != len(ratios):
            raise FitError("ratios repeat a divide ratio")
        object.__setattr__(self, "ratios", tuple(sorted(ratios, key=lambda item: item.n)))

    def ratio(self, n):
        for item in self.ratios:
            if item.n == n:
                return item
        raise FitError(f"no fit at N = {n} for corner {self.corner}")

    def loop_params(self, n, icp1_code, icp2_code, f_bias=True):
        """Loop equation parameters at N and the pump codes, from the mean of up and dn currents."""
        item = self.ratio(n)
        for name, code in (("icp1_code", icp1_code), ("icp2_code", icp2_code)):
            if isinstance(code, bool) or not isinstance(code, int) or not 1 <= code <= 63:
                raise FitError(f"{name} must be an integer 1 to 63, got {code!r}")
        return loop.LoopParams(icp1=icp1_code * 0.5 * (item.icp1_up + item.icp1_dn),
                               icp2=icp2_code * 0.5 * (item.icp2_up + item.icp2_dn),
                               kv=item.kv, kp=item.kp, c1=self.c1, gm_b=item.gm_b, n=n,
                               fref=self.fref, f_bias=item.f_bias if f_bias else None)

    def window(self):
        """lock_det's quiet window (lag, lead) in s; raises where the fit holds none."""
        if self.window_lag is None or self.window_lead is None:
            raise FitError(f"no lock_det window measured for corner {self.corner}")
        return self.window_lag, self.window_lead

    def start_gains(self, cycles):
        """Each pump's share of its settled current at the reference edges after pump_en, which
        rises at the first compared edge: an array of cycles rows of (icp1, icp2)."""
        if self.pump_start is None:
            raise FitError(f"no pump start measured for corner {self.corner}")
        t = np.arange(cycles) / self.fref
        return np.column_stack([start_gain(t, self.pump_start[name]["delay"],
                                           self.pump_start[name]["tau"])
                                for name in ("icp1", "icp2")])

    # JSON

    def to_dict(self):
        data = asdict(self)
        data["ratios"] = [asdict(item) for item in self.ratios]
        return data

    @classmethod
    def from_dict(cls, data):
        try:
            ratios = tuple(RatioFit(**item) for item in data["ratios"])
            rest = {key: value for key, value in data.items() if key != "ratios"}
            return cls(ratios=ratios, **rest)
        except (KeyError, TypeError) as err:
            raise FitError(f"corner fit: {err}") from None

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as err:
            raise FitError(f"{path}: {err}") from None
        if not isinstance(data, dict):
            raise FitError(f"{path}: not a corner fit")
        return cls.from_dict(data)


# OSCILLATOR GAIN

def quadratic_gain(controls, freqs, centre):
    """Kv and Kv2 (Hz/V, Hz/V^2) and the frequency at centre, from three or more (control, f) points."""
    controls = np.asarray(controls, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if controls.ndim != 1 or controls.shape != freqs.shape or controls.size < 3:
        raise FitError("gain fit needs three or more (control, frequency) points")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(freqs))) or np.any(freqs <= 0):
        raise FitError("gain fit points must be finite, frequencies positive")
    if np.unique(controls).size < 3:
        raise FitError("gain fit needs three distinct controls")
    centre = _finite(centre, "centre")
    kv2, kv, f0 = np.polyfit(controls - centre, freqs, 2)
    return float(kv), float(kv2), float(f0)


def lock_control(centre, f0, kv, kv2, target):
    """Control at which f0 + kv x + kv2 x^2 = target, x taken from centre, on the branch near centre."""
    centre, f0, kv, kv2 = (_finite(value, name) for value, name in
                           ((centre, "centre"), (f0, "f0"), (kv, "kv"), (kv2, "kv2")))
    target = _finite(target, "target", positive=True)
    if kv <= 0:
        raise FitError(f"kv must be positive to solve for the lock control, got {kv!r}")
    offset = target - f0
    if abs(kv2) * abs(offset) < 1e-9 * kv * kv:
        return centre + offset / kv
    disc = kv * kv + 4 * kv2 * offset
    if disc < 0:
        raise FitError(f"no control gives {target:.4e} Hz on the fitted curve")
    # the root of smaller magnitude, written to avoid cancellation
    return centre + 2 * offset / (kv + math.sqrt(disc))


# SUPPLY PUSHING

def pushing(f_low, f_high, scale_low, scale_high):
    """Pushing in %/% from the ring's frequency at two supply scales (vdd x scale), centred:
    the change of frequency over the mean of the two, over the change of supply."""
    f_low = _finite(f_low, "f_low", positive=True)
    f_high = _finite(f_high, "f_high", positive=True)
    scale_low = _finite(scale_low, "scale_low", positive=True)
    scale_high = _finite(scale_high, "scale_high", positive=True)
    if not scale_high > scale_low:
        raise FitError(f"scale_high {scale_high!r} must lie above scale_low {scale_low!r}")
    centre = 0.5 * (scale_low + scale_high)
    return ((f_high - f_low) / (0.5 * (f_high + f_low))) / ((scale_high - scale_low) / centre)


# LOCK DETECTOR WINDOW

def quiet_window(errors, raised, resolution=None):
    """lock_det's thresholds (lag, lead) from a record of tested phase errors (s, positive with
    fb lagging) and whether a flag rose at each, in any order.

    Each side's threshold is its least error that raises a flag. Every tested error under it on
    that side must be quiet, one at least must be tested, and zero error must never raise. With
    resolution, the largest quiet error must lie within it of the threshold.
    """
    errors = np.asarray(errors, dtype=float)
    raised = np.asarray(raised)
    if errors.ndim != 1 or errors.size < 4 or raised.shape != errors.shape:
        raise FitError("window record needs equal-length errors and flags, two a side at least")
    if raised.dtype != bool:
        raise FitError("window flags must be booleans")
    if not np.all(np.isfinite(errors)):
        raise FitError("window errors must be finite")
    if np.any(raised[errors == 0]):
        raise FitError("a flag rose at zero phase error")
    thresholds = []
    for sign, side in ((1, "lag"), (-1, "lead")):
        mask = sign * errors > 0
        size, flag = sign * errors[mask], raised[mask]
        if not np.any(flag):
            raise FitError(f"no {side} error raises a flag")
        if np.all(flag):
            raise FitError(f"every {side} error raises a flag, so the record does not bracket it")
        threshold = float(np.min(size[flag]))
        if np.max(size[~flag]) > threshold:
            raise FitError(f"{side}: a quiet error of {np.max(size[~flag]):.3e} s lies above a "
                           f"raising one of {threshold:.3e} s")
        gap = threshold - float(np.max(size[~flag]))
        if resolution is not None and gap > _finite(resolution, "resolution", positive=True):
            raise FitError(f"{side}: the record brackets the threshold within {gap:.3e} s only")
        thresholds.append(threshold)
    return tuple(thresholds)


# PROPORTIONAL GAIN FROM A CURRENT STEP ON VBP
DRIFT_LIMIT = 0.02
# A pair of opposite steps takes the run's own drift out of the odd part, so the drift only
# bounds how far the operating point moves during the run.
PAIR_DRIFT_LIMIT = 0.1


class SettlingError(FitError):
    """vbp was still moving before the step; a later step can cure it."""


def _rise(t, amplitude, tau):
    return amplitude * (1 - np.exp(-t / tau))


def period_means(time, values, edges):
    """Mean of a waveform over each period between successive edges (trapezoid rule)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise FitError("waveform must be equal-length time and value vectors")
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise FitError("edges must be two or more increasing times")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise FitError("edges run outside the waveform")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))])
    at_edge = np.interp(edges, time, area)
    return np.diff(at_edge) / np.diff(edges)


def vbp_step(time, vbp, edges, t_step, current, base=2e-9):
    """Kp, gm_b and the bias pole from a current step drawn out of vbp at t_step.

    edges are the ring's rising edges. The periods within base before the step
    give the base frequency and vbp; after it, vbp's period means are fitted to
    A (1 - exp(-t/tau)), and the frequency deviation to B (1 - exp(-t/tau))
    with the same tau. gm_b = -current/A, f_bias = 1/(2 pi tau), Kp = -B/A
    (vdd - vbp rises by -A).
    """
    current = _finite(current, "current")
    if current == 0:
        raise FitError("step current must not be zero")
    t_step = _finite(t_step, "step time")
    edges = np.asarray(edges, dtype=float)
    means = period_means(time, vbp, edges)
    mid = 0.5 * (edges[1:] + edges[:-1])
    freq = 1 / np.diff(edges)
    base = _finite(base, "base", positive=True)
    before = (edges[1:] <= t_step) & (edges[:-1] >= t_step - base)
    after = edges[:-1] >= t_step
    if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 8:
        raise FitError("step run needs 3 periods before the step and 8 after")
    f_base = float(np.mean(freq[before]))
    v_base = float(np.mean(means[before]))

    # A run started from a solved-alone operating point can still be settling at the step.
    early, late = np.array_split(means[before], 2)
    drift = abs(float(np.mean(late) - np.mean(early)))
    t = mid[after] - t_step
    dv = means[after] - v_base
    df = freq[after] - f_base

    guess_tau = 0.3 * (t[-1] - t[0])
    try:
        (amplitude, tau), _ = curve_fit(_rise, t, dv, p0=(dv[-1], guess_tau), maxfev=2000)
    except RuntimeError as err:
        raise FitError(f"vbp step does not fit a single pole ({err})") from None
    if not (math.isfinite(amplitude) and math.isfinite(tau)) or tau <= 0:
        raise FitError("vbp step fit gives no decaying pole")
    if tau > t[-1]:
        raise FitError(f"vbp pole of {tau:.3e} s is longer than the {t[-1]:.3e} s observed")
    if amplitude * current >= 0:
        raise FitError("vbp moves the wrong way for the step current")
    if drift > DRIFT_LIMIT * abs(amplitude):
        raise SettlingError(f"vbp drifts {drift * 1e3:.3f} mV before the step, over "
                            f"{DRIFT_LIMIT:.0%} of the {abs(amplitude) * 1e3:.3f} mV step")
    basis = 1 - np.exp(-t / tau)
    rise = float(np.dot(basis, df) / np.dot(basis, basis))
    residual = np.sqrt(np.mean((dv - _rise(t, amplitude, tau)) ** 2))
    return {"kp": -rise / amplitude, "gm_b": -current / amplitude, "f_bias": 1 / (2 * math.pi * tau),
            "f_base": f_base, "vbp_base": v_base, "dvbp": float(amplitude),
            "fit_rms": float(residual / abs(amplitude))}


def vbp_step_pair(plus, minus, t_step, current, base=2e-9):
    """Kp, gm_b and the bias pole from two runs that draw +current and -current out of vbp at
    t_step, each (time, vbp, edges).

    The odd part of the two, half their difference, is the response to the step alone: vbp's
    and the ring's own settling from the operating point and the curvature of f in vbp fall in
    the even part. Each run's period means and frequencies are taken on its own edges and the
    minus run's are interpolated onto the plus run's period centres. The odd part after the
    step is fitted as vbp_step fits a single run; the even part's drift over the base before the
    step must stay within PAIR_DRIFT_LIMIT of the odd amplitude.
    """
    current = _finite(current, "current")
    if current == 0:
        raise FitError("step current must not be zero")
    t_step = _finite(t_step, "step time")
    base = _finite(base, "base", positive=True)
    runs = []
    for name, (time, vbp, edges) in (("plus", plus), ("minus", minus)):
        edges = np.asarray(edges, dtype=float)
        means = period_means(time, vbp, edges)
        runs.append((0.5 * (edges[1:] + edges[:-1]), means, 1 / np.diff(edges), edges))
    (mid, v_p, f_p, edges), (mid_m, v_m, f_m, _) = runs
    inside = (mid >= mid_m[0]) & (mid <= mid_m[-1])
    mid, v_p, f_p = mid[inside], v_p[inside], f_p[inside]
    v_m, f_m = np.interp(mid, mid_m, v_m), np.interp(mid, mid_m, f_m)
    odd_v, odd_f = 0.5 * (v_p - v_m), 0.5 * (f_p - f_m)
    even_v = 0.5 * (v_p + v_m)
    half = 0.5 / f_p
    before = (mid + half <= t_step) & (mid - half >= t_step - base)
    after = mid - half >= t_step
    if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 8:
        raise FitError("step pair needs 3 common periods before the step and 8 after")
    t = mid[after] - t_step
    dv = odd_v[after] - float(np.mean(odd_v[before]))
    df = odd_f[after] - float(np.mean(odd_f[before]))
    try:
        (amplitude, tau), _ = curve_fit(_rise, t, dv, p0=(dv[-1], 0.3 * (t[-1] - t[0])),
                                        maxfev=2000)
    except RuntimeError as err:
        raise FitError(f"vbp step pair does not fit a single pole ({err})") from None
    if not (math.isfinite(amplitude) and math.isfinite(tau)) or tau <= 0:
        raise FitError("vbp step pair fit gives no decaying pole")
    if tau > t[-1]:
        raise FitError(f"vbp pole of {tau:.3e} s is longer than the {t[-1]:.3e} s observed")
    if amplitude * current >= 0:
        raise FitError("vbp moves the wrong way for the step current")
    early, late = np.array_split(even_v[before], 2)
    drift = abs(float(np.mean(late) - np.mean(early)))
    if drift > PAIR_DRIFT_LIMIT * abs(amplitude):
        raise SettlingError(f"vbp drifts {drift * 1e3:.4f} mV before the step, over "
                            f"{PAIR_DRIFT_LIMIT:.0%} of the {abs(amplitude) * 1e3:.4f} mV step")
    basis = 1 - np.exp(-t / tau)
    rise = float(np.dot(basis, df) / np.dot(basis, basis))
    residual = np.sqrt(np.mean((dv - _rise(t, amplitude, tau)) ** 2))
    return {"kp": -rise / amplitude, "gm_b": -current / amplitude, "f_bias": 1 / (2 * math.pi * tau),
            "f_base": float(np.mean(f_p[before])), "vbp_base": float(np.mean(even_v[before])),
            "dvbp": float(amplitude), "fit_rms": float(residual / abs(amplitude)),
            "drift": drift}


# PUMP CURRENTS

def unit_current(codes, currents):
    """Current per code, least squares through zero, and the worst departure from it in percent."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.ndim != 1 or codes.shape != currents.shape or codes.size < 1:
        raise FitError("unit current needs equal-length codes and currents")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(currents))):
        raise FitError("codes and currents must be finite")
    if np.any(codes <= 0) or np.any(codes != np.round(codes)):
        raise FitError("codes must be positive integers")
    if np.any(currents <= 0):
        raise FitError("pump currents must be positive magnitudes")
    unit = float(np.dot(codes, currents) / np.dot(codes, codes))
    spread = float(np.max(np.abs(currents / (codes * unit) - 1)) * 100)
    return unit, spread


# HOLD

def droop(time, vctrl, vdd, start, length=20e-6):
    """Rise of vdd - vctrl over length after start (V)."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if time.ndim != 1 or time.shape != vctrl.shape or time.size < 2:
        raise FitError("droop needs equal-length time and vctrl vectors")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(vctrl)):
        raise FitError("droop waveform is not monotonic in time or holds NaN")
    start = _finite(start, "start")
    end = start + _finite(length, "length", positive=True)
    if start < time[0] or end > time[-1] * (1 + 1e-9):
        raise FitError(f"standby window {start:.3e} to {end:.3e} s lies outside the run")
    end = min(end, time[-1])
    v0, v1 = np.interp([start, end], time, vctrl)
    return float((vdd - v1) - (vdd - v0))


# PUMP START
# A pump's current after pump_en, over its settled value, as a first-order rise after a dead
# time. The first samples after pump_en carry the enable edge's own charge kick, a spike of
# under 0.2 ns, so the fit starts START_SKIP after pump_en.
START_BOUND = 0.01
START_SKIP = 0.5e-9
# The run's end must stay within a tenth of the bound over its last tenth, or it had not settled.
START_TAIL = 0.1


def start_gain(t, delay, tau):
    """Share of the settled current at t (s) after pump_en: 0 until delay, then 1 - exp(-(t - delay)/tau)."""
    t = np.asarray(t, dtype=float)
    return 1 - np.exp(-np.clip(t - delay, 0.0, None) / tau)


def settle_time(time, share, bound=START_BOUND):
    """Time from which share stays within bound of 1 to the end, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    share = np.asarray(share, dtype=float)
    if time.ndim != 1 or time.shape != share.shape or time.size < 2:
        raise FitError("settling needs equal-length time and share vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(share))):
        raise FitError("settling time or share holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise FitError("settling time is not increasing")
    bound = _finite(bound, "bound", positive=True)
    outside = np.nonzero(np.abs(share - 1) > bound)[0]
    if outside.size == 0:
        return float(time[0])
    last = int(outside[-1])
    if last == time.size - 1:
        raise FitError(f"share ends at {share[-1]:.4f}, outside {bound:g} of 1")
    # crossing of the bound between the last sample outside and the next
    a, b = abs(share[last] - 1), abs(share[last + 1] - 1)
    return float(time[last] + (a - bound) / (a - b) * (time[last + 1] - time[last]))


def pump_start(time, share, bound=START_BOUND, skip=START_SKIP):
    """Dead time, time constant and rms residual of a first-order rise fitted to a pump's share
    of its settled current against time after pump_en, and the time it stays within bound."""
    time = np.asarray(time, dtype=float)
    share = np.asarray(share, dtype=float)
    settled = settle_time(time, share, bound)
    tail = time >= time[-1] - START_TAIL * (time[-1] - time[0])
    if np.max(np.abs(share[tail] - 1)) > 0.1 * bound:
        raise FitError("share still moves over the run's last tenth; the run is too short")
    window = time >= time[0] + _finite(skip, "skip")
    t, y = time[window], share[window]
    if t.size < 10:
        raise FitError("pump start needs ten samples after the skip")
    # first guess: 63 % and 10 % points
    above = np.nonzero(y >= 1 - math.exp(-1))[0]
    early = np.nonzero(y >= 0.1)[0]
    if above.size == 0 or early.size == 0:
        raise FitError("share never reaches 63 % of its end")
    tau0 = max(t[above[0]] - t[early[0]], 1e-12) / 0.9
    delay0 = max(t[early[0]] - 0.1 * tau0, 0.0)
    try:
        (delay, tau), _ = curve_fit(start_gain, t, y, p0=(delay0, tau0), maxfev=5000)
    except RuntimeError as err:
        raise FitError(f"pump start does not fit a first-order rise ({err})") from None
    if not (math.isfinite(delay) and math.isfinite(tau)) or tau <= 0:
        raise FitError("pump start fit gives no rising pole")
    if tau > t[-1]:
        raise FitError(f"pump start pole of {tau:.3e} s is longer than the {t[-1]:.3e} s observed")
    residual = float(np.sqrt(np.mean((y - start_gain(t, delay, tau)) ** 2)))
    return {"delay": float(delay), "tau": float(tau), "settle": settled, "fit_rms": residual}
