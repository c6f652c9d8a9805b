#!/usr/bin/env python3
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT))

from model import codes  # noqa: E402
from model import noise  # noqa: E402

import measure  # noqa: E402
import pump  # noqa: E402
import spice_run  # noqa: E402
from spice_run import SimError  # noqa: E402

N = 16
FREF = 250e6
F0 = N * FREF

# PUMP ON-TIME
# Both pumps conduct only while up and dn overlap in the PFD's reset, 52.0 ps of the 4 ns
# period at zero error in the pfd bench at tt. The whole on-state density is weighted by that
# share, which is exact for white noise and overstates flicker noise, whose baseband share
# goes with the square of it.
OVERLAP = 52.0e-12

# NOISE SWEEPS
# The loop blocks need the band to 125 MHz; the edge blocks need their edges' bandwidth.
SWEEP = (1e3, 1e9)
EDGE_SWEEP = (1e3, 100e9)
POINTS_PER_DECADE = 10

# EDGE RUNS
# The ring phases are sines from vdd down by the ring's swing behind 500 ohm, as in the d2s
# bench, and the reference reaches the pfd through its buffer from 100 ohm.
RING_SWING = 0.35
RING_SOURCE = 500.0
CHAIN_STOP = 2.4e-9             # past the first fb edge, near 2.1 ns
CHAIN_SETTLE = 0.5e-9
PFD_STOP = 0.8e-9
REF_EDGE = 0.6e-9
FB_LAG = 1.0e-9                 # past the stop, so up is not reset within the run
EDGE = 25e-12
TMAX = 1e-12

# EDGE NOISE BAND
# An edge cannot follow noise faster than itself, so each edge's noise density is integrated
# up to the edge's own bandwidth, 0.35 over its 10 to 90% time.
EDGE_BANDWIDTH = 0.35


# MEASUREMENT

def edge_figures(t, v, low, high, edge="rise", after=None, before=None):
    """Slope magnitude (V/s) and 10 to 90% time (s) of one edge through (low + high)/2.

    The edge is the first after a time or, with before, the last before one.
    """
    t = measure._increasing(t, "time", 3)
    v = measure._vector(v, "voltage", 3)
    if t.size != v.size:
        raise measure.MeasureError("time and voltage differ in length")
    if not high > low:
        raise measure.MeasureError(f"high {high!r} not above low {low!r}")
    if (after is None) == (before is None):
        raise measure.MeasureError("give exactly one of after and before")
    swing = high - low
    mid = measure.crossings(t, v, low + 0.5 * swing, edge)
    if before is None:
        mid = mid[mid > after]
        if mid.size == 0:
            raise measure.MeasureError(f"no {edge} edge after {after:.3e} s")
        t_mid = float(mid[0])
    else:
        mid = mid[mid < before]
        if mid.size == 0:
            raise measure.MeasureError(f"no {edge} edge before {before:.3e} s")
        t_mid = float(mid[-1])
    first, last = (0.1, 0.9) if edge == "rise" else (0.9, 0.1)
    start = measure.crossings(t, v, low + first * swing, edge)
    end = measure.crossings(t, v, low + last * swing, edge)
    start = start[start <= t_mid]
    end = end[end >= t_mid]
    if start.size == 0 or end.size == 0:
        raise measure.MeasureError("edge does not pass 10 and 90% of the swing")
    duration = float(end[0] - start[-1])
    i = int(np.searchsorted(t, t_mid))
    lo, hi = max(i - 2, 0), min(i + 2, t.size - 1)
    slope = abs(float(np.polyfit(t[lo:hi + 1] - t_mid, v[lo:hi + 1], 1)[0]))
    if not slope > 0 or not duration > 0:
        raise measure.MeasureError("edge has no slope")
    return slope, duration, t_mid


def band_rms(freq, density, f_low, f_high):
    """rms of an amplitude density (unit/rtHz) from f_low to f_high, integrated in log f."""
    freq = measure._increasing(freq, "frequency", 3)
    density = measure._vector(density, "density", 3)
    if freq.size != density.size:
        raise measure.MeasureError("density and frequencies differ in length")
    if np.any(density < 0):
        raise measure.MeasureError("negative noise density")
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise measure.MeasureError(f"band {f_low:.3g} to {f_high:.3g} Hz outside the sweep")
    grid = np.geomspace(f_low, f_high, 800)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300) ** 2)))
    return math.sqrt(np.trapezoid(power * grid, np.log(grid)))


