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
WINDOW = 40e-9               # two common periods of ripple and reference
OFF_LIMIT = 1e-12            # ripple-off figure above which the window holds the start transient
JUMP_LIMIT = 0.5e-12
MIN_EDGES = 16

# RUN SETTINGS
# 200 steps a cycle at 4 GHz, with one retry at the smaller step after a NaN stop. The ring's
# simulated frequency moves with the maximum step: a restart at 1.25 ps from a state settled at
# 2 ps ran 2e-4 fast (0.05 ps a period), while one at 2 ps followed the settle within 0.02 ps.
# The settle therefore runs at this step too, within the loop bench's whole-deck step, and the
# restarts take the step that the settle ran at.
RESTART_TMAX = (1.25e-12, 1e-12)
RETRY_SCALE = 0.8
# The settle runs locked until the last FLAT_CYCLES phase errors lie within FLAT_SPREAD, and
# saves there, between LOCKED_MIN and LOCKED_CYCLES locked cycles. A flat phase leaves little
# of the start transient for the window; the ripple-off check still judges what is left.
# At ss the ring still drifts 100 ppm after its trims and the phase runs 0.5 ps a cycle at
# cycle 10, so the bound is long. Six cycles keep a slow swing's turning point from reading flat.
LOCKED_MIN = 6
LOCKED_CYCLES = 40
FLAT_CYCLES = 6
FLAT_SPREAD = 0.2e-12
KV_STEP = 0.01
SAVE_TAIL = 1.2e-9           # settle run on past the save, for the restart's continuity check
TAIL_EDGES = 4
JOBS = int(os.environ.get("RIPPLE_JOBS", "2"))

PROBES = ["ref_buf", "fb_clk", "clk_out", "xtop.vctrl", "xtop.vbp", "vdd", "i(vdd)"]
SETTLE_PROBES = core_deck.PROBES + ["xtop.vbn"]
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


def settle_circuit(circuit, vdd):
    """The staged circuit with the supply behind RSUPPLY, as the restarts have it."""
    supply = core_deck._pwl([(0.0, 0.0), (core_deck.RAMP, vdd)])
    return with_cards(circuit, {"vdd": f"Vdd vsupply 0 pwl({supply})\nRsupply vsupply vdd {RSUPPLY:g}"})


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
    """Band, lock control (vdd - vctrl) and Kv at 4.0 GHz from the oscillator bench's runs."""
    osc = vco.Oscillator()
    table = kick.band_table(osc)
    target = N * FREF
    band, dv, f_op, _, _ = vco.operating_point(osc, target / 1e9, table)
    points = [(dv, f_op)]
    for label, delta in (("lo", -KV_STEP), ("hi", KV_STEP)):
        f, _, _ = osc.frequency(f"kv{N}_{label}", dv + delta, band, f_guess=f_op)
        points.append((dv + delta, f))
    kv, kv2, f_centre = fitting.quadratic_gain([p[0] for p in points], [p[1] for p in points], dv)
    vc_lock = fitting.lock_control(dv, f_centre, kv, kv2, target)
    return {"band": int(band), "vc_lock": float(vc_lock), "kv": float(kv),
            "f_lock": float(f_centre + kv * (vc_lock - dv) + kv2 * (vc_lock - dv) ** 2)}


class Start:
    def __init__(self, band, kv):
        self.band = band
        self.kv = kv


# SETTLE

