import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice_run  # noqa: E402
import vco  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice_run import SimError  # noqa: E402

# KICK SCHEDULE
# Kicks go into p1, the outp of the ring's second cell, whose neighbours on both sides are ring
# cells; p3 and n3 also carry d2s and the standby clamp. The run pauses before each kick, and
# the kick is placed at its phase from the edges run so far, since the ring runs up to 0.8% off
# the fitted frequency and its bias still drifts through the run.
# Replayed on the CI kick runs of tt, ss and ff at N = 10 and 16, three edges a side after two
# periods of recovery moved the white coefficient by 0.34% at most from the fit over every edge
# after three, so the kicks are five periods apart, not six.
KICKS = 24
SPACING = 5                  # periods from a kick to the next, at least
RECOVERY = 2                 # periods after a kick left out of the edge fit
FIRST_PAUSE = 4e-9
# The first kick waits until the period moves by less than SETTLED over SETTLE_PERIODS. At ff,
# where the run starts from an operating point solved alone, the period still falls by 0.3%
# from 3 to 6 ns, and a kick at 4 ns read 50% high.
SETTLE_PERIODS = 4
SETTLED = 2e-4
SETTLE_LIMIT = 12e-9
PAUSE_LEAD = 0.2             # periods between the pause and SPACING after the last kick
KICK_MARGIN = 0.25           # least periods from a pause to the kick it places
KICK_CHARGE = 0.5e-15        # about 3% of the node's charge swing
FIXED_LOAD = 40e-15          # each output's fixed capacitor, and 5, 10 and 20 fF a band bit
KICK_WIDTH = 8e-12
KICK_SEGMENTS = 8
HALF_SHARE = 0.5             # two linearity kicks at the largest |h| found and half a period on
KICK_GUARD = 0.5 * KICK_WIDTH
CELLS = 4

# BIAS SNAPSHOTS AND NOISE
SNAPSHOTS = 16
NOISE_SWEEP = (1e3, 1e10)
NOISE_FIT = (1e4, 1e8)       # four decades across the flicker corner
NOISE_POINTS = 10            # per decade
FIT_RESIDUAL = 0.10
# A generator's shape is checked against its own level or this share of the output's flicker,
# whichever is larger, so a departure under a ten-thousandth of the output's flicker, which moves
# the flicker sum by under 0.01%, passes. An off band switch behind its plate tie is high-passed
# by the tie at about 30 MHz and reaches 1e-5 of the output's flicker only above it.
FLICKER_FLOOR = 1e-3
GRID = 720
CELL = "xring.xd1"
PROBES = ["p0", "n0", "p1", "n1", f"{CELL}.tail", "vbp", "vbn"]
HELD = {"vinp": "p0", "vinn": "n0", "vop": "p1", "von": "n1", "vbp": "vbp", "vbn": "vbn"}
OUTPUTS = ("pp", "nn", "dd")
DEVICES = tuple(f"nm{k}" for k in range(1, 14))
NOISE_VECTORS = ["onoise_spectrum"] + [f"onoise_n.x1.{device}_1overf" for device in DEVICES]


# EDGE STEPS

def kick_steps(edges, kicks, period, recovery=RECOVERY, guard=0.0):
    """Edge-time step (s, later edges positive), kick phase (rad) and fitted period (s) of each kick.

    edges are the rising crossings of the kicked cell's differential output, kicks the kick
    centres. The edges between a kick and the next, less the recovery periods after each kick,
    are fitted as t = c + P m + D m^2 / 2 + step (m after the kick), with one period P and one
    drift D for both sides, since the bias is still settling slowly while the kicks run.
    The phase is the kick's place after the last fitted edge before it, in the fitted period.
    """
    edges = measure._increasing(edges, "edges", 6)
    kicks = measure._increasing(kicks, "kicks", 1)
    period = measure._scalar(period, "period", positive=True)
    guard = measure._scalar(guard, "guard")
    gaps = np.diff(edges)
    if np.any(gaps < 0.5 * period) or np.any(gaps > 1.5 * period):
        raise MeasureError("edges skip or add a cycle against the period given")
    index = np.arange(edges.size, dtype=float)
    # The first kick's fit before it spans as long as the later ones, away from the ring's start.
    lead = kicks[1] - kicks[0] - recovery * period if kicks.size > 1 else np.inf
    steps, phases, periods = [], [], []
    for k, kick in enumerate(kicks):
        start = kicks[k - 1] + recovery * period if k else kick - lead
        stop = kicks[k + 1] - guard if k + 1 < kicks.size else edges[-1]
        before = (edges >= start) & (edges < kick - guard)
        after = (edges >= kick + recovery * period) & (edges <= stop)
        if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
            raise MeasureError(f"kick {k} at {kick:.4e} s has under three clean edges on a side")
        chosen = before | after
        last = index[before][-1]
        cycle = index[chosen] - last
        basis = np.column_stack([np.ones(cycle.size), cycle, 0.5 * cycle ** 2,
                                 after[chosen].astype(float)])
        (offset, fitted, _, step), *_ = np.linalg.lstsq(basis, edges[chosen], rcond=None)
        if not 0.5 * period < fitted < 1.5 * period:
            raise MeasureError(f"kick {k}: fitted period {fitted:.4e} s is off the period given")
        phases.append(2 * np.pi * (((kick - offset) / fitted) % 1.0))
        steps.append(step)
        periods.append(fitted)
    return np.array(steps), np.array(phases), np.array(periods)