def edge_sigma(freq, density, slope, rise, f_low=EDGE_SWEEP[0]):
    """rms edge timing (s): a noise density over the edge's band, over the edge's slope."""
    slope = measure._scalar(slope, "slope", positive=True)
    rise = measure._scalar(rise, "rise time", positive=True)
    return band_rms(freq, density, f_low, EDGE_BANDWIDTH / rise) / slope


def duty_share(overlap, period):
    overlap = measure._scalar(overlap, "overlap", positive=True)
    period = measure._scalar(period, "period", positive=True)
    if overlap >= period:
        raise measure.MeasureError("overlap not shorter than the period")
    return overlap / period


def vbp_buffer_density(vbp_total, vbp_gain, vctrl_referred):
    """Power density on vbp of the buffer alone (V^2/Hz): the total less the replica's share through the buffer.

    A remainder below zero by more than 1% of the total means the two runs disagree and fails;
    within 1% it is rounding and is taken as zero.
    """
    total = np.asarray(vbp_total, float) ** 2
    replica = (np.asarray(vbp_gain, float) * np.asarray(vctrl_referred, float)) ** 2
    rest = total - replica
    if np.any(rest < -0.01 * total):
        raise measure.MeasureError("replica share on vbp exceeds the vbp noise")
    return np.maximum(rest, 0.0)


def measured_codes(trim, step=4):
    """Every step-th code of the trim range, its ends and the nominal code."""
    chosen = set(trim[::step]) | {trim[0], trim[-1]}
    if codes.ICP2_NOMINAL in trim:
        chosen.add(codes.ICP2_NOMINAL)
    return sorted(chosen)


def between_codes(densities, wanted):
    """Densities at every wanted code, linear in code between the measured ones.

    The pump's noise power follows its current, which is linear in code, closely enough
    over four codes. A wanted code outside the measured ones fails.
    """
    measured = sorted(densities)
    if not measured:
        raise measure.MeasureError("no measured pump codes")
    result = {}
    for code in wanted:
        if code in densities:
            result[code] = np.asarray(densities[code], float)
            continue
        above = [item for item in measured if item > code]
        below = [item for item in measured if item < code]
        if not above or not below:
            raise measure.MeasureError(f"code {code} lies outside the measured codes")
        low, high = below[-1], above[0]
        weight = (code - low) / (high - low)
        result[code] = ((1 - weight) * np.asarray(densities[low], float)
                        + weight * np.asarray(densities[high], float))
    return result


# NOISE FILES

def read_spectrum(path, names):
    """Frequencies and named columns of a wrdata file of a noise plot."""
    data = measure.read_wrdata(path, names)
    freq = data["time"]
    if freq.size < 3 or freq[0] > noise.F_LOW or freq[-1] < noise.F_HIGH:
        raise SimError(f"{path}: noise sweep does not cover 10 kHz to 125 MHz")
    return freq, data


def noise_line(output, source, sweep=SWEEP):
    return f"noise {output} {source} dec {POINTS_PER_DECADE} {sweep[0]:g} {sweep[1]:g}"


def check_solver(log_path):
    text = Path(log_path).read_text(errors="replace")
    if "KLU" in text:
        raise SimError(f"{log_path}: ran with KLU, which breaks .noise")
    # A failed noise run leaves the previous plot current, and wrdata then writes that plot.
    for mark in ("aborted", "no such plot", "Error:", "not in circuit", "failed!"):
        if mark in text:
            raise SimError(f"{log_path}: {mark.rstrip(':')} in the log")
    return text


# DECKS

def header(env, library, title):
    # KLU breaks .noise, so every deck here names the sparse solver.
    return f"""{title}
.include {env.header}
.include {library}
Vdd vdd 0 {{vdd}}
.options sparse
"""


