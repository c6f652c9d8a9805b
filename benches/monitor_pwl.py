import math
import sys
from pathlib import Path

import numpy as np
from scipy.special import ndtr, ndtri

sys.path.insert(0, str(Path(__file__).resolve().parent))
import frontend  # noqa: E402
import measure  # noqa: E402
import spice_run  # noqa: E402
from spice_run import SimError  # noqa: E402

# EDGES
# Python writes every clk_out edge from a fixed seed: clk_out toggles at 4 GHz and each edge is
# moved by its own Gaussian offset. The comparators decide every DECISION_CYCLES output periods,
# a virtual reference cycle shorter than the monitor's 4 ns, which would add quiet time to
# every decision.
JITTERS_PS = (3.0, 8.0)
EDGES = 100  # decisions counted at each code
SEED = 1
REF_START = 100e-12
OUT_PERIOD = frontend.OUT_PERIOD
EDGE = frontend.EDGE
LEAD_CYCLES = 2  # decisions from the operating point, not counted
# q shows a decision two clock edges later, so the run ends three cycles after the last.
TAIL_CYCLES = 3

# CODES
# The coarse line sits at a transient point of its curve, so its delay is measured, not
# interpolated. clk_out is placed so that fine code 64 would see half hits, and each line steps
# over its end of the dead zone (hit fraction 1 - M/N for the top line, M/N for the bottom
# line) at these multiples of the total spread from that end.
COARSE_CODE = 48
CENTRE_CODE = 64
MON_N, MON_M = 4096, 200
END_STEPS = (-0.5, 0.5)

# JUDGEMENT
# A prediction of under one hit or one miss in n decisions is taken as one, so that a single
# stray decision where the model sees none reads as about one standard deviation, not as many.
CLIP_COUNT = 1.0
STEP = frontend.LINE_STEP
RESOLVED = 0.3  # q within this share of the supply from mid-rail at a sample is no decision


class PwlError(ValueError):
    """A PWL input or judgement that the bench refuses."""


# PWL WRITER

def gaussian_offsets(n, sigma_ps, seed):
    """n fixed-seed Gaussian edge offsets in ps."""
    if n < 1 or not sigma_ps > 0:
        raise PwlError("at least one edge and a positive sigma are needed")
    return np.random.default_rng(seed).normal(0.0, sigma_ps, n)


def pwl_points(edges, vdd, edge=EDGE, start=1):
    """PWL corners of a source that ramps over edge at each (start time, level); times must leave
    room for each ramp."""
    level = start * vdd
    points = [(0.0, level)]
    for t, new in edges:
        if new not in (0, 1):
            raise PwlError(f"level {new!r} is not 0 or 1")
        points += [(t, level), (t + edge, new * vdd)]
        level = new * vdd
    times = np.array([p[0] for p in points])
    if np.any(np.diff(times) <= 0):
        bad = int(np.nonzero(np.diff(times) <= 0)[0][0])
        raise PwlError(f"PWL time not strictly increasing at {times[bad + 1]:.6e} s")
    return points


def pwl_text(points):
    return " ".join(f"{t:.7e} {v:.6g}" for t, v in points)


# JUDGEMENT

def binomial_sigma(hits, n, p):
    """|k - n p| in binomial standard deviations, p clipped to [1/n, 1 - 1/n] (CLIP_COUNT)."""
    if isinstance(n, bool) or int(n) != n or n < 1:
        raise PwlError(f"n must be a positive count, got {n!r}")
    if isinstance(hits, bool) or int(hits) != hits or not 0 <= hits <= n:
        raise PwlError(f"hits must be a count from 0 to {n}, got {hits!r}")
    if not (isinstance(p, (int, float, np.floating)) and math.isfinite(p) and 0 <= p <= 1):
        raise PwlError(f"p must be a probability, got {p!r}")
    low = CLIP_COUNT / n
    p = min(max(p, low), 1 - low)
    return abs(hits - n * p) / math.sqrt(n * p * (1 - p))


def worst(rows):
    """The row with the largest deviation."""
    if not rows:
        raise PwlError("no code was judged")
    return max(rows, key=lambda row: row["sigma"])


