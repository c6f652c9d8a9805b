#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import pump  # noqa: E402
import spice_run  # noqa: E402
from spice_run import SimError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# SETTING
# The lock control comes from the tt loop fit at N = 16 (4.0 GHz), since a lock search on the
# oscillator costs more than the whole bench's budget. The fit is the model bench's, from
# transistor runs of the ring and bias at tt.
FIT = ROOT / "model" / "fits" / "tt.json"
FIT_RATIO = 16
SEEDS = pump.SEEDS
BLOCKS = ("cp", "cp", "pfd", "lock_det")
OFFSET_ALLOWANCE_PS = 15.0

# BALANCE RUN
# Both pumps drive held outputs at vctrl and vbp through meters, from the operating point that
# the transient solves itself, so the first edge is measured, over 1 ns centred on it. The pumps'
# charge settles within 150 ps of the edge. lock_det is left out of this run: its load on up and
# dn is the junction of a one-fin transmission gate on each.
BALANCE_PERIOD = 1e-9
BALANCE_EDGE = 1e-9

# WINDOW RUN
# Phase errors one a cycle on a 0.8 ns reference, since lock_det's flags settle within half a
# period of its delayed reference. Flags are read 100 ps before the next reference edge.
WINDOW_PERIOD = 0.8e-9
WINDOW_FIRST = 0.8e-9
READ_BEFORE = 100e-12
COARSE_STEP = 12e-12
COARSE_RANGE = (16e-12, 124e-12)
FINE_STEP = 4e-12
FINE_SPAN = 4e-12
WINDOW_TMAX = 10e-12
WINDOW_PROBES = ["v(early)", "v(late)"]


# MEASUREMENT

def flag_states(t, flag, times, vdd):
    """States of a logic flag at the given times: True above half the supply.

    A sample within 10% of the supply of the midpoint is neither state and fails, since the
    flag has not settled there.
    """
    t = measure._increasing(t, "time")
    flag = measure._vector(flag, "flag", 2)
    times = measure._vector(times, "times", 1)
    vdd = measure._scalar(vdd, "vdd", positive=True)
    if t.size != flag.size:
        raise measure.MeasureError(f"time has {t.size} samples, flag has {flag.size}")
    if times.min() < t[0] or times.max() > t[-1]:
        raise measure.MeasureError("a read time lies outside the run")
    values = np.interp(times, t, flag)
    unsettled = np.abs(values - 0.5 * vdd) < 0.1 * vdd
    if np.any(unsettled):
        first = times[np.argmax(unsettled)]
        raise measure.MeasureError(f"flag at {values[np.argmax(unsettled)]:.3f} V at {first:.4e} s, not settled")
    return values > 0.5 * vdd


def flag_threshold(errors, raised):
    """Smallest phase error of a sweep that raises a flag.

    errors are the swept magnitudes in increasing order and raised whether a flag rose at
    each. The sweep must bracket the threshold: its first error raises nothing and its last
    raises a flag.
    """
    errors = measure._increasing(errors, "errors", 2)
    raised = np.asarray(raised)
    if raised.dtype != bool or raised.shape != errors.shape:
        raise measure.MeasureError("raised must be one boolean a swept error")
    if raised[0]:
        raise measure.MeasureError(f"the smallest error, {errors[0] * 1e12:.1f} ps, already raises a flag")
    if not raised[-1]:
        raise measure.MeasureError(f"the largest error, {errors[-1] * 1e12:.1f} ps, raises no flag")
    return float(errors[np.argmax(raised)])


def window_of(lag, lead):
    """Quiet window of one detector: the smaller of its lag and lead thresholds."""
    lag = measure._scalar(lag, "lag threshold", positive=True)
    lead = measure._scalar(lead, "lead threshold", positive=True)
    return min(lag, lead)


def worst_balance(values):
    """Largest magnitude of the pumps' balances, each in ps."""
    values = measure._vector(values, "balances", 1)
    return float(np.max(np.abs(values)))


