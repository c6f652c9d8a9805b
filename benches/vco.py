#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice_run  # noqa: E402
from spice_run import SimError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# CONTROL SPAN AND OPERATING POINTS
SPAN = (0.25, 0.45)  # vdd - vctrl, slow end first
BANDS = range(8)
TARGETS_GHZ = (2.5, 3.0, 3.5, 4.0)
KV_STEP = 0.01
PUSH_STEP = 0.02  # relative vdd step for DC pushing
RIPPLE_PEAK = 5e-3
RIPPLE_FREQ = 100e6
SETTLE = 1.0e-9
PERIODS = 8
MIN_EDGES = 5
# The ripple fit starts half a ripple period after the ripple, past the bias's response to its onset,
# and spans a little over one ripple period.
RIPPLE_START = 0.5e-9
RIPPLE_PERIODS = 1.6
# A stop on the sine's own breakpoint ends the run with "timestep too small" at its last point.
STOP_OFFSET = 5e-12
WAKE_TIME = 1e-9
WAKE_STOP = 12e-9

# BAND 0 DRIFT
# The ring runs with every band on, so each band plate sits at 0 V through its switch, and steps
# to band 0 at DRIFT_SWITCH, as after a band change. The period is fitted against time over
# DRIFT_WINDOW after DRIFT_SETTLE, at the control that gives DRIFT_GHZ in band 0, or the span's
# end nearest it where band 0 does not reach it.
DRIFT_SWITCH = 1e-9
DRIFT_SETTLE = 60e-9
DRIFT_WINDOW = 50e-9
DRIFT_GHZ = 4.0
DRIFT_FROM = 7
DRIFT_HOLD_OHM = 10

# DIVIDER CHAIN
# sel = 0 is the hardest case: the load from state 111 goes straight to 011, so the path through
# q2's inverse to the next state must settle within one div58 clock, and fb stays low for one clock only.
DIV_SEL = 0
DIV_RATIO = 2 * (5 + DIV_SEL)
RELEASE = 0.5e-9  # rst falls after the ring's first edges in every band
# The second fb edge comes 18.4 to 19.4 ring periods after the release at tt, later at higher
# frequency, so 21.5 ring periods hold it with the ring edge after it. The run is 4.7% longer for
# the error of the guessed frequency, and a guess that still falls short repeats the run.
FB_PERIODS = 2.25  # run length after the release, in fb periods
FB_NEEDED = 2.15  # shortest window that still holds two fb rising edges
DIV_TOLERANCE = 0.25  # ring periods, half of a slip by one ring half-period
GUESS = (1.0e9, 4.0e9)  # band 0 guess runs, below every corner's band 0
GUESS_PERIODS = 4  # a few percent is enough for the divider run's length
GUESS_MARGIN = 0.98
# Band 1 runs at 0.797 to 0.832 of band 0 at tt, ss and ff. From band 2 on, the period grows by a
# nearly even step a band, and a step 10% longer than the last one gives a guess from 1.4% low
# to 0.9% high. A guess above the frequency that FB_NEEDED allows repeats the divider run.
FIRST_BAND_RATIO = 0.80
PERIOD_STEP_MARGIN = 1.1

# TIME STEP
# Trap at 50 steps a cycle for frequency, capped per corner where the models return NaN, for the
# divider decks and for the others. The band 7 divider deck runs at 4 ps at tt and ss and at 3 ps
# at ff, and stops at 6 ps at tt and 4 ps at ff. Every deck without div58 from the CI run of
# ad76d60 ran to its stop again at 6 ps (or 50 steps a cycle) at tt and ss and at 3 and 4 ps at
# ff, with pushing within its fit's error. A run that stops is retried at half the step. kick.py
# and loop.py keep the 2 ps they were tuned with.
# Kv keeps the finer step it was signed off at: at the coarser step it reads 0.2 to 0.3% lower,
# the trap rule's own error, against a margin of 4% at ff.
STEPS_PER_CYCLE = 50
KEEP_STEP = 2e-12
MAX_STEP = {"tt": (4e-12, 6e-12), "ss": (4e-12, 6e-12), "ff": (3e-12, 4e-12)}
KV_MAX_STEP = {"tt": 4e-12, "ss": 4e-12, "ff": 2e-12}

BLOCKS = ("delay_cell", "bias_gen", "hold", "d2s", "div2")  # every run
CHAIN_BLOCKS = ("div58",)  # divider runs


BenchError = SimError
RETRIES = spice_run.RETRIES


