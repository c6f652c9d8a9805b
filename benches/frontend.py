import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice_run  # noqa: E402
from spice_run import SimError  # noqa: E402

CODES = 128
BITS = 7

# DELAY LINES
# Transient codes of each line, closer at low codes where the curve bends; every other code
# comes from the DAC sweep (see line_curve).
COARSE_CODES = (0, 8, 20, 48, 96, 127)
FINE_CODES = (0, 12, 32, 64, 96, 127)
FINE_PAIRS = ((32, 127), (12, 96), (0, 64))
PARK_CODE = 64
EDGE_AT = 50e-12
EDGE = 25e-12
LINE_STEP = "1p"
DWELL = 22e-9  # vbn settles with a 3 to 4 ns time constant after a code change kicks it by 8 mV
SAMPLE_GAP = 4e-9
SETTLE_V = 50e-6  # largest extrapolated correction, a fifth of the smallest fine step in vbn
STILL_V = 0.3e-6  # a drop that moves less over 4 ns counts as settled
DAC_STEP = "1n"

# COMPARATOR
SEEDS = range(1, 11)
SIGMA_VT = 0.015
TCK = 250e-12
CLK_AT = 40e-12
CLK_HIGH = 100e-12
# One clock cycle with d low before each trial, as in the monitor, where precharge is not
# complete within 125 ps and the last decision before d's edge is a miss.
TRIAL_AT = CLK_AT + TCK
CMP_STOP = TRIAL_AT + 180e-12  # past the clock's fall, when the set-reset latch holds the decision
CMP_STEP = "1p"  # flips within 0.01 ps of the 0.5 ps runs, relative to the nominal
BRACKET_PS = (-3.0, 6.0)  # d-to-clk source offset searched for every flip
ROUNDS = 6  # 9 ps halved six times: 0.14 ps
RESOLVE_V = 5e-3
NOISE_FREQ = (1e4, 1e12)
# Noise slower than one hit count of 4096 reference cycles (16.4 us) is offset, not window.
COUNT_TIME = 4096 / 250e6
UNBALANCE_V = 0.02


class Bench:
    """Deck texts and runs of one corner."""

    def __init__(self, env, workdir=None):
        self.env = env
        self.vdd = env.vdd
        self.workdir = Path(workdir or env.workdir / "frontend")
        self.workdir.mkdir(parents=True, exist_ok=True)
        if env.netlist is None:
            raise SimError("front end: no netlist")
        self.netlist = Path(env.netlist).read_text()
        self.has_refbuf = _defines(self.netlist, "refbuf")
        for block in ("coarse_dly", "vcdl", "edge_cmp"):
            if not _defines(self.netlist, block):
                raise SimError(f"front end: {block} not in the netlist")

    def head(self, title):
        return (f"* {title}\n.include {self.env.header}\n.include {self.env.netlist}\n"
                f"{INV}Vdd vdd 0 {{vdd}}\n")

    def bits(self, prefix, code):
        return "".join(f"V{prefix}{k} {prefix}{k} 0 {self.vdd if (code >> k) & 1 else 0}\n"
                       for k in range(BITS))

    def reference(self):
        # rising edge, 25 ps, 100 ohm, into the reference buffer
        ref = ("Xrb rin ref vdd 0 refbuf\n" if self.has_refbuf
               else "Xr1 rin r1 vdd 0 bench_inv\nXr2 r1 ref vdd 0 bench_inv\n")
        return (f"Vrf rs 0 PWL(0 0 {EDGE_AT:.4e} 0 {EDGE_AT + EDGE:.4e} {self.vdd})\n"
                f"Rrf rs rin 100\n{ref}")

    def run(self, name, text, stop, probes):
        return spice_run.run(self.workdir, name, text, stop=stop, probes=probes, retry=True)


INV = """.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_slvt nfin=2 l=20n
Nn y a vss vss nmos_slvt nfin=2 l=20n
.ends bench_inv
"""


def _defines(text, block):
    return re.search(rf"^\s*\.subckt\s+{block}\b", text, re.M | re.I) is not None


# DAC SWEEP