def window_margin(window, spread):
    """Quiet window less the 3 sigma balance and the 15 ps allowance, in ps."""
    window = measure._scalar(window, "window", positive=True)
    spread = measure._scalar(spread, "spread")
    if spread < 0:
        raise measure.MeasureError(f"spread is negative ({spread})")
    return window - (spread + OFFSET_ALLOWANCE_PS)


def ps_per_fc(fit, ratio=FIT_RATIO):
    """Ring edge shift per fC on vbp, Kp / (gm_b f), from a loop fit's entry for one N."""
    try:
        entry = next(item for item in fit["ratios"] if item["n"] == ratio)
        kp, gm_b, freq = (float(entry[key]) for key in ("kp", "gm_b", "f_lock"))
    except (KeyError, TypeError, ValueError, StopIteration) as err:
        raise measure.MeasureError(f"fit has no kp, gm_b and f_lock at N = {ratio} ({err!r})") from None
    kp = measure._scalar(abs(kp), "kp", positive=True)
    gm_b = measure._scalar(gm_b, "gm_b", positive=True)
    freq = measure._scalar(freq, "f_lock", positive=True)
    return kp / (gm_b * freq) * 1e-15 * 1e12


def periodic_jitter_pp(offset_ps, current, per_fc):
    """Edge shift of the proportional pump's charge at a static offset, in ps peak-to-peak."""
    offset_ps = measure._scalar(offset_ps, "offset")
    current = measure._scalar(current, "current", positive=True)
    per_fc = measure._scalar(per_fc, "ps per fC", positive=True)
    return abs(offset_ps) * 1e-12 * current * 1e15 * per_fc


def lock_control(path=FIT, ratio=FIT_RATIO):
    """vdd - vctrl at lock from a loop fit, in V."""
    try:
        fit = json.loads(Path(path).read_text())
        entry = next(item for item in fit["ratios"] if item["n"] == ratio)
        return measure._scalar(entry["vc_lock"], "vc_lock", positive=True), fit
    except (OSError, ValueError, KeyError, StopIteration) as err:
        raise measure.MeasureError(f"{path}: no lock control at N = {ratio} ({err!r})") from None


# SEEDED CELLS

def seeded_library(env, library, seed):
    """The library with seeded copies of both pumps, the pfd and lock_det, and their names.

    The generator draws for cp, cp and pfd in the pump bench's order, so a seed gives the same
    pump and pfd offsets as the pump bench's mismatch mode, then for lock_det.
    """
    text = Path(library).read_text()
    rng = np.random.default_rng(seed)
    cells = {"cp1": f"cp_m{seed}_1", "cp2": f"cp_m{seed}_2", "pfd": f"pfd_m{seed}",
             "lock_det": f"lock_det_m{seed}"}
    copies = [pump.mismatch_cell(text, cell, cells[key], rng)
              for cell, key in zip(BLOCKS, ("cp1", "cp2", "pfd", "lock_det"))]
    path = Path(env.workdir) / f"mismatch_cells_s{seed}.sp"
    path.write_text(text + "\n" + "\n".join(copies) + "\n" + input_load(text))
    return path, cells


def window_library(env, library):
    """The library with the pumps' input devices as cp_inputs, for the unseeded window runs."""
    text = Path(library).read_text()
    path = Path(env.workdir) / "mismatch_cells.sp"
    path.write_text(text + "\n" + input_load(text))
    return path


# PUMP INPUT LOAD
# The window run needs the pumps only as the load on up, upb, dn and dnb, so it takes each
# pump's devices whose gate is one of those, with their other terminals on the held output,
# in place of the whole pump.
INPUTS = ("up", "upb", "dn", "dnb")


