#!/usr/bin/env python3
import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# The model package and the model bench share a name, so the package is imported first, from
# the root, before the benches put their own folder ahead of it.
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model import codes, fit as corner_fit, loop as loop_equations, loop_model  # noqa: E402
import core_deck  # noqa: E402
import measure  # noqa: E402
import pump  # noqa: E402
import spice_run  # noqa: E402

# LOOP SETTING
FREF = 250e6
PERIOD = 1 / FREF
N = 16
SEL = codes.SEL[N]
TARGET = N * FREF
STEP = 50e-12                # reference edges move earlier by this at the step
LAST = 20                    # compared cycles of the final error and drift
SETTLE_BOUND = 10e-12
SIGN_THRESHOLD = 2e-12
TEN_CYCLES = 10
EDGE = core_deck.EDGE
RSOURCE = core_deck.RSOURCE
CPIN = core_deck.CPIN

# LOOP TOLERANCES
# A locked cycle puts a few aC into the 12 pF of C1, under 1 uV, so vntol and chgtol sit far
# below the defaults (1 uV, 10 fC). reltol stays at its default, because at 1e-4 every switching
# edge takes sub-ps steps and the settling run costs three times as much; the tighter rerun
# (make loop-tolerance) shows that the figures hold.
TOLERANCES = {"reltol": 1e-3, "vntol": 1e-9, "chgtol": 1e-16}
TIGHTER = {name: value / 10 for name, value in TOLERANCES.items()}

# SETTLING RUN
LEAD = 4                     # cycles in lock before the step
# No 4 GHz waveform is left in the deck, so only the pacing windows need short steps. At 40 ps
# the tt run's final error moved by 0.04 ps and its cycles by 0.29 ps rms, for 22.6k points
# against 16.6k.
SETTLE_TMAX = 100e-12
# The run goes on until the fitted loop's own step response stays within this bound, then for
# the LAST compared cycles. The transistor loop's tail runs a few percent of the step behind the
# model's (agreement 5 to 7 %), so 0.5 % of the step, not 2 %, keeps the final error within
# 0.3 ps of the fully settled figure on the CI runs' own error tables at all three corners.
SETTLE_MODEL_BOUND = 0.005 * STEP
SETTLE_HORIZON = 2000        # cycles of the model response searched
# The models return NaN at steps of 3 to 4 ps while a block switches, so a pacing sine and
# cosine on two capacitors hold the step near 2 to 6 ps from 40 ps before to 200 ps after every
# reference edge, rising and falling, and the step grows to SETTLE_TMAX only where nothing
# switches. fb's edges fall within the same windows while the error stays under 40 ps, and so
# do fb's two edges before the first reference edge. The envelope is a smooth function of time,
# because each corner of a PWL envelope cut the step to a tenth and cost 60 points a cycle.
# The lock offset depends on the step 100 to 250 ps after each edge, well after the pump
# pulses: at tt the mean error of the last 20 cycles was -1.78, -3.34 and -2.40 ps with
# pacing periods of 100, 50 and 25 ps, and its cycle-to-cycle spread 0.16, 0.03 and 0.04 ps.
# 50 ps keeps the spread low within the CPU budget; the offset's own spread of about 1 ps is
# the run's numerical uncertainty.
PACE_SLOW = 50e-12
PACE_SLOW_WINDOW = (-40e-12, 200e-12)
PACE_SOFT = 0.02             # envelope edge, in cosine units: about 17 ps
# FB EDGE
# The oscillator's own fb output (westrim_osc_fb) stands for the bridge, both dividers and the
# DAC that the run used before, which put fb's 50 % point three 1 ps digital delays and half
# the DAC's 0 to 100 % ramp after the ring's crossing; that delay is folded into the start
# phase, and the edge's 20-80 % time is the ramp's.
DIGITAL_DELAY = 1e-12
DAC_RAMP = EDGE / 0.8
FB_DELAY = 3 * DIGITAL_DELAY + 0.5 * DAC_RAMP
FB_RISE = 0.6 * DAC_RAMP     # 20-80 %
RLOGIC = core_deck.RLOGIC
CLOGIC = core_deck.CLOGIC
REFBUF_DELAY = 12.7e-12      # for the start phase only; the run measures its own
# lock_det acts on nothing in the loop's analog path, so it stays out and only its loads on
# ref_buf, fb_clk, up and dn stay in (core_deck.block_loads).
SETTLE_KEEP = ("xrefbuf", "xpfd", "xcp1", "xcp2", "xhold", "xbias")
SETTLE_LEFT_OUT = ("xlock",)

# TEN-CYCLE AND LONG RUNS
ALIGN_REF = 3e-9             # reference edge of the alignment run, after the supply ramp
LONG_CYCLES = 130
LONG_TMAX = 2e-12
# Largest step of the whole deck, and its retry. The models return NaN at 3 ps at tt (at 17.9 ns,
# after the release) and at 2 ps at ff (29.8 ns); ss runs at 4 ps, and there its ten-cycle run
# followed the model within 1 ps a cycle. At the trim-end codes ss stopped at 4 ps and took the retry.
WHOLE_TMAX = {"tt": (2e-12, 1e-12), "ss": (4e-12, 2e-12), "ff": (1.5e-12, 1e-12)}
# The ten-cycle run starts free, with the PFD in reset, while the bias settles from wake; C1 is
# then trimmed twice by the ring's own frequency error over Kv, each measured over one fb period.
# The second trim takes out what the first left of the bias's tail and of Kv's error.
FREE_SETTLE = 21.5e-9        # fb edges measured after this
FREE_UNTIL = 30e-9           # first pause
TRIM_SETTLE = 6e-9           # vbp follows a trim to 1 % within this at ss (tail near 2.5 ns)
MEASURED_PERIODS = 1
TRIMS = 2
RESIDUAL = 5e-5              # frequency error left, as a share; 0.2 ps a reference cycle
# The ten-cycle run releases the pumps and divider at 8 ns rather than 16, because the ring and
# bias are within 1 % of their end by then at every corner (CI run of ad76d60). It trims once two
# successive one-period errors after TEN_FREE_SETTLE agree within RESIDUAL, which the release's
# own disturbance (the pumps' sinks come up about 8 ns after pump_en) and the bias's tail at ss
# delay, or at TEN_FREE_LIMIT, where the run used to trim. Every pause falls PAUSE_SLACK after
# the fb edge it waits for, as foreseen from the last period; a pause that comes too early is
# carried on to the next edge.
TEN_RELEASE = 8e-9
TEN_FREE_SETTLE = 12e-9
TEN_FREE_LIMIT = 30e-9
PAUSE_SLACK = 0.25e-9
# The run ends where the tenth compared cycle's pump pulses and the eleventh fb edge, which
# closes the last counted cycle, are in.
TEN_TAIL = 0.4e-9
# PUMP BIAS
# The pumps' bias, pd and nb of each pump, takes tens of ns to settle after pump_en, so the
# ten-cycle run raises pump_en soon after wake, apart from the divider's release, while the PFD
# stays in reset: up and dn stay off and no pump charge reaches the loop before the step. The
# step's first compared cycle must come after every gate drive (vdd - pd, nb) stays within
# BIAS_BOUND of its DC level in each reference period's mean; the run waits for that, pausing
# every BIAS_WAIT, for at most TEN_BIAS_LIMIT, and checks it over the whole run at the end.
TEN_PUMP_RELEASE = 3e-9
BIAS_PROBES = [f"xtop.{node}" for node in pump.BIAS_NODES]
BIAS_BOUND = 0.01
BIAS_WAIT = 2 * PERIOD
TEN_BIAS_LIMIT = 200e-9
# The run's last period means against the DC levels: a larger difference means the DC run does
# not stand for the bias of the run.
BIAS_END_AGREE = 0.005

