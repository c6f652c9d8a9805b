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

ROOT = Path(__file__).resolve().parent.parent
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
# At the default trtol of 7 the coarse line's delay at one code moved by up to 1.6 ps between
# decks that differed only in the fine codes, as the truncation error picked other steps; at 1
# it holds within 0.03 ps of a run at reltol 1e-4.
LINE_TRTOL = 1
DWELL = 22e-9  # vbn settles with a 3 to 4 ns time constant after a code change kicks it by 8 mV
SAMPLE_GAP = 4e-9
SETTLE_V = 50e-6  # largest extrapolated correction, a fifth of the smallest fine step in vbn
STILL_V = 0.3e-6  # a drop that moves less over 4 ns counts as settled
DAC_STEP = "1n"

# CLOCK OUTPUT
# clk_out at 4 GHz, the top of the range, gives the shortest d cycle before each decision.
OUT_PERIOD = 250e-12
OUT_EDGE = 50e-12  # ring phase edges into d2s, a fifth of the period
OUT_CYCLES = 6
OUT_LOAD = "20f"  # clock tree root and wire, as in the core deck
SLOPE_AGREE = 0.25  # the trial's d driver against d2s on its load

# COMPARATOR
# In the core each edge_cmp is clocked by its fine line's output and takes clk_out as d, so
# q high means clk_out was high at the delayed edge. A flip is t(d) - t(clk) at the pins,
# mid-rail: q is high below it and low above it. The logic inverts q into a hit, so a hit
# needs the output edge later than the delayed reference by the flip, which adds to the
# line's delay as the monitor model's offsets do.
SEEDS = range(1, 11)
SIGMA_VT = 0.015
# Fine codes whose line-output edges clock the trials: the slowest and the fastest.
CLOCK_CODES = (127, 0)
# The reference clock is low for 2 ns before each decision, so precharge is complete and the
# trials start from the operating point with clk low. d toggles as clk_out does before the edge.
D_HISTORY = 1  # clk_out cycles before the decisive rise
LEAD = 60e-12  # from the operating point to d's first fall
CMP_AFTER = 200e-12  # past clk_out's fall, which ends a hang of the sense amplifier near the flip
CMP_STEP = "1p"
WIDE_PS = (-16.0, 16.0)  # nominal flip searched at the pins, both clock codes
WIDE_ROUNDS = 7  # 32 ps halved seven times: 0.25 ps
NARROW_PS = 2.0  # every comparator searched within this of its code's nominal
# 4 ps halved four times: 0.25 ps. A fifth round cost 30 CPU s at ss and moved the 3 sigma at
# tt by 0.07 ps.
ROUNDS = 4
BEYOND_PS = 8.0  # a seed outside the narrow bracket is searched again over this, on its side
BEYOND_ROUNDS = 5  # 0.25 ps
RESOLVE_V = 5e-3
# A trial still balanced at its end sat within the sense amplifier's metastable window of the
# flip (seen at ss with the wire loads doubled), so the bench takes it as the flip, not a failure.
HANG = -1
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
        # A netlist without d2s or div2 sends the clk_out deck to the repository's blocks;
        # out_from_netlist says which served.
        self.out_from_netlist = all(_defines(self.netlist, b) for b in ("d2s", "div2"))
        self.out_blocks = None
        if not self.out_from_netlist:
            text = "".join((ROOT / "spice" / f"{b}.sp").read_text() for b in ("d2s", "div2"))
            if not all(_defines(text, b) for b in ("d2s", "div2")):
                raise SimError("front end: d2s or div2 not found")
            self.out_blocks = self.workdir / "out_blocks.sp"
            self.out_blocks.write_text(text)
        self.level = None
        self.clock_ramps = {}
        self.cells_text = []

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