def input_load(text, cell="cp", copy="cp_inputs"):
    """A subcircuit of a cell's devices gated by up, upb, dn or dnb, channels tied to out."""
    match = re.search(rf"^\s*\.subckt\s+{cell}\b(.*?)^\s*\.ends\b", text, re.M | re.S | re.I)
    if match is None:
        raise SimError(f"{cell} not in the netlist")
    body = match.group(1).splitlines()
    ports = body[0].split()
    missing = [name for name in INPUTS + ("out", "vdd", "vss") if name not in ports]
    if missing:
        raise SimError(f"{cell} has no port {', '.join(missing)}")
    keep = set(INPUTS + ("out", "vdd", "vss"))
    lines = [f".subckt {copy} up upb dn dnb out vdd vss params: unit=1"]
    for line in body[1:]:
        words = re.split(r"\s\$\s", line)[0].split()
        if len(words) < 6 or words[0][:1].lower() != "n" or words[2].lower() not in INPUTS:
            continue
        nodes = [word if word.lower() in keep else "out" for word in words[1:5]]
        lines.append(" ".join([words[0]] + nodes + words[5:]))
    if len(lines) < 2:
        raise SimError(f"{cell} has no device gated by the pfd's outputs")
    return "\n".join(lines + [f".ends {copy}"]) + "\n"


# DECKS

def edge_pwl(rises, vdd, period):
    """PWL text of a clock with a rising edge at each time and a 50% duty cycle."""
    ramp = pump.EDGE / 0.8
    points = [(0.0, 0.0)]
    for rise in rises:
        for centre, start, end in ((rise, 0.0, vdd), (rise + 0.5 * period, vdd, 0.0)):
            points.append((centre - 0.5 * ramp, start))
            points.append((centre + 0.5 * ramp, end))
    return " ".join(f"{t:.13e} {v:.6g}" for t, v in points)


def core(env, library, vbn, vctrl, vbp, ref_rises, fb_rises, period, cells=None, load_only=False):
    """Circuit text of the clocks, pfd and both pumps with held outputs.

    With load_only the pumps are their input devices alone (cp_inputs in the library) and
    lock_det is in; without it, lock_det is out.
    """
    cells = cells or {}
    ties = {name: " ".join("vdd" if bit else "0" for bit in pump.code_bits(pump.NOMINAL[name]))
            for name in pump.PUMPS}
    detector = f"Xlock up dn ref fb early late vdd 0 {cells.get('lock_det', 'lock_det')}"
    if not load_only:
        detector = "* lock_det left out"
    if load_only:
        pumps = (f"Xcp1 up upb dn dnb o1 vdd 0 cp_inputs unit={pump.UNITS['icp1']}\n"
                 f"Xcp2 up upb dn dnb o2 vdd 0 cp_inputs unit={pump.UNITS['icp2']}")
    else:
        pumps = (f"Xcp1 up upb dn dnb {ties['icp1']} vbn o1 vdd vdd 0 {cells.get('cp1', 'cp')} "
                 f"unit={pump.UNITS['icp1']}\n"
                 f"Xcp2 up upb dn dnb {ties['icp2']} vbn o2 vdd vdd 0 {cells.get('cp2', 'cp')} "
                 f"unit={pump.UNITS['icp2']}")
    return f"""mismatch bench
.include {env.header}
.include {library}

* SUPPLY AND BIAS
Vdd vdd 0 {{vdd}}
Vbn vbn 0 {vbn:.6f}
Vctrl vctrl 0 {vctrl:.6f}
Vvbp vbp 0 {vbp:.6f}

* CLOCKS THROUGH 100 OHM
Vref refsrc 0 pwl({edge_pwl(ref_rises, env.vdd, period)})
Vfb fbsrc 0 pwl({edge_pwl(fb_rises, env.vdd, period)})
Rref refsrc refin {pump.RSOURCE:g}
Rfb fbsrc fbin {pump.RSOURCE:g}
Cref refin 0 {pump.CPIN:g}
Cfb fbin 0 {pump.CPIN:g}
Xrbuf refin ref vdd 0 refbuf
Xfbuf fbin fb vdd 0 refbuf

* PFD AND LOCK DETECTOR
* The pfd is held in reset through the operating point and released before the first edge.
Vrst rstsrc 0 pwl(0 {env.vdd:g} {pump.RELEASE:.4e} {env.vdd:g} {pump.RELEASE + pump.EDGE:.4e} 0)
Rrst rstsrc rst {pump.RLOGIC:g}
Crst rst 0 {pump.CLOGIC:g}
Xpfd ref fb rst up upb dn dnb vdd 0 {cells.get('pfd', 'pfd')}
{detector}

* PUMPS INTO HELD OUTPUTS
{pumps}
Vmeter1 o1 vctrl 0
Vmeter2 o2 vbp 0
"""