def missing_blocks(text, blocks=BLOCKS):
    defined = {line.split()[1] for line in text.lower().splitlines()
               if line.split()[:1] == [".subckt"] and len(line.split()) > 1}
    return [block for block in blocks if block not in defined]


PROBES = ["p3", "n3", "i(vmeter)", "vbp", "vctrl", "vbn", "q"]


def probe_names(divider):
    return PROBES + (["fb"] if divider else [])


def band_sources(band, level, band_from=None, switch=DRIFT_SWITCH):
    """Band bit sources: DC at band, or band_from stepping to band at switch in 25 ps."""
    lines = []
    for bit in range(3):
        end = (band >> bit) & 1
        if band_from is None:
            lines.append(f"Vb{bit} b{bit} 0 dc {{{end}*{level[1:-1]}}}")
            continue
        start = (band_from >> bit) & 1
        lines.append(f"Vb{bit} b{bit} 0 pwl(0 {{{start}*{level[1:-1]}}} {switch:.4e} {{{start}*{level[1:-1]}}} "
                     f"{switch + 25e-12:.4e} {{{end}*{level[1:-1]}}})")
    return "\n".join(lines)


def deck(name, dv, band, vdd_scale, ripple, tstop, step, header, netlist, extra="", wake=False,
         divider=False, band_from=None):
    sel = [(DIV_SEL >> bit) & 1 for bit in range(2)]
    level = f"{{vdd*{vdd_scale}}}"
    supply = f"dc {level}"
    if ripple:
        supply += f" sin({level} {RIPPLE_PEAK} {RIPPLE_FREQ} {RIPPLE_START})"

    # enable and divider reset
    # The wake run starts in standby, where the clamps hold the zero-current state (vbn at vss,
    # vbp at vdd), and raises en after 1 ns. Other runs start with the bias on and the ring
    # parked by its own en, which gives the operating point one solution instead of the ring's
    # balanced point, and release the ring at 20 ps.
    if wake:
        enable = (f"Ven enx 0 pwl(0 0 {WAKE_TIME} 0 {WAKE_TIME + 25e-12} {level})\n"
                  "Ren enx en 100\nRring en ring_en 1")
        # The loop capacitor keeps its charge through standby, so the hold's inner node starts at vctrl.
        start = f".ic v(xhold.inner)={{vdd*{vdd_scale}-{dv}}}"
        reset = f"Vrst rstx 0 dc {level}"
    else:
        enable = (f"Ven en 0 dc {level}\n"
                  f"Vring ring_enx 0 pwl(0 0 20p 0 45p {level})\n"
                  "Rring ring_enx ring_en 100")
        start = ""
        reset = f"Vrst rstx 0 pwl(0 {level} {RELEASE:.4e} {level} {RELEASE + 25e-12:.4e} 0)"
    probes = " ".join(probe if probe.startswith("i(") else f"v({probe})"
                      for probe in probe_names(divider))

    # divider chain
    # div58 triples the cost of a time step, and its load on div2 does not reach the ring,
    # so it is placed only in the runs that count the chain's periods.
    if divider:
        chain = (f"Vs0 s0 0 dc {{{sel[0]}*vdd*{vdd_scale}}}\n"
                 f"Vs1 s1 0 dc {{{sel[1]}*vdd*{vdd_scale}}}\n"
                 "Xdiv58 q rst s0 s1 fb vdd 0 div58\n"
                 "Cfb fb 0 2f")
    else:
        chain = ""

    # vctrl is forced from a source stacked on vdd behind 1k, so vdd - vctrl holds through supply
    # steps and ripple.
    # Gmin stepping always fails on these decks, after 5 to 9 s of CPU, before source stepping
    # finds the same operating point, so gminsteps=0 goes to source stepping at once.
    # rst is driven like the logic cell that releases it (1 kohm and 2 fF of wire), and 2 fF on fb stands
    # for the PFD and lock detector inputs.
    return f"""vco {name}
.include {header}
.include {netlist}
.include {ROOT}/spice/ring.sp
Vsup vdd 0 {supply}
Vdv vdd vset dc {dv}
Rset vset vctrl 1k
Xhold vctrl en 0 vdd 0 hold
{enable}
{band_sources(band, level, band_from)}
Vmeter vdd vosc dc 0
Xbias vctrl vbp vbn en vosc 0 bias_gen
Xring vbp vbn b0 b1 b2 ring_en p0 p1 p2 p3 n0 n1 n2 n3 vosc 0 ring
Xd2s p3 n3 clk en vdd 0 d2s
Cload clk 0 20f
{reset}
Rrst rstx rst 1k
Cw_rst rst 0 2f
Xdiv2 clk rst q vdd 0 div2
{chain}
{extra}
{start}
.options method=trap gminsteps=0
.control
tran {step:.3e} {tstop:.6e}
wrdata {name}.dat {probes}
rusage all
.endc
.end
"""