def pump_deck(env, library, bias, icp1_code, icp2_codes):
    """Both pumps with up and dn on, outputs held at vctrl and vbp, each output current read as a voltage.

    The current-controlled sources only read the meters' currents, so the sense nodes carry
    the pumps' short-circuit noise current in V/A.
    """
    vdd = env.vdd
    bits1 = " ".join("vdd" if bit else "0" for bit in pump.code_bits(icp1_code))
    lines = ["op", "print i(vo1) i(vo2)", noise_line("v(sense1)", "vctrl"),
             "setplot previous", "wrdata icp1.dat onoise_spectrum"]
    for index, code in enumerate(icp2_codes):
        lines += [f"alter vk{bit} dc={value * vdd:g}" for bit, value in enumerate(pump.code_bits(code))]
        lines += [noise_line("v(sense2)", "vvbp"), "setplot previous",
                  f"wrdata icp2_{code}.dat onoise_spectrum"]
    control = "\n".join(lines)
    sources = "\n".join(f"Vk{bit} k{bit} 0 0" for bit in range(6))
    # At ff and -40 C the pumps' stacks left the operating point at a code step singular. 1 Gohm
    # on every node gives it a solution and moves the output noise by under 0.2%.
    return header(env, library, "noise pumps") + f""".options rshunt=1e9
Vbn vbn 0 {bias['vbn']:.6f}
Vctrl vctrl 0 dc {bias['vctrl']:.6f} ac 1
Vvbp vbp 0 dc {bias['vbp']:.6f} ac 1
Vup up 0 {{vdd}}
Vupb upb 0 0
Vdn dn 0 {{vdd}}
Vdnb dnb 0 0
{sources}
Vo1 o1 vctrl 0
Vo2 o2 vbp 0
Hsense1 sense1 0 Vo1 1
Hsense2 sense2 0 Vo2 1
Xcp1 up upb dn dnb {bits1} vbn o1 vdd vdd 0 cp unit={pump.UNITS['icp1']}
Xcp2 up upb dn dnb k0 k1 k2 k3 k4 k5 vbn o2 vdd vdd 0 cp unit={pump.UNITS['icp2']}
.control
{control}
.endc
.end
"""


def bias_deck(env, library, bias):
    # The parked ring loads vbp and vbn with its gates, as in the pump balance run.
    return header(env, library, "noise bias") + f"""Vctrl vctrl 0 dc {bias['vctrl']:.6f} ac 1
Xbias vctrl vbp vbn vdd vdd 0 bias_gen
Xring vbp vbn 0 0 0 0 p0 p1 p2 p3 n0 n1 n2 n3 vdd 0 ring
.control
op
print v(vbn) v(vbp)
{noise_line("v(vbn)", "vctrl")}
setplot previous
wrdata bias_vbn.dat onoise_spectrum inoise_spectrum
{noise_line("v(vbp)", "vctrl")}
setplot previous
wrdata bias_vbp.dat onoise_spectrum inoise_spectrum
.endc
.end
"""


def hold_deck(env, library, bias):
    # vctrl floats on the switch and C1, so 1 Tohm from the locked level gives it a DC
    # solution, with its own noise far below the switch's above 10 kHz.
    return header(env, library, "noise hold") + f"""Vlock lock 0 dc {bias['vctrl']:.6f} ac 1
Rlock lock vctrl 1e12
Xhold vctrl vdd 0 vdd 0 hold
.control
op
print v(vctrl) v(xhold.inner)
{noise_line("v(vctrl)", "vlock")}
setplot previous
wrdata hold.dat onoise_spectrum
.endc
.end
"""


# EDGE BLOCKS
# Each block is held at DC with the input of its output stage forced to the level that puts
# the output at vdd/2, found by a sweep, so the output stage sits at its switching point with
# its real load. The output noise is referred to the forced node through the stage's own gain
# and taken over that node's slope in the edge run (edge gives the forced node's direction for
# a rising output). The DC gain of a stage at its trip point is far above what it reaches in a
# 5 to 30 ps edge, so the output noise over the output slope would count the amplified
# low-frequency noise that the edge never sees. Only the output stage is covered; the flip-flop
# stages before it are shorted by the force.
EDGE_BLOCKS = {
    "d2s": {"force": "xd2s.a2", "output": "clk", "edge": "fall"},
    "div2": {"force": "xdiv2.qb", "output": "half", "edge": "rise"},
    "div58": {"force": "xdiv58.q2b", "output": "fb", "edge": "fall"},
    "pfd": {"force": "xpfd.qu", "output": "up", "edge": "rise"},
}