BALANCE_PROBES = ["i(vmeter1)", "i(vmeter2)"]


def start_lines(name, guess):
    """Nodesets from a guess of the operating point, or control lines that print it to a file."""
    if guess:
        return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in guess.items()), ""
    return "", f"op\nprint all > {name}_op.txt\n"


def balance_deck(name, env, library, vbn, vctrl, vbp, cells=None, guess=None):
    edges = np.array([BALANCE_EDGE])
    stop = round(float(BALANCE_EDGE + 0.5 * BALANCE_PERIOD), 13)
    text = core(env, library, vbn, vctrl, vbp, edges, edges, BALANCE_PERIOD, cells)
    nodeset, printed = start_lines(name, guess)
    text += f"""{nodeset}
{pump.options_line(pump.TIGHT)}
.control
{printed}save {" ".join(BALANCE_PROBES)}
tran 1e-12 {stop:.6e} 0 {pump.TMAX:g}
wrdata {name}.dat {" ".join(BALANCE_PROBES)}
.endc
.end
"""
    return text, edges, stop


def window_plan(lags, leads):
    """Reference edges, fb edges and (kind, error) of each cycle: lags, then leads."""
    errors = [("lag", e) for e in lags] + [("lead", e) for e in leads]
    ref = WINDOW_FIRST + WINDOW_PERIOD * np.arange(len(errors) + 1)
    fb = ref.copy()
    for index, (kind, error) in enumerate(errors, start=1):
        fb[index] += error if kind == "lag" else -error
    return ref, fb, errors


def window_deck(name, env, library, vbn, vctrl, vbp, lags, leads, cells=None, guess=None):
    ref, fb, errors = window_plan(lags, leads)
    stop = round(float(ref[-1] + WINDOW_PERIOD), 13)
    text = core(env, library, vbn, vctrl, vbp, ref, fb, WINDOW_PERIOD, cells, load_only=True)
    nodeset, printed = start_lines(name, guess)
    text += f"""{nodeset}
.options method=trap
.control
{printed}save {" ".join(WINDOW_PROBES)}
tran 1e-12 {stop:.6e} 0 {WINDOW_TMAX:g}
wrdata {name}.dat {" ".join(WINDOW_PROBES)}
.endc
.end
"""
    # Cycle 0 is the settling cycle at zero error; cycle k's flags are read before edge k + 1.
    reads = ref[1:] + WINDOW_PERIOD - READ_BEFORE
    return text, errors, reads, stop


# RUNS

def printed_op(env, name):
    """Node voltages that a run printed after its own op, as a guess for the seeded runs."""
    return pump.parse_op((Path(env.workdir) / f"{name}_op.txt").read_text(errors="replace"))