# Drivers and loads of the comparator trials, copies of the devices they stand for.
TRIAL_CELLS = """.subckt out_stage a y vdd vss
Np y a vdd vdd pmos_lvt nfin=5 l=20n $ d2s second stage
Nn y a vss vss nmos_lvt nfin=4 l=20n
.ends out_stage
.subckt out_driver a y vdd vss
Np y a vdd vdd pmos_lvt nfin=14 l=20n $ d2s output driver
Nn y a vss vss nmos_lvt nfin=12 l=20n
.ends out_driver
.subckt div2_gates a y vdd vss
Np y a vdd vdd pmos_lvt nfin=6 l=20n $ div2 clock gates: 4 + 2 fins
Nn y a vss vss nmos_lvt nfin=6 l=20n $ 3 + 3 fins
.ends div2_gates
.subckt cmp_input a y vdd vss
Np y a vdd vdd pmos_slvt nfin=4 l=20n $ the other comparator's input buffer
Nn y a vss vss nmos_slvt nfin=4 l=20n
.ends cmp_input
.subckt line_out a y vdd vss
Np y a vdd vdd pmos_slvt nfin=2 l=20n $ vcdl output buffer
Nn y a vss vss nmos_slvt nfin=2 l=20n
.ends line_out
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
            f".options method=trap trtol={LINE_TRTOL}\n"
            f".control\ntran {LINE_STEP} {stop:.6e} 0 {LINE_STEP}\n"
            f"wrdata {name}.dat {' '.join(f'v({p})' for p in probes)}\n.endc\n.end\n")
    data = bench.run(name, text, stop, probes)
    half = bench.vdd / 2
    return first_after(data["time"], data["cout"], half, EDGE_AT) - \
        first_after(data["time"], data["ref"], half, EDGE_AT)


def fine_run(bench, codes, stop):
    """Fine delays of the top and bottom lines at two codes, dref to each comparator's clock,
    and the ramp time of the falling edge at the output buffer's gate (a2). Both lines hang on
    the coarse line as in the core."""
    top, bottom = codes
    fbits = " ".join(f"f{k}" for k in range(BITS))
    pbits = " ".join(f"p{k}" for k in range(BITS))
    cbits = " ".join(f"c{k}" for k in range(BITS))
    probes = ["cout", "dtop", "dbot", "xft.a2", "xfb.a2"]
    name = f"fine_f{top}_f{bottom}"
    # The coarse line at mid code gives the fine lines their input edge; the fine range is 1%
    # longer behind the sharper edge of code 0.
    text = (bench.head(f"fine lines, codes {top} and {bottom}") + bench.reference() +
            bench.bits("c", PARK_CODE) + bench.bits("f", top) + bench.bits("p", bottom) +
            f"Xcd ref {cbits} cout vdd 0 coarse_dly\n"
            f"Xft cout {fbits} dtop vdd 0 vcdl\nXfb cout {pbits} dbot vdd 0 vcdl\n"
            "Vdq dq 0 0\nXct dq dtop qtop vdd 0 edge_cmp\nXcb dq dbot qbot vdd 0 edge_cmp\n"
            f".options method=trap trtol={LINE_TRTOL}\n"
            f".control\ntran {LINE_STEP} {stop:.6e} 0 {LINE_STEP}\n"
            f"wrdata {name}.dat {' '.join(f'v({p})' for p in probes)}\n.endc\n.end\n")
    data = bench.run(name, text, stop, probes)
    t_c = first_after(data["time"], data["cout"], bench.vdd / 2, EDGE_AT)
    delays, ramps, slopes = [], [], []
    for out, gate in (("dtop", "xft.a2"), ("dbot", "xfb.a2")):
        delays.append(first_after(data["time"], data[out], bench.vdd / 2, t_c) - t_c)
        ramps.append(fall_ramp(data["time"], data[gate], bench.vdd, t_c))
        slopes.append(slope_at(data["time"], data[out], bench.vdd / 2, t_c))
    return t_c, delays, (ramps, slopes)


def fall_ramp(t, v, vdd, after):
    """Full-swing ramp time of the first falling edge after a time, from its 80 to 20 % fall."""
    t80 = measure.crossings(t, v, 0.8 * vdd, "fall")
    t20 = measure.crossings(t, v, 0.2 * vdd, "fall")
    t80, t20 = t80[t80 > after], t20[t20 > after]
    if t80.size == 0 or t20.size == 0 or t20[0] <= t80[0]:
        raise measure.MeasureError(f"no falling edge after {after:.3e} s")
    return float((t20[0] - t80[0]) / 0.6)


# CLOCK OUTPUT EDGE

def out_edge(bench, level):
    """Slowest rising slope of clk_out at level (V/s), from d2s on its core load: 20 fF, div2 and
    two comparator inputs. The ring phases are trapezoids through 100 ohm, starting at mid-rail
    so that the coupled swing is centred on the inverters' trip point from the first edge."""
    vdd = bench.vdd
    half = OUT_PERIOD / 2
    p3, n3 = [f"0 {vdd / 2:g}"], [f"0 {vdd / 2:g}"]
    for k in range(2 * OUT_CYCLES):
        t = 20e-12 + k * half
        high = k % 2 == 0
        old = vdd / 2 if k == 0 else (0 if high else vdd)
        new = vdd if high else 0
        p3 += [f"{t:.6e} {old:g}", f"{t + OUT_EDGE:.6e} {new:g}"]
        n3 += [f"{t:.6e} {vdd - old:g}", f"{t + OUT_EDGE:.6e} {vdd - new:g}"]
    stop = _rounded(20e-12 + OUT_CYCLES * OUT_PERIOD)
    include = f".include {bench.out_blocks}\n" if bench.out_blocks else ""
    text = (bench.head("clk_out edge") + include +
            f"Vp sp 0 PWL({' '.join(p3)})\nRp sp p3 100\nVn sn 0 PWL({' '.join(n3)})\nRn sn n3 100\n"
            "Cwp p3 0 {cwire}\nCwn n3 0 {cwire}\nVen en 0 {vdd}\nVrs rst 0 0\nVk k 0 0\n"
            "Xd2s p3 n3 clk_out en vdd 0 d2s\n"
            f"Cl clk_out 0 {{{OUT_LOAD}*cscale}}\n"
            "Xdiv clk_out rst half vdd 0 div2\nXh half hl vdd 0 bench_inv\nCwh hl 0 {cwire}\n"
            "Xc1 clk_out k q1 vdd 0 edge_cmp\nXc2 clk_out k q2 vdd 0 edge_cmp\n"
            f".options method=trap\n.control\ntran {LINE_STEP} {stop:.6e} 0 {LINE_STEP}\n"
            "wrdata out_edge.dat v(clk_out)\n.endc\n.end\n")
    data = bench.run("out_edge", text, stop, ["clk_out"])
    return rising_slopes(data["time"], data["clk_out"], level, 2 * OUT_PERIOD)


