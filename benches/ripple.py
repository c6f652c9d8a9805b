#!/usr/bin/env python3
import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model import fit as fitting  # noqa: E402
import core_deck  # noqa: E402
import kick  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import spice_run  # noqa: E402
import vco  # noqa: E402

# RIPPLE
FREF = loop.FREF
PERIOD = loop.PERIOD
N = loop.N
RIPPLE_FREQ = 100e6
RIPPLE_PEAK = 5e-3
RSUPPLY = 0.5
WINDOW = 20e-9               # one common period of ripple and reference
OFF_LIMIT = 1e-12            # ripple-off figure above which the window holds the start transient
JUMP_LIMIT = 0.5e-12
MIN_EDGES = 16

# RUN SETTINGS
# 200 steps a cycle at 4 GHz, with one retry at the smaller step after a NaN stop. The ring's
# simulated frequency moves with the maximum step: a restart at 1.25 ps from a state settled at
# 2 ps ran 2e-4 fast (0.05 ps a period), while one at 2 ps followed the settle within 0.02 ps.
# The ring-alone runs that give the control, the settle and the restarts therefore share it.
RESTART_TMAX = (1.25e-12, 1e-12)
RETRY_SCALE = 0.8
# The settle runs LOCKED_CYCLES locked cycles from the ring's own state near lock and saves there.
# What is left of its start transient is mostly the walk to the pumps' static offset, 0.3 to
# 0.6 ps a cycle, which the 20 ns window's line takes out but for 0.1 to 0.2 ps (three locked
# cycles gave 0.18 to 0.26 ps without ripple at tt, ss and ff); the ripple-off check judges it.
# The spread of the last FLAT_CYCLES errors is printed.
LOCKED_CYCLES = 2
FLAT_CYCLES = 3
FLAT_SPREAD = 0.3e-12
KV_STEP = 0.01
SAVE_TAIL = 1.2e-9           # settle run on past the save, for the restart's continuity check
TAIL_EDGES = 4
JOBS = int(os.environ.get("RIPPLE_JOBS", "2"))

# RING-ALONE START
# The oscillator, its bias, C1 and the dividers of westrim_core, with the core's own instance and
# net names, run alone from an operating point with the ring parked, at the restarts' step. Its
# saved state starts the whole deck, so that bias, pumps and dividers start settled. The ring's
# enable is a net of its own here, released after the operating point.
RING_KEEP = ("xhold", "xbias", "xring", "xd2s", "xdiv2", "xdiv58")
RING_CORE = "ripple_ring"
RING_RELEASE = 20e-12
DIV_RELEASE = 1e-9
RING_SETTLE = 5e-9           # first pause; bias within 1 % of its end by then at every corner
MEASURE_SPAN = 2e-9          # clk_out periods for the frequency error, 8 at 4 GHz
STEADY_COUNT = 4             # errors measured at most before a trim or the save
RESIDUAL = loop.RESIDUAL     # frequency error left, as a share
TRIMS = 2
TRIM_SETTLE = loop.TRIM_SETTLE
# The ring-alone save comes SAVE_LEAD before an fb edge. The whole deck runs to that edge and
# aligns on the next, because fb_clk carries the PFD's and lock_det's inputs there, which delay
# its edge by about 4.5 ps at tt against the ring-alone run's.
SAVE_LEAD = 0.3e-9
FB_SLACK = 0.1e-9
STATE_NETS = ("vdd", "clk_out", "fb_clk")

# WHOLE-DECK SETTLE
# lock_det acts on nothing in the loop's analog path in mission mode, so it stays out of the
# settle and restarts and only its loads on ref_buf, fb_clk, up and dn stay (core_deck.block_loads).
LEFT_OUT = ("xlock",)
ALIGN_EDGE = 0.2e-9          # one short reference pulse while the PFD is in reset, for refbuf's delay
ALIGN_WIDTH = 0.3e-9
RELEASE_ROOM = 0.1e-9

PROBES = ["ref_buf", "fb_clk", "clk_out", "xtop.vctrl", "xtop.vbp", "vdd", "i(vdd)"]
SETTLE_PROBES = core_deck.PROBES + ["xtop.vbn"]
RING_PROBES = ["clk_out", "fb_clk", "xtop.vctrl", "xtop.vbp", "xtop.vbn"]
# Sources of the staged deck that the restart replaces, each by its continued value.
RESTART_CARDS = ("vdd", "vref", "vref_train", "vrun", "vpump", "vdivrst", "vpfdrst",
                 "vpfd_release", "itrim")


class BenchError(RuntimeError):
    pass


# MEASUREMENT

def dj_pp(edges, min_edges=MIN_EDGES):
    """Peak-to-peak TIE of rising edges against their least-squares line."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < min_edges:
        raise measure.MeasureError(f"{edges.size if edges.ndim == 1 else 0} edges in the window, "
                                   f"need at least {min_edges}")
    return measure.tie_pp(edges)


def window_edges(t, v, level, start, stop):
    edges = measure.crossings(t, v, level, "rise")
    return edges[(edges >= start) & (edges <= stop)]


def flat_lock(errors, count=FLAT_CYCLES, spread=FLAT_SPREAD):
    """Whether the last count compared phase errors lie within spread, and their spread."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < count:
        raise measure.MeasureError(f"{errors.size if errors.ndim == 1 else 0} compared cycles, "
                                   f"need at least {count}")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("phase errors are not finite")
    last = float(np.ptp(errors[-count:]))
    return last <= spread, last


def restart_jump(continued_edges, restart_edges, restart_origin):
    """Largest and mean move of the restart's first edges against the settle's own edges past the
    save, which ran on with the same sources."""
    continued = np.asarray(continued_edges, dtype=float)
    restarted = np.asarray(restart_edges, dtype=float) + restart_origin
    if continued.size < TAIL_EDGES or restarted.size < continued.size:
        raise measure.MeasureError(f"{continued.size} settle edges past the save and "
                                   f"{restarted.size} restart edges, need {TAIL_EDGES} of each")
    if not np.all(np.isfinite(continued)) or not np.all(np.isfinite(restarted)):
        raise measure.MeasureError("restart edges are not finite")
    moves = []
    for edge in continued:
        nearest = restarted[np.argmin(np.abs(restarted - edge))]
        if abs(nearest - edge) > 0.25 * PERIOD / N:
            raise measure.MeasureError(f"settle edge at {edge:.4e} s has no restart edge")
        moves.append(nearest - edge)
    return float(np.max(np.abs(moves))), float(np.mean(moves))