def run_balance(env, library, vbn, vctrl, vbp, currents, cells=None, name="balance", guess=None):
    """Balance in ps of both pumps at zero phase error, charge over nominal current.

    Without a guess the run also prints its operating point, which printed_op reads back.
    """
    text, edges, stop = balance_deck(name, env, library, vbn, vctrl, vbp, cells, guess)
    data = spice_run.run(env.workdir, name, text, stop=stop, probes=BALANCE_PROBES, retry=True)
    t = data["time"]
    start, end = max(edges[-1] - 0.5 * BALANCE_PERIOD, t[0]), min(edges[-1] + 0.5 * BALANCE_PERIOD, t[-1])
    result = {}
    for key, probe in (("icp1", "i(vmeter1)"), ("icp2", "i(vmeter2)")):
        charge = pump.cycle_charge(t, data[probe], start, end)
        result[key] = pump.balance_ps(charge, pump.mean_current(currents, key, pump.NOMINAL[key]))
    return result


def run_window(env, library, vbn, vctrl, vbp, lags, leads, cells=None, name="window", guess=None):
    """Lag and lead thresholds in s from one sweep; MeasureError when a side is not bracketed."""
    text, errors, reads, stop = window_deck(name, env, library, vbn, vctrl, vbp, lags, leads, cells,
                                            guess)
    data = spice_run.run(env.workdir, name, text, stop=stop, probes=WINDOW_PROBES, retry=True)
    t = data["time"]
    raised = (flag_states(t, data["v(early)"], reads, env.vdd)
              | flag_states(t, data["v(late)"], reads, env.vdd))
    thresholds = {}
    for kind in ("lag", "lead"):
        picks = [i for i, (side, _) in enumerate(errors) if side == kind]
        thresholds[kind] = flag_threshold([errors[i][1] for i in picks], raised[picks])
    return thresholds


def within_step(threshold):
    """Fine sweep over the coarse step below a coarse threshold, both ends included."""
    return np.round(np.arange(threshold - COARSE_STEP, threshold + 0.5 * FINE_STEP, FINE_STEP), 15)


def centres_of(thresholds):
    """Centres of the seeds' sweeps: half a step under the nominal thresholds."""
    return {kind: value - 0.5 * FINE_STEP for kind, value in thresholds.items()}


def fine_sweep(centre):
    low = max(FINE_STEP, centre - FINE_SPAN)
    return np.round(np.arange(low, centre + FINE_SPAN + 0.5 * FINE_STEP, FINE_STEP), 15)


def seed_window(env, library, vbn, vctrl, vbp, centres, cells, name, guess=None):
    """Fine thresholds of one seed around the nominal ones, widened once by a coarse sweep."""
    try:
        return run_window(env, library, vbn, vctrl, vbp, fine_sweep(centres["lag"]),
                          fine_sweep(centres["lead"]), cells, name, guess)
    except measure.MeasureError as err:
        print(f"note: {name}: fine sweep not bracketed ({err}), sweeping coarse first")
    coarse = np.arange(COARSE_RANGE[0], COARSE_RANGE[1] + 0.5 * COARSE_STEP, COARSE_STEP)
    rough = run_window(env, library, vbn, vctrl, vbp, coarse, coarse, cells, f"{name}_coarse", guess)
    return run_window(env, library, vbn, vctrl, vbp, within_step(rough["lag"]),
                      within_step(rough["lead"]), cells, f"{name}_fine", guess)