def hit_probability(margin_ps, jitter_ps, window_ps):
    """The monitor model's hit probability for a margin of output edge over delayed reference."""
    spread = math.hypot(jitter_ps, window_ps)
    return float(ndtr(margin_ps / spread))


def end_codes(fine_ps, centre, spread_ps, z_end, steps=END_STEPS):
    """Top and bottom fine codes whose margins from the centre code's delay lie at
    +-(z_end + step) x spread: the top line on the high-hit side, the bottom on the low."""
    fine_ps = measure._vector(fine_ps, "fine curve", 2)
    pairs = []
    for step in steps:
        reach = (z_end + step) * spread_ps
        top = int(np.argmin(np.abs(fine_ps - (fine_ps[centre] - reach))))
        bottom = int(np.argmin(np.abs(fine_ps - (fine_ps[centre] + reach))))
        if top in (0, fine_ps.size - 1) or bottom in (0, fine_ps.size - 1):
            raise PwlError(f"a code {reach:.1f} ps from code {centre} lies at the fine line's end")
        pairs.append((top, bottom))
    return pairs


# WAVEFORMS

def sample(t, v, times):
    t = measure._increasing(t, "time")
    v = measure._vector(v, "signal")
    times = np.asarray(times, float)
    if times.min() < t[0] or times.max() > t[-1]:
        raise measure.MeasureError("a sample time lies outside the run")
    return np.interp(times, t, v)


def decisions(t, q, times, vdd):
    """Hits from q sampled at the given times: q low is a hit (the logic inverts q). A sample
    near mid-rail fails."""
    values = sample(t, q, times)
    if np.any(np.abs(values - vdd / 2) < RESOLVED * vdd):
        bad = int(np.argmax(np.abs(values - vdd / 2) < RESOLVED * vdd))
        raise measure.MeasureError(f"q at {values[bad]:.3f} V at {times[bad]:.4e} s, no decision")
    return values < vdd / 2


def rising_near(t, v, level, nominal, reach):
    """The rising crossing of level within reach of each nominal time; exactly one each."""
    edges = measure.crossings(t, v, level, "rise")
    out = []
    for when in np.asarray(nominal, float):
        near = edges[np.abs(edges - when) < reach]
        if near.size != 1:
            raise measure.MeasureError(f"{near.size} rising crossings within {reach * 1e12:.0f} ps "
                                       f"of {when:.4e} s, one expected")
        out.append(near[0])
    return np.array(out)


# LINE RUN
# The monitor's own chain from one reference edge, as the front end's line runs start: refbuf,
# the coarse line, both fine lines and both comparators on clk_out, at the front end's step.
# It gives each line's delay at its code and the shape of its output edge, and the clk_out
# driver's delay from one source edge after the decisions.
LINE_AFTER = 150e-12
LINE_TRTOL = frontend.LINE_TRTOL  # as the front end's line runs
SHAPE_LEVELS = np.array([0.02, 0.1, 0.25, 0.4, 0.5, 0.6, 0.75, 0.9, 0.98])


def line_deck(bench, name, coarse, top, bottom, stop, d_rise):
    vdd = bench.vdd
    cbits = " ".join(f"c{k}" for k in range(frontend.BITS))
    tbits = " ".join(f"t{k}" for k in range(frontend.BITS))
    bbits = " ".join(f"b{k}" for k in range(frontend.BITS))
    clk = pwl_points([(d_rise, 1)], vdd, start=0)
    probes = ["ref", "dref", "dtop", "dbot", "clk_out"]
    text = (bench.head(f"monitor lines, codes {coarse}, {top}, {bottom}") + frontend.TRIAL_CELLS +
            bench.reference() + bench.bits("c", coarse) + bench.bits("t", top) +
            bench.bits("b", bottom) +
            f"Xcd ref {cbits} dref vdd 0 coarse_dly\n"
            f"Xft dref {tbits} dtop vdd 0 vcdl\nXfb dref {bbits} dbot vdd 0 vcdl\n"
            + out_driver(clk) +
            "Xct clk_out dtop qtop vdd 0 edge_cmp\nXcb clk_out dbot qbot vdd 0 edge_cmp\n"
            + q_loads(vdd) +
            f".options method=trap trtol={LINE_TRTOL:g}\n"
            f".control\ntran {STEP} {stop:.6e} 0 {STEP}\n"
            f"wrdata {name}.dat {' '.join(f'v({p})' for p in probes)}\n.endc\n.end\n")
    return text, probes