def settle(env, start, c1):
    """Staged run of the loop-alone deck: free, trimmed, aligned with no step, locked until its
    phase is flat, then saved. The monitor idles in mission mode, so its internals are left
    out and its input loads kept, as in the loop bench's ten-cycle run."""
    item = Start(start["band"], start["kv"])
    vctrl = env.vdd - start["vc_lock"]
    state = {}

    def fb_edges(data, after):
        fb = measure.crossings(data["time"], data["fb_clk"], 0.5 * env.vdd, "rise")
        return fb[fb > after]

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
            if not flat and cycles < LOCKED_CYCLES:
                return [], state["ref_first"] + (cycles + 1.75) * PERIOD, False
            # The pause is the run's last point, a few ps either side of the asked stop.
            state.update(end=now, pause=now, locked_cycles=cycles, flat=flat)
            state["probed"] = {probe: float(data[probe][-1]) for probe in SETTLE_PROBES
                               if not probe.startswith(("@", "i("))}
            return [f"wrnodev {state['nodes']}"], now + SAVE_TAIL, True
        if state["refbuf_delay"] is None:
            buffered = measure.crossings(data["time"], data["ref_buf"], 0.5 * env.vdd, "rise")
            if buffered.size < 1 or not 0 < buffered[0] - loop.ALIGN_REF < 0.2e-9:
                raise BenchError("settle: no reference edge through refbuf")
            state["refbuf_delay"] = buffered[0] - loop.ALIGN_REF
        settled = (state["trims"][-1][0] + core_deck.TRIM_WIDTH + loop.TRIM_SETTLE
                   if state["trims"] else loop.FREE_SETTLE)
        edges = fb_edges(data, settled)
        if edges.size < loop.MEASURED_PERIODS + 1:
            raise BenchError(f"settle: {edges.size} fb edges after {settled:.4e} s")
        edges = edges[-(loop.MEASURED_PERIODS + 1):]
        period, error = loop.frequency_error(edges)
        state["errors"].append(error)

        # trim C1
        if abs(error) > loop.RESIDUAL and len(state["trims"]) < loop.TRIMS:
            dv = loop.trim_voltage(error, item.kv)
            at = now + 0.1e-9
            state["trims"].append((at, dv))
            current = c1 * dv / core_deck.TRIM_WIDTH
            stop = at + core_deck.TRIM_WIDTH + loop.TRIM_SETTLE + (loop.MEASURED_PERIODS + 1.2) * PERIOD
            return [core_deck.alter_line("itrim", core_deck.trim_pulse(current, at))], stop, False

        # align with no step, then run locked
        first_fb = loop.first_compared_edge(edges[-1], period, now, state["refbuf_delay"])
        ref_first = first_fb - state["refbuf_delay"]
        pfd_release = ref_first - 0.5 * PERIOD
        state.update(first_fb=first_fb, ref_first=ref_first, pfd_release=pfd_release)
        commands = [core_deck.alter_line("vref_train", core_deck.train_pulse(env.vdd, ref_first)),
                    core_deck.alter_line("vpfd_release", core_deck.release_pulse(env.vdd, pfd_release))]
        return commands, ref_first + (LOCKED_MIN + 0.75) * PERIOD, False

    bound = (loop.FREE_UNTIL + loop.TRIMS * (core_deck.TRIM_WIDTH + loop.TRIM_SETTLE
                                             + (loop.MEASURED_PERIODS + 2.5) * PERIOD)
             + (LOCKED_CYCLES + 3) * PERIOD + SAVE_TAIL)
    steps = tuple(min(whole, restart) for whole, restart in zip(loop.whole_tmax(env), RESTART_TMAX))
    for attempt, (name, tmax) in enumerate(zip(("settle", "settle_retry"), steps)):
        state.clear()
        state.update(trims=[], errors=[], spreads=[], refbuf_delay=None, nodes=f"{name}_nodes.ic")
        text = loop.whole_deck(name, env, item, vctrl, bound, loop.ALIGN_REF, 1, None, tmax=tmax,
                               staged=True, monitor=False)
        circuit, tran = core_deck.split_control(text)
        circuit = settle_circuit(circuit, env.vdd)
        try:
            data = spice_run.staged(env.workdir, name, circuit, tran, SETTLE_PROBES,
                                    loop.FREE_UNTIL, plan)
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

    # START FROM THE OSCILLATOR RUNS
    start = oscillator_start(env)
    c1 = fitting.C1 * env.cscale
    cpu_start = spice_run.cpu_seconds() - begin
    print(f"band = {start['band']}")
    print(f"preset_vctrl_v = {env.vdd - start['vc_lock']:.5f}")
    print(f"kv_ghz_per_v = {start['kv'] / 1e9:.3f}")

    # SETTLE WITH RIPPLE OFF
    before = spice_run.cpu_seconds()
    settled = settle(env, start, c1)
    record = {key: settled[key] for key in ("name", "nodes", "tmax", "end", "pause", "probed", "ref_first",
                                             "pfd_release", "errors", "trims", "spreads",
                                             "locked_cycles", "flat")}
    record.update(corner=env.corner, cpu_start_s=cpu_start, cpu_settle_s=spice_run.cpu_seconds() - before)
    (env.workdir / "settle.json").write_text(json.dumps(record, indent=1) + "\n")
    finish(env, begin)