class BenchError(RuntimeError):
    pass


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def tie(bits):
    return " ".join("vdd" if bit else "0" for bit in bits)


# The ten-cycle run and model step also run at ICP2_MIN and ICP2_MAX outside sign-off
# (design review R7); ICP2 holds the proportional code of the run.
ICP2 = codes.ICP2_NOMINAL


def pump_codes():
    return codes.icp1_code(N), ICP2


# CORNER OUTSIDE SIGN-OFF

def corner_environment(corner, folder):
    """Header, netlist and start-up file of a corner, written as sign-off writes them, for runs
    that outlast a sign-off bench (long lock runs, tolerance check)."""
    limits = tomllib.loads((ROOT / "signoff" / "westrim.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff" / "westrim.toml").read_text())
    entries = [entry for entry in limits["corner"] if entry["name"] == corner]
    if not entries:
        raise BenchError(f"no corner {corner!r} in the limits")
    entry = entries[0]
    kit = Path(os.environ.get("PDK_ROOT", "")) / "asap7"
    models = kit / "models" / "ngspice" / f"7nm_{entry['process'].upper()}.pm"
    osdi = kit / "models" / "osdi" / "bsimcmg.osdi"
    if not models.is_file() or not osdi.is_file():
        raise BenchError(f"kit models not found under {kit}")
    folder = Path(folder).resolve()
    (folder / "spice").mkdir(parents=True, exist_ok=True)

    params = entry.get("params", {})
    header = [f"* {corner}", f".include {models}", ".option seed=1", f".temp {entry['temp']}",
              f".param vdd={entry['vdd']}"] + [f".param {k}={v}" for k, v in params.items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = config["library"]["cells"]
    netlist = "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells)
    (folder / "cells.spice").write_text(netlist)
    (folder / "spice" / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {osdi}\n")

    os.environ.update({
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": corner,
        "SIGNOFF_PROCESS": corner,
        "SIGNOFF_VDD": str(entry["vdd"]),
        "SIGNOFF_RSCALE": str(params["rscale"]),
        "SIGNOFF_CSCALE": str(params["cscale"]),
        "SIGNOFF_CWIRE": str(params["cwire"]),
        "SPICE_USERINIT_DIR": str(folder / "spice"),
    })
    return spice_run.environment()


# CORNER FIT

def corner_fit_of(env):
    """The model bench's fit of the ring, bias and pumps at this corner, N = 16 only, with the
    ring's pushing for the settling run's oscillator. The model step takes neither the leak nor
    the wake, and no deck here holds lock_det, so the pump balance, start and window runs are
    left out."""
    from benches.model import measure_corner
    return measure_corner(env, ratios=(N,), balance=False, start=False, window=False)


# SETTLING RUN DECK

def core_cards(keep=SETTLE_KEEP):
    """Instance cards of westrim_core kept for the settling run, continuation lines joined."""
    cards = []
    for line in (ROOT / "spice" / "westrim_core.sp").read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        elif line.strip():
            cards.append(line.strip())
    kept = {card.split()[0].lower(): card for card in cards
            if card.split()[0].lower() in keep}
    missing = [name for name in keep if name not in kept]
    if missing:
        raise BenchError(f"westrim_core lacks {', '.join(missing)}")
    return [kept[name] for name in keep]


def settle_reference(first, cycles, lead, step, vdd):
    """Rising edges (50 % times at the source) and PWL corners of the stepped reference."""
    ramp = EDGE / 0.8
    edges = [first + k * PERIOD - (step if k >= lead else 0.0) for k in range(cycles)]
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + 0.5 * PERIOD
        for centre, start, end in ((rise, 0.0, vdd), (fall, vdd, 0.0)):
            points.append((centre - 0.5 * ramp, start))
            points.append((centre, 0.5 * vdd))
            points.append((centre + 0.5 * ramp, end))
    return np.array(edges), points


def pace_envelope(edges, window, tstop):
    """PWL corners of a pacing envelope: 1 over the window around every edge."""
    ramp = 5e-12
    points = [(0.0, 0.0)]
    for edge in edges:
        start, stop = edge + window[0], edge + window[1]
        if stop + ramp > tstop:
            break
        points += [(start - ramp, 0.0), (start, 1.0), (stop, 1.0), (stop + ramp, 0.0)]
    return points


def pace_expression(first, step_at, step, window, half=0.5 * PERIOD, soft=PACE_SOFT):
    """B-source expression of the pacing envelope: near 1 over the window around every edge
    of the grid first + k * half, moved earlier by step from step_at on, near 0 between."""
    centre = 0.5 * (window[0] + window[1])
    width = 0.5 * (window[1] - window[0])
    if not 0 < width < 0.5 * half:
        raise BenchError(f"pacing window {window} does not fit in {half:.3e} s")
    level = math.cos(2 * math.pi * width / half)
    origin = f"({first + centre:.13e} - {step:.6e}*u(time - {step_at:.13e}))"
    return (f"0.5*(1 + tanh((cos(2*pi*(time - {origin})/{half:.6e}) - {level:.9f})/{soft:g}))")


def pwl_text(points):
    return " ".join(f"{t:.13e} {v:.6g}" for t, v in points)


def settle_cycles(params):
    """Cycles after the step: those until the loop equations' step response stays within
    SETTLE_MODEL_BOUND, and the compared cycles."""
    errors = loop_equations.step_response(params, STEP, SETTLE_HORIZON)
    try:
        settled = loop_equations.settled_cycle(errors, SETTLE_MODEL_BOUND, hold=LAST)
    except ValueError as err:
        raise BenchError(f"the fitted loop does not settle within {SETTLE_HORIZON} cycles: {err}") from None
    return settled + LAST


def wn_cycles(params):
    """Cycles of 10/wn and the compared cycles, for runs that start from the preset."""
    wn = loop_equations.natural_frequency(params)
    return int(math.ceil(10 / wn / PERIOD)) + LAST


def settle_deck(name, env, item, icp1, icp2, vpre, cycles, tolerances=TOLERANCES,
                tmax=SETTLE_TMAX, pace_scale=1.0, step=STEP):
    """Settling run: behavioural oscillator with its divided output, every other loop block
    that acts on the loop as transistors."""
    vdd = env.vdd
    fvco = item.f_lock
    total = LEAD + cycles
    push = item.pushing()

    # start phase
    # The first reference edge sits half an oscillator cycle past 16 oscillator periods, where
    # the ring's phase reaches zero and fb rises, FB_DELAY later.
    crossing = (N + 0.5) / fvco
    first = crossing + FB_DELAY - REFBUF_DELAY
    phase0 = -(crossing + FB_DELAY) * fvco
    tstop = float(f"{first + (total - 0.5) * PERIOD:.6e}")
    edges, reference = settle_reference(first, total, LEAD, step, vdd)
    # The grid moves with the reference at the step, a quarter period before the stepped edge.
    envelope_slow = pace_expression(first, edges[LEAD] - 0.25 * PERIOD + step, step,
                                    PACE_SLOW_WINDOW)
    pfd_release = first - 0.5 * PERIOD
    cards = "\n".join(core_cards())
    coarse_load = "\n".join(core_deck.monitor_loads(env.netlist)["xcoarse"])
    left_out = core_deck.block_loads(env.netlist, SETTLE_LEFT_OUT)
    missing = [name for name in SETTLE_LEFT_OUT if name not in left_out]
    if missing:
        raise BenchError(f"{', '.join(missing)} put no load on a loop net; check westrim_core")
    lock_load = "\n".join(card for name in SETTLE_LEFT_OUT for card in left_out[name])
    ring_load = "\n".join(core_deck.ring_gate_loads(env.netlist))
    options = " ".join(f"{key}={value:g}" for key, value in tolerances.items())

    text = f"""westrim loop settling run {name}
.include {env.header}
.include {env.netlist}

* SETTLING CORE
* The blocks of westrim_core that act on the loop, as transistors.
.subckt settle_core ref_clk fb_clk ref_buf vctrl vbp
+ ia0 ia1 ia2 ia3 ia4 ia5 ib0 ib1 ib2 ib3 ib4 ib5 run pump_en hold_en preset pfd_rst
+ vdd vss
{cards}

* RING, MONITOR AND LOCK DETECTOR LOADS
* The ring's gates on vbn and vbp, as one device each with drain on source, and the coarse
* line's input inverter on ref_buf as the loop-alone core keeps it. lock_det leaves its input
* inverters on ref_buf and fb_clk and its sampling pass gates on up and dn, held on as during a
* pump pulse, each with its own net's wire load; the latch behind each pass gate is left out.
{ring_load}
{coarse_load}
{lock_load}
.ends

* SUPPLY AND REFERENCE
Vdd vdd 0 {{vdd}}
Vref refsrc 0 pwl({pwl_text(reference)})
Rref refsrc ref_clk {RSOURCE:g}
Cref ref_clk 0 {CPIN:g}

* TIME STEP PACING
Benv_slow envelope_slow 0 V={envelope_slow}
Bslow_sin slow_sin 0 V=v(envelope_slow)*sin(2*pi*time/{PACE_SLOW * pace_scale:g})
Bslow_cos slow_cos 0 V=v(envelope_slow)*cos(2*pi*time/{PACE_SLOW * pace_scale:g})
Cslow_sin slow_sin 0 {{1p*cscale}}
Cslow_cos slow_cos 0 {{1p*cscale}}

* SEQUENCE
Vpfdrst pfdrst_src 0 pwl(0 {vdd:g} {pfd_release:.6e} {vdd:g} {pfd_release + EDGE / 0.8:.6e} 0)
Rpfdrst pfdrst_src pfd_rst {RLOGIC:g}
Cpfdrst pfd_rst 0 {CLOGIC:g}

* LOOP BLOCKS
xtop ref_clk fb_clk ref_buf vctrl vbp
+ {tie(code_bits(icp1, 6))} {tie(code_bits(icp2, 6))} vdd vdd vdd 0 pfd_rst
+ vdd 0 settle_core

* OSCILLATOR AND DIVIDER
* fb rises where the ring's phase, FB_DELAY ago, reached a multiple of N.
.model fb_model westrim_osc_fb
Nosc vctrl vbp vdd 0 0 0 0 fb_src fb_model
+ f0={fvco:.9g} vc0={item.vc_lock:.6g} kv={item.kv:.6g} kv2={item.kv2:.6g} kp={item.kp:.6g}
+ voff={item.vbp_offset:.6g} vdd0={vdd:g} push={push:.6g} phase0={phase0:.9g} ndiv={N} trise={FB_RISE:.6g}
Rfb fb_src fb_clk {RSOURCE:g}
Cfb fb_clk 0 {{cwire}}

.ic v(vctrl)={vpre:.6f} v(xtop.xhold.inner)={vpre:.6f}
.options method=trap {options}
.control
pre_osdi {env.workdir / 'osc.osdi'}
save v(ref_buf) v(fb_clk) v(vctrl) v(vbp) v(xtop.xhold.inner) @c.xtop.xhold.c1[i]
tran 1e-12 {tstop:.6e} 0 {tmax:.4e}
{spice_run.stop_echo(tstop)}
wrdata {name}.dat v(ref_buf) v(fb_clk) v(vctrl) v(vbp) v(xtop.xhold.inner) @c.xtop.xhold.c1[i]
rusage all
.endc
.end
"""
    return text, tstop, edges


SETTLE_PROBES = ["ref_buf", "fb_clk", "vctrl", "vbp", "xtop.xhold.inner", "@c.xtop.xhold.c1[i]"]


def run_cost(log):
    """Transient CPU and accepted points from rusage all."""
    fields = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        key, sep, value = line.partition("=")
        if sep:
            fields[key.strip()] = value.strip()
    try:
        return float(fields["Transient analysis time"]), int(fields["Accepted timepoints"])
    except (KeyError, ValueError):
        raise BenchError(f"{log}: no rusage figures") from None


def loop_errors(data, vdd, after, current):
    """Reference edges at the PFD, per-cycle phase errors and per-cycle charge into C1."""
    t = data["time"]
    ref = measure.crossings(t, data["ref_buf"], 0.5 * vdd, "rise")
    fb = measure.crossings(t, data["fb_clk"], 0.5 * vdd, "rise")
    ref = ref[ref > after]
    fb = fb[fb > after - 0.25 * PERIOD]
    # The last reference edge keeps half a cycle of run for its pump pulses.
    ref = ref[ref + 0.5 * PERIOD <= t[-1]]
    errors = measure.phase_errors(ref, fb)
    charges = measure.cycle_charges(t, data[current], measure.centred_bounds(ref))
    return ref, fb, errors, charges


def settling_run(env, fit, name="settle", tolerances=TOLERANCES, tmax=SETTLE_TMAX, pace_scale=1.0):
    item = fit.ratio(N)
    icp1, icp2 = pump_codes()
    params = fit.loop_params(N, icp1, icp2)
    cycles = settle_cycles(params)
    vpre = env.vdd - item.vc_lock
    text, tstop, edges = settle_deck(name, env, item, icp1, icp2, vpre, cycles, tolerances,
                                     tmax, pace_scale)
    before = spice_run.cpu_seconds()
    data = spice_run.run(env.workdir, name, text, stop=tstop, probes=SETTLE_PROBES)
    cpu = spice_run.cpu_seconds() - before
    ref, fb, errors, charges = loop_errors(data, env.vdd, edges[0] - 0.25 * PERIOD,
                                           "@c.xtop.xhold.c1[i]")
    if ref.size != edges.size:
        raise BenchError(f"{name}: {ref.size} reference edges at the PFD, {edges.size} expected")
    seconds, points = run_cost(env.workdir / f"{name}.log")

    # The time step across each compared fb crossing bounds the interpolation's error on it.
    t = data["time"]
    paired = fb[np.min(np.abs(fb[:, None] - ref[None, :]), axis=1) < 0.5 * PERIOD]
    index = np.clip(np.searchsorted(t, paired), 1, t.size - 1)
    edge_step = float(np.max(t[index] - t[index - 1]))
    np.savetxt(env.workdir / f"{name}_cycles.txt",
               np.column_stack([ref, errors, charges]),
               header="ref_edge_s phase_error_s c1_charge_c (settling run, behavioural oscillator and divider)")
    return {"ref": ref, "errors": errors, "charges": charges, "cpu": cpu, "points": points,
            "tran_s": seconds, "params": params, "vctrl": float(data["vctrl"][-1]),
            "inner": float(data["xtop.xhold.inner"][-1]), "cycles": cycles,
            "edge_step": edge_step}


# WHOLE TRANSISTOR DECK

def whole_tmax(env):
    if env.corner not in WHOLE_TMAX:
        raise BenchError(f"no whole-deck step for corner {env.corner!r}")
    return WHOLE_TMAX[env.corner]


def whole_deck(name, env, item, vctrl, tstop, ref_first, ref_cycles, pfd_release, tmax=LONG_TMAX,
               tolerances=TOLERANCES, staged=False, monitor=True, release=core_deck.RELEASE,
               pump_release=None, probes=core_deck.PROBES):
    icp1, icp2 = pump_codes()
    return core_deck.deck(name, env, band=item.band, sel=SEL, icp1=icp1, icp2=icp2, vctrl=vctrl,
                          tstop=tstop, tmax=tmax, ref_first=ref_first, ref_cycles=ref_cycles,
                          pfd_release=pfd_release, tolerances=tolerances, staged=staged,
                          monitor=monitor, release=release, pump_release=pump_release,
                          probes=probes)


def alignment(env, item, vctrl, name="align", tmax=LONG_TMAX):
    """fb edge with the PFD in reset and the refbuf delay, from one run of the whole deck."""
    tstop = core_deck.RELEASE + 2.3 * N / TARGET + 0.5e-9
    text = whole_deck(name, env, item, vctrl, tstop, ALIGN_REF, 1, None, tmax=tmax)
    before = spice_run.cpu_seconds()
    data = spice_run.run(env.workdir, name, text, stop=tstop, probes=core_deck.PROBES, retry=True)
    cpu = spice_run.cpu_seconds() - before
    fb = measure.crossings(data["time"], data["fb_clk"], 0.5 * env.vdd, "rise")
    fb = fb[fb > core_deck.RELEASE]
    if fb.size < 2:
        raise BenchError(f"alignment run: {fb.size} fb edges after the release")
    buffered = measure.crossings(data["time"], data["ref_buf"], 0.5 * env.vdd, "rise")
    if buffered.size < 1 or not 0 < buffered[0] - ALIGN_REF < 0.2e-9:
        raise BenchError("alignment run: no reference edge through refbuf")
    # The first compared edge is the second fb edge, because the pumps' sinks take about 8 ns
    # after pump_en to come up, and up pulses before then charge C1 the wrong way.
    return fb[1], buffered[0] - ALIGN_REF, cpu


def stepped_start(first_fb, refbuf_delay, cycles):
    """Reference source edge, PFD release and stop for a run whose first compared error is STEP."""
    ref_first = first_fb - STEP - refbuf_delay
    pfd_release = ref_first - 0.5 * PERIOD
    tstop = float(f"{ref_first + (cycles - 0.5) * PERIOD:.6e}")
    return ref_first, pfd_release, tstop


def whole_figures(data, vdd, pfd_release):
    t = data["time"]
    ref, fb, errors, charges = loop_errors(data, vdd, pfd_release, "@c.xtop.xhold.c1[i]")
    out = measure.crossings(t, data["clk_out"], 0.5 * vdd, "rise")
    counted = fb[(fb > pfd_release) & (fb < t[-1])]
    counts = measure.count_errors(counted, out, N)
    signs = measure.sign_errors(errors, charges, SIGN_THRESHOLD)
    return ref, errors, charges, counts, signs


def frequency_error(edges):
    """fb period over the given rising edges, and the ring's frequency error as a share."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise BenchError("fb frequency: fewer than two finite edges")
    if np.any(np.diff(edges) <= 0):
        raise BenchError("fb frequency: edges out of order")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    return period, N / period / TARGET - 1


def trim_voltage(error, kv):
    """Change of vctrl that takes out a frequency error; a fast ring takes a higher vctrl,
    since the ring runs on vdd - vctrl."""
    if not kv > 0:
        raise BenchError(f"Kv {kv} is not positive")
    return error * TARGET / kv


def first_compared_edge(last_edge, period, now, refbuf_delay):
    """The first fb edge, carried on from the last measured one at its period, that leaves the
    PFD half a reference cycle in reset before its stepped reference edge, after now."""
    edge = last_edge + period
    while edge - STEP - refbuf_delay - 0.5 * PERIOD < now + 0.2e-9:
        edge += period
    return edge


def next_pause(last_edge, period, after, drift=0.0):
    """Pause PAUSE_SLACK past the first fb edge after after, foreseen from the last edge at its
    period; drift (s) widens the slack for an edge whose period is changing."""
    if not period > 0:
        raise BenchError(f"fb period {period} is not positive")
    edge = last_edge + period
    while edge < after:
        edge += period
    return edge + PAUSE_SLACK + abs(drift)


def bias_settle(time, traces, levels, vdd, start, period=PERIOD, bound=BIAS_BOUND):
    """When the pumps' bias settles after start (pump_en), from the run's pd and nb.

    traces and levels are keyed alike by node, a node ending in "pd" or "nb"; each gate drive
    (vdd - pd, nb) is averaged over every whole reference period from start and taken over its
    DC level. Returns (time, share): the end of the last period whose mean lies outside bound,
    or start when none does, and the last period's share furthest from 1; the time is None when
    that last period is still outside.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise BenchError("bias settle: time is not an increasing finite vector")
    if not traces or set(traces) != set(levels):
        raise BenchError("bias settle: traces and levels name different nodes")
    if not start >= time[0] or not period > 0:
        raise BenchError(f"bias settle: start {start!r} or period {period!r} out of range")
    count = int((time[-1] - start) // period)
    if count < 1:
        raise BenchError("bias settle: no whole period after pump_en")
    bounds = start + period * np.arange(count + 1)
    outside = -1
    last = 1.0
    for node, trace in traces.items():
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape or not np.all(np.isfinite(trace)):
            raise BenchError(f"bias settle: {node} is not a finite trace of the run")
        if node.endswith("pd"):
            drive, level = vdd - trace, vdd - levels[node]
        elif node.endswith("nb"):
            drive, level = trace, levels[node]
        else:
            raise BenchError(f"bias settle: {node} is neither pd nor nb")
        if not level > 0:
            raise BenchError(f"bias settle: {node} has no gate drive at its DC level")
        area = np.concatenate([[0.0], np.cumsum(0.5 * (drive[1:] + drive[:-1]) * np.diff(time))])
        shares = np.diff(np.interp(bounds, time, area)) / period / level
        away = np.nonzero(np.abs(shares - 1) > bound)[0]
        if away.size:
            outside = max(outside, int(away[-1]))
        if abs(shares[-1] - 1) > abs(last - 1):
            last = float(shares[-1])
    if outside == count - 1:
        return None, last
    return float(bounds[outside + 1]), last


def free_run_settled(errors):
    """True when the last two one-period frequency errors agree within RESIDUAL."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise BenchError("free-run errors are not a finite sequence")
    return errors.size >= 2 and abs(errors[-1] - errors[-2]) < RESIDUAL


def ten_cycle_run(env, item, vctrl, c1):
    """Ten reference cycles of the whole deck after the 50 ps step, from a trimmed free run. The
    monitor idles in mission mode, so the deck is the loop-alone core with the monitor's loads."""
    state = {}
    # DC levels of the pumps' bias at the lock bias of the fit
    library, _ = pump.cell_library(env)
    lock = env.vdd - item.vc_lock
    levels = pump.bias_levels(env, library, item.vbn, lock, lock + item.vbp_offset, *pump_codes(),
                              name="ten_bias_levels")
    levels = {f"xtop.{node}": value for node, value in levels.items()}

    def bias(data):
        return bias_settle(data["time"], {node: data[node] for node in BIAS_PROBES}, levels,
                           env.vdd, TEN_PUMP_RELEASE)

    def fb_edges(data, after):
        fb = measure.crossings(data["time"], data["fb_clk"], 0.5 * env.vdd, "rise")
        return fb[fb > after]

    def plan(data):
        now = float(data["time"][-1])
        if state["refbuf_delay"] is None:
            buffered = measure.crossings(data["time"], data["ref_buf"], 0.5 * env.vdd, "rise")
            if buffered.size < 1 or not 0 < buffered[0] - ALIGN_REF < 0.2e-9:
                raise BenchError("ten-cycle run: no reference edge through refbuf")
            state["refbuf_delay"] = buffered[0] - ALIGN_REF
        trimmed = bool(state["trims"])
        settled = state["trims"][-1][0] + core_deck.TRIM_WIDTH + TRIM_SETTLE if trimmed else TEN_FREE_SETTLE
        edges = fb_edges(data, settled)
        if edges.size < MEASURED_PERIODS + 1:
            every = fb_edges(data, TEN_RELEASE)
            if every.size < 2:
                raise BenchError(f"ten-cycle run: {every.size} fb edges after the release at {now:.4e} s")
            return [], next_pause(every[-1], every[-1] - every[-2], now), False
        period, error = frequency_error(edges[-(MEASURED_PERIODS + 1):])
        if not trimmed:
            state["free"] = [frequency_error(edges[i:i + MEASURED_PERIODS + 1])[1]
                             for i in range(edges.size - MEASURED_PERIODS)]
            if not free_run_settled(state["free"]) and now < TEN_FREE_LIMIT:
                return [], next_pause(edges[-1], period, now), False
        state["errors"].append(error)
        if abs(error) > RESIDUAL and len(state["trims"]) < TRIMS:
            dv = trim_voltage(error, item.kv)
            at = now + 0.1e-9
            state["trims"].append((at, dv))
            current = c1 * dv / core_deck.TRIM_WIDTH
            after = at + core_deck.TRIM_WIDTH + TRIM_SETTLE
            # The trim moves the period by the error; the edges drift by it up to the pause.
            first = next_pause(edges[-1], period, after, error * (after - edges[-1]))
            stop = first + MEASURED_PERIODS * PERIOD
            return [core_deck.alter_line("itrim", core_deck.trim_pulse(current, at))], stop, False
        # The step waits for the pumps' bias.
        bias_at, _ = bias(data)
        if bias_at is None:
            if now > TEN_BIAS_LIMIT:
                raise BenchError(f"ten-cycle run: the pumps' bias is not within {BIAS_BOUND:.0%} "
                                 f"of its DC level {now * 1e9:.1f} ns after the start")
            state["waits"] += 1
            return [], next_pause(edges[-1], period, now + BIAS_WAIT), False
        first_fb = first_compared_edge(edges[-1], period, now, state["refbuf_delay"])
        ref_first = first_fb - STEP - state["refbuf_delay"]
        pfd_release = ref_first - 0.5 * PERIOD
        state.update(first_fb=first_fb, pfd_release=pfd_release, ref_first=ref_first)
        commands = [core_deck.alter_line("vref_train", core_deck.train_pulse(env.vdd, ref_first)),
                    core_deck.alter_line("vpfd_release",
                                         core_deck.release_pulse(env.vdd, pfd_release))]
        return commands, ref_first + TEN_CYCLES * PERIOD + TEN_TAIL, True

    bound = (max(TEN_FREE_LIMIT, TEN_BIAS_LIMIT) + 2 * PERIOD + BIAS_WAIT
             + TRIMS * (core_deck.TRIM_WIDTH + TRIM_SETTLE + (MEASURED_PERIODS + 2.5) * PERIOD)
             + (TEN_CYCLES + 3) * PERIOD)
    first_pause = TEN_FREE_SETTLE + (MEASURED_PERIODS + 1) * PERIOD
    before = spice_run.cpu_seconds()
    steps = whole_tmax(env)
    for attempt, (name, tmax) in enumerate(zip(("ten", "ten_retry"), steps)):
        state.update(trims=[], errors=[], free=[], refbuf_delay=None, waits=0)
        text = whole_deck(name, env, item, vctrl, bound, ALIGN_REF, 1, None, tmax=tmax, staged=True,
                          monitor=False, release=TEN_RELEASE, pump_release=TEN_PUMP_RELEASE,
                          probes=core_deck.PROBES + BIAS_PROBES)
        circuit, tran = core_deck.split_control(text)
        try:
            data = spice_run.staged(env.workdir, name, circuit, tran, core_deck.PROBES + BIAS_PROBES,
                                    first_pause, plan)
            break
        except spice_run.StepError as err:
            if attempt:
                raise
            spice_run.RETRIES.append(f"ten:{err}")
            print(f"loop bench: {err}; the ten-cycle run is repeated at {steps[1]:.3g} s",
                  file=sys.stderr)
    cpu = spice_run.cpu_seconds() - before
    ref, errors, charges, counts, signs = whole_figures(data, env.vdd, state["pfd_release"])
    if errors.size < TEN_CYCLES:
        raise BenchError(f"ten-cycle run: {errors.size} compared cycles")
    ref, errors, charges = ref[:TEN_CYCLES], errors[:TEN_CYCLES], charges[:TEN_CYCLES]
    np.savetxt(env.workdir / "ten_cycles.txt", np.column_stack([ref, errors, charges]),
               header="ref_edge_s phase_error_s c1_charge_c (ten-cycle run, whole transistor deck)")
    bias_at, bias_end = bias(data)
    return {"errors": errors, "charges": charges, "counts": counts, "signs": signs,
            "refbuf_delay": state["refbuf_delay"], "cpu": cpu, "trims": state["trims"],
            "frequency_errors": state["errors"], "free_errors": state["free"],
            "first_fb": state["first_fb"], "end": float(data["time"][-1]),
            "first_ref": float(ref[0]), "bias_settle": bias_at, "bias_end": bias_end,
            "bias_waits": state["waits"]}


def bias_check(ten):
    """Failures of the pumps' bias in the ten-cycle run: unsettled at the end, settled after the
    step's first compared cycle, or ending away from its DC level."""
    failures = []
    if abs(ten["bias_end"] - 1) > BIAS_END_AGREE:
        failures.append(f"the pumps' bias ends at {ten['bias_end']:.4f} of its DC level, "
                        f"beyond {BIAS_END_AGREE:.1%}")
    if ten["bias_settle"] is None:
        failures.append(f"the pumps' bias is still outside {BIAS_BOUND:.0%} of its DC level at "
                        f"the end of the run")
    elif ten["first_ref"] < ten["bias_settle"]:
        failures.append(f"the step's first compared cycle at {ten['first_ref'] * 1e9:.2f} ns "
                        f"comes before the pumps' bias settles within {BIAS_BOUND:.0%} at "
                        f"{ten['bias_settle'] * 1e9:.2f} ns")
    return failures


# MODEL RESPONSE

def model_step(env, fit):
    icp1, icp2 = pump_codes()
    folder = env.workdir / "model_step"
    # The model deck runs at least 20 cycles after its step; the first ten are compared.
    out = loop_model.fitted_step(fit, folder, n=N, icp1_code=icp1, icp2_code=icp2, step=STEP,
                                 cycles=max(TEN_CYCLES, LAST), lead=LEAD,
                                 osdi=env.workdir / "osc.osdi")
    out["errors"] = out["errors"][:TEN_CYCLES]
    np.savetxt(env.workdir / "model_cycles.txt", out["errors"],
               header="phase_error_s (behavioural model deck, first stepped cycle first)")
    return out


def agreement(model_errors, lead_errors, transistor_errors):
    # Agreement: the largest per-cycle difference between the two step responses, in percent
    # of the step. Each response is taken from its own error before the step, which is the
    # model's static phase offset and zero for the transistor run, whose alignment run sets it.
    lead_errors = np.asarray(lead_errors, dtype=float)
    if lead_errors.ndim != 1 or lead_errors.size == 0 or not np.all(np.isfinite(lead_errors)):
        raise ValueError("the model's errors before the step are missing or not finite")
    offset = float(np.mean(lead_errors))
    return loop_equations.step_agreement_pct(np.asarray(model_errors) - offset,
                                             np.asarray(transistor_errors), STEP)


# SPLIT BENCH

def settling_figures(settle):
    errors = settle["errors"][LEAD:]
    ref = settle["ref"][LEAD:]
    final = measure.final_error(errors, LAST)
    drift = measure.drift(errors, LAST)
    print(f"final_error_ps = {final * 1e12:.3f}")
    print("final_error_ps: settling run (behavioural oscillator and divider)")
    print(f"drift_ps = {drift * 1e12:.3f}")
    print("drift_ps: settling run")
    try:
        settled = measure.settling_time(ref, errors, SETTLE_BOUND)
        print(f"settle_ns = {(settled - ref[0]) * 1e9:.1f}")
        print("settle_ns: settling run")
    except measure.MeasureError as err:
        print(f"loop bench: settling run has no settling time: {err}", file=sys.stderr)
    print(f"settle_first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"settle_cycles = {errors.size}")
    print(f"settle_vctrl_v = {settle['vctrl']:.5f}")
    print(f"settle_points = {settle['points']}")
    print(f"settle_fb_step_max_ps = {settle['edge_step'] * 1e12:.3f}")
    print(f"settle_point_ms = {settle['tran_s'] / settle['points'] * 1e3:.3f}")
    print(f"cpu_settle_s = {settle['cpu']:.0f}")


def ten_figures(ten):
    for index, error in enumerate(ten["frequency_errors"]):
        print(f"ten_free_error_{index}_pct = {error * 100:.4f}")
    for index, (_, dv) in enumerate(ten["trims"]):
        print(f"ten_trim_{index}_mv = {dv * 1e3:.4f}")
    print(f"ten_first_error_ps = {ten['errors'][0] * 1e12:.2f}")
    print(f"ten_last_error_ps = {ten['errors'][-1] * 1e12:.2f}")
    print(f"ten_first_fb_ns = {ten['first_fb'] * 1e9:.3f}")
    print(f"ten_free_periods = {len(ten['free_errors'])}")
    print(f"ten_end_ns = {ten['end'] * 1e9:.3f}")
    print(f"refbuf_delay_ps = {ten['refbuf_delay'] * 1e12:.2f}")
    if ten["bias_settle"] is not None:
        print(f"ten_pump_settle_ns = {(ten['bias_settle'] - TEN_PUMP_RELEASE) * 1e9:.2f}")
        print("ten_pump_settle_ns: ten-cycle run, pumps' bias within 1 % after pump_en")
        print(f"ten_step_margin_ns = {(ten['first_ref'] - ten['bias_settle']) * 1e9:.2f}")
    print(f"ten_first_compared_ns = {ten['first_ref'] * 1e9:.3f}")
    print(f"ten_pump_end_share = {ten['bias_end']:.5f}")
    print(f"ten_bias_waits = {ten['bias_waits']}")
    print(f"count_errors = {ten['counts']}")
    print("count_errors: ten-cycle run (whole transistor deck)")
    print(f"sign_errors = {ten['signs']}")
    print("sign_errors: ten-cycle run (whole transistor deck)")
    print(f"cpu_ten_s = {ten['cpu']:.0f}")


def main():
    start = spice_run.cpu_seconds()
    env = spice_run.environment()
    loop_model.build_osdi(env.workdir / "osc.osdi")

    # BLOCK BENCHES AND FIT
    fit = corner_fit_of(env)
    fit.save(env.workdir / "fit.json")
    item = fit.ratio(N)
    icp1, icp2 = pump_codes()
    params = fit.loop_params(N, icp1, icp2)
    print(f"preset_band = {item.band}")
    print(f"preset_vctrl_v = {env.vdd - item.vc_lock:.4f}")
    print(f"icp1_code = {icp1}")
    print(f"icp2_code = {icp2}")
    for key, value in loop_equations.summary(params).items():
        print(f"fit_{key} = {value:.3f}")
    cpu_fit = spice_run.cpu_seconds() - start
    print(f"cpu_fit_s = {cpu_fit:.0f}")

    # SETTLING RUN
    settle = settling_run(env, fit)
    settling_figures(settle)

    # TEN CYCLES ON TRANSISTORS
    vctrl = settle["inner"]
    ten = ten_cycle_run(env, item, vctrl, fit.c1)
    ten_figures(ten)
    failures = bias_check(ten)
    if failures:
        raise BenchError("ten-cycle run: " + "; ".join(failures))

    # MODEL RESPONSE AND AGREEMENT
    model = model_step(env, fit)
    pct = agreement(model["errors"], model["lead_errors"], ten["errors"])
    print(f"step_agreement_pct = {pct:.2f}")
    print("step_agreement_pct: model deck against the ten-cycle run")
    print(f"cpu_model_s = {model['cpu_s']:.1f}")
    print(f"cpu_s = {spice_run.cpu_seconds() - start:.0f}")


# LONG RUN
# The whole transistor deck from the preset with the 50 ps step until settled. It outlasts a
# sign-off bench, so it runs outside sign-off with its own corner files, and ngspice writes
# its rawfile as it goes, so a run still going can be read.

LONG_PROBES = core_deck.PROBES


def batch_deck(text, raw_probes):
    """The deck with its control section replaced by .save and .tran, for ngspice -b -r."""
    circuit, tran = core_deck.split_control(text)
    vectors = " ".join(probe if probe.startswith(("@", "i(")) else f"v({probe})"
                       for probe in raw_probes)
    lines = circuit.splitlines()
    end = lines.index(".end")
    return "\n".join(lines[:end] + [f".save {vectors}", "." + tran] + lines[end:]) + "\n"


def long_run(corner, cycles, folder, tmax):
    import resource
    import subprocess

    env = corner_environment(corner, folder)
    fit = corner_fit_of(env)
    fit.save(env.workdir / "fit.json")
    item = fit.ratio(N)
    band, dv, f = item.band, item.vc_lock, item.f_lock
    vctrl = env.vdd - dv
    cycles = max(cycles, settle_cycles(fit.loop_params(N, *pump_codes())))
    first_fb, refbuf_delay, _ = alignment(env, item, vctrl, name="long_align", tmax=tmax)
    ref_first, pfd_release, tstop = stepped_start(first_fb, refbuf_delay, cycles + 1)
    text = whole_deck("long", env, item, vctrl, tstop, ref_first, cycles + 2, pfd_release, tmax)
    (env.workdir / "long.sp").write_text(batch_deck(text, LONG_PROBES))
    (env.workdir / "long_setup.txt").write_text(
        f"corner {corner}\nvdd {env.vdd}\nband {band}\nvctrl_v {vctrl:.6f}\n"
        f"preset_ghz {f / 1e9:.5f}\n"
        f"pfd_release_s {pfd_release:.6e}\nstop_s {tstop:.6e}\ncycles {cycles}\n"
        f"icp1 {pump_codes()[0]}\nicp2 {pump_codes()[1]}\n"
        f"tolerances {' '.join(f'{k}={v:g}' for k, v in TOLERANCES.items())}\ntmax {tmax:g}\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(env.workdir / "long.log", "w") as out:
        code = subprocess.run(["ngspice", "-b", "-r", "long.raw", "long.sp"], cwd=env.workdir,
                              stdout=out, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (env.workdir / "long_cpu.txt").write_text(f"cpu_long_s {cpu:.0f}\nexit {code}\n")
    long_report(env.workdir)
    if code != 0:
        raise BenchError(f"long run: ngspice exit {code}, see {env.workdir / 'long.log'}")


def long_report(folder):
    folder = Path(folder)
    setup = dict(line.split(None, 1) for line in (folder / "long_setup.txt").read_text().splitlines())
    vdd = float(setup["vdd"])
    pfd_release = float(setup["pfd_release_s"])
    stop = float(setup["stop_s"])
    data = measure.read_raw(folder / "long.raw", LONG_PROBES, partial=True)
    t = data["time"]
    ref, errors, charges, counts, signs = whole_figures(data, vdd, pfd_release)
    lines = [f"corner = {setup['corner']}",
             f"simulated_ns = {t[-1] * 1e9:.2f}",
             f"stop_ns = {stop * 1e9:.2f}",
             f"compared_cycles = {errors.size}",
             f"count_errors = {counts}",
             f"sign_errors = {signs}"]
    if errors.size >= LAST:
        lines += [f"final_error_ps = {measure.final_error(errors, LAST) * 1e12:.3f}",
                  f"drift_ps = {measure.drift(errors, LAST) * 1e12:.3f}"]
    try:
        settled = measure.settling_time(ref, errors, SETTLE_BOUND)
        lines.append(f"settle_ns = {(settled - ref[0]) * 1e9:.1f}")
    except measure.MeasureError as err:
        lines.append(f"settle_ns: none ({err})")
    cpu = folder / "long_cpu.txt"
    if cpu.is_file():
        lines += cpu.read_text().splitlines()
    np.savetxt(folder / "long_cycles.txt", np.column_stack([ref, errors, charges]),
               header="ref_edge_s phase_error_s c1_charge_c (long run, whole transistor deck)")
    print("\n".join(lines))
    (folder / "long_figures.txt").write_text("\n".join(lines) + "\n")


# TOLERANCE CHECK
# The tt settling run again at ten times tighter tolerances and half the step and pacing period.

def tolerance_check(folder, base=None):
    """The tighter settling run against a loop bench run's own (base) or a fresh one."""
    env = corner_environment("tt", folder)
    loop_model.build_osdi(env.workdir / "osc.osdi")
    if base is None:
        fit = corner_fit_of(env)
        fit.save(env.workdir / "fit.json")
        normal = settling_run(env, fit, name="settle")
    else:
        base = Path(base)
        fit = corner_fit.CornerFit.load(base / "fit.json")
    tight = settling_run(env, fit, name="settle_tight", tolerances=TIGHTER,
                         tmax=SETTLE_TMAX / 2, pace_scale=0.5)
    if base is not None:
        # The bench's own settling run may still be going when the tighter run starts.
        cycles = np.loadtxt(base / "settle_cycles.txt", ndmin=2)
        if cycles.shape[1] != 3 or not np.all(np.isfinite(cycles)):
            raise BenchError(f"{base / 'settle_cycles.txt'}: not a settling run table")
        log = base / "command.log"
        cpu = [line.split("=")[1] for line in log.read_text().splitlines()
               if line.startswith("cpu_settle_s =")] if log.is_file() else []
        normal = {"errors": cycles[:, 1], "charges": cycles[:, 2],
                  "cpu": float(cpu[-1]) if cpu else float("nan")}
    if normal["errors"].size != tight["errors"].size:
        raise BenchError("the two settling runs compare different cycles")
    finals = [measure.final_error(run["errors"][LEAD:], LAST) for run in (normal, tight)]
    judged = np.abs(normal["errors"]) > SIGN_THRESHOLD
    flips = np.sign(normal["charges"]) != np.sign(tight["charges"])
    lines = [f"final_error_ps = {finals[0] * 1e12:.3f}",
             f"final_error_tight_ps = {finals[1] * 1e12:.3f}",
             f"final_error_move_ps = {abs(finals[1] - finals[0]) * 1e12:.3f}",
             f"largest_error_move_ps = {np.max(np.abs(tight['errors'] - normal['errors'])) * 1e12:.3f}",
             f"charge_sign_flips = {int(np.count_nonzero(flips & judged))}",
             f"charge_sign_flips_all_cycles = {int(np.count_nonzero(flips))}",
             f"tight_fb_step_max_ps = {tight['edge_step'] * 1e12:.3f}",
             f"cpu_settle_s = {normal['cpu']:.0f}",
             f"cpu_settle_tight_s = {tight['cpu']:.0f}",
             f"points_tight = {tight['points']}"]
    print("\n".join(lines))
    (env.workdir / "tolerance.txt").write_text("\n".join(lines) + "\n")
    if abs(finals[1] - finals[0]) >= 0.5e-12 or np.any(flips & judged):
        raise BenchError("the loop tolerances move the settling run")


def ten_only(corner, folder, base):
    """The ten-cycle run and the model's step from a bench run's fit and settled vctrl."""
    env = corner_environment(corner, folder)
    loop_model.build_osdi(env.workdir / "osc.osdi")
    base = Path(base)
    fit = corner_fit.CornerFit.load(base / "fit.json")
    settled = measure.read_wrdata(base / "settle.dat", SETTLE_PROBES)
    ten = ten_cycle_run(env, fit.ratio(N), float(settled["xtop.xhold.inner"][-1]), fit.c1)
    ten_figures(ten)
    failures = bias_check(ten)
    if failures:
        raise BenchError("ten-cycle run: " + "; ".join(failures))
    print(f"ten_errors_ps = {' '.join(f'{e * 1e12:.2f}' for e in ten['errors'])}")
    print(f"ten_charges_ac = {' '.join(f'{q * 1e18:.1f}' for q in ten['charges'])}")
    model = model_step(env, fit)
    print(f"model_errors_ps = {' '.join(f'{e * 1e12:.2f}' for e in model['errors'])}")
    print(f"step_agreement_pct = {agreement(model['errors'], model['lead_errors'], ten['errors']):.2f}")


def settle_only(corner, folder):
    env = corner_environment(corner, folder)
    loop_model.build_osdi(env.workdir / "osc.osdi")
    fit = corner_fit_of(env)
    settling_figures(settling_run(env, fit))


def command_line():
    parser = argparse.ArgumentParser(description="westrim loop bench")
    parser.add_argument("mode", nargs="?", default="bench",
                        choices=["bench", "long", "long-report", "tolerance", "settle", "ten"])
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--cycles", type=int, default=LONG_CYCLES)
    parser.add_argument("--tmax", type=float, help="maximum step of the long run (default: the corner's whole-deck step)")
    parser.add_argument("--folder")
    parser.add_argument("--base", help="loop bench run folder whose settling run the tolerance check reuses")
    parser.add_argument("--icp2", type=int, default=codes.ICP2_NOMINAL,
                        help="proportional pump code of the ten-cycle run and model step (ten mode)")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or ROOT / "build" / "loop" / f"{arguments.mode}-{arguments.corner}")
    if arguments.mode == "bench":
        main()
    elif arguments.mode == "long":
        long_run(arguments.corner, arguments.cycles, folder,
                 arguments.tmax or WHOLE_TMAX[arguments.corner][0])
    elif arguments.mode == "long-report":
        long_report(folder)
    elif arguments.mode == "tolerance":
        tolerance_check(folder, arguments.base)
    elif arguments.mode == "ten":
        global ICP2
        if not codes.ICP2_MIN <= arguments.icp2 <= codes.ICP2_MAX:
            raise BenchError(f"icp2 {arguments.icp2} lies outside {codes.ICP2_MIN} to {codes.ICP2_MAX}")
        ICP2 = arguments.icp2
        print(f"icp2_code = {ICP2}")
        ten_only(arguments.corner, folder, arguments.base)
    else:
        settle_only(arguments.corner, folder)


if __name__ == "__main__":
    try:
        command_line()
    except (BenchError, spice_run.SimError, measure.MeasureError, corner_fit.FitError,
            loop_model.ModelError, core_deck.DeckError, ValueError, OSError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