def span_error(clk_edges, now, target, span=MEASURE_SPAN):
    """Frequency over the clk_out edges of the last span before now, and its error as a share.
    div2 loads clk_out differently on alternate cycles, so its periods alternate, and only an
    even number of them is taken."""
    clk = np.asarray(clk_edges, dtype=float)
    if clk.ndim != 1 or not np.all(np.isfinite(clk)):
        raise measure.MeasureError("clk_out edges are not a finite sequence")
    clk = clk[(clk > now - span) & (clk <= now)]
    if clk.size % 2 == 0:
        clk = clk[1:]
    if clk.size < 5:
        raise measure.MeasureError(f"{clk.size} clk_out edges in the {span:.3g} s before {now:.4e} s")
    f = measure.frequency(clk)
    return f, f / target - 1


def ring_steady(errors, count=STEADY_COUNT, residual=RESIDUAL):
    """Whether the last two frequency errors agree within residual; after count errors the
    run goes on regardless, and the ripple-off check judges what is left."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("frequency errors are missing or not finite")
    if errors.size >= count:
        return True
    return errors.size >= 2 and abs(errors[-1] - errors[-2]) < residual


def save_point(fb_edges, period, now, lead=SAVE_LEAD):
    """Save time, lead before the first fb edge foreseen from the last one at period that leaves
    it after now, and that edge."""
    fb = np.asarray(fb_edges, dtype=float)
    if fb.ndim != 1 or fb.size < 1 or not np.all(np.isfinite(fb)):
        raise measure.MeasureError("no fb edge to foresee the next from")
    if not period > 0:
        raise measure.MeasureError(f"fb period {period} is not positive")
    following = fb[-1] + period
    while following - lead < now + 0.05e-9:
        following += period
    return following - lead, following


def start_state(nodes, probed):
    """The ring-alone save that starts the whole deck: every node inside the core and the nets in
    STATE_NETS, with the probed nodes at the run's own ten digits (wrnodev writes six)."""
    kept = {node: value for node, value in nodes.items()
            if node.startswith("xtop.") or node in STATE_NETS}
    missing = [net for net in STATE_NETS + tuple(probed) if net not in kept]
    if missing:
        raise measure.MeasureError(f"ring-alone state lacks {', '.join(missing)}")
    for probe, value in probed.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"probed node {probe} is not finite")
        kept[probe] = value
    return kept


def placement(fb_first, fb_period, delay, now, earliest):
    """First fb edge to align on, its reference edge and the PFD release: the release comes after
    now, after the fb edge before and a quarter cycle before the reference edge, which comes
    after earliest."""
    if not fb_period > 0 or not 0 < delay < PERIOD:
        raise measure.MeasureError(f"fb period {fb_period} or refbuf delay {delay} out of range")
    first = fb_first
    while True:
        ref_first = first - delay
        release = max(now + RELEASE_ROOM, ref_first - 0.5 * PERIOD, first - fb_period + 0.25 * PERIOD)
        if ref_first > earliest and release <= ref_first - 0.25 * PERIOD:
            return first, ref_first, release
        first += fb_period


def common_period(freq):
    """Shortest time holding whole periods of the ripple and of the reference."""
    ripple = Fraction(str(freq))
    reference = Fraction(str(FREF))
    if ripple <= 0:
        raise ValueError(f"ripple frequency {freq} is not positive")
    numerators = math.gcd(ripple.numerator * reference.denominator,
                          reference.numerator * ripple.denominator)
    return float(ripple.denominator * reference.denominator / numerators)


# STATE AND RESTART DECK

def ic_lines(state):
    """.ic cards, one a node, at 12 significant digits (sub-microvolt on every node)."""
    lines = []
    for node, value in sorted(state.items()):
        if not math.isfinite(value):
            raise measure.MeasureError(f"node {node} is not finite")
        lines.append(f".ic v({node})={value:.12e}")
    if not lines:
        raise measure.MeasureError("no node voltages for .ic")
    return lines


def continued_edge(ref_first, origin):
    """Centre of the first reference rising edge after origin, in the restart's time. The
    restart must begin in the reference's low half, so that the source starts low."""
    cycles = (origin - ref_first) / PERIOD
    if cycles < 0:
        raise ValueError("the restart begins before the reference train")
    phase = cycles - math.floor(cycles)
    ramp = core_deck.EDGE / 0.8
    if not 0.5 + ramp / PERIOD <= phase <= 1 - ramp / PERIOD:
        raise ValueError(f"the restart begins at phase {phase:.3f} of the reference, "
                         "outside its low half")
    return (math.floor(cycles) + 1 - cycles) * PERIOD


def supply_source(vdd, peak, freq):
    if peak == 0:
        return f"Vdd vsupply 0 {vdd:g}"
    return f"Vdd vsupply 0 sin({vdd:g} {peak:g} {freq:g} 0 0 0)"


def with_cards(text, replaced):
    """Text with each named card (first word, any case) replaced; each must occur exactly once."""
    lines = text.splitlines()
    for name, card in replaced.items():
        found = [index for index, line in enumerate(lines)
                 if line.split()[:1] and line.split()[0].lower() == name]
        if len(found) != 1:
            raise BenchError(f"deck has {len(found)} cards named {name}")
        lines[found[0]] = card
    return "\n".join(lines) + "\n"


def restart_deck(name, circuit, state, vdd, edge, peak, freq, stop, tmax):
    """A restart of the settled deck: every node from the save, every source at its continued
    value, the supply at DC (peak 0) or with ripple."""
    train = core_deck.train_pulse(vdd, edge)
    text = with_cards(circuit, {
        "vdd": supply_source(vdd, peak, freq),
        "vref": "Vref refsrc refmid 0",
        "vref_train": f"Vref_train refmid 0 {train}",
        "vrun": f"Vrun run_src 0 {vdd:g}",
        "vpump": f"Vpump pump_src 0 {vdd:g}",
        "vdivrst": "Vdivrst divrst_src 0 0",
        "vpfdrst": "Vpfdrst pfdrst_src pfdrst_mid 0",
        "vpfd_release": "Vpfd_release pfdrst_mid 0 0",
        "itrim": "Itrim 0 xtop.vctrl 0",
    })
    lines = [line for line in text.splitlines()
             if not line.lower().startswith(".ic ") and line.strip().lower() != ".end"]
    vectors = " ".join(probe if probe.startswith(("@", "i(")) else f"v({probe})" for probe in PROBES)
    # The kit's devices hold internal nodes that .ic cannot name, and uic would start them at
    # 0 V, which moved the first edges of an inverter ring by 0.9 ps. The restart therefore
    # solves its initial point with every named node held at its saved value.
    return "\n".join(lines + ic_lines(state) + [
        ".control",
        f"save {vectors}",
        f"tran {min(tmax, 1e-12):.4e} {stop:.6e} 0 {tmax:.4e}",
        spice_run.stop_echo(stop),
        f"wrdata {name}.dat {vectors}",
        "rusage all",
        ".endc",
        ".end"]) + "\n"