def finish(env, begin):
    """Save, restarts and figures from the settle recorded in the run folder."""
    settled = json.loads((env.workdir / "settle.json").read_text())
    circuit = (env.workdir / f"{settled['name']}.sp").read_text()
    data = measure.read_wrdata(env.workdir / f"{settled['name']}.dat", SETTLE_PROBES)
    _, settle_points = loop.run_cost(env.workdir / f"{settled['name']}.log")
    t = data["time"]
    if t[-1] < settled["pause"]:
        raise BenchError(f"settle stopped at {t[-1]:.4e} s before its save at {settled['pause']:.4e} s")
    for index, error in enumerate(settled["errors"]):
        print(f"settle_free_error_{index}_pct = {error * 100:.4f}")
    for index, (_, dv) in enumerate(settled["trims"]):
        print(f"settle_trim_{index}_mv = {dv * 1e3:.4f}")
    ref = measure.crossings(t, data["ref_buf"], 0.5 * env.vdd, "rise")
    fb = measure.crossings(t, data["fb_clk"], 0.5 * env.vdd, "rise")
    ref = ref[(ref > settled["pfd_release"]) & (ref < settled["end"] - 0.5 * PERIOD)]
    locked = measure.phase_errors(ref, fb)
    np.savetxt(env.workdir / "settle_cycles.txt", np.column_stack([ref, locked]),
               header="ref_edge_s phase_error_s (settle, loop-alone transistor deck, ripple off)")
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
    print("dj_pp_ps: loop-alone transistor deck (monitor idle, its input loads kept), "
          "5 mV peak at 100 MHz through 0.5 ohm, 40 ns")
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
    for label in ("on", "off"):
        run = runs[f"ripple_{label}"]
        print(f"step_{label}_ps = {run['tmax'] * 1e12:g}")
        print(f"points_{label} = {run['points']}")
        print(f"elapsed_{label}_s = {run['elapsed']:.0f}")
    print(f"cpu_restarts_s = {cpu_restarts:.0f}")
    if spice_run.RETRIES:
        print(f"ripple bench: retries {', '.join(spice_run.RETRIES)}", file=sys.stderr)
    print(f"cpu_s = {spice_run.cpu_seconds() - begin:.0f}")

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
# loads), the oscillator's supply pushing fitted from two ring runs at +-2 % supply; the settling
# span before the TIE window stays 10/wn (loop.wn_cycles), as the run starts from the preset. Their TIE is taken on fb_clk, one edge in N,
# ample below 10 MHz, and a ripple-off run of the same deck gives its floor.

DECK_POINTS = [(1e9, 5e-3), (500e6, 5e-3), (200e6, 5e-3), (100e6, 2.5e-3), (100e6, 10e-3),
               (50e6, 5e-3), (25e6, 5e-3)]
BEHAVIOURAL_POINTS = [(10e6, 5e-3), (5e6, 5e-3), (2e6, 5e-3), (1e6, 5e-3)]
SWEEP_MIN_WINDOW = 20e-9
PUSH_STEP = 0.02
WHOLE_DECK = "whole transistor deck"
BEHAVIOURAL = "settling-run deck, behavioural oscillator with fitted pushing"


def sweep_window(freq):
    common = common_period(freq)
    return common * max(1, math.ceil(SWEEP_MIN_WINDOW / common - 1e-9))


def point_name(freq, peak, kind):
    tag = "b" if kind == BEHAVIOURAL else "f"
    return f"{tag}{freq / 1e6:g}m_{peak * 1e3:g}mv".replace(".", "p")


def behavioural_setup(env):
    """Fit of the loop at N = 16 and the ring's DC supply pushing at its lock control."""
    from model import loop_model
    loop_model.build_osdi(env.workdir / "osc.osdi")
    fit = loop.corner_fit_of(env)
    item = fit.ratio(N)
    osc = vco.Oscillator()
    f_up, _, _ = osc.frequency("push_up", item.vc_lock, item.band, vdd_scale=1 + PUSH_STEP,
                               f_guess=item.f_lock)
    f_down, _, _ = osc.frequency("push_down", item.vc_lock, item.band, vdd_scale=1 - PUSH_STEP,
                                 f_guess=item.f_lock)
    push = measure.pushing_pct_per_pct(f_down, f_up, 1 - PUSH_STEP, 1 + PUSH_STEP)
    return {"fit": fit, "item": item, "push": push}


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
    if text.count(" push=0 ") != 1:
        raise BenchError("settling-run deck has no single push=0")
    text = text.replace(" push=0 ", f" push={setup['push']:.6g} ")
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