def out_driver(points):
    """clk_out as the comparator trials drive it: d2s's last two stages on the core's load."""
    return (f"Vds ds 0 PWL({pwl_text(points)})\nRds ds dd 100\n"
            "Xda dd de vdd 0 out_stage\nXdb de clk_out vdd 0 out_driver\n"
            f"Cdl clk_out 0 {{{frontend.OUT_LOAD}*cscale}}\nXdv clk_out dv vdd 0 div2_gates\n"
            + "".join(f"Cw{n} {n} 0 {{cwire}}\n" for n in ("dd", "de", "clk_out", "dv")))


def q_loads(vdd):
    # The set-reset latches start from a decision, q high: left to the solver they sit at their
    # metastable point, and the operating point failed at ff.
    return ("Xqt qtop qtl vdd 0 bench_inv\nXqb qbot qbl vdd 0 bench_inv\n"
            "Cwqt qtl 0 {cwire}\nCwqb qbl 0 {cwire}\n"
            + "".join(f".ic v({c}.s)={vdd:g} v({c}.sb)=0\n" for c in ("xct", "xcb")))


def edge_shape(t, v, vdd, after, levels=SHAPE_LEVELS):
    """Times (s) of the first rising edge after a time at each share of the supply, from its
    mid-rail crossing."""
    mid = frontend.first_after(t, v, vdd / 2, after)
    out = []
    for level in levels:
        edges = measure.crossings(t, v, level * vdd, "rise")
        edges = edges[(edges > mid - 300e-12) & (edges < mid + 300e-12)]
        if edges.size == 0:
            raise measure.MeasureError(f"edge does not reach {level:.2f} of the supply")
        out.append(edges[-1] if level < 0.5 else edges[0])
    out = np.array(out) - mid
    if np.any(np.diff(out) <= 0):
        raise measure.MeasureError("edge shape not monotonic")
    return out


def line_run(bench, coarse, top, bottom, fe):
    """Delays (s) from ref to each line's output at its codes, their edge shapes, and the clk_out
    driver's delay (s)."""
    vdd = bench.vdd
    longest = (fe["coarse_ps"][coarse] + fe["fine_top_ps"][max(top, bottom)]) * 1e-12
    d_rise = frontend.EDGE_AT + longest + LINE_AFTER
    stop = frontend._rounded(d_rise + 2 * LINE_AFTER)
    name = f"pwl_lines_c{coarse}_t{top}_b{bottom}"
    text, probes = line_deck(bench, name, coarse, top, bottom, stop, d_rise)
    data = bench.run(name, text, stop, probes)
    t, half = data["time"], vdd / 2
    t_ref = frontend.first_after(t, data["ref"], half, frontend.EDGE_AT)
    out = {}
    for line in ("dtop", "dbot"):
        t_line = frontend.first_after(t, data[line], half, t_ref)
        if t_line > d_rise:
            raise measure.MeasureError(f"{line} edge later than the clk_out edge")
        out[line] = {"delay": t_line - t_ref, "shape": edge_shape(t, data[line], vdd, t_ref)}
    out["dref"] = frontend.first_after(t, data["dref"], half, t_ref) - t_ref
    out["driver"] = frontend.first_after(t, data["clk_out"], half, d_rise) - (d_rise + EDGE / 2)
    return out


# DECISION RUN
# Both comparators on one jittered clk_out, each clocked by its line's own output edge,
# replayed at the pin from the line run. clk_out toggles at 4 GHz with every edge moved by
# its own Gaussian offset, and the comparators decide every DECISION_CYCLES output periods.
DECISION_CYCLES = 2
SAMPLE_BEFORE = 100e-12  # q is read this long before the clock edge that would change it
# The comparators alone run at 5 ps; against 1 ps, twenty decisions at tt were the same and the
# pin margins moved by 0.03 ps, for two thirds of the CPU.
DECISION_STEP = "5p"
DECISION_PROBES = ["clk_out", "ktop", "kbot", "qtop", "qbot"]