def dac_sweep(bench):
    """DAC current of the coarse and fine lines at every code, from one transient that steps the code."""
    vdd = bench.vdd
    sources = []
    for prefix in ("c", "f"):
        for k in range(BITS):
            pts = [(0.0, 0.0)]
            for code in range(1, CODES):
                old, new = (code - 1 >> k) & 1, (code >> k) & 1
                if old != new:
                    t = code * DWELL
                    pts += [(t, old * vdd), (t + EDGE, new * vdd)]
            pwl = " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)
            sources.append(f"V{prefix}{k} {prefix}{k} 0 PWL({pwl})\n")
    cbits = " ".join(f"c{k}" for k in range(BITS))
    fbits = " ".join(f"f{k}" for k in range(BITS))
    stop = CODES * DWELL
    probes = ["xcd.r0", "xcd.vbn", "xfd.r0", "xfd.vbn"]
    text = (bench.head("front end DAC sweep") + "".join(sources) +
            f"Vin in 0 0\nXcd in {cbits} cout vdd 0 coarse_dly\nXfd cout {fbits} d vdd 0 vcdl\n"
            f".options method=gear\n.control\ntran {DAC_STEP} {stop:.6e}\n"
            f"wrdata dac_sweep.dat {' '.join(f'v({p})' for p in probes)}\n.endc\n.end\n")
    data = bench.run("dac_sweep", text, stop, probes)
    # The drop across the last resistor stands for the current: the spline in 1/I is the same
    # for any scale of I.
    return {line: dac_current(data["time"], data[f"{tag}.r0"], data[f"{tag}.vbn"], DWELL)
            for line, tag in (("coarse", "xcd"), ("fine", "xfd"))}


def dac_current(t, v_top, v_bottom, dwell, codes=CODES):
    """Drop across the DAC's last resistor at each code, settled.

    The drop settles exponentially after each code change, so three samples 4 ns apart at the
    end of the dwell give its final value; a correction over SETTLE_V or a settling that is not
    a steady decay fails.
    """
    t = np.asarray(t, float)
    if t.size < 2 or t[-1] < codes * dwell * (1 - 1e-9):
        raise measure.MeasureError("DAC sweep: waveform ends before the last code")
    drop = np.asarray(v_top, float) - np.asarray(v_bottom, float)
    ends = (np.arange(codes) + 1) * dwell - 1e-12
    v1, v2, v3 = (np.interp(ends - k * SAMPLE_GAP, t, drop) for k in (2, 1, 0))
    last, first = v3 - v2, v2 - v1
    final = v3.copy()
    moving = np.abs(last) > STILL_V
    ratio = np.divide(last, first, out=np.zeros_like(last), where=first != 0)
    if np.any(moving & ((ratio <= 0) | (ratio >= 0.9))):
        worst = int(np.nonzero(moving & ((ratio <= 0) | (ratio >= 0.9)))[0][0])
        raise measure.MeasureError(f"DAC not settling steadily at code {worst}")
    final[moving] += last[moving] * ratio[moving] / (1 - ratio[moving])
    correction = np.abs(final - v3)
    if np.any(correction > SETTLE_V):
        worst = int(np.argmax(correction))
        raise measure.MeasureError(f"DAC not settled at code {worst}: {correction[worst] * 1e6:.1f} uV to go")
    if np.any(~np.isfinite(final)) or np.any(final <= 0):
        raise measure.MeasureError("DAC sweep: current not positive")
    return final


# LINE TRANSIENTS

def coarse_run(bench, code, stop):
    """Coarse delay at one code, ref_buf to dref, loaded by both fine lines."""
    cbits = " ".join(f"c{k}" for k in range(BITS))
    fbits = " ".join(f"f{k}" for k in range(BITS))
    probes = ["ref", "cout"]
    name = f"coarse_c{code}"
    text = (bench.head(f"coarse line, code {code}") + bench.reference() + bench.bits("c", code) +
            bench.bits("f", PARK_CODE) +
            f"Xcd ref {cbits} cout vdd 0 coarse_dly\n"
            f"Xft cout {fbits} dtop vdd 0 vcdl\nXfb cout {fbits} dbot vdd 0 vcdl\n"
            f".options method=trap\n.control\ntran {LINE_STEP} {stop:.6e} 0 {LINE_STEP}\n"
            f"wrdata {name}.dat {' '.join(f'v({p})' for p in probes)}\n.endc\n.end\n")
    data = bench.run(name, text, stop, probes)
    half = bench.vdd / 2
    return first_after(data["time"], data["cout"], half, EDGE_AT) - \
        first_after(data["time"], data["ref"], half, EDGE_AT)