def sensitivity(steps, periods, charge):
    """h in rad/C: a later edge is a phase lag, so h = -2 pi step / (P q)."""
    charge = measure._scalar(charge, "charge")
    if charge == 0:
        raise MeasureError("kick charge must not be zero")
    steps = measure._vector(steps, "steps")
    periods = measure._vector(periods, "periods")
    if steps.shape != periods.shape or np.any(periods <= 0):
        raise MeasureError("steps and periods differ in length or hold a period of zero")
    return -2 * np.pi * steps / (periods * charge)


# NOISE SPECTRUM

def flicker_fit(freq, density, band=NOISE_FIT):
    """a (A^2/Hz) and b (A^2) of S = a + b/f, fitted on relative error over band, and the worst
    relative residual. density is the power spectral density S (A^2/Hz)."""
    freq = measure._increasing(freq, "frequency", 3)
    density = measure._vector(density, "noise density", 3)
    if freq.shape != density.shape:
        raise MeasureError("noise spectrum and frequencies differ in length")
    if np.any(density <= 0) or freq[0] <= 0:
        raise MeasureError("noise density and frequencies must be positive")
    low, high = band
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 3 or freq[inside][-1] / freq[inside][0] < 99:
        raise MeasureError(f"spectrum spans under two decades of {low:g} to {high:g} Hz")
    f, s = freq[inside], density[inside]
    basis = np.column_stack([1 / s, 1 / (f * s)])
    (a, b), *_ = np.linalg.lstsq(basis, np.ones_like(s), rcond=None)
    if a <= 0 or b < 0:
        raise MeasureError(f"spectrum does not fit a + b/f with a, b >= 0 (a {a:.3e}, b {b:.3e})")
    residual = float(np.max(np.abs((a + b / f) / s - 1)))
    return float(a), float(b), residual


# COMBINATION

def cycle_grid(points=GRID):
    return 2 * np.pi * np.arange(points) / points


def on_grid(phase, values, grid):
    """Values at phases (rad) spread over the grid by periodic linear interpolation."""
    phase = measure._vector(phase, "phases", 2)
    values = measure._vector(values, "values", 2)
    if phase.shape != values.shape:
        raise MeasureError("phases and values differ in length")
    order = np.argsort(np.mod(phase, 2 * np.pi))
    wrapped = np.mod(phase, 2 * np.pi)[order]
    if np.any(np.diff(wrapped) <= 1e-9) or wrapped[0] + 2 * np.pi - wrapped[-1] <= 1e-9:
        raise MeasureError("two samples share a phase")
    return np.interp(grid, wrapped, values[order], period=2 * np.pi)


def _same_length(*arrays):
    arrays = [measure._vector(array, "cycle values", 2) for array in arrays]
    if len({array.size for array in arrays}) != 1:
        raise MeasureError("cycle values differ in length")
    return arrays


def node_white(h, a):
    """One-sided density of dphi/dt (rad^2/s) from one node: mean over the cycle of h^2 a.

    With dphi/dt = h(x) i(t) and i cyclostationary white of one-sided density a(x),
    the phase gets S_phi(f) = mean(h^2 a) / (2 pi f)^2.
    """
    h, a = _same_length(h, a)
    if np.any(a < 0):
        raise MeasureError("white density must not be negative")
    return float(np.mean(h ** 2 * a))