def edge_circuit(bias, name):
    """The block under test with its clock input parked and its next stage as load.

    lock_det is left out: its clocks at mid-rail cost ten times the sweep, and its gates are a
    small share of the load. Every divider and pfd is held in reset, since one with a clock input at mid-rail has no
    clean operating point and one with parked clocks is bistable. Reset does not reach the
    output stage of the block under test, whose input is forced.
    """
    pumps = f"""Vbn vbn 0 {bias['vbn']:.6f}
Vctrl vctrl 0 {bias['vctrl']:.6f}
Vvbp vbp 0 {bias['vbp']:.6f}
Xcp1 up upb dn dnb 0 0 0 vdd 0 0 vbn vctrl vdd vdd 0 cp unit={pump.UNITS['icp1']}
Xcp2 up upb dn dnb vdd 0 0 vdd 0 vdd vbn vbp vdd vdd 0 cp unit={pump.UNITS['icp2']}
"""
    return {
        "d2s": f"""Ven en 0 {{vdd}}
Vcm cm 0 dc {{vdd-{RING_SWING / 2:g}}}
Rp cm inp {RING_SOURCE:g}
Rn cm inn {RING_SOURCE:g}
Xd2s inp inn clk en vdd 0 d2s
Cload clk 0 20f
Vrst rst 0 {{vdd}}
Xdiv2 clk rst half vdd 0 div2
""",
        "div2": """Vclk clk 0 0
Vrst rst 0 {vdd}
Vsel sel 0 {vdd}
Xdiv2 clk rst half vdd 0 div2
Xdiv58 half rst sel sel fb vdd 0 div58
""",
        "div58": """Vhalf half 0 0
Vrst rst 0 {vdd}
Vsel sel 0 {vdd}
Vref ref 0 0
Xdiv58 half rst sel sel fb vdd 0 div58
Xpfd ref fb rst up upb dn dnb vdd 0 pfd
""",
        "pfd": """Vref ref 0 0
Vfb fb 0 0
Vrst rst 0 {vdd}
Xpfd ref fb rst up upb dn dnb vdd 0 pfd
""" + pumps,
    }[name]


def edge_deck(env, library, bias, name):
    block = EDGE_BLOCKS[name]
    output = block["output"]
    force = f"Vforce {block['force']} 0 dc 0 ac 1\n"
    # The output path's gain is up to a few hundred, so the level is refined by a finer sweep.
    # The sweep starts near mid-rail, since from a rail the operating point of the forced
    # stage's neighbours can fail to converge.
    find = f"meas dc trip when v({output})={env.vdd / 2:g} cross=1\n"
    # Steps over 2 mV fail to converge in the d2s.
    sweep = (f"dc vforce {0.3 * env.vdd:g} {0.7 * env.vdd:g} 2e-3\n" + find
             + "let lo = trip - 4e-3\nlet hi = trip + 4e-3\ndc vforce $&lo $&hi 1e-4\n" + find)
    sweep += "alter vforce dc=$&trip\nop\n"
    # 1 GOhm shunts: at ff and -40 C the divider's first sweep point had no operating point with
    # 10 GOhm, and at ff the d2s density moves by under 0.01% between the two.
    return header(env, library, f"noise {name}") + edge_circuit(bias, name) + force + f""".options rshunt=1e9
.control
{sweep}print v({output})
{noise_line(f"v({output})", "vforce", EDGE_SWEEP)}
setplot previous
wrdata edge_{name}.dat onoise_spectrum inoise_spectrum
.endc
.end
"""


CHAIN_PROBES = ["v(clk)", "v(half)", "v(fb)", "v(xd2s.a2)", "v(xdiv2.qb)", "v(xdiv58.q2b)"]
PFD_PROBES = ["v(ref)", "v(up)", "v(xpfd.qu)"]