def fine_run(bench, codes, stop, level):
    """Fine delays of the top and bottom lines at two codes, dref to each comparator's d, and the
    slopes of d at level. Both lines hang on the coarse line as in the core."""
    top, bottom = codes
    fbits = " ".join(f"f{k}" for k in range(BITS))
    pbits = " ".join(f"p{k}" for k in range(BITS))
    cbits = " ".join(f"c{k}" for k in range(BITS))
    probes = ["cout", "dtop", "dbot"]
    name = f"fine_f{top}_f{bottom}"
    # The coarse line at mid code gives the fine lines their input edge; the fine range is 1%
    # longer behind the sharper edge of code 0.
    text = (bench.head(f"fine lines, codes {top} and {bottom}") + bench.reference() +
            bench.bits("c", PARK_CODE) + bench.bits("f", top) + bench.bits("p", bottom) +
            f"Xcd ref {cbits} cout vdd 0 coarse_dly\n"
            f"Xft cout {fbits} dtop vdd 0 vcdl\nXfb cout {pbits} dbot vdd 0 vcdl\n"
            "Vck clk 0 0\nXct dtop clk qtop vdd 0 edge_cmp\nXcb dbot clk qbot vdd 0 edge_cmp\n"
            f".options method=trap\n.control\ntran {LINE_STEP} {stop:.6e} 0 {LINE_STEP}\n"
            f"wrdata {name}.dat {' '.join(f'v({p})' for p in probes)}\n.endc\n.end\n")
    data = bench.run(name, text, stop, probes)
    t_c = first_after(data["time"], data["cout"], bench.vdd / 2, EDGE_AT)
    delays, slopes = [], []
    for out in ("dtop", "dbot"):
        delays.append(first_after(data["time"], data[out], bench.vdd / 2, t_c) - t_c)
        slopes.append(slope_at(data["time"], data[out], level, t_c))
    return t_c, delays, slopes


def _rounded(t):
    # decks print stop times to 7 digits, and a run must reach the stop it was given
    return float(f"{t:.6e}")


def first_after(t, v, level, after):
    times = measure.crossings(t, v, level, "rise")
    times = times[times > after]
    if times.size == 0:
        raise measure.MeasureError(f"no rising crossing of {level:.3f} V after {after:.3e} s")
    return float(times[0])