# BENCH

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dv", type=float, help="vdd - vctrl at lock, in V (default: the tt fit)")
    args = parser.parse_args(argv)

    env = spice_run.environment()
    if env.corner != "tt":
        # The rows of this bench are at tt, where the specification states mismatch.
        print(f"note: mismatch runs at tt only, nothing run at {env.corner}")
        print(f"cpu_s = {spice_run.cpu_seconds():.1f}")
        return
    library, added = pump.cell_library(env)
    if added:
        print(f"note: {', '.join(added)} and ring taken from spice/, not from the signoff netlist")

    # LOCK BIAS
    dv, fit = lock_control()
    if args.dv is not None:
        dv = args.dv
    vctrl = env.vdd - dv
    vbn, vbp = pump.bias_point(env, library, vctrl)
    pump.print_figure("lock_dv_mv", dv * 1e3, 2)
    pump.print_figure("vbn_v", vbn)
    pump.print_figure("vbp_v", vbp)
    currents = pump.pump_currents(env, vbn, vctrl, vbp, sorted(set(pump.NOMINAL.values())), library)
    for key in pump.PUMPS:
        pump.print_figure(f"{key}_nominal_ua", pump.mean_current(currents, key, pump.NOMINAL[key]) * 1e6)

    # ZERO MISMATCH
    nominal = run_balance(env, library, vbn, vctrl, vbp, currents)
    # The seeded runs start their op from the nominal one, which saves its gmin stepping.
    balance_guess = printed_op(env, "balance")
    for key in pump.PUMPS:
        pump.print_figure(f"balance_{key}_ps", nominal[key], 3)
    pump.print_figure("balance_ps", worst_balance(list(nominal.values())), 3)
    loads = window_library(env, library)
    coarse = np.arange(COARSE_RANGE[0], COARSE_RANGE[1] + 0.5 * COARSE_STEP, COARSE_STEP)
    rough = run_window(env, loads, vbn, vctrl, vbp, coarse, coarse, name="window_coarse")
    window_guess = printed_op(env, "window_coarse")
    fine = run_window(env, loads, vbn, vctrl, vbp, within_step(rough["lag"]),
                      within_step(rough["lead"]), name="window", guess=window_guess)
    pump.print_figure("window_lag_nominal_ps", fine["lag"] * 1e12, 1)
    pump.print_figure("window_lead_nominal_ps", fine["lead"] * 1e12, 1)

    # SEEDS
    points = {key: [] for key in pump.PUMPS}
    windows = []
    for seed in SEEDS:
        seeded, cells = seeded_library(env, library, seed)
        result = run_balance(env, seeded, vbn, vctrl, vbp, currents, cells, f"balance_s{seed}",
                             balance_guess)
        thresholds = seed_window(env, seeded, vbn, vctrl, vbp, centres_of(fine), cells,
                                 f"window_s{seed}", window_guess)
        for key in pump.PUMPS:
            points[key].append(result[key])
            print(f"seed_{seed}_balance_{key}_ps = {result[key]:.3f}")
        print(f"seed_{seed}_window_lag_ps = {thresholds['lag'] * 1e12:.1f}")
        print(f"seed_{seed}_window_lead_ps = {thresholds['lead'] * 1e12:.1f}")
        windows.append(window_of(thresholds["lag"], thresholds["lead"]) * 1e12)

    # FIGURES
    spreads = {key: pump.three_sigma(points[key]) for key in pump.PUMPS}
    for key in pump.PUMPS:
        pump.print_figure(f"balance_{key}_3sigma_ps", spreads[key], 3)
        pump.print_figure(f"balance_{key}_seed_mean_ps", float(np.mean(points[key])), 3)
    spread = max(spreads.values())
    pump.print_figure("balance_3sigma_ps", spread, 3)
    window = min(windows)
    pump.print_figure("window_ps", window, 1)
    pump.print_figure("window_margin_ps", window_margin(window, spread), 1)
    # icp2's charge at the 3 sigma offset, since the loop settles where icp1's charge nets zero,
    # through Kp / (gm_b f) of the tt fit.
    per_fc = ps_per_fc(fit)
    pump.print_figure("vbp_ps_per_fc", per_fc, 3)
    icp2 = pump.mean_current(currents, "icp2", pump.NOMINAL["icp2"])
    pump.print_figure("periodic_jitter_pp_ps", periodic_jitter_pp(spread, icp2, per_fc), 3)
    print(f"retried_runs = {len(spice_run.RETRIES)}")
    print(f"cpu_s = {spice_run.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError) as err:
        print(f"mismatch bench failed: {err}", file=sys.stderr)
        sys.exit(1)