def chain_deck(env, library, bias):
    """d2s, div2 and div58 at 4.0 GHz, for the slopes of clk, half and fb."""
    vdd = env.vdd
    swing = RING_SWING
    return header(env, library, "noise edge slopes") + f"""Ven en 0 {{vdd}}
Vrst rst 0 0
Vsel sel 0 {{vdd}}
Vp sp 0 sin({vdd - swing / 2:g} {swing / 2:g} {F0:g} 0 0 0)
Vn sn 0 sin({vdd - swing / 2:g} {swing / 2:g} {F0:g} 0 0 180)
Rp sp inp {RING_SOURCE:g}
Rn sn inn {RING_SOURCE:g}
Xd2s inp inn clk en vdd 0 d2s
Cload clk 0 20f
Xdiv2 clk rst half vdd 0 div2
Xdiv58 half rst sel sel fb vdd 0 div58
Cfb fb 0 2f
.ic v(clk)=0
.options method=trap interp rshunt=1e10
.control
tran 1p {CHAIN_STOP:.4e} 0 {TMAX:g}
wrdata chain.dat {" ".join(CHAIN_PROBES)}
.endc
.end
"""


def pfd_deck(env, library, bias):
    """The pfd from a reference edge through refbuf, fb lagging, with both pumps and lock_det as load."""
    ramp = EDGE / 0.8
    ref = f"pwl(0 0 {REF_EDGE:.4e} 0 {REF_EDGE + ramp:.4e} {{vdd}})"
    fbedge = REF_EDGE + FB_LAG
    fb = f"pwl(0 0 {fbedge:.4e} 0 {fbedge + ramp:.4e} {{vdd}})"
    return header(env, library, "noise pfd slope") + f"""Vref rsrc 0 {ref}
Vfb fsrc 0 {fb}
Rref rsrc refin 100
Rfb fsrc fbin 100
Xrbuf refin ref vdd 0 refbuf
Xfbuf fbin fb vdd 0 refbuf
Vrst rst 0 pwl(0 {{vdd}} 0.2n {{vdd}} {0.2e-9 + EDGE:.4e} 0)
Xpfd ref fb rst up upb dn dnb vdd 0 pfd
Xlock up dn ref fb early late vdd 0 lock_det
Vbn vbn 0 {bias['vbn']:.6f}
Vctrl vctrl 0 {bias['vctrl']:.6f}
Vvbp vbp 0 {bias['vbp']:.6f}
Xcp1 up upb dn dnb 0 0 0 vdd 0 0 vbn vctrl vdd vdd 0 cp unit={pump.UNITS['icp1']}
Xcp2 up upb dn dnb vdd 0 0 vdd 0 vdd vbn vbp vdd vdd 0 cp unit={pump.UNITS['icp2']}
.options method=trap interp rshunt=1e10
.control
tran 1p {PFD_STOP:.4e} 0 {TMAX:g}
wrdata pfdslope.dat {" ".join(PFD_PROBES)}
.endc
.end
"""


# RUNS

def locked_bias(env, fit, n=N):
    item = fit.ratio(n)
    vctrl = env.vdd - item.vc_lock
    return {"vctrl": vctrl, "vbn": item.vbn, "vbp": vctrl + item.vbp_offset}


def edge_run_bias(env, fit, n):
    """Pump bias of the edge runs: N = 16's when the fit holds it, else n's own."""
    return locked_bias(env, fit, N if any(item.n == N for item in fit.ratios) else n)


def run_noise(workdir, name, text, outputs=()):
    # The edge decks do not depend on N, so a later ratio copies them.
    spice_run.run_once(workdir, name, text, outputs)
    return check_solver(Path(workdir) / f"{name}.log")