def rising_slopes(t, v, level, after):
    """Slope at every rising crossing of level after a time (V/s); fails with fewer than two."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    times = measure.crossings(t, v, level, "rise")
    times = times[times > after]
    if times.size < 2:
        raise measure.MeasureError(f"{times.size} rising edges after {after:.3e} s, two needed")
    return np.array([slope_at(t, v, level, tc - 1e-15) for tc in times])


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


def measure_lines(bench):
    currents = dac_sweep(bench)
    coarse = []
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
    fine, ramps, slopes = {}, {}, {}
    for low, high in FINE_PAIRS:
        limit = 250e-12 if not fine else 1.3 * max(fine.values())
        t_c, delays, (ramps_run, slopes_run) = fine_run(bench, (low, high), _rounded(t_c + limit + 40e-12))
        fine[low], fine[high] = delays
        ramps[low], ramps[high] = ramps_run
        slopes[low], slopes[high] = slopes_run
    fine = [fine[c] for c in FINE_CODES]
    fine_ps = line_curve(currents["fine"], FINE_CODES, np.array(fine) * 1e12)
    return {"coarse_ps": coarse_ps, "fine_ps": fine_ps, "coarse_points_ps": np.array(coarse) * 1e12,
            "fine_points_ps": np.array(fine) * 1e12, "ramps": ramps, "line_slopes": slopes,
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


def d_edges(rise, history=D_HISTORY, period=OUT_PERIOD):
    """Source edges of a clk_out-like d around its decisive rise: (start time, level after)."""
    if history < 1:
        raise ValueError("d starts high, so at least one cycle comes before the rise")
    edges = []
    for k in range(history, 0, -1):
        edges += [(rise - k * period + period / 2, 0), (rise - (k - 1) * period, 1)]
    edges.append((rise + period / 2, 0))
    return edges


def offset_round(bench, cells, offsets_ps, tag, history=D_HISTORY, prior=1):
    """One trial for each (comparator, clock code): d toggles as clk_out from high, and rises at
    its source offset from the clock edge; each comparator has its own d and clock drivers."""
    vdd = bench.vdd
    trial_at = LEAD + (history - 0.5) * OUT_PERIOD
    parts, probes = [], []
    for i, ((cell, code), off) in enumerate(zip(cells, offsets_ps)):
        rise = trial_at + off * 1e-12 - EDGE / 2
        pts = [f"0 {vdd}"]
        level = vdd
        for t, new in d_edges(rise, history, OUT_PERIOD):
            pts += [f"{t:.6e} {level:g}", f"{t + EDGE:.6e} {new * vdd:g}"]
            level = new * vdd
        ramp = bench.clock_ramps[code]
        clock = (f"0 {vdd} {trial_at - ramp / 2:.6e} {vdd} {trial_at + ramp / 2:.6e} 0")
        parts.append(f"Vds{i} ds{i} 0 PWL({' '.join(pts)})\nRds{i} ds{i} dd{i} 100\n"
                     f"Xda{i} dd{i} de{i} vdd 0 out_stage\nXdb{i} de{i} d{i} vdd 0 out_driver\n"
                     f"Cdl{i} d{i} 0 {{{OUT_LOAD}*cscale}}\nXdv{i} d{i} dv{i} vdd 0 div2_gates\n"
                     f"Xdo{i} d{i} do{i} vdd 0 cmp_input\n"
                     f"Vks{i} ks{i} 0 PWL({clock})\nRks{i} ks{i} kg{i} 100\n"
                     f"Xko{i} kg{i} clk{i} vdd 0 line_out\n"
                     f"Xc{i} d{i} clk{i} q{i} vdd 0 {cell}\nXq{i} q{i} ql{i} vdd 0 bench_inv\n"
                     + "".join(f"Cw{n}{i} {n}{i} 0 {{cwire}}\n"
                               for n in ("dd", "de", "d", "dv", "do", "kg", "clk", "ql")))
        probes += [f"d{i}", f"clk{i}", f"xc{i}.op", f"xc{i}.on", f"xc{i}.s", f"xc{i}.sb"]
        # The set-reset latch starts from the previous decision, q high unless prior is 0. A
        # nodeset left it at its metastable point (s and sb near 0.3 V), so .ic holds it.
        parts.append(f".ic v(xc{i}.s)={prior * vdd:g} v(xc{i}.sb)={(1 - prior) * vdd:g}\n")
    stop = _rounded(trial_at + CMP_AFTER)
    text = (bench.head(f"comparator trials, {tag}") + TRIAL_CELLS + "".join(bench.cells_text) +
            "".join(parts) +
            f".options method=trap\n.control\ntran {CMP_STEP} {stop:.6e} 0 {CMP_STEP}\n"
            f"wrdata {tag}.dat {' '.join(f'v({p})' for p in probes)}\n.endc\n.end\n")
    data = bench.run(tag, text, stop, probes)
    half = vdd / 2
    deltas, highs, t_int, slopes, clock_slopes = [], [], [], [], []
    after = trial_at - 0.5 * OUT_PERIOD
    for i in range(len(cells)):
        t_k = first_after(data["time"], data[f"clk{i}"], half, 0.0)
        t_d = first_after(data["time"], data[f"d{i}"], half, after)
        deltas.append((t_d - t_k) * 1e12)
        highs.append(decision(data[f"xc{i}.sb"], data[f"xc{i}.s"], vdd, hang=True))
        t_int.append(integration_time(data["time"], data[f"clk{i}"], data[f"xc{i}.op"],
                                      data[f"xc{i}.on"], vdd))
        slopes.append(slope_at(data["time"], data[f"d{i}"], bench.level, after))
        clock_slopes.append(slope_at(data["time"], data[f"clk{i}"], half, 0.0))
    return np.array(deltas), np.array(highs), np.array(t_int), np.array(slopes), np.array(clock_slopes)


def trial_round(bench, cells, offsets_ps, tag, history=D_HISTORY):
    """offset_round with one deck a comparator: a joint deck steps every comparator at the
    pace of the slowest to resolve, which cost three times the CPU at tt."""
    parts = [offset_round(bench, [cell], [off], f"{tag}_{i}", history)
             for i, (cell, off) in enumerate(zip(cells, offsets_ps))]
    return tuple(np.concatenate([p[k] for p in parts]) for k in range(len(parts[0])))


def decision(op, on, vdd, hang=False):
    """1 when op ends below on (for the set-reset latch: sb below s, q high), else 0.

    The sign at the end of the trial decides when the pair is resolved or still regenerating
    (its difference grew over the last tenth of the samples). A pair that is neither fails,
    unless hang is set: then it returns HANG, a trial that sat on the flip.
    """
    diff = measure._vector(op, "op", 10) - measure._vector(on, "on", 10)
    end, before = diff[-1], diff[-1 - diff.size // 10]
    resolved = abs(end) > 0.2 * vdd
    growing = abs(end) > RESOLVE_V and abs(end) > 1.5 * abs(before) and end * before > 0
    if not (resolved or growing):
        if hang:
            return HANG
        raise measure.MeasureError(f"pair unresolved at the end of the trial: difference {end:.3f} V")
    return 1 if end < 0 else 0


def flip_point(deltas, highs):
    """Offset (ps) midway between the latest q high and the earliest q low; q high must all
    come first, at the earlier d edges. Trials that hung (HANG) sat on the flip, which is then
    their mean, between every q high and every q low."""
    d = measure._vector(deltas, "offsets", 2)
    h = np.asarray(highs)
    if h.shape != d.shape or not np.all(np.isin(h, (0, 1, HANG))):
        raise measure.MeasureError("decisions must be 0, 1 or HANG, one for each offset")
    order = np.argsort(d, kind="stable")
    d, h = d[order], h[order]
    ones, zeros = np.nonzero(h == 1)[0], np.nonzero(h == 0)[0]
    hung = np.nonzero(h == HANG)[0]
    if hung.size:
        if (ones.size and ones.max() > hung.min()) or (zeros.size and zeros.min() < hung.max()):
            raise measure.MeasureError("a hung trial lies outside the bracket of its decisions")
        return float(np.mean(d[hung]))
    if ones.size == 0 or zeros.size == 0:
        raise measure.MeasureError("decisions do not change over the offsets")
    if ones.max() > zeros.min():
        raise measure.MeasureError("decisions flip more than once over the offsets")
    return 0.5 * (d[ones.max()] + d[zeros.min()])


def offset_3sigma(flips):
    flips = measure._vector(flips, "flip points", 2)
    return 3.0 * float(np.std(flips, ddof=1))


def bisect(bench, cells, centre_ps, half_ps, rounds, skew, tag, history, trials):
    """Joint bisection of each cell's flip over pin offsets centre +- half; trials gathers
    (pin offset, q high) for each cell."""
    lo = np.asarray(centre_ps, float) - half_ps
    hi = np.asarray(centre_ps, float) + half_ps
    shift = np.array([skew[code] for _, code in cells])
    result = None
    for r in range(rounds):
        mid = 0.5 * (lo + hi)
        result = trial_round(bench, cells, mid - shift, f"{tag}_r{r}", history)
        deltas, highs = result[0], result[1]
        for i, cell in enumerate(cells):
            trials.setdefault(cell, []).append((deltas[i], highs[i]))
            # hung: the trial sat on the flip, so the bracket closes there
            if highs[i] == HANG:
                lo[i] = hi[i] = mid[i]
            # q high: d rose early enough, so the flip lies later
            elif highs[i]:
                lo[i] = mid[i]
            else:
                hi[i] = mid[i]
    return result


def measure_offsets(bench, seeds=SEEDS, history=D_HISTORY, codes=CLOCK_CODES):
    """Nominal flip at each clock code, and each seed's flip less the nominal at that code.

    A trial at source offset zero gives each code's skew between source and pin offsets. The
    nominal flip is bisected over a wide bracket, then every comparator over a narrow one around
    it, and a seed outside that once more on its side; each flip is midway between the latest
    q high and the earliest q low."""
    bench.cells_text = [mismatch_cell(bench.netlist, s) for s in seeds]
    nominal = [("edge_cmp", code) for code in codes]
    trials = {}
    first = trial_round(bench, nominal, np.zeros(len(codes)), "cmp_skew", history)
    skew = {code: first[0][i] for i, code in enumerate(codes)}
    for i, cell in enumerate(nominal):
        trials.setdefault(cell, []).append((first[0][i], first[1][i]))
    slopes = list(first[3])
    clock_slopes = {code: first[4][i] for i, code in enumerate(codes)}
    bisect(bench, nominal, np.full(len(codes), 0.5 * sum(WIDE_PS)), 0.5 * (WIDE_PS[1] - WIDE_PS[0]),
           WIDE_ROUNDS, skew, "cmp_wide", history, trials)
    centre = {code: flip_of(trials[("edge_cmp", code)]) for code in codes}
    cells = nominal + [(f"edge_cmp_s{s}", code) for code in codes for s in seeds]
    last = bisect(bench, cells, [centre[code] for _, code in cells], NARROW_PS, ROUNDS, skew,
                  "cmp", history, trials)
    # All q high puts the flip above the bracket, all q low below it.
    beyond = [cell for cell in cells if len({h for _, h in trials[cell]}) == 1
              and trials[cell][0][1] != HANG]
    if beyond:
        side = [1 if trials[cell][0][1] else -1 for cell in beyond]
        bisect(bench, beyond, [centre[code] + k * (NARROW_PS + BEYOND_PS / 2)
                               for (_, code), k in zip(beyond, side)],
               BEYOND_PS / 2, BEYOND_ROUNDS, skew, "cmp_beyond", history, trials)
    slopes += list(last[3])
    out = {}
    for i, code in enumerate(codes):
        flip = flip_of(trials[("edge_cmp", code)])
        offs = np.array([flip_of(trials[(f"edge_cmp_s{s}", code)]) for s in seeds]) - flip
        out[code] = {"flip": flip, "offsets": offs, "t_int": float(last[2][i]),
                     "clock_slope": float(clock_slopes[code])}
    return out, float(np.min(slopes))


def offset_figures(per_code, codes=CLOCK_CODES):
    """Flips and 3 sigma offsets of the slow and fast clock codes; the code with the larger
    spread gives comparator_offset_ps and the seeds' offsets."""
    slow, fast = codes
    sigma = {c: offset_3sigma(per_code[c]["offsets"]) for c in codes}
    worst = slow if sigma[slow] >= sigma[fast] else fast
    return {"comparator_flip_slow_ps": float(per_code[slow]["flip"]),
            "comparator_flip_fast_ps": float(per_code[fast]["flip"]),
            "comparator_flip_nominal_ps": float(per_code[worst]["flip"]),
            "comparator_offset_slow_ps": sigma[slow],
            "comparator_offset_fast_ps": sigma[fast],
            "comparator_offset_ps": sigma[worst],
            "comparator_offset_code": worst,
            "comparator_offsets_ps": np.asarray(per_code[worst]["offsets"], float),
            "comparator_offsets_slow_ps": np.asarray(per_code[slow]["offsets"], float),
            "comparator_offsets_fast_ps": np.asarray(per_code[fast]["offsets"], float)}