def ring_edges(data, after, required=MIN_EDGES):
    edges = measure.crossings(data["time"], data["p3"] - data["n3"], 0.0, "rise")
    edges = edges[edges > after]
    if edges.size < required:
        raise measure.MeasureError(f"only {edges.size} ring edges after {after:.2e} s")
    return edges


# DIVIDER CHECK

def ring_periods(ring, out):
    """Ring periods between successive output edges, from the ring edge count interpolated at each."""
    ring = measure._increasing(ring, "ring edges")
    out = measure._vector(out, "output edges", 0)
    if np.any(np.diff(out) <= 0):
        raise measure.MeasureError("output edges: edge times are not strictly increasing")
    if out.size and (out[0] < ring[0] or out[-1] > ring[-1]):
        raise measure.MeasureError("output edges lie outside the ring edges")
    if out.size < 2:
        return np.empty(0)
    return np.diff(np.interp(out, ring, np.arange(ring.size, dtype=float)))


def divide_fault(ring, out, ratio, required=2):
    """True when fewer than required output edges arrive, or any output period is not ratio ring periods."""
    if isinstance(ratio, bool) or not isinstance(ratio, (int, np.integer)) or ratio < 1:
        raise measure.MeasureError(f"divide ratio must be a positive integer, got {ratio!r}")
    periods = ring_periods(ring, out)
    if periods.size < required - 1:
        return True
    return bool(np.any(np.abs(periods - ratio) > DIV_TOLERANCE))


def chain_faults(data, vdd):
    """(div2 fault, whole chain fault) of a run, counted from the ring edges after the release."""
    ring = ring_edges(data, RELEASE)
    faults = []
    for name, ratio in (("q", 2), ("fb", DIV_RATIO)):
        out = measure.crossings(data["time"], data[name], 0.5 * vdd, "rise")
        out = out[(out > ring[0]) & (out < ring[-1])]
        # The release is not aligned to a ring edge, so the first div2 period is left out.
        if name == "q":
            out = out[1:]
        faults.append(divide_fault(ring, out, ratio))
    return tuple(faults)


# OSCILLATOR RUNS

class Oscillator:
    def __init__(self, max_step=KEEP_STEP, chain_step=None):
        self.max_step = max_step
        self.chain_step = max_step if chain_step is None else chain_step
        env = spice_run.environment()
        self.header, self.netlist, self.workdir, self.vdd = env.header, env.netlist, env.workdir, env.vdd
        self.corner = env.corner
        self.require(BLOCKS)
        self.runs = 0
        self.op_alone = False
        self.steps = {}

    def require(self, blocks):
        missing = missing_blocks(self.netlist.read_text(), blocks)
        if missing:
            raise SimError(f"netlist {self.netlist} lacks {', '.join(missing)}, "
                           "and the bench runs the real blocks only")

    def run(self, name, dv, band, vdd_scale=1.0, ripple=False, periods=PERIODS, f_guess=4e9,
            stop=None, extra="", wake=False, divider=False, step=None, band_from=None):
        if stop is None and ripple:
            stop = RIPPLE_START + RIPPLE_PERIODS / RIPPLE_FREQ + STOP_OFFSET
        elif stop is None:
            stop = SETTLE + periods / f_guess
        stop = round(stop, 13)
        if step is None:
            step = min(self.chain_step if divider else self.max_step, 1 / f_guess / STEPS_PER_CYCLE)
        text = deck(name, dv, band, vdd_scale, ripple, stop, step, self.header, self.netlist, extra,
                    wake, divider, band_from)
        self.runs += 1
        # Where one operating point has failed (every deck at ff), the next ones fail as well after
        # about 4 s of source stepping, so later runs solve the operating point alone at once.
        if self.op_alone:
            text = spice_run.from_op(self.workdir, name, text)
        retries = len(spice_run.RETRIES)
        data = spice_run.run(self.workdir, name, text, stop, probe_names(divider), retry=True)
        if any(entry.endswith(":op") for entry in spice_run.RETRIES[retries:]):
            self.op_alone = True
        halvings = spice_run.RETRIES[retries:].count(f"{name}:step")
        self.steps[name] = step / 2 ** halvings
        return data

    def frequency(self, name, dv, band, vdd_scale=1.0, f_guess=4e9, periods=PERIODS, step=None):
        # A guess far above the real frequency leaves too few edges, so the run is repeated
        # once at a third of the guess, under its own name so that its cost shows in the logs.
        for attempt in range(2):
            run_name = name if attempt == 0 else f"{name}_r{attempt}"
            data = self.run(run_name, dv, band, vdd_scale, periods=periods, f_guess=f_guess,
                            step=step)
            edges = ring_edges(data, SETTLE, required=0)
            if edges.size >= MIN_EDGES:
                self.steps[name] = self.steps[run_name]
                return measure.frequency(edges), data, edges
            f_guess /= 3
        raise measure.MeasureError(f"{name}: only {edges.size} ring edges")

    def divided(self, name, dv, band, f_guess):
        # The run ends FB_PERIODS fb periods after the release at the guessed frequency, so a
        # guess well above the real frequency is repeated at the measured one.
        self.require(CHAIN_BLOCKS)
        for attempt in range(3):
            stop = RELEASE + FB_PERIODS * DIV_RATIO / f_guess
            data = self.run(name if attempt == 0 else f"{name}_r{attempt}", dv, band,
                            f_guess=f_guess, stop=stop, divider=True)
            edges = ring_edges(data, SETTLE, required=0)
            if edges.size < MIN_EDGES:
                f_guess /= 3
                continue
            f = measure.frequency(edges)
            if (stop - RELEASE) * f >= FB_NEEDED * DIV_RATIO:
                return f, data
            f_guess = 0.95 * f
        raise measure.MeasureError(f"{name}: no run long enough for {FB_NEEDED} fb periods")