def measure_sources(env, fit, icp2_codes=None, n=N):
    """Device noise of every loop block but the ring at the locked bias for N, as a source set for model.noise."""
    workdir = Path(env.workdir) / ("noise" if n == N else f"noise{n}")
    workdir.mkdir(parents=True, exist_ok=True)
    library, _ = pump.cell_library(env)
    bias = locked_bias(env, fit, n)
    icp1_code = codes.icp1_code(n)
    trim = list(range(codes.ICP2_MIN, codes.ICP2_MAX + 1))
    icp2_codes = sorted(set(icp2_codes or measured_codes(trim)))
    share = duty_share(OVERLAP, 1 / FREF)

    # PUMPS
    run_noise(workdir, "pumps", pump_deck(env, library, bias, icp1_code, icp2_codes),
              outputs=["icp1.dat"] + [f"icp2_{code}.dat" for code in icp2_codes])
    freq, data = read_spectrum(workdir / "icp1.dat", ["onoise_spectrum"])
    icp1 = share * data["onoise_spectrum"] ** 2
    icp2 = {}
    for code in icp2_codes:
        freq2, data = read_spectrum(workdir / f"icp2_{code}.dat", ["onoise_spectrum"])
        if freq2.size != freq.size or not np.allclose(freq2, freq):
            raise SimError(f"icp2 code {code}: sweep differs from icp1's")
        icp2[code] = share * data["onoise_spectrum"] ** 2
    icp2 = between_codes(icp2, trim)

    # BIAS GENERATOR
    run_noise(workdir, "bias", bias_deck(env, library, bias),
              outputs=["bias_vbn.dat", "bias_vbp.dat"])
    _, vbn = read_spectrum(workdir / "bias_vbn.dat", ["onoise_spectrum", "inoise_spectrum"])
    _, vbp = read_spectrum(workdir / "bias_vbp.dat", ["onoise_spectrum", "inoise_spectrum"])
    vctrl_referred = vbn["inoise_spectrum"]
    vbp_gain = vbp["onoise_spectrum"] / vbp["inoise_spectrum"]
    buffer = vbp_buffer_density(vbp["onoise_spectrum"], vbp_gain, vctrl_referred)

    # HOLD SWITCH
    run_noise(workdir, "hold", hold_deck(env, library, bias), outputs=["hold.dat"])
    _, hold = read_spectrum(workdir / "hold.dat", ["onoise_spectrum"])

    # EDGES
    # The edge runs stay at 4.0 GHz for every N, since their stop times are set for it. The pumps
    # are only the pfd's load there, and at N = 10's pump bias the pfd's edge sigma was within
    # 0.2% of that at N = 16's (CI runs at tt, ss and ff), so every N takes N = 16's bias in the
    # edge runs, and a later ratio copies them.
    edge_bias = edge_run_bias(env, fit, n)
    chain = spice_run.run_once(workdir, "chain", chain_deck(env, library, edge_bias),
                               stop=CHAIN_STOP, probes=CHAIN_PROBES)
    pfd = spice_run.run_once(workdir, "pfdslope", pfd_deck(env, library, edge_bias), stop=PFD_STOP,
                             probes=PFD_PROBES)
    # The first edges are skipped, while clk and half settle from the start.
    runs = {"d2s": (chain, CHAIN_SETTLE), "div2": (chain, CHAIN_SETTLE),
            "div58": (chain, CHAIN_SETTLE), "pfd": (pfd, REF_EDGE)}
    edges = {}
    for name, block in EDGE_BLOCKS.items():
        data, after = runs[name]
        _, _, t_out = edge_figures(data["time"], data[f"v({block['output']})"], 0, env.vdd,
                                   "rise", after=after)
        slope, duration, _ = edge_figures(data["time"], data[f"v({block['force']})"], 0, env.vdd,
                                          block["edge"], before=t_out + EDGE)
        log = run_noise(workdir, f"edge_{name}", edge_deck(env, library, edge_bias, name),
                        outputs=[f"edge_{name}.dat"])
        at = printed(log, f"v({block['output']})")
        if abs(at - env.vdd / 2) > 0.05 * env.vdd:
            raise SimError(f"edge_{name}: output at {at:.3f} V, not at its switching point")
        freq_e, spectra = read_spectrum(workdir / f"edge_{name}.dat",
                                        ["onoise_spectrum", "inoise_spectrum"])
        edges[name] = {"sigma": edge_sigma(freq_e, spectra["inoise_spectrum"], slope, duration),
                       "slope": slope, "edge_time": duration, "output_v": at,
                       "forced": block["force"], "run": f"edge_{name}"}

    return {"corner": env.corner, "n": n, "f0": n * FREF, "fref": FREF, "bias": bias,
            "freq": freq,
            "icp1": {"code": icp1_code, "share": share, "density": icp1, "run": "pumps"},
            "icp2": {"measured_codes": icp2_codes, "share": share, "density": icp2,
                     "run": "pumps"},
            "bias": {"vctrl": vctrl_referred ** 2, "vbp": buffer, "run": "bias"},
            "hold": {"vctrl": hold["onoise_spectrum"] ** 2, "run": "hold"},
            **edges}