# START

def oscillator_start(env):
    """Band, lock control (vdd - vctrl) and Kv at 4.0 GHz: the band and a first control from the
    oscillator bench's runs at its own step, then three runs at the restarts' step."""
    if env.process not in vco.MAX_STEP:
        raise BenchError(f"no maximum step for process {env.process}")
    coarse = vco.Oscillator(max_step=vco.MAX_STEP[env.process][1])
    table = kick.band_table(coarse)
    target = N * FREF
    band, dv, f_op, _, _ = vco.operating_point(coarse, target / 1e9, table)
    fine = vco.Oscillator(max_step=RESTART_TMAX[0])
    points = []
    for label, delta in (("mid", 0.0), ("lo", -KV_STEP), ("hi", KV_STEP)):
        f, _, _ = fine.frequency(f"kv{N}_{label}", dv + delta, band, f_guess=f_op)
        points.append((dv + delta, f))
    steps = set(fine.steps.values())
    if steps != {RESTART_TMAX[0]}:
        raise BenchError(f"the ring-alone runs took steps {sorted(steps)}, not {RESTART_TMAX[0]:.3g} s")
    kv, kv2, f_centre = fitting.quadratic_gain([p[0] for p in points], [p[1] for p in points], dv)
    vc_lock = fitting.lock_control(dv, f_centre, kv, kv2, target)
    return {"band": int(band), "vc_lock": float(vc_lock), "kv": float(kv),
            "coarse_ghz": float(f_op / 1e9), "runs": coarse.runs + fine.runs}


# STAGED RUNS

def staged_run(env, name, circuit, tran, probes, stop, plan, reset):
    """A staged run; where ngspice finds no operating point, the point is solved alone with a
    shunt on every node (spice_run.from_op) and the run starts from it, the deck's own .ic on top.
    reset clears the plan's state before the second attempt."""
    try:
        return spice_run.staged(env.workdir, name, circuit, tran, probes, stop, plan)
    except spice_run.SimError:
        log = env.workdir / f"{name}.log"
        if not log.is_file() or spice_run.OP_FAILED not in log.read_text(errors="replace"):
            raise
    # At ff and -40 C no stepping of ngspice's own finds the point of these decks.
    spice_run.RETRIES.append(f"{name}:op")
    print(f"ripple bench: {name} found no operating point; it starts from one solved alone",
          file=sys.stderr)
    lines = [line for line in circuit.splitlines() if line.strip().lower() != ".end"]
    text = "\n".join(lines + [".control", tran, ".endc", ".end"]) + "\n"
    circuit, tran = core_deck.split_control(spice_run.from_op(env.workdir, name, text))
    reset()
    return spice_run.staged(env.workdir, name, circuit, tran, probes, stop, plan)


# RING-ALONE RUN

def core_nets(env, band):
    """westrim_core's ports and the top-level nets that the whole deck ties them to."""
    icp1, icp2 = loop.pump_codes()
    text = core_deck.deck("nets", env, band=band, sel=loop.SEL, icp1=icp1, icp2=icp2,
                          vctrl=0.5 * env.vdd, tstop=1e-9, monitor=False, left_out=LEFT_OUT)
    words = []
    for line in text.splitlines():
        if line.startswith("xtop "):
            words = line.split()[1:]
        elif words and line.startswith("+"):
            words += line[1:].split()
        elif words:
            break
    ports, _ = core_deck.subckt(core_deck.CORE_FILE.read_text().splitlines(), "westrim_core")
    if len(words) != len(ports) + 1:
        raise BenchError(f"the whole deck ties {len(words) - 1} nets to {len(ports)} ports")
    return dict(zip(ports, words[:-1]))


def ring_core():
    """Ports and cards of the ring-alone core: westrim_core's oscillator, bias, C1 and divider
    instances as they stand there, the ring's enable on ring_run."""
    ports, body = core_deck.subckt(core_deck.CORE_FILE.read_text().splitlines(), "westrim_core")
    kept = {card.split()[0]: card for card in body if card.split()[0] in RING_KEEP}
    missing = [name for name in RING_KEEP if name not in kept]
    if missing:
        raise BenchError(f"westrim_core lacks {', '.join(missing)}")
    cards = []
    for name in RING_KEEP:
        words = kept[name].split()
        if name == "xring":
            nets = core_deck.card_nets(kept[name])
            if nets.count("run") != 1:
                raise BenchError("the ring has no single run net")
            index = 1 + nets.index("run")
            words[index] = "ring_run"
        cards.append(" ".join(words))
    used = {net for card in cards for net in core_deck.card_nets(card)}
    return [port for port in ports if port in used], cards


def ring_deck(name, env, band, vpre, stop, tmax):
    """Staged ring-alone deck from an operating point with the ring parked and C1 at vpre."""
    nets = core_nets(env, band)
    ports, cards = ring_core()
    vdd = env.vdd
    ramp = core_deck.EDGE / 0.8
    options = " ".join(f"{key}={value:g}" for key, value in loop.TOLERANCES.items())
    ring_src = core_deck._pwl([(0.0, 0.0), (RING_RELEASE, 0.0), (RING_RELEASE + ramp, vdd)])
    divrst_src = core_deck._pwl([(0.0, vdd), (DIV_RELEASE, vdd), (DIV_RELEASE + ramp, 0.0)])
    instance = " ".join(nets[port] for port in ports)
    text = f"""westrim ripple ring-alone {name}
.include {env.header}
.include {env.netlist}
.include {ROOT}/spice/ring.sp

* RING-ALONE CORE
.subckt {RING_CORE} {' '.join(ports)} ring_run
{chr(10).join(cards)}
.ends {RING_CORE}

* SUPPLY
* An ideal supply at the corner's value. The whole deck starts with vdd held there and then
* drops through its 0.5 ohm, while C1 holds vdd - vctrl.
Vdd vdd 0 {vdd:g}

* ENABLES AND DIVIDER RESET
Vrun run_src 0 {vdd:g}
Rrun run_src run {core_deck.RLOGIC:g}
Crun run 0 {core_deck.CLOGIC:g}
Vring ring_src 0 pwl({ring_src})
Rring ring_src ring_run {core_deck.RLOGIC:g}
Cring ring_run 0 {core_deck.CLOGIC:g}
Vdivrst divrst_src 0 pwl({divrst_src})
Rdivrst divrst_src div_rst {core_deck.RLOGIC:g}
Cdivrst div_rst 0 {core_deck.CLOGIC:g}
Itrim 0 xtop.vctrl {core_deck.trim_pulse(0.0, core_deck.PARKED)}

* CORE
xtop {instance} ring_run {RING_CORE}
Cload clk_out 0 {core_deck.CLOAD:g}

.ic v(xtop.xhold.inner)={vpre:.9f} v(xtop.vctrl)={vpre:.9f}
.options method=trap {options}
.control
tran {min(tmax, 1e-12):.4e} {stop:.6e} 0 {tmax:.4e}
.endc
.end
"""
    return text