def slope_at(t, v, level, after):
    """Slope of the first rising crossing of level after a time, from the samples around it (V/s)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    tc = first_after(t, v, level, after)
    i = int(np.searchsorted(t, tc))
    lo, hi = max(i - 2, 0), min(i + 2, t.size - 1)
    fit = np.polyfit(t[lo:hi + 1] - tc, v[lo:hi + 1], 1)
    if not fit[0] > 0:
        raise measure.MeasureError("slope at the crossing is not positive")
    return float(fit[0])


def line_curve(current, codes, delays):
    """Delay at every code, interpolated against 1/I of the DAC through the transient codes.

    The stages are starved by a mirror of the DAC current alone, so the delay is a smooth
    function of that current, and the binary DAC's uneven steps carry over through it.
    """
    current = measure._vector(current, "DAC current", 2)
    codes = np.asarray(codes, int)
    delays = measure._vector(delays, "delays", 3)
    if codes.size != delays.size:
        raise measure.MeasureError(f"{codes.size} codes but {delays.size} delays")
    if codes.min() < 0 or codes.max() >= current.size or np.any(np.diff(codes) <= 0):
        raise measure.MeasureError("transient codes must rise inside the DAC sweep")
    x = 1.0 / current
    if np.any(np.diff(x) <= 0):
        raise measure.MeasureError("DAC current does not fall with every code")
    if np.any(np.diff(delays) <= 0):
        raise measure.MeasureError("transient delays do not rise with the code")
    return CubicSpline(x[codes], delays)(x)


def line_figures(curve):
    curve = measure._vector(curve, "curve", 2)
    steps = np.diff(curve)
    return {"range": float(curve[-1] - curve[0]), "step": float((curve[-1] - curve[0]) / (curve.size - 1)),
            "step_max": float(steps.max()), "step_min": float(steps.min()),
            "nonmonotonic": int(np.sum(steps <= 0))}


def measure_lines(bench, level):
    currents = dac_sweep(bench)
    coarse, fine, slopes = [], [], []
    # Each run's stop follows the last delay, scaled by the DAC current.
    estimate = 600e-12
    for i, code in enumerate(COARSE_CODES):
        if i:
            prev = COARSE_CODES[i - 1]
            estimate = coarse[-1] * currents["coarse"][prev] / currents["coarse"][code]
        coarse.append(coarse_run(bench, code, _rounded(EDGE_AT + 1.3 * estimate + 150e-12)))
    coarse_ps = line_curve(currents["coarse"], COARSE_CODES, np.array(coarse) * 1e12)
    t_c = EDGE_AT + coarse_ps[PARK_CODE] * 1e-12 + 60e-12
    # Each run pairs a low code on the top line with a high code on the bottom line.
    fine = {}
    for low, high in FINE_PAIRS:
        limit = 250e-12 if not fine else 1.3 * max(fine.values())
        t_c, delays, slopes_run = fine_run(bench, (low, high), _rounded(t_c + limit + 40e-12), level)
        fine[low], fine[high] = delays
        slopes += slopes_run
    fine = [fine[c] for c in FINE_CODES]
    fine_ps = line_curve(currents["fine"], FINE_CODES, np.array(fine) * 1e12)
    return {"coarse_ps": coarse_ps, "fine_ps": fine_ps, "coarse_points_ps": np.array(coarse) * 1e12,
            "fine_points_ps": np.array(fine) * 1e12, "slopes": np.array(slopes),
            "currents": currents}


# COMPARATOR NOISE

def balance_level(bench):
    """d level at which the input pair's gates dp and db are equal, clock low."""
    probes = ["xcm.dp", "xcm.db"]
    text = (bench.head("comparator balance") + f"Vd d 0 0\nVck clk 0 0\nXcm d clk q vdd 0 edge_cmp\n"
            f".control\ndc vd 0 {bench.vdd} 1m\nwrdata balance.dat {' '.join(f'v({p})' for p in probes)}\n"
            ".endc\n.end\n")
    data = bench.run("balance", text, None, probes)
    return level_where_equal(data["time"], data["xcm.dp"], data["xcm.db"])


def level_where_equal(x, a, b):
    diff = np.asarray(a, float) - np.asarray(b, float)
    where = measure.crossings(x, diff, 0.0, "rise")
    if where.size != 1:
        raise measure.MeasureError(f"dp and db meet {where.size} times over the sweep, not once")
    return float(where[0])


def noise_run(bench, level):
    """Input-referred noise density at the decision's bias point: clock high, d at the balance level."""
    # KLU breaks .noise, so this deck names the sparse solver.
    text = (bench.head("comparator noise") + f"Vd d 0 dc {level:.6f} ac 1\nVck clk 0 {{vdd}}\n"
            "Xcm d clk q vdd 0 edge_cmp\n.options sparse\n.control\nop\n"
            "print v(xcm.op) v(xcm.on) v(xcm.dp) v(xcm.db)\n"
            f"noise v(xcm.op, xcm.on) vd dec 40 {NOISE_FREQ[0]:g} {NOISE_FREQ[1]:g}\nsetplot noise1\n"
            "wrdata noise.dat onoise_spectrum inoise_spectrum\n.endc\n.end\n")
    data = bench.run("noise", text, None, ["onoise_spectrum", "inoise_spectrum"])
    log = (bench.workdir / "noise.log").read_text()
    if "KLU" in log:
        raise SimError("noise: ran with KLU, which breaks .noise")
    op = _printed(log, "v(xcm.op)")
    on = _printed(log, "v(xcm.on)")
    return data["time"], data["onoise_spectrum"], data["inoise_spectrum"], op - on