def flip_of(trials):
    arr = np.array(trials, float)
    return flip_point(arr[:, 0], arr[:, 1])


# FRONT END

def front_end(env, workdir=None, offsets=True):
    """Every front-end figure at env's corner."""
    cpu0 = spice_run.cpu_seconds()
    bench = Bench(env, workdir)
    level = balance_level(bench)
    bench.level = level
    lines = measure_lines(bench)
    bench.clock_ramps = {code: lines["ramps"][code] for code in CLOCK_CODES}
    out_slopes = out_edge(bench, level)
    freq, _, inoise, unbalance = noise_run(bench, level)
    # The latch's stable states sit hundreds of mV apart; a few mV is the balance point.
    if abs(unbalance) > UNBALANCE_V:
        raise SimError(f"noise: op and on differ by {unbalance * 1e3:.2f} mV, not at the balance point")
    if offsets:
        per_code, trial_slope = measure_offsets(bench)
    else:
        bench.cells_text = []
        nominal = [("edge_cmp", code) for code in CLOCK_CODES]
        first = trial_round(bench, nominal, np.zeros(len(CLOCK_CODES)), "cmp_nominal")
        per_code = {code: {"t_int": float(first[2][i]), "clock_slope": float(first[4][i])}
                    for i, code in enumerate(CLOCK_CODES)}
        trial_slope = float(np.min(first[3]))

    # WINDOW
    # The sense amplifier integrates its input from the clock edge until its outputs' common
    # mode has fallen by a quarter of the supply, so its noise bandwidth is 1/(2 T_int). The
    # rms input noise over that band, divided by clk_out's slowest slope at the balance level,
    # is the window; the shorter T_int of the two clock codes gives the wider band.
    t_int = min(v["t_int"] for v in per_code.values())
    v_noise = input_noise(freq, inoise, 1.0 / COUNT_TIME, 1.0 / (2.0 * t_int))
    slope = float(np.min(out_slopes))
    coarse = line_figures(lines["coarse_ps"])
    fine = line_figures(lines["fine_ps"])
    out = {
        "coarse_ps": lines["coarse_ps"],
        "fine_top_ps": lines["fine_ps"],
        # The two fine lines are one subcircuit with equal loads and no mismatch in the kit's
        # models, so the bottom line's curve is the top line's.
        "fine_bot_ps": lines["fine_ps"].copy(),
        "delay_step_ps": fine["step"],
        "comparator_window_ps": comparator_window(v_noise, slope),
        "comparator_noise_uv": v_noise * 1e6,
        "integration_time_ps": t_int * 1e12,
        "balance_level_v": level,
        "d_slope_v_per_ps": slope * 1e-12,
        "d2s_from_netlist": int(bench.out_from_netlist),
        "trial_d_slope_v_per_ps": trial_slope * 1e-12,
        "clock_ramp_slow_ps": bench.clock_ramps[CLOCK_CODES[0]] * 1e12,
        "clock_ramp_fast_ps": bench.clock_ramps[CLOCK_CODES[1]] * 1e12,
        "line_slope_slow_v_per_ps": lines["line_slopes"][CLOCK_CODES[0]] * 1e-12,
        "trial_clock_slope_slow_v_per_ps": per_code[CLOCK_CODES[0]]["clock_slope"] * 1e-12,
        "line_slope_fast_v_per_ps": lines["line_slopes"][CLOCK_CODES[1]] * 1e-12,
        "trial_clock_slope_fast_v_per_ps": per_code[CLOCK_CODES[1]]["clock_slope"] * 1e-12,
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
    if abs(trial_slope / slope - 1) > SLOPE_AGREE:
        raise SimError(f"trial d slope {trial_slope * 1e-12:.4f} V/ps is not clk_out's "
                       f"{slope * 1e-12:.4f} V/ps")
    if offsets:
        out.update(offset_figures(per_code))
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
    for key in ("comparator_offsets_slow_ps", "comparator_offsets_fast_ps"):
        if key in fe:
            print(f"{key[:-3]} (ps): " + ", ".join(f"{v:.3f}" for v in fe[key]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