def matched_frequencies(osc, runs):
    """Frequencies of frequency runs (keyword dicts) at one step, the finest that any of them took."""
    # A run retried at half the step runs faster by the trap rule's own error, about 0.1% between
    # 4 and 2 ps at 4 GHz, which swamps the difference that a pair of runs measures. So the
    # coarser runs are repeated at the finest step.
    found = [osc.frequency(**run)[0] for run in runs]
    names = [run["name"] for run in runs]
    for _ in range(3):
        finest = min(osc.steps[name] for name in names)
        coarse = [index for index, name in enumerate(names) if osc.steps[name] > finest * (1 + 1e-6)]
        if not coarse:
            return found
        for index in coarse:
            names[index] = f"{runs[index]['name']}_at{len(osc.steps)}"
            found[index] = osc.frequency(**{**runs[index], "name": names[index], "step": finest})[0]
    raise SimError(f"runs {', '.join(names)} found no common step")


# MEASUREMENTS

def ripple_fit(edges, start, freq):
    """Amplitude of the instantaneous frequency at freq relative to its mean, fitted with a slow drift."""
    edges = measure._increasing(edges, "ring edges", 8)
    start = measure._scalar(start, "ripple start")
    freq = measure._scalar(freq, "ripple frequency", positive=True)
    if edges[-1] - edges[0] < 1 / freq:
        raise measure.MeasureError("ring edges span less than one ripple period")
    mid = 0.5 * (edges[1:] + edges[:-1])
    inst = 1 / np.diff(edges)
    phase = 2 * np.pi * freq * (mid - start)
    basis = np.column_stack([np.ones_like(mid), mid - mid[0], np.sin(phase), np.cos(phase)])
    coeff, *_ = np.linalg.lstsq(basis, inst, rcond=None)
    return float(np.hypot(coeff[2], coeff[3]) / coeff[0])


def ripple_pushing(data, vdd):
    # Fit the instantaneous frequency to a sine at the ripple frequency plus a slow drift.
    edges = ring_edges(data, RIPPLE_START + 0.5 / RIPPLE_FREQ)
    return ripple_fit(edges, RIPPLE_START, RIPPLE_FREQ) / (RIPPLE_PEAK / vdd)


def settled_edge(edges, tolerance=0.01, tail=5):
    """First edge after which every period stays within tolerance of the median of the last tail periods."""
    edges = measure._increasing(edges, "ring edges", tail + 2)
    period = np.diff(edges)
    final = np.median(period[-tail:])
    off = np.nonzero(np.abs(period / final - 1) > tolerance)[0]
    if off.size and off[-1] >= period.size - tail:
        raise measure.MeasureError("ring not settled by the end of the run")
    return float(edges[0] if off.size == 0 else edges[off[-1] + 1])