def _printed(log, name):
    m = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if m is None:
        raise SimError(f"noise: {name} not printed")
    return float(m.group(1))


def input_noise(freq, inoise, f_low, f_high):
    """rms input noise in V: the input-referred density integrated from f_low to f_high."""
    f = measure._increasing(freq, "frequency", 3)
    density = measure._vector(inoise, "inoise", 3)
    if f.size != density.size:
        raise measure.MeasureError("noise spectrum and frequencies differ in length")
    if np.any(density <= 0):
        raise measure.MeasureError("noise density not positive")
    f_low = measure._scalar(f_low, "f_low", positive=True)
    f_high = measure._scalar(f_high, "f_high", positive=True)
    if not f[0] <= f_low < f_high <= f[-1]:
        raise measure.MeasureError(f"band {f_low:.3g} to {f_high:.3g} Hz outside the sweep")
    # log-spaced points: integrate the power density in log f
    grid = np.geomspace(f_low, f_high, 400)
    power = np.exp(np.interp(np.log(grid), np.log(f), np.log(density ** 2)))
    return math.sqrt(np.trapezoid(power, grid))


def integration_time(t, clk, op, on, vdd, after=0.0):
    """Time from the clock's mid-rail crossing until the op/on common mode has fallen by a quarter
    of the supply, about where the cross-coupled PMOS turn on and regeneration takes over."""
    t = np.asarray(t, float)
    t_k = first_after(t, clk, vdd / 2, after)
    common = -0.5 * (np.asarray(op, float) + np.asarray(on, float))
    t_m = first_after(t, common, -0.75 * vdd, t_k)
    return t_m - t_k


def comparator_window(v_noise, slope):
    """rms window in ps: the input noise over the d slope at the balance level."""
    v_noise = measure._scalar(v_noise, "input noise", positive=True)
    slope = measure._scalar(slope, "slope", positive=True)
    return v_noise / slope * 1e12


# COMPARATOR OFFSET