def pair_white(h_p, h_n, a_pp, a_nn, a_dd, tolerance=0.02):
    """One-sided density of dphi/dt (rad^2/s) from a cell's two outputs with their correlation.

    The rate is h_p i_p + h_n i_n, so its density is mean(h_p^2 a_pp + h_n^2 a_nn
    + 2 h_p h_n c), where c = (a_pp + a_nn - a_dd) / 2 is the real cross density taken
    from the density a_dd of i_p - i_n.
    """
    h_p, h_n, a_pp, a_nn, a_dd = _same_length(h_p, h_n, a_pp, a_nn, a_dd)
    if np.any(a_pp < 0) or np.any(a_nn < 0) or np.any(a_dd < 0):
        raise MeasureError("white density must not be negative")
    cross = 0.5 * (a_pp + a_nn - a_dd)
    if np.any(np.abs(cross) > (1 + tolerance) * np.sqrt(a_pp * a_nn)):
        raise MeasureError("cross density exceeds the geometric mean of the two outputs")
    return float(np.mean(h_p ** 2 * a_pp + h_n ** 2 * a_nn + 2 * h_p * h_n * cross))


def node_flicker(h, b):
    """(rad^2/s^2) from one node: (mean over the cycle of h sqrt(b))^2.

    A slow source i = sqrt(b(x)) m(t), m of one-sided density 1/f, moves the phase by
    its cycle mean, so S_phi(f) = mean(h sqrt(b))^2 / ((2 pi)^2 f^3).
    """
    h, b = _same_length(h, b)
    if np.any(b < 0):
        raise MeasureError("flicker coefficient must not be negative")
    return float(np.mean(h * np.sqrt(b))) ** 2


def device_shares(b_pp, b_nn, b_dd, tolerance=0.05):
    """Signed shares t_p, t_n (A/sqrt(Hz) at 1 Hz) of one device's flicker generator at the two
    outputs, from its densities at outp, outn and in i_p - i_n at the same bias points.

    t_p t_n = (b_pp + b_nn - b_dd) / 2 gives the sign of t_n against t_p. The output with the
    larger share over the cycle is taken positive, which holds for a device whose drain takes
    its current whenever it is on. Returns t_p, t_n and the worst coherence departure,
    |t_p t_n| / sqrt(b_pp b_nn) - 1, which is zero for one generator.
    """
    b_pp, b_nn, b_dd = _same_length(b_pp, b_nn, b_dd)
    if np.any(b_pp < 0) or np.any(b_nn < 0) or np.any(b_dd < 0):
        raise MeasureError("flicker coefficient must not be negative")
    product = 0.5 * (b_pp + b_nn - b_dd)
    both = np.sqrt(b_pp * b_nn)
    shared = both > 1e-3 * max(float(np.max(b_pp)), float(np.max(b_nn)), 1e-300)
    departure = float(np.max(np.abs(np.abs(product[shared]) / both[shared] - 1), initial=0.0))
    if departure > tolerance:
        raise MeasureError(f"one generator's shares at the two outputs are not coherent "
                           f"({departure:.1%} off)")
    # Where one share vanishes the sign cannot be read, so it takes the sign that holds where
    # both shares are present.
    prevalent = 1.0 if np.sum(product[shared]) >= 0 else -1.0
    sign = np.where(shared, np.sign(product), prevalent)
    if np.mean(b_pp) >= np.mean(b_nn):
        return np.sqrt(b_pp), sign * np.sqrt(b_nn), departure
    return sign * np.sqrt(b_pp), np.sqrt(b_nn), departure


def device_flicker(h_p, h_n, t_p, t_n):
    """(rad^2/s^2) from one device's flicker generator, which reaches both outputs with the
    signed shares t_p and t_n: (mean over the cycle of h_p t_p + h_n t_n)^2."""
    h_p, h_n, t_p, t_n = _same_length(h_p, h_n, t_p, t_n)
    return float(np.mean(h_p * t_p + h_n * t_n)) ** 2


def phase_noise(result, f):
    """S_phi (rad^2/Hz, one-sided) at offset f from the ring's white and flicker coefficients."""
    try:
        white, flicker = float(result["white"]), float(result["flicker"])
    except (KeyError, TypeError, ValueError):
        raise MeasureError("result holds no white and flicker coefficients") from None
    if not (math.isfinite(white) and math.isfinite(flicker)) or white < 0 or flicker < 0:
        raise MeasureError("white and flicker coefficients must be finite and not negative")
    f = np.asarray(f, dtype=float)
    if np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise MeasureError("offset frequency must be positive")
    return white / f ** 2 + flicker / f ** 3


def cycle_jitter(white, f0):
    """rms period jitter (s) of a free-running clock whose phase has S_phi = white / f^2."""
    white = measure._scalar(white, "white")
    f0 = measure._scalar(f0, "frequency", positive=True)
    if white < 0:
        raise MeasureError("white coefficient must not be negative")
    # The phase is a Wiener process of rate 2 pi^2 white, so the timing variance after tau is
    # white tau / (2 f0^2).
    return math.sqrt(white / (2 * f0 ** 3))