def cubic_edges(time, signal):
    """Rising zero crossings of signal, each from a cubic through the two samples either side."""
    time = measure._vector(time, "time", 4)
    signal = measure._vector(signal, "signal", 4)
    if time.size != signal.size:
        raise measure.MeasureError(f"time has {time.size} samples, signal has {signal.size}")
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError("time is not monotonic")
    # ngspice repeats a time point at a source's breakpoint; the later sample is kept.
    keep = np.append(np.diff(time) > 0, True)
    time, signal = time[keep], signal[keep]
    rising = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    rising = rising[(rising >= 1) & (rising <= time.size - 3)]
    edges = np.empty(rising.size)
    for k, i in enumerate(rising):
        span = time[i + 1] - time[i]
        x = (time[i - 1:i + 3] - time[i]) / span
        roots = np.roots(np.polyfit(x, signal[i - 1:i + 3], 3))
        real = roots[np.abs(roots.imag) < 1e-9].real
        real = real[(real >= -1e-9) & (real <= 1 + 1e-9)]
        if real.size == 0:
            raise measure.MeasureError(f"no cubic root between samples at {time[i]:.4e} s")
        linear = -signal[i] / (signal[i + 1] - signal[i])
        edges[k] = time[i] + span * real[np.argmin(np.abs(real - linear))]
    return edges


def period_drift(edges, start, window, least=20):
    """Slope of the ring period against time over [start, start + window], in ppm of the mean
    period a ns, positive when the ring slows."""
    edges = measure._increasing(edges, "ring edges")
    start = measure._scalar(start, "drift start")
    window = measure._scalar(window, "drift window", positive=True)
    inside = edges[(edges >= start) & (edges <= start + window)]
    if inside.size < least + 1:
        raise measure.MeasureError(f"only {inside.size} ring edges in the drift window")
    period = np.diff(inside)
    # The window must be covered to within two periods at each end.
    if inside[0] - start > 2 * period.max() or start + window - inside[-1] > 2 * period.max():
        raise measure.MeasureError(
            f"ring edges cover {inside[0]:.4e} to {inside[-1]:.4e} s, not the drift window "
            f"{start:.4e} to {start + window:.4e} s")
    # A quadratic in the edge count fits the edge times, whose interpolation error is the same at
    # every edge, where a line through the periods would take that error twice and differenced.
    count = np.arange(inside.size) - 0.5 * (inside.size - 1)
    bend, mean_period, _ = np.polyfit(count, inside - inside.mean(), 2)
    return float(2 * bend / mean_period ** 2 * 1e6 * 1e-9)


def drift_control(known, f):
    """Band 0 control for f from its known points, or the span's end nearest f outside them."""
    low = min(known, key=lambda point: point[1])
    high = max(known, key=lambda point: point[1])
    if f <= low[1]:
        return low[0]
    if f >= high[1]:
        return high[0]
    return curve_control(known, f)


def band_drift(osc, known):
    # Band 0 after DRIFT_FROM, the control held; the period's slope after the settle.
    dv = drift_control(known, DRIFT_GHZ * 1e9)
    f_guess = float(np.interp(dv, *zip(*sorted(known))))
    stop = DRIFT_SWITCH + DRIFT_SETTLE + DRIFT_WINDOW + STOP_OFFSET
    # The deck holds vctrl through 1 kohm into the hold's 12 pF, which settles a start from a
    # solved operating point (every run at ff) over tens of ns; 10 ohm beside it holds vctrl
    # within 0.1 ns, so the slope is the ring's alone.
    data = osc.run("drift", dv, 0, f_guess=f_guess, stop=stop, band_from=DRIFT_FROM,
                   extra=f"Rdrift vset vctrl {DRIFT_HOLD_OHM:g}")
    # Linear interpolation between 5 ps samples moves each edge by up to 0.01 ps with the
    # samples' phase, a false slope of a few hundredths of a ppm a ns; a cubic leaves under 1e-4 ps.
    edges = cubic_edges(data["time"], data["p3"] - data["n3"])
    edges = edges[edges > DRIFT_SWITCH]
    start = DRIFT_SWITCH + DRIFT_SETTLE
    return dv, measure.frequency(edges[edges > start]), period_drift(edges, start, DRIFT_WINDOW)


