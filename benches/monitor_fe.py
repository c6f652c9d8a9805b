import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

DIR = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
# --lines runs the delay lines and the flip alone, for the corner runs of range and step.
LINES_ONLY = "--lines" in sys.argv[1:]

TCK = 250e-12
TSTEP = "0.5p"
SIGMA_VT = 0.015
SEEDS = range(1, 11)
# Input noise of the window run: about kT/C of 1 fF at the integrating nodes.
NOISE_V = 2e-3
NOISE_DT = 2e-12
WSTEP = 0.025
COARSE_CODES = [0, 1, 15, 16, 31, 32, 47, 48, 63, 64, 95, 96, 111, 112, 126, 127]
FINE_SCAN = [0, 16, 32, 48, 64, 80, 96, 112, 127]
WORKERS = 2

NETTEXT = Path(NETLIST).read_text()
HAS_REFBUF = re.search(r"^\s*\.subckt\s+refbuf\b", NETTEXT, re.M | re.I) is not None


class SimError(RuntimeError):
    pass


# COMMON DECK PARTS

INV = """.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_slvt nfin=2 l=20n
Nn y a vss vss nmos_slvt nfin=2 l=20n
.ends bench_inv
"""


def bits(prefix, code):
    return "".join(f"V{prefix}{k} {prefix}{k} 0 {VDD if (code >> k) & 1 else 0}\n" for k in range(7))


def clock_source(phase):
    # 4.0 GHz square wave, 25 ps edges, 100 ohm, inverter pair
    return (f"Vck cks 0 PULSE(0 {VDD} {phase:.4e} 25p 25p 100p 250p)\n"
            "Rck cks ck0 100\nXk1 ck0 ck1 vdd 0 bench_inv\nXk2 ck1 clk vdd 0 bench_inv\n")


def run_ngspice(name, deck):
    path = DIR / f"{name}.sp"
    path.write_text(deck)
    log = DIR / f"{name}.log"
    res = subprocess.run(["ngspice", "-b", str(path)], cwd=DIR, capture_output=True, text=True)
    log.write_text(res.stdout + res.stderr)
    if res.returncode != 0:
        raise SimError(f"{name}: ngspice exit {res.returncode}")
    return res.stdout


def values(text):
    return {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)}


def need(vals, names, run):
    missing = [n for n in names if n not in vals]
    if missing:
        raise SimError(f"{run}: no value for {', '.join(missing)}")
    return [vals[n] for n in names]


# DELAY LINE RUNS

def line_deck(cc, fc, phase, tstop, tq, tstep):
    if HAS_REFBUF:
        ref = "Xrb rin ref vdd 0 refbuf\n"
    else:
        ref = "Xr1 rin r1 vdd 0 bench_inv\nXr2 r1 ref vdd 0 bench_inv\n"
    cbits = " ".join(f"c{k}" for k in range(7))
    fbits = " ".join(f"f{k}" for k in range(7))
    return f"""* monitor front end, coarse {cc} fine {fc}
.include {HEADER}
.include {NETLIST}
{INV}Vdd vdd 0 {{vdd}}
* 250 MHz reference, 25 ps edges, 100 ohm
Vrf rs 0 PULSE(0 {VDD} 100p 25p 25p 1975p 4n)
Rrf rs rin 100
{ref}Xcd ref {cbits} cout vdd 0 coarse_dly
Xfd cout {fbits} d vdd 0 vcdl
Xcm d clk q vdd 0 edge_cmp
* hit counter input
Xql q ql vdd 0 bench_inv
{clock_source(phase)}{bits('c', cc)}{bits('f', fc)}.options method=trap
.tran {tstep} {tstop:.6e} 0 {tstep}
.control
run
meas tran t_ref when v(ref)={VDD / 2} rise=1
meas tran t_c when v(cout)={VDD / 2} rise=1
meas tran t_d when v(d)={VDD / 2} rise=1
meas tran t_k when v(clk)={VDD / 2} rise=1
meas tran q_v find v(q) at={tq:.4e}
let t_end = time[length(time) - 1]
print t_end
.endc
.end
"""