def ring_alone(env, start, c1, tmax):
    """Ring-alone run at the lock control: measured until two successive clk_out frequency errors
    agree within RESIDUAL, trimmed while the error exceeds it, then saved SAVE_LEAD before an fb
    edge and run on past that edge."""
    target = N * FREF
    state = {}

    def reset():
        state.clear()
        state.update(trims=[], errors=[], since=[], nodes="ring_nodes.ic")
    reset()

    def plan(data):
        now = float(data["time"][-1])
        if "save" in state:
            state.update(pause=now, probed={probe: float(data[probe][-1]) for probe in RING_PROBES
                                            if probe.startswith("xtop.")})
            return [f"wrnodev {state['nodes']}"], state["fb_next"] + 0.5e-9, True
        t = data["time"]
        clk = measure.crossings(t, data["clk_out"], 0.5 * env.vdd, "rise")
        f, error = span_error(clk, now, target)
        state["errors"].append(error)
        state["since"].append(error)
        if not ring_steady(state["since"]):
            return [], now + MEASURE_SPAN, False

        # trim C1
        if abs(error) > RESIDUAL and len(state["trims"]) < TRIMS:
            dv = loop.trim_voltage(error, start["kv"])
            at = now + 0.05e-9
            state["trims"].append((at, dv))
            state["since"] = []
            current = c1 * dv / core_deck.TRIM_WIDTH
            stop = at + core_deck.TRIM_WIDTH + TRIM_SETTLE
            return [core_deck.alter_line("itrim", core_deck.trim_pulse(current, at))], stop, False

        # save before an fb edge
        fb = measure.crossings(t, data["fb_clk"], 0.5 * env.vdd, "rise")
        save, following = save_point(fb[fb > DIV_RELEASE], N / f, now)
        state.update(save=save, fb_next=following, f=f, fb_period=N / f)
        return [], save, False

    # Each stage is bounded by count, so the stop only has to lie past the last of them.
    bound = (RING_SETTLE + (TRIMS + 1) * (core_deck.TRIM_WIDTH + TRIM_SETTLE
                                           + STEADY_COUNT * MEASURE_SPAN) + 2 * PERIOD)
    name = "ring"
    text = ring_deck(name, env, start["band"], env.vdd - start["vc_lock"], bound, tmax)
    circuit, tran = core_deck.split_control(text)
    data = staged_run(env, name, circuit, tran, RING_PROBES, RING_SETTLE, plan, reset)
    t = data["time"]
    pause = state["pause"]
    fb = measure.crossings(t, data["fb_clk"], 0.5 * env.vdd, "rise")
    fb = fb[fb > pause]
    if fb.size != 1 or abs(fb[0] - state["fb_next"]) > 0.05 * state["fb_period"]:
        raise BenchError(f"ring-alone run: fb edges {fb} after the save, one expected near "
                         f"{state['fb_next']:.4e} s")
    time, nodes = read_nodes(env.workdir / state["nodes"])
    if abs(time - pause) > 1e-5 * pause:
        raise BenchError(f"ring-alone state recorded at {time:.6e} s, not at the save {pause:.9e} s")
    kept = start_state(nodes, state["probed"])
    seconds, points = loop.run_cost(env.workdir / f"{name}.log")
    return {"state": kept, "fb_first": float(fb[0] - pause), "fb_period": state["fb_period"],
            "errors": state["errors"], "trims": state["trims"], "pause": pause, "points": points,
            "elapsed": seconds}


# SETTLE

def settle_deck(name, env, start, ring, tmax, stop):
    """Staged whole loop-alone deck from the ring-alone state: supply behind RSUPPLY, enables on,
    dividers running, PFD in reset, one short reference pulse for refbuf's delay, and the
    reference train and PFD release parked for the plan to set."""
    icp1, icp2 = loop.pump_codes()
    vdd = env.vdd
    text = core_deck.deck(name, env, band=start["band"], sel=loop.SEL, icp1=icp1, icp2=icp2,
                          vctrl=vdd - start["vc_lock"], tstop=stop, tmax=tmax,
                          tolerances=loop.TOLERANCES, probes=SETTLE_PROBES, staged=True,
                          monitor=False, left_out=LEFT_OUT)
    circuit, tran = core_deck.split_control(text)
    words = tran.split()
    if words[-1].lower() != "uic":
        raise BenchError(f"settle: tran line {tran!r} does not start from zero")
    ramp = core_deck.EDGE / 0.8
    align = core_deck._pwl([(0.0, 0.0), (ALIGN_EDGE - 0.5 * ramp, 0.0), (ALIGN_EDGE + 0.5 * ramp, vdd),
                            (ALIGN_EDGE + ALIGN_WIDTH - 0.5 * ramp, vdd),
                            (ALIGN_EDGE + ALIGN_WIDTH + 0.5 * ramp, 0.0)])
    circuit = with_cards(circuit, {
        "vdd": f"Vdd vsupply 0 {vdd:g}\nRsupply vsupply vdd {RSUPPLY:g}",
        "vref": f"Vref refsrc refmid pwl({align})",
        "vrun": f"Vrun run_src 0 {vdd:g}",
        "vpump": f"Vpump pump_src 0 {vdd:g}",
        "vdivrst": "Vdivrst divrst_src 0 0",
        "vpfdrst": f"Vpfdrst pfdrst_src pfdrst_mid {vdd:g}",
    })
    lines = [line for line in circuit.splitlines()
             if not line.lower().startswith(".ic ") and line.strip().lower() != ".end"]
    # Every node of the ring-alone run's save is held at the operating point, which solves the
    # pumps, PFD and refbuf around them; the run then goes on from there.
    circuit = "\n".join(lines + ic_lines(ring["state"]) + [".end"]) + "\n"
    return circuit, " ".join(words[:-1])