def next_band_guess(table, band):
    """Frequencies (slow, fast) that size the divider runs of band + 1, from the measured bands
    0 to band: the last period step extrapolated PERIOD_STEP_MARGIN long, or FIRST_BAND_RATIO
    below the last band where no step is known or the last step does not slow the ring."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or not 0 <= band < table.shape[0]:
        raise measure.MeasureError(f"band table of shape {table.shape} has no band {band}")
    known = table[:band + 1]
    if not np.all(np.isfinite(known)) or np.any(known <= 0):
        raise measure.MeasureError(f"bands 0 to {band} must hold positive frequencies")
    fallback = FIRST_BAND_RATIO * known[band]
    if band == 0:
        return tuple(fallback)
    periods = 1 / known[band - 1:]
    step = periods[1] - periods[0]
    guess = 1 / (periods[1] + PERIOD_STEP_MARGIN * np.maximum(step, 0.0))
    return tuple(np.where(step > 0, guess, fallback))


def band_guess(table, f):
    """Band whose log-interpolated control for f lies nearest mid-span, and that control."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise measure.MeasureError(
            f"band table must hold positive (slow, fast) pairs, got shape {table.shape}")
    f = measure._scalar(f, "frequency", positive=True)
    mid = 0.5 * (SPAN[0] + SPAN[1])
    guesses = {}
    for band, (low, high) in enumerate(np.log(table)):
        if low < np.log(f) < high:
            guesses[band] = SPAN[0] + (SPAN[1] - SPAN[0]) * (np.log(f) - low) / (high - low)
    if not guesses:
        raise SimError(f"no band reaches {f / 1e9} GHz")
    band = min(guesses, key=lambda b: abs(guesses[b] - mid))
    return band, float(guesses[band])


def next_control(known, f):
    """Control by a secant step between the nearest known points below and above f."""
    below = [point for point in known if point[1] < f]
    above = [point for point in known if point[1] > f]
    if not below or not above:
        raise measure.MeasureError(f"known points do not bracket {f:.4e} Hz")
    low = max(below, key=lambda point: point[1])
    high = min(above, key=lambda point: point[1])
    return low[0] + (high[0] - low[0]) * (f - low[1]) / (high[1] - low[1])


def curve_control(known, f):
    """Control for f from a quadratic in log frequency through the nearest bracket and the next nearest point."""
    secant = next_control(known, f)
    low = max((point for point in known if point[1] < f), key=lambda point: point[1])
    high = min((point for point in known if point[1] > f), key=lambda point: point[1])
    others = [point for point in known if point[0] not in (low[0], high[0])]
    if not others:
        return secant
    third = min(others, key=lambda point: abs(np.log(point[1] / f)))
    controls = np.array([low[0], high[0], third[0]], dtype=float)
    levels = np.log(np.array([low[1], high[1], third[1]], dtype=float) / f)
    roots = np.roots(np.polyfit(controls, levels, 2))
    inside = [root.real for root in roots if abs(root.imag) < 1e-12
              and min(low[0], high[0]) <= root.real <= max(low[0], high[0])]
    if not inside:
        return secant
    return float(min(inside, key=lambda root: abs(root - secant)))


def borrowed_points(reference, table, band):
    """Band 0's inner points moved to a band by the log offset between the bands, interpolated
    linearly over the span from the two ends."""
    table = np.asarray(table, dtype=float)
    offsets = np.log(table[band] / table[0])
    moved = []
    for dv, f in reference:
        if SPAN[0] < dv < SPAN[1]:
            moved.append((dv, f * float(np.exp(np.interp(dv, SPAN, offsets)))))
    return moved