def clock_points(rises, shape, vdd, high):
    """PWL of a comparator clock: the line's rising edge shape at each rise (s), and a fall
    over the same span a time high later."""
    points = [(0.0, 0.0)]
    levels = SHAPE_LEVELS * vdd
    for rise in rises:
        points += [(rise + dt, v) for dt, v in zip(shape, levels)]
        # the fall only starts the precharge, so three corners of it serve
        points += [(rise + high + shape[0], vdd), (rise + high, vdd / 2),
                   (rise + high + shape[-1], 0.0)]
    times = np.array([p[0] for p in points])
    if np.any(np.diff(times) <= 0):
        raise PwlError("clock edges overlap")
    return points


def decision_deck(bench, name, clocks, d_points, stop):
    vdd = bench.vdd
    return (bench.head("monitor PWL decisions") + frontend.TRIAL_CELLS + out_driver(d_points) +
            f"Vkt ktop 0 PWL({pwl_text(clocks[0])})\nVkb kbot 0 PWL({pwl_text(clocks[1])})\n"
            "Xct clk_out ktop qtop vdd 0 edge_cmp\nXcb clk_out kbot qbot vdd 0 edge_cmp\n"
            + q_loads(vdd) +
            f".options method=trap\n.control\ntran {STEP} {stop:.6e} 0 {DECISION_STEP}\n"
            f"wrdata {name}.dat {' '.join(f'v({p})' for p in DECISION_PROBES)}\n.endc\n.end\n")


def clock_out_edges(rises, shifts, period=OUT_PERIOD):
    """Source edges (start time, level) of clk_out: each rise (s) moved by its own offset and
    a fall half a period later moved by another; shifts holds both offsets (s), a row a rise."""
    rises = np.asarray(rises, float)
    shifts = np.asarray(shifts, float)
    if rises.ndim != 1 or shifts.shape != (rises.size, 2):
        raise PwlError("one pair of offsets for each rise is needed")
    edges = []
    for rise, (s0, s1) in zip(rises, shifts):
        edges += [(rise + s0, 1), (rise + period / 2 + s1, 0)]
    return edges


def decision_plan(lines, placement, jitter_ps, edges, seed, vdd):
    """Source waveforms and read times of a decision run. placement (s) is the nominal clk_out
    rise at the pin after each virtual reference edge; the lines' edges follow at their
    measured delays."""
    period = DECISION_CYCLES * OUT_PERIOD
    count = LEAD_CYCLES + edges + TAIL_CYCLES
    starts = REF_START + np.arange(count) * period
    rises = (starts[:, None] + placement + np.arange(DECISION_CYCLES) * OUT_PERIOD).ravel()
    shifts = gaussian_offsets(2 * rises.size, jitter_ps, seed).reshape(rises.size, 2) * 1e-12
    counted = np.arange(LEAD_CYCLES, LEAD_CYCLES + edges)
    plan = {"counted": counted, "d_rises": rises[::DECISION_CYCLES][counted],
            "decisive": shifts[::DECISION_CYCLES, 0][counted],
            "d_points": pwl_points(clock_out_edges(rises - lines["driver"] - EDGE / 2, shifts), vdd,
                                   start=0),
            "stop": frontend._rounded(starts[-1] + max(lines[n]["delay"] for n in ("dtop", "dbot"))
                                      + period)}
    for line in ("dtop", "dbot"):
        plan[line] = {"clock": clock_points(starts + lines[line]["delay"], lines[line]["shape"],
                                            vdd, period / 2),
                      "edges": starts[counted] + lines[line]["delay"],
                      # q shows decision n after clock edge n + 2, until edge n + 3
                      "reads": starts[counted + 3] + lines[line]["delay"] - SAMPLE_BEFORE}
    return plan


def tally(data, plan, vdd):
    """Hits of both comparators and the mean margin (ps) of clk_out's rise over each line's
    edge at the pins, less each decisive rise's offset."""
    for name in ["time"] + DECISION_PROBES:
        if name not in data:
            raise measure.MeasureError(f"decision run: no {name} in the output")
    t = data["time"]
    period = DECISION_CYCLES * OUT_PERIOD
    d_pins = rising_near(t, data["clk_out"], vdd / 2, plan["d_rises"], OUT_PERIOD / 2)
    result = {}
    for line, k, q in (("dtop", "ktop", "qtop"), ("dbot", "kbot", "qbot")):
        k_pins = rising_near(t, data[k], vdd / 2, plan[line]["edges"], period / 4)
        hits = decisions(t, data[q], plan[line]["reads"], vdd)
        margins = (d_pins - k_pins - plan["decisive"]) * 1e12
        result[line] = {"hits": int(hits.sum()), "n": int(hits.size),
                        "pin_margin_ps": float(np.mean(margins))}
    return result