# DECKS

def kick_points(times, charges):
    """PWL points of the kicks, current into p1 (the source's current leaves its first node).

    Each kick is one raised-cosine period of KICK_WIDTH. ngspice sets no breakpoints for
    a PWL changed by alter, so the kick is made smooth enough that the steps deliver its charge
    wherever they fall (within 1e-5 on an RC load at a 2 ps step). A null kick measures the
    run's own floor.
    """
    times = measure._vector(times, "kick times", 0)
    charges = measure._vector(charges, "kick charges", 0)
    if times.shape != charges.shape or np.any(np.diff(times) < 2 * KICK_WIDTH):
        raise MeasureError("kick times and charges differ in length, or kicks overlap")
    if times.size and times[0] <= KICK_WIDTH:
        raise MeasureError("a kick starts at or before time zero")
    offsets = KICK_WIDTH * (np.arange(KICK_SEGMENTS + 1) / KICK_SEGMENTS - 0.5)
    shape = 1 + np.cos(2 * np.pi * offsets / KICK_WIDTH)
    points = [(0.0, 0.0)]
    for centre, charge in zip(times, charges):
        points += list(zip(centre + offsets, charge / KICK_WIDTH * shape))
    return " ".join(f"{t:.6e} {value:.6e}" for t, value in points)


def edge_line(edges):
    """Period and fitted time of the last edge, from a straight line through the edges given."""
    edges = measure._increasing(edges, "edges", 2)
    cycles = np.arange(edges.size, dtype=float)
    period, offset = np.polyfit(cycles, edges, 1)
    return float(period), float(offset + period * cycles[-1])


def kick_time(edges, now, phase):
    """Centre of a kick at phase (fraction of a period after a rising edge), at least
    KICK_MARGIN periods after now, on the line through the recent edges."""
    period, last = edge_line(edges)
    phase = measure._scalar(phase, "phase") % 1.0
    turns = math.ceil((now + KICK_MARGIN * period - last) / period - phase)
    return last + (turns + phase) * period, period


class KickPlan:
    """Stage plan of the kick run: at each pause it places the next kick and the next pause."""

    def __init__(self, period):
        self.period = period
        self.wanted = ([(k / KICKS, KICK_CHARGE) for k in range(KICKS)]
                       + [(None, HALF_SHARE * KICK_CHARGE)] * 2 + [(0.0, 0.0)])
        self.times, self.charges = [], []
        self.peak = None

    def __call__(self, data):
        now = float(data["time"][-1])
        edges = ring_edges(data)
        if not self.times and not settled(edges):
            if now > SETTLE_LIMIT:
                raise MeasureError(f"ring period still moving at {now:.4e} s")
            return [], now + SETTLE_PERIODS * self.period, False
        if self.times:
            edges = edges[edges > self.times[-1] + RECOVERY * self.period]
        if edges.size < 2:
            raise MeasureError(f"under two clean edges before the pause at {now:.4e} s")
        phase, charge = self.wanted[len(self.times)]
        if phase is None:
            if self.peak is None:
                self.peak = self.largest_phase(data)
                phase = self.peak
            else:
                phase = self.peak + 0.5
        centre, self.period = kick_time(edges[-4:], now, phase)
        self.times.append(centre)
        self.charges.append(charge)
        last = len(self.times) == len(self.wanted)
        stop = centre + (SPACING + (0.5 if last else -PAUSE_LEAD)) * self.period
        return [f"alter @ikick[pwl] = [ {kick_points(self.times, self.charges)} ]"], stop, last

    def largest_phase(self, data):
        # The last full kick lacks its later edges at this pause, so it is left out.
        kicks = np.array(self.times[:-1])
        edges = ring_edges(data)
        edges = edges[edges < self.times[-1] - KICK_GUARD]
        shifts, phases, _ = kick_steps(edges, kicks, self.period, guard=KICK_GUARD)
        return float(phases[int(np.argmax(np.abs(shifts)))] / (2 * np.pi))


def settled(edges):
    """True when the mean period of the last SETTLE_PERIODS cycles is within SETTLED of that of
    the SETTLE_PERIODS before them."""
    edges = measure._increasing(edges, "edges", 2)
    if edges.size < 2 * SETTLE_PERIODS + 1:
        return False
    late = (edges[-1] - edges[-1 - SETTLE_PERIODS]) / SETTLE_PERIODS
    early = (edges[-1 - SETTLE_PERIODS] - edges[-1 - 2 * SETTLE_PERIODS]) / SETTLE_PERIODS
    return abs(late / early - 1) < SETTLED