def line_run(cc, fc, phase=0.0, tstop=2.4e-9, tq=None, tstep="1p"):
    # 1 ps steps serve the coarse line; fine-code runs use 0.5 ps
    tstop = float(f"{tstop:.6e}")
    tq = tstop - 10e-12 if tq is None else tq
    name = f"line_c{cc}_f{fc}"
    out = run_ngspice(name, line_deck(cc, fc, phase, tstop, tq, tstep))
    vals = values(out)
    t_ref, t_c, t_d, t_k, q_v, t_end = need(vals, ["t_ref", "t_c", "t_d", "t_k", "q_v", "t_end"], name)
    if t_end < tstop * (1 - 1e-6):
        raise SimError(f"{name}: stopped at {t_end:.4e} before {tstop:.4e}")
    return {"cc": cc, "fc": fc, "coarse": t_c - t_ref, "fine": t_d - t_c, "t_d": t_d, "t_k": t_k, "q": q_v}


# COMPARATOR RUNS

def mismatch_cell(seed):
    # edge_cmp copied from the netlist with a seeded delvtrand on every device
    m = re.search(r"^\s*\.subckt\s+edge_cmp\b.*?^\s*\.ends\b[^\n]*", NETTEXT, re.M | re.S | re.I)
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


def cmp_deck(name, cell, cell_text, offsets_ps, noise_seed=None):
    # one trial every four clock cycles: d rises near edge 4j+4 and falls between edges 4j+5 and 4j+6
    phase = 100e-12
    d_pts = [(0.0, 0.0)]
    n_pts = [(0.0, 0.0)]
    edges = []
    rng = np.random.default_rng(noise_seed) if noise_seed is not None else None
    for j, off in enumerate(offsets_ps):
        te = phase + 12.5e-12 + (4 * j + 4) * TCK
        edges.append(te)
        t0 = te + off * 1e-12 - 12.5e-12
        t1 = te + 1.5 * TCK
        d_pts += [(t0, 0.0), (t0 + 25e-12, VDD), (t1, VDD), (t1 + 25e-12, 0.0)]
        if rng is not None:
            ts = np.arange(te - 30e-12, te + 30e-12 + 1e-15, NOISE_DT)
            vs = rng.normal(0.0, NOISE_V, ts.size)
            vs[0] = vs[-1] = 0.0
            n_pts += list(zip(ts, vs))
    tstop = float(f"{edges[-1] + 3 * TCK:.6e}")
    pwl = " ".join(f"{t:.6e} {v:.6g}" for t, v in d_pts)
    noise = ""
    if rng is not None:
        noise = "Vns d dbuf PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in n_pts) + ")\n"
    else:
        noise = "Vns d dbuf 0\n"
    deck = f"""* edge comparator trials, {name}
.include {HEADER}
.include {NETLIST}
{INV}{cell_text}Vdd vdd 0 {{vdd}}
* delayed reference edges, 25 ps, 100 ohm, inverter pair like the fine line output
Vds ds 0 PWL({pwl})
Rds ds dd0 100
Xd1 dd0 dd1 vdd 0 bench_inv
Xd2 dd1 dbuf vdd 0 bench_inv
{noise}Xcm d clk q vdd 0 {cell}
Xql q ql vdd 0 bench_inv
{clock_source(phase)}.options method=trap
.tran {TSTEP} {tstop:.6e} 0 {TSTEP}
.control
run
wrdata {name}.txt v(dbuf) v(clk) v(q)
.endc
.end
"""
    return deck, edges, tstop


def crossing(t, v, t_lo, t_hi, level):
    i = np.nonzero((t >= t_lo) & (t <= t_hi))[0]
    for a, b in zip(i[:-1], i[1:]):
        if v[a] < level <= v[b]:
            return t[a] + (level - v[a]) * (t[b] - t[a]) / (v[b] - v[a])
    return None


def cmp_run(name, cell, cell_text, offsets_ps, noise_seed=None):
    deck, edges, tstop = cmp_deck(name, cell, cell_text, offsets_ps, noise_seed)
    run_ngspice(name, deck)
    path = DIR / f"{name}.txt"
    if not path.exists():
        raise SimError(f"{name}: no waveform written")
    a = np.loadtxt(path)
    t, vd, vk, vq = a[:, 0], a[:, 1], a[:, 3], a[:, 5]
    if t[-1] < tstop * (1 - 1e-6):
        raise SimError(f"{name}: stopped at {t[-1]:.4e} before {tstop:.4e}")
    half = VDD / 2
    deltas, hits = [], []
    for te in edges:
        td = crossing(t, vd, te - 60e-12, te + 60e-12, half)
        tk = crossing(t, vk, te - 60e-12, te + 60e-12, half)
        if td is None or tk is None:
            raise SimError(f"{name}: edge near {te:.4e} not found")
        # decision of edge 4j+4 is on q after edge 4j+6
        qv = np.interp(tk + 2.5 * TCK, t, vq)
        if 0.2 * VDD < qv < 0.8 * VDD:
            raise SimError(f"{name}: q at {qv:.3f} V, not a logic level")
        deltas.append((td - tk) * 1e12)
        hits.append(1 if qv > half else 0)
    return np.array(deltas), np.array(hits)