def decision_run(bench, name, lines, placement, jitter_ps, edges, seed):
    plan = decision_plan(lines, placement, jitter_ps, edges, seed, bench.vdd)
    text = decision_deck(bench, name, (plan["dtop"]["clock"], plan["dbot"]["clock"]),
                         plan["d_points"], plan["stop"])
    data = bench.run(name, text, plan["stop"], DECISION_PROBES)
    return tally(data, plan, bench.vdd)


# CHECK

def flip_at(fe, code):
    """The comparator's nominal flip (ps) at a fine code, linear between the fast and slow clock
    codes of the front end's trials."""
    fast, slow = frontend.CLOCK_CODES[1], frontend.CLOCK_CODES[0]
    share = (code - fast) / (slow - fast)
    return (1 - share) * fe["comparator_flip_fast_ps"] + share * fe["comparator_flip_slow_ps"]


def judge(hits, n, margin_ps, jitter_ps, window_ps):
    p = hit_probability(margin_ps, jitter_ps, window_ps)
    return p, binomial_sigma(hits, n, p)


def pwl_check(env, fe, out, edges=EDGES, jitters_ps=JITTERS_PS, seed=SEED):
    """Hit fractions of Gaussian clk_out edges through the transistor lines and comparators at
    codes across both ends of the dead zone, in binomial standard deviations from the monitor
    model's prediction with the front end's curves, flip and window. Prints the rows and
    returns them."""
    cpu0 = spice_run.cpu_seconds()
    bench = frontend.Bench(env, Path(env.workdir) / "monitor_pwl")
    coarse, fine = fe["coarse_ps"], fe["fine_top_ps"]
    window = float(fe["comparator_window_ps"])
    z_end = float(ndtri(1 - MON_M / MON_N))
    centre_ps = coarse[COARSE_CODE] + fine[CENTRE_CODE]
    placement = (centre_ps + flip_at(fe, CENTRE_CODE)) * 1e-12
    rows = []
    for ji, jitter in enumerate(jitters_ps):
        pairs = end_codes(fine, CENTRE_CODE, math.hypot(jitter, window), z_end)
        for gi, (top, bottom) in enumerate(pairs):
            lines = line_run(bench, COARSE_CODE, top, bottom, fe)
            counts = decision_run(bench, f"pwl_j{ji}_g{gi}", lines, placement, jitter, edges,
                                  [seed, ji, gi])
            for line, code in (("dtop", top), ("dbot", bottom)):
                curve_ps = coarse[COARSE_CODE] + fine[code]
                line_error = lines[line]["delay"] * 1e12 - curve_ps
                margin = counts[line]["pin_margin_ps"] + line_error - flip_at(fe, code)
                p, sigma = judge(counts[line]["hits"], edges, margin, jitter, window)
                rows.append({"jitter_ps": jitter, "line": line[1:], "code": code, "n": edges,
                             "hits": counts[line]["hits"], "p": p, "sigma": sigma,
                             "margin_ps": margin, "line_error_ps": line_error})
    for row in rows:
        print(f"monitor PWL {row['jitter_ps']:g} ps, {row['line']} line code {row['code']}: "
              f"{row['hits']} hits of {row['n']}, model {row['n'] * row['p']:.1f} "
              f"(margin {row['margin_ps']:.2f} ps, line against curve "
              f"{row['line_error_ps']:+.2f} ps), {row['sigma']:.2f} sigma")
    out("monitor_pwl_sigma", worst(rows)["sigma"])
    out("monitor_pwl_edges", sum(row["n"] for row in rows))
    out("monitor_pwl_codes", len(rows))
    out("monitor_pwl_cpu_s", spice_run.cpu_seconds() - cpu0)
    return rows