def settle(env, start, ring):
    """Whole loop-alone deck from the ring-alone state: refbuf's delay from one pulse, the
    reference placed on the fb edge foreseen from the ring-alone run with no step, then locked
    until the phase is flat, and saved."""
    state = {}

    def plan(data):
        now = float(data["time"][-1])
        if "ref_first" in state:
            # locked: save once the phase is flat
            ref = measure.crossings(data["time"], data["ref_buf"], 0.5 * env.vdd, "rise")
            fb = measure.crossings(data["time"], data["fb_clk"], 0.5 * env.vdd, "rise")
            ref = ref[(ref > state["pfd_release"]) & (ref < now - 0.5 * PERIOD)]
            errors = measure.phase_errors(ref, fb)
            cycles = int(round((now - state["ref_first"]) / PERIOD - 0.75))
            flat, spread = flat_lock(errors)
            state["spreads"].append(spread)
            if cycles < LOCKED_CYCLES:
                return [], state["ref_first"] + (cycles + 1.75) * PERIOD, False
            # The pause is the run's last point, a few ps either side of the asked stop.
            state.update(end=now, pause=now, locked_cycles=cycles, flat=flat)
            state["probed"] = {probe: float(data[probe][-1]) for probe in SETTLE_PROBES
                               if not probe.startswith(("@", "i("))}
            return [f"wrnodev {state['nodes']}"], now + SAVE_TAIL, True

        # refbuf's delay and the first fb edge, then the reference on the fb edge after it
        buffered = measure.crossings(data["time"], data["ref_buf"], 0.5 * env.vdd, "rise")
        if buffered.size != 1 or not 0 < buffered[0] - ALIGN_EDGE < 0.2e-9:
            raise BenchError("settle: no single reference edge through refbuf")
        delay = buffered[0] - ALIGN_EDGE
        fb = measure.crossings(data["time"], data["fb_clk"], 0.5 * env.vdd, "rise")
        if fb.size != 1 or abs(fb[0] - ring["fb_first"]) > 0.05 * ring["fb_period"]:
            raise BenchError(f"settle: fb edges {fb} in the first stage, one expected near "
                             f"{ring['fb_first']:.4e} s")
        # The PFD leaves reset after that fb edge, and well before the first reference edge.
        ramp = core_deck.EDGE / 0.8
        first_fb, ref_first, pfd_release = placement(fb[0] + ring["fb_period"], ring["fb_period"],
                                                     delay, now, ALIGN_EDGE + ALIGN_WIDTH + 2 * ramp)
        state["fb_offset"] = fb[0] - ring["fb_first"]
        state.update(refbuf_delay=delay, first_fb=first_fb, ref_first=ref_first,
                     pfd_release=pfd_release)
        commands = [core_deck.alter_line("vref_train", core_deck.train_pulse(env.vdd, ref_first)),
                    core_deck.alter_line("vpfd_release", core_deck.release_pulse(env.vdd, pfd_release))]
        return commands, ref_first + (LOCKED_CYCLES + 0.75) * PERIOD, False

    first_stop = max(ALIGN_EDGE + ALIGN_WIDTH, ring["fb_first"] + FB_SLACK)
    bound = (first_stop + ring["fb_first"] + 2 * ring["fb_period"] + (LOCKED_CYCLES + 2) * PERIOD
             + SAVE_TAIL)
    steps = RESTART_TMAX
    for attempt, (name, tmax) in enumerate(zip(("settle", "settle_retry"), steps)):
        def reset():
            state.clear()
            state.update(spreads=[], nodes=f"{name}_nodes.ic")
        reset()
        circuit, tran = settle_deck(name, env, start, ring, tmax, bound)
        try:
            data = staged_run(env, name, circuit, tran, SETTLE_PROBES, first_stop, plan, reset)
            break
        except spice_run.StepError as err:
            if attempt:
                raise
            spice_run.RETRIES.append(f"settle:{err}")
            print(f"ripple bench: {err}; the settle is repeated at {steps[1]:.3g} s", file=sys.stderr)
    state.update(name=name, tmax=tmax, circuit=circuit, data=data)
    return state


def read_nodes(path):
    """Time and node voltages of an ngspice wrnodev file."""
    time = None
    state = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.startswith("* Recorded at simulation time:"):
            time = float(line.split(":")[1])
        elif line.startswith(".ic v("):
            node, _, value = line[len(".ic v("):].partition(") = ")
            try:
                state[node] = float(value)
            except ValueError:
                raise measure.MeasureError(f"{path}: garbled line {line!r}") from None
        elif line.strip() and not line.startswith("*"):
            raise measure.MeasureError(f"{path}: garbled line {line!r}")
    if time is None or not state:
        raise measure.MeasureError(f"{path}: no recorded time or no node")
    if not all(math.isfinite(value) for value in state.values()):
        raise measure.MeasureError(f"{path}: a node is not finite")
    return time, state


def saved_state(env, settled):
    """Every node at the save. wrnodev writes six digits, so the probed nodes (vctrl, C1's inner
    node, vbp, vbn) take the run's own ten-digit values at the same point."""
    time, state = read_nodes(env.workdir / settled["nodes"])
    pause = settled["pause"]
    if abs(time - pause) > 1e-5 * pause:
        raise BenchError(f"state: recorded at {time:.6e} s, not at the save {pause:.9e} s")
    missing = [probe for probe in settled["probed"] if probe not in state]
    if missing:
        raise BenchError(f"state: wrnodev lacks {', '.join(missing)}")
    state.update(settled["probed"])
    return state, pause


# RESTARTS

def restart(env, circuit, state, origin, ref_first, peak, freq, window, name, step):
    """One restart from the saved state at the settle's step, with its NaN retry; returns data,
    step, elapsed s and points (elapsed, since runs side by side share this process's CPU count)."""
    edge = continued_edge(ref_first, origin)
    steps = (step, RETRY_SCALE * step)
    for attempt, tmax in enumerate(steps):
        tag = name if attempt == 0 else f"{name}_retry"
        text = restart_deck(tag, circuit, state, env.vdd, edge, peak, freq, window, tmax)
        try:
            data = spice_run.run(env.workdir, tag, text, stop=window, probes=PROBES)
            break
        except spice_run.SimError as err:
            if attempt == len(steps) - 1:
                raise
            spice_run.RETRIES.append(f"{name}:{err}")
            print(f"ripple bench: {err}; {name} is repeated at {steps[attempt + 1]:.3g} s",
                  file=sys.stderr)
    seconds, points = loop.run_cost(env.workdir / f"{tag}.log")
    return {"data": data, "tmax": tmax, "elapsed": seconds, "points": points, "name": tag}