def flip_point(deltas, hits, name):
    # d before clk reads 1; the flip is between the last 1 and the first 0
    order = np.argsort(deltas)
    d, h = deltas[order], hits[order]
    ones, zeros = np.nonzero(h == 1)[0], np.nonzero(h == 0)[0]
    if ones.size == 0 or zeros.size == 0 or ones.max() > zeros.min():
        raise SimError(f"{name}: decisions do not flip once over the sweep")
    return d[ones.max()], d[zeros.min()]


def find_flip(tag, cell, cell_text, guess_ps, span=8):
    # 1 ps scan, then 0.1 ps across the bracket
    scan = [guess_ps + k for k in range(-span, span + 1)]
    d1, h1 = cmp_run(f"{tag}_scan", cell, cell_text, scan)
    lo, hi = flip_point(d1, h1, f"{tag}_scan")
    shift = float(np.mean(d1 - np.array(scan)))
    fine = [lo - shift + 0.1 * k for k in range(0, 11)]
    d2, h2 = cmp_run(f"{tag}_fine", cell, cell_text, fine)
    lo2, hi2 = flip_point(np.concatenate([d1, d2]), np.concatenate([h1, h2]), f"{tag}_fine")
    return 0.5 * (lo2 + hi2), shift


# MAIN

def main():
    figures = {}
    pool = ThreadPoolExecutor(WORKERS)

    # coarse codes, fine code 64; the cc=64 run also places the clock
    coarse = list(pool.map(lambda c: line_run(c, 64), COARSE_CODES))
    cdel = {r["cc"]: r["coarse"] * 1e12 for r in coarse}
    r64 = next(r for r in coarse if r["cc"] == 64)
    steps = {c: cdel[c + 1] - cdel[c] for c in COARSE_CODES if c + 1 in cdel}
    figures["coarse_range_ps"] = cdel[127] - cdel[0]
    figures["coarse_step_ps"] = (cdel[127] - cdel[0]) / 127
    figures["coarse_step_max_ps"] = max(steps.values())
    figures["coarse_step_min_ps"] = min(steps.values())
    figures["coarse_step_ratio"] = max(steps.values()) / min(steps.values())
    ordered = [cdel[c] for c in sorted(cdel)]
    figures["coarse_nonmonotonic"] = float(sum(1 for a, b in zip(ordered, ordered[1:]) if b <= a))

    # clock edge placed on the d edge of fine code 64
    phase = (r64["t_d"] - r64["t_k"]) % TCK
    t_crit = r64["t_d"]
    tq = t_crit + 2.5 * TCK
    tstop = t_crit + 2.8 * TCK

    def fine_run(fc):
        return line_run(64, fc, phase=phase, tstop=tstop, tq=tq, tstep=TSTEP)

    scan = list(pool.map(fine_run, FINE_SCAN))
    fres = {r["fc"]: r for r in scan}
    for r in scan:
        if abs(r["t_d"] - t_crit) > 0.45 * TCK:
            raise SimError(f"fine code {r['fc']}: d edge too far from the sampling edge")
    hit = {fc: (1 if r["q"] > VDD / 2 else 0) for fc, r in fres.items()}
    for fc, r in fres.items():
        if 0.2 * VDD < r["q"] < 0.8 * VDD:
            raise SimError(f"fine code {fc}: q at {r['q']:.3f} V, not a logic level")
    codes = sorted(hit)
    bracket = [(a, b) for a, b in zip(codes, codes[1:]) if hit[a] == 1 and hit[b] == 0]
    if len(bracket) != 1 or hit[codes[0]] != 1 or hit[codes[-1]] != 0:
        raise SimError(f"fine scan does not flip once: {hit}")
    a, b = bracket[0]
    more = [c for c in range(a + 1, b)]
    for r in pool.map(fine_run, more):
        fres[r["fc"]] = r
        if 0.2 * VDD < r["q"] < 0.8 * VDD:
            raise SimError(f"fine code {r['fc']}: q at {r['q']:.3f} V, not a logic level")
        hit[r["fc"]] = 1 if r["q"] > VDD / 2 else 0
    near = list(range(a, b + 1))
    flips = [c for c in near[1:] if hit[c] == 0 and hit[c - 1] == 1]
    if len(flips) != 1 or any(hit[c] != (1 if c < flips[0] else 0) for c in near):
        raise SimError(f"decisions near the flip are not monotonic: {[hit[c] for c in near]}")
    fdel = {fc: r["fine"] * 1e12 for fc, r in fres.items()}
    fsteps = [fdel[c + 1] - fdel[c] for c in near[:-1]]
    figures["fine_range_ps"] = fdel[127] - fdel[0]
    figures["fine_step_ps"] = (fdel[127] - fdel[0]) / 127
    figures["fine_step_max_ps"] = max(fsteps)
    figures["fine_step_min_ps"] = min(fsteps)
    figures["flip_code"] = float(flips[0])
    fo = [fdel[c] for c in sorted(fdel)]
    figures["fine_nonmonotonic"] = float(sum(1 for x, y in zip(fo, fo[1:]) if y <= x))

    with open(DIR / "monitor_fe_delay.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["line", "code", "delay_ps"])
        for c in sorted(cdel):
            w.writerow(["coarse_dly", c, f"{cdel[c]:.3f}"])
        for c in sorted(fdel):
            w.writerow(["vcdl", c, f"{fdel[c]:.3f}"])

    if not LINES_ONLY:
        # nominal comparator, then seeded mismatch
        nom, shift = find_flip("cmp_nom", "edge_cmp", "", 0.0, span=15)
        # window: 0.025 ps steps over +-0.3 ps, four noisy trials at each
        offs = [nom - shift + WSTEP * k for k in range(-12, 13) for _ in range(4)]
        dw, hw = cmp_run("cmp_window", "edge_cmp", "", offs, noise_seed=7)
        nominal = np.array(offs) + shift
        figures["comparator_window_ps"] = window_10_90(nominal, hw)
        jobs = [(s, mismatch_cell(s)) for s in SEEDS]
        flips_s = list(pool.map(lambda j: find_flip(f"cmp_s{j[0]}", f"edge_cmp_s{j[0]}", j[1], nom - shift)[0], jobs))
        with open(DIR / "monitor_fe_offsets.csv", "w", newline="") as fh:
            w = csv.writer(fh)
            w.writerow(["seed", "flip_ps"])
            w.writerow(["nominal", f"{nom:.3f}"])
            for s, f in zip(SEEDS, flips_s):
                w.writerow([s, f"{f:.3f}"])
        figures["comparator_flip_nominal_ps"] = nom
        figures["comparator_offset_ps"] = 3 * float(np.std(flips_s, ddof=1))

    pool.shutdown()
    for k, v in figures.items():
        print(f"{k} = {v:.4g}")
    print("coarse delay against code (ps): " + ", ".join(f"{c}:{cdel[c]:.1f}" for c in sorted(cdel)))
    print("fine delay against code (ps): " + ", ".join(f"{c}:{fdel[c]:.2f}" for c in sorted(fdel)))


def window_10_90(offsets, hits):
    # 10 to 90 percent width of the hit fraction, from a probit fit by maximum likelihood
    from scipy.optimize import minimize
    from scipy.stats import norm
    x = np.asarray(offsets, float)
    y = np.asarray(hits, float)
    mixed = [o for o in np.unique(np.round(x, 3)) if 0 < y[np.round(x, 3) == o].mean() < 1]
    ones, zeros = x[y == 1], x[y == 0]
    if ones.size == 0 or zeros.size == 0:
        raise SimError("window run: decisions do not change over the sweep")

    def nll(p):
        mu, ls = p
        pr = np.clip(norm.cdf((mu - x) / math.exp(ls)), 1e-9, 1 - 1e-9)
        return -np.sum(y * np.log(pr) + (1 - y) * np.log(1 - pr))

    if not mixed:
        # no offset gave mixed decisions: the window is under one sweep step, which is printed as its bound
        print(f"comparator window under the {WSTEP} ps step, printed as its bound")
        return WSTEP
    mu0 = 0.5 * (ones.max() + zeros.min())
    best = minimize(nll, [mu0, math.log(0.05)], method="Nelder-Mead")
    return 2 * 1.2816 * math.exp(best.x[1])


if __name__ == "__main__":
    try:
        main()
    except SimError as err:
        print(f"monitor_fe: {err}", file=sys.stderr)
        sys.exit(1)