def ring_edges(data):
    edges = measure.crossings(data["time"], data["p1"] - data["n1"], 0.0, "rise")
    return edges[edges > vco.SETTLE]


def noise_deck(env, band, snapshots):
    """One cell with every port held at each snapshot, .noise of the held outputs' currents."""
    bits = [(band >> bit) & 1 for bit in range(3)]
    start = snapshots[0]
    lines = ["* ring cell noise at its cycle's bias points",
             f".include {env.header}", f".include {env.netlist}",
             "Vdd vdd 0 {vdd}",
             f"Vinp inp 0 dc {start['p0']:.6f} ac 1",
             f"Vinn inn 0 dc {start['n0']:.6f}",
             f"Vbp vbp 0 dc {start['vbp']:.6f}",
             f"Vbn vbn 0 dc {start['vbn']:.6f}"]
    lines += [f"Vb{bit} b{bit} 0 dc {{{value}*vdd}}" for bit, value in enumerate(bits)]
    # Each output is held by a source and read through a 0 V meter into a 1 ohm CCVS.
    for side, node in (("p", "outp"), ("n", "outn")):
        lines += [f"Vo{side} hold{side} 0 dc {start['p1' if side == 'p' else 'n1']:.6f}",
                  f"Vm{side} hold{side} {node} dc 0",
                  f"H{side} s{side} 0 Vm{side} 1"]
    # The tail is left free, so the tail device's noise divides between the outputs as the pair
    # steers it; its solved voltage is compared with the transient's.
    lines += ["X1 inp inn outp outn vbp vbn b0 b1 b2 vdd 0 delay_cell",
              "* KLU breaks .noise, so the sparse solver is named.",
              ".options sparse", ".control"]
    sweep = f"dec {NOISE_POINTS} {NOISE_SWEEP[0]:g} {NOISE_SWEEP[1]:g}"
    plot = 0
    for j, snap in enumerate(snapshots):
        lines += [f"alter {source} dc={snap[node]:.6f}" for source, node in HELD.items()]
        lines += ["op", "let tail_now = v(x1.tail)", f"echo westrim_tail {j} $&tail_now"]
        for output, probe in zip(OUTPUTS, ("v(sp)", "v(sn)", "v(sp,sn)")):
            plot += 1
            # A summary step of 1 makes ngspice keep every generator's spectrum as a vector.
            lines += [f"noise {probe} vinp {sweep} 1", f"setplot noise{2 * plot - 1}",
                      f"wrdata noise_{j}_{output}.dat {' '.join(NOISE_VECTORS)}", "setplot const"]
    lines += ["echo westrim_noise_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_noise(workdir, log_text, count):
    """Power densities {output: (freq, [total S at each snapshot], [{device: flicker S}])}
    and the solved tail voltages."""
    if "westrim_noise_done" not in log_text:
        raise SimError("noise run ended before its last analysis")
    if "KLU" in log_text:
        raise SimError("noise run used KLU, which breaks .noise")
    tails = {}
    for match in re.finditer(r"^westrim_tail (\d+) ([-+0-9.eE]+)\s*$", log_text, re.M):
        tails[int(match.group(1))] = float(match.group(2))
    if sorted(tails) != list(range(count)):
        raise SimError(f"noise run printed tail voltages for {sorted(tails)}, not all {count}")
    spectra = {}
    for output in OUTPUTS:
        freq, totals, devices = None, [], []
        for j in range(count):
            data = measure.read_wrdata(Path(workdir) / f"noise_{j}_{output}.dat", NOISE_VECTORS)
            if freq is None:
                freq = data["time"]
            elif not np.array_equal(freq, data["time"]):
                raise SimError(f"noise_{j}_{output}: frequencies differ from the first snapshot's")
            totals.append(data["onoise_spectrum"] ** 2)
            devices.append({device: data[vector] ** 2
                            for device, vector in zip(DEVICES, NOISE_VECTORS[1:])})
        spectra[output] = (freq, totals, devices)
    return spectra, np.array([tails[j] for j in range(count)])


def flicker_level(freq, density, band=NOISE_FIT, floor=0.0):
    """b (A^2) of a pure flicker spectrum S = b/f, the median of S f over band, and the worst
    departure from it relative to b or to floor, whichever is larger. A floor keeps generators
    far below the node's own flicker (a band switch seen through its capacitor) out of the check."""
    freq = measure._increasing(freq, "frequency", 3)
    density = measure._vector(density, "flicker density", 3)
    if freq.shape != density.shape or np.any(density < 0) or freq[0] <= 0:
        raise MeasureError("flicker spectrum is garbled or negative")
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise MeasureError("flicker spectrum has under three points in the fit band")
    product = density[inside] * freq[inside]
    level = float(np.median(product))
    scale = max(level, measure._scalar(floor, "floor"))
    if scale <= 0:
        return 0.0, 0.0
    return level, float(np.max(np.abs(product - level)) / scale)


# RUN

def kick_share(band, cscale, swing):
    """Kick charge over the charge swing on the output's own capacitors, an upper bound since
    the device and wire capacitance is left out."""
    swing = measure._scalar(swing, "swing", positive=True)
    load = FIXED_LOAD + sum(5e-15 * 2 ** bit for bit in range(3) if (band >> bit) & 1)
    return KICK_CHARGE / (load * cscale * swing)


def _item_figures(item):
    try:
        band, f_lock, vc_lock = item.band, item.f_lock, item.vc_lock
    except AttributeError as err:
        raise MeasureError(f"oscillator fit lacks a field ({err})") from None
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band <= 7:
        raise MeasureError(f"band must be an integer 0 to 7, got {band!r}")
    f_lock = measure._scalar(f_lock, "f_lock", positive=True)
    vc_lock = measure._scalar(vc_lock, "vc_lock", positive=True)
    return int(band), f_lock, vc_lock


def snapshot_times(edges, first_kick, period):
    """SNAPSHOTS times over the last whole cycle that ends before the first kick, and its edge."""
    edges = measure._increasing(edges, "edges", 2)
    start = edges[edges + period < first_kick - KICK_GUARD]
    if start.size == 0:
        raise MeasureError("no whole cycle before the first kick")
    return start[-1] + period * np.arange(SNAPSHOTS) / SNAPSHOTS, float(start[-1])


def split_control(text):
    """The deck without its control section, and its tran line."""
    lines = text.splitlines()
    try:
        start, end = lines.index(".control"), lines.index(".endc")
    except ValueError:
        raise SimError("ring deck has no control section") from None
    tran = [line for line in lines[start:end] if line.startswith("tran ")]
    if len(tran) != 1:
        raise SimError("ring deck has no single tran line")
    return "\n".join(lines[:start] + lines[end + 1:]) + "\n", tran[0]


def kick_run(env, workdir, band, vc_lock, period):
    """The staged kick transient: its data, its KickPlan and the maximum step it ran at."""
    # At tt the 4 ps of the vco bench stopped this run at 22.5 ns with a NaN at the bias
    # generator's enable node, so the kicks keep the kick bench's 2 ps at every corner.
    step = min(vco.KEEP_STEP, vco.MAX_STEP[env.process][1], period / vco.STEPS_PER_CYCLE)
    slots = KICKS + 3
    # The run's end leaves room for the longest settling wait before the first kick; the last
    # stage ends the run before it.
    bound = round(SETTLE_LIMIT + (SETTLE_PERIODS + slots * (SPACING + 1.5) + 1) * period, 13)
    name = "isf_kicks"
    # Where an operating point has failed in this process (every deck at ff), the run starts
    # from one solved alone, as the vco bench does.
    alone = any(entry.endswith(":op") for entry in spice_run.RETRIES)
    for attempt in range(3):
        text = vco.deck(name, vc_lock, band, 1.0, False, bound, step, env.header, env.netlist,
                        extra=f"Ikick 0 p1 pwl(0 0 {bound:.6e} 0)")
        if alone:
            text = spice_run.from_op(workdir, name, text)
        circuit, tran = split_control(text)
        plan = KickPlan(period)
        try:
            data = spice_run.staged(workdir, name, circuit, tran, PROBES, FIRST_PAUSE, plan)
            return data, plan, step
        except spice_run.StepError:
            spice_run.RETRIES.append(f"{name}:step")
            step /= 2
        except SimError:
            log = (workdir / f"{name}.log").read_text(errors="replace")
            if alone or spice_run.OP_FAILED not in log:
                raise
            spice_run.RETRIES.append(f"{name}:op")
            alone = True
    raise SimError(f"{name}: no run reached its stop")


def ring_noise(env, item):
    """Free-running ring phase noise S_phi = white/f^2 + flicker/f^3 (rad^2/Hz, one-sided) at
    the lock control and band of item, from kicks in one transient and .noise of one cell.

    white = 4 pair_white / (2 pi)^2 over the four cells, with each cell's outp and outn
    currents and their correlation. flicker = 4 sum over the cell's devices of device_flicker
    / (2 pi)^2, each device's generator taken as one source at both outputs. flicker_per_node
    is the same with each output's whole flicker density taken as one source of its own.
    """
    band, f_lock, vc_lock = _item_figures(item)
    if env.process not in vco.MAX_STEP:
        raise SimError(f"no maximum step for process {env.process}")
    cpu_start = spice_run.cpu_seconds()
    workdir = Path(env.workdir) / ("ring_noise" if getattr(item, "n", 16) == 16 else f"ring_noise{item.n}")
    workdir.mkdir(parents=True, exist_ok=True)
    period = 1 / f_lock

    # KICK TRANSIENT
    data, plan, step = kick_run(env, workdir, band, vc_lock, period)
    times, charges = np.array(plan.times), np.array(plan.charges)
    tran_cpu = spice_run.cpu_seconds() - cpu_start

    # PHASE STEPS
    edges = ring_edges(data)
    shifts, phases, periods = kick_steps(edges, times, plan.period, guard=KICK_GUARD)
    full = charges == KICK_CHARGE
    half = charges == HALF_SHARE * KICK_CHARGE
    null = charges == 0
    h = sensitivity(shifts[full], periods[full], KICK_CHARGE)
    h_half = sensitivity(shifts[half], periods[half], HALF_SHARE * KICK_CHARGE)
    h_near = on_grid(phases[full], h, phases[half])
    largest = int(np.argmax(np.abs(h_near)))
    floor_rad = float(np.max(2 * np.pi * np.abs(shifts[null]) / periods[null]))

    # BIAS SNAPSHOTS
    cycle = float(np.mean(periods[:2]))
    at, cycle_start = snapshot_times(edges, times[0], cycle)
    snapshots = [{probe: float(np.interp(t, data["time"], data[probe])) for probe in PROBES}
                 for t in at]
    snap_phase = 2 * np.pi * (at - cycle_start) / cycle
    # By the ring's symmetry outn at phase x is outp at x + pi. The check looks half a period
    # back, since half a period on from the last snapshots lies after the first kick.
    mirror = (np.interp(at - 0.5 * cycle, data["time"], data["p1"])
              - np.array([snap["n1"] for snap in snapshots]))

    # CELL NOISE
    mark = spice_run.cpu_seconds()
    spice_run.run(workdir, "isf_noise", noise_deck(env, band, snapshots))
    log = (workdir / "isf_noise.log").read_text(errors="replace")
    spectra, tails = read_noise(workdir, log, SNAPSHOTS)
    noise_cpu = spice_run.cpu_seconds() - mark
    white_a, flicker_b, device_b = {}, {}, {}
    fit_residual, flicker_residual = 0.0, 0.0
    for output, (freq, totals, devices) in spectra.items():
        pairs = [flicker_fit(freq, density) for density in totals]
        white_a[output] = np.array([pair[0] for pair in pairs])
        flicker_b[output] = np.array([pair[1] for pair in pairs])
        fit_residual = max(fit_residual, max(pair[2] for pair in pairs))
        device_b[output] = {}
        floors = FLICKER_FLOOR * flicker_b[output]
        for device in DEVICES:
            levels = [flicker_level(freq, snap[device], floor=floor)
                      for snap, floor in zip(devices, floors)]
            device_b[output][device] = np.array([level[0] for level in levels])
            flicker_residual = max(flicker_residual, max(level[1] for level in levels))
    if fit_residual > FIT_RESIDUAL or flicker_residual > FIT_RESIDUAL:
        raise MeasureError(f"cell noise departs from a + b/f by {fit_residual:.1%}, a device's "
                           f"flicker from b/f by {flicker_residual:.1%}")
    tail_error = float(np.max(np.abs(tails - np.array([snap[f"{CELL}.tail"] for snap in snapshots]))))

    # COMBINATION
    # Left out: the bias lines' own noise (vbp, vbn and the band lines are held, and the
    # control-path budget carries them), the extra load of the last cell (d2s and the standby
    # clamp on p3 and n3), the noise of d2s itself, and any change of the noise with the kick's
    # own small change of bias. Each cell is taken as independent of the others.
    grid = cycle_grid()
    h_p = on_grid(phases[full], h, grid)
    h_n = on_grid(phases[full], h, grid + np.pi)

    def spread(values):
        return on_grid(snap_phase, values, grid)

    a = {output: spread(white_a[output]) for output in OUTPUTS}
    rate_white = CELLS * pair_white(h_p, h_n, a["pp"], a["nn"], a["dd"])
    rate_apart = CELLS * (node_white(h_p, a["pp"]) + node_white(h_n, a["nn"]))
    rate_node = CELLS * (node_flicker(h_p, spread(flicker_b["pp"]))
                          + node_flicker(h_n, spread(flicker_b["nn"])))
    shares, coherence = {}, 0.0
    for device in DEVICES:
        t_p, t_n, departure = device_shares(*(device_b[output][device] for output in OUTPUTS))
        shares[device] = CELLS * device_flicker(h_p, h_n, spread(t_p), spread(t_n))
        coherence = max(coherence, departure)
    rate_flicker = sum(shares.values())
    scale = (2 * np.pi) ** 2
    f0 = float(np.mean(1 / periods))
    result = {
        "white": rate_white / scale,
        "white_uncorrelated": rate_apart / scale,
        "flicker": rate_flicker / scale,
        "flicker_per_node": rate_node / scale,
        "flicker_devices": {device: rate / scale for device, rate in shares.items()},
        "f0": f0,
        "isf_phase_rad": phases[full],
        "isf_rad_per_c": h,
        "isf_rms": float(np.sqrt(np.mean(h_p ** 2))),
        "isf_dc": float(np.mean(h_p)),
        "isf_peak": float(np.max(np.abs(h))),
        "isf_linearity": float(h_half[largest] / h_near[largest]),
        "isf_linearity_all": h_half / h_near,
        "isf_floor_rad": floor_rad,
        "isf_largest_kick_rad": float(np.max(np.abs(h)) * KICK_CHARGE),
        "snapshot_phase_rad": snap_phase,
        "white_a": white_a,
        "flicker_b": flicker_b,
        "fit_residual": fit_residual,
        "flicker_residual": flicker_residual,
        "coherence_departure": coherence,
        "tail_error_v": tail_error,
        "mirror_error_v": float(np.max(np.abs(mirror))),
        "swing_v": float(np.ptp([snap["p1"] for snap in snapshots])),
        "kick_share": kick_share(band, env.cscale, float(np.ptp([snap["p1"] for snap in snapshots]))),
        "max_step": step,
        "points": int(data["time"].size),
        "tran_cpu_s": tran_cpu,
        "noise_cpu_s": noise_cpu,
    }
    result["pn_1mhz_dbc_hz"] = float(10 * np.log10(phase_noise(result, 1e6) / 2))
    result["flicker_corner_hz"] = result["flicker"] / result["white"]
    result["cycle_jitter_s"] = cycle_jitter(result["white"], f0)
    result["cpu_s"] = spice_run.cpu_seconds() - cpu_start
    return result


def print_figures(result, out):
    out("ring_white_rad2hz", result["white"])
    out("ring_white_uncorrelated_rad2hz", result["white_uncorrelated"])
    out("ring_flicker_rad2hz2", result["flicker"])
    out("ring_flicker_per_node_rad2hz2", result["flicker_per_node"])
    out("ring_flicker_corner_mhz", result["flicker_corner_hz"] / 1e6)
    out("ring_pn_1mhz_dbc_hz", result["pn_1mhz_dbc_hz"])
    out("ring_cycle_jitter_fs", result["cycle_jitter_s"] * 1e15)
    out("isf_kicks", len(result["isf_rad_per_c"]))
    out("isf_rms_rad_per_fc", result["isf_rms"] * 1e-15)
    out("isf_dc_rad_per_fc", result["isf_dc"] * 1e-15)
    out("isf_peak_rad_per_fc", result["isf_peak"] * 1e-15)
    out("isf_linearity", result["isf_linearity"])
    out("isf_kick_share_pct", result["kick_share"] * 100)
    out("isf_floor_mrad", result["isf_floor_rad"] * 1e3)
    out("isf_largest_kick_mrad", result["isf_largest_kick_rad"] * 1e3)
    out("ring_noise_fit_residual", result["fit_residual"])
    out("ring_noise_flicker_residual", result["flicker_residual"])
    out("ring_noise_coherence_departure", result["coherence_departure"])
    out("ring_noise_tail_error_mv", result["tail_error_v"] * 1e3)
    out("ring_noise_mirror_error_mv", result["mirror_error_v"] * 1e3)
    out("ring_noise_max_step_ps", result["max_step"] * 1e12)
    out("ring_noise_tran_cpu_s", result["tran_cpu_s"])
    out("ring_noise_noise_cpu_s", result["noise_cpu_s"])
    out("ring_noise_cpu_s", result["cpu_s"])