def printed(log, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if match is None:
        raise SimError(f"{name} not printed")
    return float(match.group(1))


# FILES

def to_json(sources):
    def plain(value):
        if isinstance(value, np.ndarray):
            return value.tolist()
        if isinstance(value, dict):
            return {str(key): plain(item) for key, item in value.items()}
        if isinstance(value, (list, tuple)):
            return [plain(item) for item in value]
        return value
    return plain(sources)


def from_json(data):
    """A source set read back from JSON, with icp2 codes as integers; garbled data fail in model.noise."""
    try:
        sources = dict(data)
        sources["freq"] = np.asarray(data["freq"], dtype=float)
        icp2 = dict(data["icp2"])
        icp2["density"] = {int(code): np.asarray(values, dtype=float)
                           for code, values in data["icp2"]["density"].items()}
        sources["icp2"] = icp2
    except (KeyError, TypeError, ValueError) as err:
        raise noise.NoiseError(f"source set: {err}") from None
    noise.check_sources(sources)
    return sources


# MODEL BENCH ROWS

def ring_from_isf(env, fit, n=N, out=None):
    """The ring's white and flicker coefficients from its own noise run at N; out prints its figures."""
    import isf
    result = isf.ring_noise(env, fit.ratio(n))
    if out is not None:
        isf.print_figures(result, out)
    return {"white": float(result["white"]), "flicker": float(result["flicker"])}


def noise_rows(env, fit, ring, out):
    """Noise budget at N = 16, nominal icp2 and every code of the trim range; returns the budgets.

    ring is the free-running ring's {"white", "flicker"} in rad^2/Hz, or None, which leaves the
    ring out, and then the total and the least-jitter code are printed under names that say so.
    Every figure is an estimate from simulated device noise and sensitivities.
    """
    start = spice_run.cpu_seconds()
    sources = measure_sources(env, fit)
    trim = list(range(codes.ICP2_MIN, codes.ICP2_MAX + 1))
    budgets = {code: noise.budget(fit, sources, ring, N, code) for code in trim}
    nominal = budgets[codes.ICP2_NOMINAL]
    by_code = {code: item["total_ps"] for code, item in budgets.items()}
    least = noise.least_jitter_code(by_code)
    suffix = "" if ring is not None else "_without_ring"

    out(f"jitter_budget_n16_nom{suffix}_ps", nominal["total_ps"])
    for name, value in nominal["sources_ps"].items():
        out(f"jitter_{name}_ps", value)
    out("jitter_control_ps", nominal["control_ps"])
    out(f"jitter_least_code{suffix}", least)
    out(f"jitter_least{suffix}_ps", by_code[least])
    for name in ("d2s", "div2", "div58", "pfd"):
        out(f"edge_{name}_fs", sources[name]["sigma"] * 1e15)
    out("noise_cpu_s", spice_run.cpu_seconds() - start)

    path = Path(env.workdir) / "noise_budget.json"
    path.write_text(json.dumps(summary_json(env, sources, budgets, least, ring), indent=1) + "\n")
    return {"sources": sources, "budgets": budgets, "by_code": by_code, "least_code": least,
            "json": path}


def summary_json(env, sources, budgets, least, ring):
    nominal = budgets[codes.ICP2_NOMINAL]
    spectra = {code: budgets[code] for code in sorted({codes.ICP2_NOMINAL, least})}
    return {"corner": env.corner, "run": str(env.workdir), "ring": ring,
            "nominal_code": codes.ICP2_NOMINAL, "least_code": least,
            "by_code": {str(code): item["total_ps"] for code, item in budgets.items()},
            "control_ps": nominal["control_ps"],
            "spectra": {str(code): {"icp2_code": code, "total_ps": item["total_ps"],
                                    "sources_ps": item["sources_ps"],
                                    "freq": item["grid"][::20].tolist(),
                                    "total": item["total"][::20].tolist(),
                                    "by_source": {name: density[::20].tolist()
                                                  for name, density in item["spectra"].items()}}
                        for code, item in spectra.items()},
            "sources": to_json(sources)}


def main():
    env = spice_run.environment()
    from model.fit import CornerFit
    fit = CornerFit.load(env.workdir / "fit.json")

    def out(name, value):
        print(f"{name} = {value:.6g}")

    noise_rows(env, fit, ring_from_isf(env, fit), out)
    out("cpu_s", spice_run.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError, noise.NoiseError, ValueError) as err:
        print(f"noise sources failed: {err}", file=sys.stderr)
        sys.exit(1)