def mismatch_cell(netlist, seed):
    """edge_cmp copied from the netlist with a seeded delvtrand on every device."""
    m = re.search(r"^\s*\.subckt\s+edge_cmp\b.*?^\s*\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    if m is None:
        raise SimError("edge_cmp not in the netlist")
    rng = np.random.default_rng(seed)
    out = []
    for ln in m.group(0).splitlines():
        s = ln.strip()
        if s.lower().startswith(".subckt"):
            ln = re.sub(r"edge_cmp", f"edge_cmp_s{seed}", ln, count=1, flags=re.I)
        elif s.lower().startswith(".ends"):
            ln = f".ends edge_cmp_s{seed}"
        elif s[:1].lower() == "n":
            body = re.split(r"\s\$\s|\s;", ln)[0]
            ln = f"{body} delvtrand={rng.normal(0.0, SIGMA_VT):.6f}"
        out.append(ln)
    return "\n".join(out) + "\n"


def offset_round(bench, cells, offsets_ps, tag):
    """One trial for each comparator: a clock cycle with d low, then d rising offset after the next
    clock edge. Each comparator has its own d and clock drivers."""
    vdd = bench.vdd
    parts, probes = [], []
    for i, (cell, off) in enumerate(zip(cells, offsets_ps)):
        t0 = TRIAL_AT + off * 1e-12
        parts.append(f"Vds{i} ds{i} 0 PWL(0 0 {t0:.6e} 0 {t0 + EDGE:.6e} {vdd})\n"
                     f"Rds{i} ds{i} dd{i} 100\nXda{i} dd{i} de{i} vdd 0 bench_inv\n"
                     f"Xdb{i} de{i} d{i} vdd 0 bench_inv\n"
                     f"Rck{i} cks ck{i} 100\nXka{i} ck{i} ce{i} vdd 0 bench_inv\n"
                     f"Xkb{i} ce{i} clk{i} vdd 0 bench_inv\n"
                     f"Xc{i} d{i} clk{i} q{i} vdd 0 {cell}\nXq{i} q{i} ql{i} vdd 0 bench_inv\n")
        probes += [f"d{i}", f"clk{i}", f"xc{i}.op", f"xc{i}.on", f"xc{i}.s", f"xc{i}.sb"]
        # the set-reset latch starts from a miss, as the first clock edge leaves it
        parts.append(f".nodeset v(xc{i}.s)=0 v(xc{i}.sb)={vdd}\n")
    clock = ["0 0"]
    for t in (CLK_AT, TRIAL_AT):
        clock += [f"{t:.6e} 0", f"{t + EDGE:.6e} {vdd}", f"{t + EDGE + CLK_HIGH:.6e} {vdd}",
                  f"{t + 2 * EDGE + CLK_HIGH:.6e} 0"]
    text = (bench.head(f"comparator trials, {tag}") + "".join(c for c in bench.cells_text) +
            f"Vck cks 0 PWL({' '.join(clock)})\n" + "".join(parts) +
            f".options method=trap\n.control\ntran {CMP_STEP} {CMP_STOP:.6e} 0 {CMP_STEP}\n"
            f"wrdata {tag}.dat {' '.join(f'v({p})' for p in probes)}\n.endc\n.end\n")
    data = bench.run(tag, text, CMP_STOP, probes)
    half = vdd / 2
    deltas, hits, t_int = [], [], []
    for i in range(len(cells)):
        t_d = first_after(data["time"], data[f"d{i}"], half, 0.0)
        t_k = first_after(data["time"], data[f"clk{i}"], half, TRIAL_AT)
        deltas.append((t_d - t_k) * 1e12)
        # s high is a hit
        hits.append(decision(data[f"xc{i}.sb"], data[f"xc{i}.s"], vdd))
        t_int.append(integration_time(data["time"], data[f"clk{i}"], data[f"xc{i}.op"],
                                      data[f"xc{i}.on"], vdd, after=TRIAL_AT))
    return np.array(deltas), np.array(hits), np.array(t_int)


def decision(op, on, vdd):
    """Hit when op ends below on (for the set-reset latch: sb below s).

    The sign at the end of the trial decides when the pair is resolved or still regenerating
    (its difference grew over the last tenth of the samples); otherwise it fails.
    """
    diff = measure._vector(op, "op", 10) - measure._vector(on, "on", 10)
    end, before = diff[-1], diff[-1 - diff.size // 10]
    resolved = abs(end) > 0.2 * vdd
    growing = abs(end) > RESOLVE_V and abs(end) > 1.5 * abs(before) and end * before > 0
    if not (resolved or growing):
        raise measure.MeasureError(f"sense amplifier unresolved at the end of the trial: op - on = {end:.3f} V")
    return 1 if end < 0 else 0


def flip_point(deltas, hits):
    """Offset (ps) midway between the latest hit and the earliest miss; hits must all come first."""
    d = measure._vector(deltas, "offsets", 2)
    h = np.asarray(hits)
    if h.shape != d.shape or not np.all(np.isin(h, (0, 1))):
        raise measure.MeasureError("hits must be 0 or 1, one for each offset")
    order = np.argsort(d, kind="stable")
    d, h = d[order], h[order]
    ones, zeros = np.nonzero(h == 1)[0], np.nonzero(h == 0)[0]
    if ones.size == 0 or zeros.size == 0:
        raise measure.MeasureError("decisions do not change over the offsets")
    if ones.max() > zeros.min():
        raise measure.MeasureError("decisions flip more than once over the offsets")
    return 0.5 * (d[ones.max()] + d[zeros.min()])


def offset_3sigma(flips):
    flips = measure._vector(flips, "flip points", 2)
    return 3.0 * float(np.std(flips, ddof=1))


def measure_offsets(bench, seeds=SEEDS):
    """Flip point of the nominal comparator and of each seed, by bisection in joint rounds."""
    names = ["edge_cmp"] + [f"edge_cmp_s{s}" for s in seeds]
    bench.cells_text = [mismatch_cell(bench.netlist, s) for s in seeds]
    lo = np.full(len(names), BRACKET_PS[0])
    hi = np.full(len(names), BRACKET_PS[1])
    trials = [[] for _ in names]
    # A flip outside the bracket leaves one decision only, which flip_point refuses.
    for r in range(ROUNDS):
        mid = 0.5 * (lo + hi)
        deltas, hits, t_int = offset_round(bench, names, mid, f"cmp_r{r}")
        for i in range(len(names)):
            trials[i].append((mid[i], deltas[i], hits[i]))
            if hits[i]:
                lo[i] = mid[i]
            else:
                hi[i] = mid[i]
    flips = []
    for i in range(len(names)):
        arr = np.array(trials[i])
        flips.append(flip_point(arr[:, 1], arr[:, 2]))
    flips = np.array(flips)
    return flips[0], flips[1:] - flips[0], t_int[0]


# FRONT END

def front_end(env, workdir=None, offsets=True):
    """Every front-end figure at env's corner."""
    cpu0 = spice_run.cpu_seconds()
    bench = Bench(env, workdir)
    level = balance_level(bench)
    lines = measure_lines(bench, level)
    freq, _, inoise, unbalance = noise_run(bench, level)
    # The latch's stable states sit hundreds of mV apart; a few mV is the balance point.
    if abs(unbalance) > UNBALANCE_V:
        raise SimError(f"noise: op and on differ by {unbalance * 1e3:.2f} mV, not at the balance point")
    if offsets:
        nominal, offs, t_int = measure_offsets(bench)
    else:
        bench.cells_text = []
        t_int = offset_round(bench, ["edge_cmp"], [0.5 * sum(BRACKET_PS)], "cmp_nominal")[2][0]

    # WINDOW
    # The sense amplifier integrates its input from the clock edge until its outputs' common
    # mode reaches mid-rail, so its noise bandwidth is 1/(2 T_int). The rms input noise over
    # that band, divided by the line's slope at the balance level, is the window.
    v_noise = input_noise(freq, inoise, 1.0 / COUNT_TIME, 1.0 / (2.0 * t_int))
    # the slowest edge, at the top code, gives the widest window
    slope = float(np.min(lines["slopes"]))
    coarse = line_figures(lines["coarse_ps"])
    fine = line_figures(lines["fine_ps"])
    out = {
        "coarse_ps": lines["coarse_ps"],
        "fine_top_ps": lines["fine_ps"],
        "fine_bot_ps": lines["fine_ps"].copy(),
        "delay_step_ps": fine["step"],
        "comparator_window_ps": comparator_window(v_noise, slope),
        "comparator_noise_uv": v_noise * 1e6,
        "integration_time_ps": t_int * 1e12,
        "balance_level_v": level,
        "d_slope_v_per_ps": slope * 1e-12,
        "coarse_range_ps": coarse["range"],
        "coarse_step_ps": coarse["step"],
        "coarse_step_max_ps": coarse["step_max"],
        "coarse_step_min_ps": coarse["step_min"],
        "coarse_nonmonotonic": coarse["nonmonotonic"],
        "fine_range_ps": fine["range"],
        "fine_step_max_ps": fine["step_max"],
        "fine_step_min_ps": fine["step_min"],
        "fine_nonmonotonic": fine["nonmonotonic"],
        "coarse_points_ps": lines["coarse_points_ps"],
        "fine_points_ps": lines["fine_points_ps"],
    }
    if offsets:
        out["comparator_flip_nominal_ps"] = float(nominal)
        out["comparator_offsets_ps"] = offs
        out["comparator_offset_ps"] = offset_3sigma(offs)
    out["cpu_s"] = spice_run.cpu_seconds() - cpu0
    return out


def main():
    try:
        env = spice_run.environment()
        fe = front_end(env, offsets="--no-offset" not in sys.argv[1:])
    except (SimError, measure.MeasureError) as err:
        print(f"frontend: {err}", file=sys.stderr)
        return 1
    for key, value in fe.items():
        if np.ndim(value) == 0:
            print(f"{key} = {value:.5g}")
    print("coarse delay against code (ps): " + ", ".join(f"{v:.2f}" for v in fe["coarse_ps"]))
    print("fine delay against code (ps): " + ", ".join(f"{v:.3f}" for v in fe["fine_top_ps"]))
    if "comparator_offsets_ps" in fe:
        print("comparator offsets (ps): " + ", ".join(f"{v:.3f}" for v in fe["comparator_offsets_ps"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