def figures_of(run, vdd, window):
    """TIE, supply and phase figures of one restart."""
    data = run["data"]
    t = data["time"]
    half = 0.5 * vdd
    out = window_edges(t, data["clk_out"], half, 0.0, window)
    current = -data["i(vdd)"]
    ref = measure.crossings(t, data["ref_buf"], half, "rise")
    fb = measure.crossings(t, data["fb_clk"], half, "rise")
    ref = ref[(ref > 0.25 * PERIOD) & (ref < t[-1] - 0.25 * PERIOD)]
    errors = measure.phase_errors(ref, fb)
    return {"edges": out, "dj_pp": dj_pp(out), "current": float(np.mean(current)),
            "ip_vdd_min": float(np.min(data["vdd"])), "ip_vdd_max": float(np.max(data["vdd"])),
            "phase_errors": errors}


def run_pair(env, circuit, state, origin, ref_first, step, points):
    """Restarts side by side, at most JOBS at once; points is [(name, peak, freq, window)]."""
    jobs = max(1, min(JOBS, len(points)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(restart, env, circuit, state, origin, ref_first, peak, freq,
                                     window, name, step)
                   for name, peak, freq, window in points}
        return {name: future.result() for name, future in futures.items()}


# BENCH

def main():
    begin = spice_run.cpu_seconds()
    env = spice_run.environment()
    c1 = fitting.C1 * env.cscale

    # START FROM THE RING ALONE
    start = oscillator_start(env)
    cpu_start = spice_run.cpu_seconds() - begin
    print(f"band = {start['band']}")
    print(f"preset_vctrl_v = {env.vdd - start['vc_lock']:.5f}")
    print(f"kv_ghz_per_v = {start['kv'] / 1e9:.3f}")
    before = spice_run.cpu_seconds()
    ring = ring_alone(env, start, c1, RESTART_TMAX[0])
    cpu_ring = spice_run.cpu_seconds() - before

    # SETTLE WITH RIPPLE OFF
    before = spice_run.cpu_seconds()
    settled = settle(env, start, ring)
    record = {key: settled[key] for key in ("name", "nodes", "tmax", "end", "pause", "probed",
                                             "ref_first", "pfd_release", "first_fb", "refbuf_delay",
                                             "fb_offset", "spreads", "locked_cycles", "flat")}
    record.update(corner=env.corner, cpu_start_s=cpu_start, cpu_ring_s=cpu_ring,
                  cpu_settle_s=spice_run.cpu_seconds() - before,
                  ring={key: ring[key] for key in ("fb_first", "fb_period", "errors", "trims", "pause",
                                                   "points")})
    (env.workdir / "settle.json").write_text(json.dumps(record, indent=1) + "\n")
    finish(env, begin)


def points_run(folder):
    """Accepted time points of every ngspice run in folder with a rusage report."""
    total = 0
    for log in sorted(Path(folder).glob("*.log")):
        if "Accepted timepoints" in log.read_text(errors="replace"):
            total += loop.run_cost(log)[1]
    if total == 0:
        raise BenchError(f"{folder}: no ngspice run with a rusage report")
    return total


def finish(env, begin):
    """Save, restarts and figures from the settle recorded in the run folder."""
    settled = json.loads((env.workdir / "settle.json").read_text())
    circuit = (env.workdir / f"{settled['name']}.sp").read_text()
    data = measure.read_wrdata(env.workdir / f"{settled['name']}.dat", SETTLE_PROBES)
    _, settle_points = loop.run_cost(env.workdir / f"{settled['name']}.log")
    t = data["time"]
    if t[-1] < settled["pause"]:
        raise BenchError(f"settle stopped at {t[-1]:.4e} s before its save at {settled['pause']:.4e} s")
    ring = settled["ring"]
    for index, error in enumerate(ring["errors"]):
        print(f"ring_error_{index}_ppm = {error * 1e6:.2f}")
    for index, (_, dv) in enumerate(ring["trims"]):
        print(f"ring_trim_{index}_mv = {dv * 1e3:.4f}")
    print(f"ring_end_ns = {ring['pause'] * 1e9:.4f}")
    print(f"ring_points = {ring['points']}")
    ref = measure.crossings(t, data["ref_buf"], 0.5 * env.vdd, "rise")
    fb = measure.crossings(t, data["fb_clk"], 0.5 * env.vdd, "rise")
    ref = ref[(ref > settled["pfd_release"]) & (ref < settled["end"] - 0.5 * PERIOD)]
    locked = measure.phase_errors(ref, fb)
    np.savetxt(env.workdir / "settle_cycles.txt", np.column_stack([ref, locked]),
               header="ref_edge_s phase_error_s (settle, loop-alone transistor deck, ripple off)")
    first = fb[fb > settled["pfd_release"]]
    print(f"settle_fb_offset_ps = {settled['fb_offset'] * 1e12:.3f}")
    print(f"settle_fb_foreseen_ps = {(first[0] - settled['first_fb']) * 1e12:.3f}")
    print(f"refbuf_delay_ps = {settled['refbuf_delay'] * 1e12:.2f}")
    print(f"settle_first_error_ps = {locked[0] * 1e12:.3f}")
    print(f"settle_last_error_ps = {locked[-1] * 1e12:.3f}")
    print(f"settle_locked_cycles = {settled['locked_cycles']}")
    print(f"settle_flat = {int(settled['flat'])}")
    print(f"settle_flat_spread_ps = {settled['spreads'][-1] * 1e12:.3f}")
    print(f"settle_step_ps = {settled['tmax'] * 1e12:g}")
    print(f"settle_end_ns = {settled['pause'] * 1e9:.4f}")
    print(f"settle_vctrl_v = {settled['probed']['xtop.vctrl']:.9f}")
    print(f"settle_points = {settle_points}")
    print(f"cpu_start_s = {settled['cpu_start_s']:.0f}")
    print(f"cpu_ring_s = {settled['cpu_ring_s']:.0f}")
    print(f"cpu_settle_s = {settled['cpu_settle_s']:.0f}")

    # SAVE EVERY NODE
    before = spice_run.cpu_seconds()
    state, origin = saved_state(env, settled)
    (env.workdir / "state.ic").write_text("\n".join(ic_lines(state)) + "\n")
    setup = {"corner": env.corner, "vdd": env.vdd, "origin": origin, "ref_first": settled["ref_first"],
             "step": settled["tmax"], "circuit": f"{settled['name']}.sp", "state": "state.ic"}
    (env.workdir / "restart.json").write_text(json.dumps(setup, indent=1) + "\n")
    print(f"saved_nodes = {len(state)}")
    print(f"saved_vctrl_v = {state['xtop.vctrl']:.9f}")
    print(f"cpu_state_s = {spice_run.cpu_seconds() - before:.1f}")

    # RESTARTS WITH AND WITHOUT RIPPLE
    if settled["tmax"] > RESTART_TMAX[0]:
        raise BenchError(f"the settle ran at {settled['tmax']:.3g} s, coarser than the restarts' "
                         f"{RESTART_TMAX[0]:.3g} s")
    before = spice_run.cpu_seconds()
    runs = run_pair(env, circuit, state, origin, settled["ref_first"], settled["tmax"],
                    [("ripple_on", RIPPLE_PEAK, RIPPLE_FREQ, WINDOW),
                     ("ripple_off", 0.0, RIPPLE_FREQ, WINDOW)])
    cpu_restarts = spice_run.cpu_seconds() - before
    on = figures_of(runs["ripple_on"], env.vdd, WINDOW)
    off = figures_of(runs["ripple_off"], env.vdd, WINDOW)
    continued = window_edges(t, data["clk_out"], 0.5 * env.vdd, origin, t[-1])
    jump, mean_jump = restart_jump(continued, off["edges"], origin)
    for label, figures in (("on", on), ("off", off)):
        np.savetxt(env.workdir / f"tie_{label}.txt",
                   np.column_stack([figures["edges"], measure.tie(figures["edges"])]),
                   header=f"edge_s tie_s (clk_out rising, ripple {label}, least-squares line)")

    print(f"dj_pp_ps = {on['dj_pp'] * 1e12:.3f}")
    print("dj_pp_ps: loop-alone transistor deck (monitor idle and lock_det out, their input loads "
          f"kept), 5 mV peak at 100 MHz through 0.5 ohm, {WINDOW * 1e9:g} ns")
    print(f"dj_pp_off_ps = {off['dj_pp'] * 1e12:.3f}")
    print(f"edges_on = {on['edges'].size}")
    print(f"supply_current_ma = {on['current'] * 1e3:.4f}")
    print(f"ir_drop_mv = {on['current'] * RSUPPLY * 1e3:.4f}")
    print(f"ip_vdd_pp_mv = {(on['ip_vdd_max'] - on['ip_vdd_min']) * 1e3:.3f}")
    for label, figures in (("on", on), ("off", off)):
        errors = figures["phase_errors"]
        print(f"phase_error_{label}_max_ps = {np.max(np.abs(errors)) * 1e12:.3f}")
        print(f"phase_error_{label}_pp_ps = {np.ptp(errors) * 1e12:.3f}")
    print(f"restart_jump_ps = {jump * 1e12:.3f}")
    print(f"restart_mean_jump_ps = {mean_jump * 1e12:.3f}")
    restart_points = 0
    for label in ("on", "off"):
        run = runs[f"ripple_{label}"]
        restart_points += run["points"]
        print(f"step_{label}_ps = {run['tmax'] * 1e12:g}")
        print(f"points_{label} = {run['points']}")
        print(f"elapsed_{label}_s = {run['elapsed']:.0f}")
    print(f"cpu_restarts_s = {cpu_restarts:.0f}")
    print(f"cpu_restarts_per_point_ms = {cpu_restarts / restart_points * 1e3:.2f}")
    if spice_run.RETRIES:
        print(f"ripple bench: retries {', '.join(spice_run.RETRIES)}", file=sys.stderr)
    cpu = spice_run.cpu_seconds() - begin
    points = points_run(env.workdir)
    print(f"points_all = {points}")
    print(f"cpu_per_point_ms = {cpu / points * 1e3:.2f}")
    print(f"cpu_s = {cpu:.0f}")

    if off["dj_pp"] >= OFF_LIMIT:
        raise BenchError(f"the ripple-off run moves {off['dj_pp'] * 1e12:.3f} ps peak-to-peak, "
                         f"so the window still holds the start transient")
    if jump >= JUMP_LIMIT:
        raise BenchError(f"the restart moves clk_out by {jump * 1e12:.3f} ps against the settle")


# SWEEP
# Ripple-on runs of the whole deck from a bench run's saved state, each over whole common periods
# of ripple and reference, at least 20 ns. Below 25 MHz a common period is 100 ns to 1 us, hours
# on the whole deck, so those points run on the loop bench's settling-run deck instead: Verilog-A
# oscillator with its divided fb output, the loop's other blocks on transistors (lock_det as its
# loads), the oscillator's supply pushing from the corner's fit (two ring runs at +-2 % supply);
# the settling span before the TIE window stays 10/wn (loop.wn_cycles), as the run starts from
# the preset. Their TIE is taken on fb_clk, one edge in N, ample below 10 MHz, and a ripple-off
# run of the same deck gives its floor.

DECK_POINTS = [(1e9, 5e-3), (500e6, 5e-3), (200e6, 5e-3), (100e6, 2.5e-3), (100e6, 10e-3),
               (50e6, 5e-3), (25e6, 5e-3)]
BEHAVIOURAL_POINTS = [(10e6, 5e-3), (5e6, 5e-3), (2e6, 5e-3), (1e6, 5e-3)]
SWEEP_MIN_WINDOW = 20e-9
WHOLE_DECK = "whole transistor deck"
BEHAVIOURAL = "settling-run deck, behavioural oscillator with fitted pushing"


def sweep_window(freq):
    common = common_period(freq)
    return common * max(1, math.ceil(SWEEP_MIN_WINDOW / common - 1e-9))


def point_name(freq, peak, kind):
    tag = "b" if kind == BEHAVIOURAL else "f"
    return f"{tag}{freq / 1e6:g}m_{peak * 1e3:g}mv".replace(".", "p")


def behavioural_setup(env):
    """Fit of the loop at N = 16, which holds the ring's DC supply pushing at its lock control."""
    from model import loop_model
    loop_model.build_osdi(env.workdir / "osc.osdi")
    fit = loop.corner_fit_of(env)
    item = fit.ratio(N)
    return {"fit": fit, "item": item, "push": item.pushing()}


def behavioural_run(env, setup, freq, peak, window, name):
    """Settling-run deck from the preset with the supply rippled from the start; the TIE window
    is the run's last window, after 10/wn of settling."""
    fit, item = setup["fit"], setup["item"]
    icp1, icp2 = loop.pump_codes()
    settling = loop.wn_cycles(fit.loop_params(N, icp1, icp2)) - loop.LAST
    cycles = settling + int(round(window / PERIOD))
    text, tstop, _ = loop.settle_deck(name, env, item, icp1, icp2, env.vdd - item.vc_lock, cycles,
                                      step=0.0)
    text = with_cards(text, {"vdd": supply_source(env.vdd, peak, freq)
                             + f"\nRsupply vsupply vdd {RSUPPLY:g}"})
    if text.count(f" push={setup['push']:.6g} ") != 1:
        raise BenchError("settling-run deck does not carry the fit's pushing")
    data = spice_run.run(env.workdir, name, text, stop=tstop, probes=loop.SETTLE_PROBES)
    fb = window_edges(data["time"], data["fb_clk"], 0.5 * env.vdd, tstop - window, tstop)
    seconds, points = loop.run_cost(env.workdir / f"{name}.log")
    return {"fb": fb, "elapsed": seconds, "points": points}


def sweep(base, folder, out):
    import threading
    base = Path(base).resolve()
    if not (base / "restart.json").is_file():
        raise BenchError(f"{base}: no saved state of a ripple bench run")
    setup = json.loads((base / "restart.json").read_text())
    env = loop.corner_environment(setup["corner"], folder)
    circuit = (base / setup["circuit"]).read_text()
    state = {}
    for line in (base / setup["state"]).read_text().splitlines():
        node, _, value = line[len(".ic v("):].partition(")=")
        state[node] = float(value)
    bench_figures = {}
    if (base / "command.log").is_file():
        bench_figures = dict(line.split(" = ", 1) for line in
                             (base / "command.log").read_text().splitlines() if " = " in line)

    # PLAN
    entries = {}
    order = []
    for freq, peak in DECK_POINTS:
        order.append((freq, peak, WHOLE_DECK))
    order.append((0.0, 0.0, BEHAVIOURAL))
    order += [(freq, peak, BEHAVIOURAL) for freq, peak in BEHAVIOURAL_POINTS]
    for freq, peak, kind in order:
        window = sweep_window(freq) if freq else common_period(BEHAVIOURAL_POINTS[-1][0])
        entries[(freq, peak, kind)] = {"freq_hz": freq, "peak_v": peak, "window_s": window,
                                       "kind": kind, "not_run": "not reached when the sweep stopped"}
    if "dj_pp_ps" in bench_figures:
        entries[(RIPPLE_FREQ, RIPPLE_PEAK, WHOLE_DECK)] = {
            "freq_hz": RIPPLE_FREQ, "peak_v": RIPPLE_PEAK, "window_s": WINDOW, "kind": WHOLE_DECK,
            "dj_pp_ps": float(bench_figures["dj_pp_ps"]), "run": str(base)}
    lock = threading.Lock()
    behavioural = {}

    def record():
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        points = [entry for entry in entries.values()]
        Path(out).write_text(json.dumps({"corner": setup["corner"], "points": points}, indent=1) + "\n")

    def one(task):
        freq, peak, kind = task
        entry = dict(entries[task])
        entry.pop("not_run")
        name = point_name(freq, peak, kind) if freq else "b_off"
        entry["run"] = str(env.workdir / name)
        try:
            if kind == WHOLE_DECK:
                run = restart(env, circuit, state, setup["origin"], setup["ref_first"], peak, freq,
                              entry["window_s"], name, setup["step"])
                figures = figures_of(run, env.vdd, entry["window_s"])
                entry.update(dj_pp_ps=figures["dj_pp"] * 1e12, points=run["points"],
                             elapsed_s=run["elapsed"], step_ps=run["tmax"] * 1e12)
            else:
                with lock:
                    if "setup" not in behavioural:
                        behavioural["setup"] = behavioural_setup(env)
                run = behavioural_run(env, behavioural["setup"], freq, peak, entry["window_s"], name)
                entry.update(dj_pp_ps=dj_pp(run["fb"]) * 1e12, points=run["points"],
                             elapsed_s=run["elapsed"], push_pct_per_pct=behavioural["setup"]["push"])
                if not freq:
                    # The floor over each window length, at the end of the ripple-off run.
                    fb = run["fb"]
                    entry["floor_ps"] = {
                        f"{f / 1e6:g}": dj_pp(fb[fb >= fb[-1] - common_period(f) + 0.5 * PERIOD]) * 1e12
                        for f, _ in BEHAVIOURAL_POINTS}
            if freq:
                entry["pushing_pct_per_pct"] = measure.ripple_pushing_pct_per_pct(
                    entry["dj_pp_ps"] * 1e-12, peak, env.vdd, freq)
        except (spice_run.SimError, measure.MeasureError, BenchError, loop.BenchError,
                fitting.FitError, ValueError) as err:
            entry["failed"] = str(err)
        with lock:
            entries[task] = entry
            record()
        print(json.dumps(entry), flush=True)

    record()
    # Whole-deck points first, cheapest first, then the settling-run deck's.
    tasks = [task for task in order if task[2] == WHOLE_DECK]
    slow = [task for task in order if task[2] == BEHAVIOURAL and task[0]]
    tasks += slow[:1] + [(0.0, 0.0, BEHAVIOURAL)] + slow[1:]
    with ThreadPoolExecutor(max_workers=max(1, JOBS)) as pool:
        list(pool.map(one, tasks))


def command_line():
    parser = argparse.ArgumentParser(description="westrim supply-ripple bench")
    parser.add_argument("mode", nargs="?", default="bench", choices=["bench", "finish", "sweep"])
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--base", help="ripple bench run folder whose saved state the sweep uses")
    parser.add_argument("--folder", default=str(ROOT / "build" / "ripple" / "sweep"))
    parser.add_argument("--out", default=str(ROOT / "build" / "ripple" / "sweep.json"))
    arguments = parser.parse_args()
    if arguments.mode == "bench":
        main()
    elif arguments.mode == "finish":
        # The save and restarts again from a bench run's settle, in that run's folder.
        env = loop.corner_environment(arguments.corner, arguments.folder)
        finish(env, spice_run.cpu_seconds())
    else:
        if not arguments.base:
            raise BenchError("the sweep needs --base, a ripple bench run folder")
        sweep(arguments.base, arguments.folder, arguments.out)


if __name__ == "__main__":
    try:
        command_line()
    except (BenchError, loop.BenchError, spice_run.SimError, measure.MeasureError,
            fitting.FitError, core_deck.DeckError, ValueError, OSError) as err:
        print(f"ripple bench failed: {err}", file=sys.stderr)
        sys.exit(1)