def operating_point(osc, target, table, points=None):
    # Take the band whose log-interpolated control lies nearest mid-span, then refine the
    # control on a quadratic through the known points until the frequency is within 1% of the target.
    # points maps a band to the (control, frequency) pairs of earlier runs in it, and gains this search's.
    f = target * 1e9
    band, dv = band_guess(table, f)
    tag = int(round(target * 10))
    points = {} if points is None else points
    known = points.setdefault(band, [(SPAN[0], table[band, 0]), (SPAN[1], table[band, 1])])
    if len(known) > 2:
        dv = curve_control(known, f)
    elif band != 0 and len(points.get(0, [])) > 2:
        dv = curve_control(known + borrowed_points(points[0], table, band), f)
    for attempt in range(4):
        measured, data, edges = osc.frequency(f"op{tag}_{attempt}", dv, band, f_guess=f)
        known.append((dv, measured))
        if abs(measured / f - 1) < 0.01:
            return band, dv, measured, data, edges
        dv = curve_control(known, f)
    raise SimError(f"{target} GHz not reached within 1% in band {band}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    # The crossing rows read the band table, the divider chain and Kv alone, so a crossing run
    # leaves out the wake, the operating points below 4.0 GHz, pushing and the drift.
    parser.add_argument("--crossing", action="store_true",
                        help="band table, divider chain and Kv only")
    args = parser.parse_args(argv)
    env = spice_run.environment()
    # Steps follow the process, so a corner of another configuration at that process runs too.
    if env.process not in MAX_STEP or env.process not in KV_MAX_STEP:
        raise SimError(f"no maximum step for process {env.process}")
    chain_step, max_step = MAX_STEP[env.process]
    osc = Oscillator(max_step, chain_step)
    osc.require(CHAIN_BLOCKS)
    vdd = osc.vdd
    print(f"max_step_ps = {osc.max_step * 1e12:.2f}")
    print(f"chain_max_step_ps = {osc.chain_step * 1e12:.2f}")
    print(f"kv_max_step_ps = {KV_MAX_STEP[env.process] * 1e12:.2f}")
    phase = Phases()

    # BAND SWEEP WITH THE DIVIDER CHAIN
    # A divider run's length follows the guessed frequency, and a guess above the real one repeats
    # the run, so band 0 is first measured in short runs without div58.
    guess = tuple(osc.frequency(f"b0_{end}_guess", dv, 0, f_guess=f, periods=GUESS_PERIODS)[0]
                  for end, dv, f in zip(("slow", "fast"), SPAN, GUESS))
    guess = tuple(GUESS_MARGIN * f for f in guess)
    # Each run releases the dividers and counts ring periods for every fb and div2 period.
    table = np.zeros((len(BANDS), 2))
    chain_errors = 0
    half_errors = 0
    for band in BANDS:
        for index, (end, dv) in enumerate(zip(("slow", "fast"), SPAN)):
            name = f"b{band}_{end}"
            f, data = osc.divided(name, dv, band, guess[index])
            table[band, index] = f
            print(f"band{band}_{end}_ghz = {f / 1e9:.4f}")
            half_fault, chain_fault = chain_faults(data, vdd)
            half_errors += half_fault
            chain_errors += chain_fault
            if chain_fault or half_fault:
                print(f"{name}: divider fault (div2 {int(half_fault)}, chain {int(chain_fault)})",
                      file=sys.stderr)
        if band + 1 < len(BANDS):
            guess = next_band_guess(table, band)
    print(f"f_min_ghz = {table[:, 0].min() / 1e9:.4f}")
    print(f"f_max_ghz = {table[:, 1].max() / 1e9:.4f}")
    print(f"band_overlap_pct = {measure.band_overlap_pct(table):.2f}")
    print(f"div_ratio = {DIV_RATIO}")
    print(f"div_errors = {chain_errors}")
    print(f"div_ok = {int(chain_errors == 0)}")
    print(f"div2_ok = {int(half_errors == 0)}")
    phase.done("sweep")

    # WAKE FROM THE ZERO-CURRENT STATE
    # Time from en to the first edge after which every period stays within 1% of the final one.
    mid = 0.5 * (SPAN[0] + SPAN[1])
    if not args.crossing:
        data = osc.run("wake", mid, 0, f_guess=table[0].mean(), stop=WAKE_STOP, wake=True)
        settled = settled_edge(ring_edges(data, WAKE_TIME))
        print(f"wake_ns = {(settled - WAKE_TIME) * 1e9:.2f}")
        phase.done("wake")

    # OPERATING POINTS, KV, POWER AND PUSHING
    # Band 0 at mid-span gives the bend of the tuning curve, which the first control of every
    # search borrows. The wake run is no such point: its vctrl still settles through 1k into C1.
    f_mid, *_ = osc.frequency("b0_mid", mid, 0, f_guess=np.sqrt(table[0, 0] * table[0, 1]))
    points = {0: [(SPAN[0], table[0, 0]), (SPAN[1], table[0, 1]), (mid, f_mid)]}

    # BAND 0 DRIFT AFTER A BAND CHANGE
    if not args.crossing:
        dv, f, drift = band_drift(osc, points[0])
        print(f"drift_dv_mv = {dv * 1e3:.1f}")
        print(f"drift_ghz = {f / 1e9:.4f}")
        print(f"drift_ppm_per_ns = {abs(drift):.4f}")
        print(f"drift_signed_ppm_per_ns = {drift:.4f}")
        phase.done("drift")

    worst = 0.0
    targets = TARGETS_GHZ[-1:] if args.crossing else TARGETS_GHZ
    for target in targets:
        tag = int(round(target * 10))
        band, dv, f0, data, edges = operating_point(osc, target, table, points)
        print(f"op{tag}_band = {band}")
        print(f"op{tag}_dv_mv = {dv * 1e3:.1f}")
        print(f"op{tag}_ghz = {f0 / 1e9:.4f}")

        if target == max(TARGETS_GHZ):
            window = data["time"] > edges[0]
            power = np.mean(data["i(vmeter)"][window]) * vdd
            if power <= 0:
                raise SimError(f"ring and bias supply current has the wrong sign ({power:.3e} W)")
            print(f"ring_bias_power_mw = {power * 1e3:.3f}")
            kv_step = min(KV_MAX_STEP[env.process], 1 / f0 / STEPS_PER_CYCLE)
            f_lo, f_hi = matched_frequencies(osc, [
                dict(name="kv_lo", dv=dv - KV_STEP, band=band, f_guess=f0, step=kv_step),
                dict(name="kv_hi", dv=dv + KV_STEP, band=band, f_guess=f0, step=kv_step)])
            print(f"kv_ghz_per_v = {(f_hi - f_lo) / (2 * KV_STEP) / 1e9:.3f}")
        if args.crossing:
            phase.done(f"op{tag}")
            continue

        f_up, f_dn = matched_frequencies(osc, [
            dict(name=f"push{tag}_up", dv=dv, band=band, vdd_scale=1 + PUSH_STEP, f_guess=f0),
            dict(name=f"push{tag}_dn", dv=dv, band=band, vdd_scale=1 - PUSH_STEP, f_guess=f0)])
        dc = measure.pushing_pct_per_pct(f_dn, f_up, 1 - PUSH_STEP, 1 + PUSH_STEP)
        data = osc.run(f"push{tag}_ripple", dv, band, ripple=True, f_guess=f0)
        ac = ripple_pushing(data, vdd)
        if target == max(TARGETS_GHZ):
            texts = [osc.netlist.read_text(), (ROOT / "spice/ring.sp").read_text()]
            devices = count_devices(texts, ["ring", "bias_gen", "d2s", "div2", "hold"])
            seconds, points, iterations = step_cost(osc.workdir / f"push{tag}_ripple.log")
            print(f"tran_cpu_s = {seconds:.2f}")
            print(f"tran_points = {points}")
            print(f"newton_per_point = {iterations / points:.2f}")
            print(f"devices = {devices}")
            print(f"device_step_us = {seconds / (devices * points) * 1e6:.2f}")
        print(f"pushing_dc_{tag} = {dc:.4f}")
        print(f"pushing_ac_{tag} = {ac:.4f}")
        worst = max(worst, measure.worst_magnitude([dc, ac]))
        phase.done(f"op{tag}")
    if not args.crossing:
        print(f"pushing_pct_per_pct = {worst:.4f}")
    print(f"runs = {osc.runs}")
    print(f"op_alone = {int(osc.op_alone)}")
    print(f"retried_runs = {len(RETRIES)}")
    if RETRIES:
        print("retried: " + " ".join(RETRIES), file=sys.stderr)
    print(f"cpu_s = {spice_run.cpu_seconds():.1f}")


class Phases:
    """CPU of each part of the bench, printed as it ends."""

    def __init__(self):
        self.mark = spice_run.cpu_seconds()

    def done(self, name):
        now = spice_run.cpu_seconds()
        print(f"cpu_{name}_s = {now - self.mark:.1f}")
        self.mark = now


def count_devices(texts, top):
    # Transistors under each subcircuit, expanded through its instances.
    cells = {}
    for text in texts:
        name = None
        for line in text.lower().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0] == ".subckt":
                name = words[1]
                cells[name] = []
            elif words[0].startswith(".ends"):
                name = None
            elif name and (words[0].startswith("n") or words[0].startswith("x")):
                cells[name].append(words[0][0] if words[0][0] == "n" else _instance_cell(words))

    def expand(cell):
        if cell not in cells:
            raise SimError(f"subcircuit {cell} not found for the device count")
        return sum(1 if item == "n" else expand(item) for item in cells[cell])

    return sum(expand(cell) for cell in top)


def _instance_cell(words):
    names = [word for word in words[1:] if "=" not in word]
    return names[-1]


def step_cost(log):
    # Transient CPU, accepted points and Newton iterations from rusage all.
    fields = {}
    for line in log.read_text().splitlines():
        if "=" in line:
            key, _, value = line.partition("=")
            fields[key.strip()] = value.strip()
    try:
        return (float(fields["Transient analysis time"]), int(fields["Accepted timepoints"]),
                int(fields["Transient iterations"]))
    except (KeyError, ValueError):
        raise SimError(f"{log}: no rusage figures") from None


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError) as err:
        print(f"vco bench failed: {err}", file=sys.stderr)
        sys.exit(1)
