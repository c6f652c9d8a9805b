#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
# The model package is imported before the benches, which put benches/ first on the path,
# so that "model" names the package and not this file.
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT))

from model import codes, loop, loop_model, noise, trim  # noqa: E402
from model import fit as fitting  # noqa: E402
from model.fit import CornerFit, FitError, RatioFit  # noqa: E402

import kick  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import noise_sources  # noqa: E402
import pump  # noqa: E402
import spice_run  # noqa: E402
import vco  # noqa: E402
from spice_run import SimError  # noqa: E402

FREF = fitting.FREF
RATIOS = fitting.RATIOS
KV_STEP = 0.01

# VBP STEP RUN
# A pair of runs draws the current out of vbp and into it, which moves vbp by about 1 mV each
# way (0.6 to 1.5 mV over the corners), the loop's own amplitude, and each run lasts four
# bias-pole time constants after the step.
STEP_CURRENT = 0.35e-6
# The accuracy check repeats the pair at 10 mV and at ten times tighter tolerances with half
# the maximum step.
CHECK_CURRENTS = (3e-6,)
CHECK_TOLERANCES = {"reltol": 1e-4, "vntol": 1e-7, "chgtol": 1e-16}

# PUSHING RUNS
PUSH_STEP = vco.PUSH_STEP
STEP_EDGE = 20e-12
BASE_TIMES = (2e-9, 8e-9)
AFTER_TIME = 8e-9

# HOLD RUN
# A 20 ns maximum step moves the droop by under 0.02% from the 5 ns step at tt and ff and
# takes a third of the CPU.
STANDBY = 20e-6
STANDBY_START = 0.3e-6
HOLD_OP_OPTIONS = "rshunt=1e9"
HOLD_STEP = 20e-9

# BALANCE RUN
# One measured cycle after the settling edge, which makes the run a third shorter. Over tt, ss
# and ff the first cycle's balance differs from the second's by at most 0.007 ps for icp2 and
# 0.073 ps for icp1 (ff, where its charge is near zero), against the 1 ps limit.
BALANCE_EDGES = 2


# OSCILLATOR

def step_source(t_step, current):
    # Positive current sinks charge from vbp, as an asserted up does.
    return (f"Istep vbp 0 pwl(0 0 {t_step:.4e} 0 {t_step + STEP_EDGE:.4e} {current:.4e})")


def settled_mean(data, name):
    window = data["time"] > vco.SETTLE
    return float(np.mean(data[name][window]))


def oscillator_fit(osc, n, table):
    """Lock control, gains and bias figures of the ring at N x fref (no pump figures yet)."""
    target = n * FREF
    band, dv, f_op, data, _ = vco.operating_point(osc, target / 1e9, table)

    # KV FROM +-10 MV
    points = [(dv, f_op, data)]
    for label, delta in (("lo", -KV_STEP), ("hi", KV_STEP)):
        f, run, _ = osc.frequency(f"kv{n}_{label}", dv + delta, band, f_guess=f_op)
        points.append((dv + delta, f, run))
    controls = [point[0] for point in points]
    kv, kv2, f_centre = fitting.quadratic_gain(controls, [point[1] for point in points], dv)
    vc_lock = fitting.lock_control(dv, f_centre, kv, kv2, target)

    # bias at lock, interpolated between the three runs
    offsets = [settled_mean(run, "vbp") - settled_mean(run, "vctrl") for *_, run in points]
    vbns = [settled_mean(run, "vbn") for *_, run in points]
    order = np.argsort(controls)

    def at_lock(values):
        return float(np.interp(vc_lock, np.array(controls)[order], np.array(values)[order]))

    # KP, GM_B AND BIAS POLE
    before = spice_run.cpu_seconds()
    step = kp_step(osc, n, band, vc_lock, target)
    step_cpu = spice_run.cpu_seconds() - before

    # PUSHING
    push = supply_pushing(osc, n, band, vc_lock, target)
    push_cpu = spice_run.cpu_seconds() - before - step_cpu
    return {"n": n, "band": band, "f_lock": f_centre + kv * (vc_lock - dv)
            + kv2 * (vc_lock - dv) ** 2, "vc_lock": vc_lock, "vbp_offset": at_lock(offsets),
            "vbn": at_lock(vbns), "kv": kv, "kv2": kv2, "kp": step["kp"], "gm_b": step["gm_b"],
            "f_bias": step["f_bias"], "step_fit_rms": step["fit_rms"], "step_dvbp": step["dvbp"],
            "push": push, "step_cpu_s": step_cpu, "push_cpu_s": push_cpu}


def kp_step(osc, n, band, vc_lock, f_guess, current=None, tolerances=None, step=None, tag=""):
    """Kp, gm_b and the bias pole from a pair of opposite current steps on vbp at the lock
    control, whose odd part holds neither the runs' own drift nor the gain's curvature.

    A run that starts from a solved-alone operating point (ff) can still be settling at the
    step, so the pair takes a longer lead once the corner has needed one, or repeats with it.
    tolerances and step are for the accuracy check alone.
    """
    current = STEP_CURRENT if current is None else current
    options = "" if not tolerances else \
        ".options " + " ".join(f"{key}={value:g}" for key, value in tolerances.items())
    leads = BASE_TIMES[1:] if ops_failed() else BASE_TIMES
    for attempt, lead in enumerate(leads):
        t_step = vco.SETTLE + lead
        pair = []
        for sign, label in ((1, "p"), (-1, "m")):
            run = osc.run(f"step{n}{tag}_{label}{attempt}", vc_lock, band, f_guess=f_guess,
                          stop=t_step + AFTER_TIME, step=step,
                          extra=step_source(t_step, sign * current) + "\n" + options)
            pair.append((run["time"], run["vbp"], vco.ring_edges(run, vco.SETTLE)))
        try:
            return fitting.vbp_step_pair(*pair, t_step + 0.5 * STEP_EDGE, current)
        except fitting.SettlingError:
            if attempt == len(leads) - 1:
                raise
    raise AssertionError("unreachable")


def supply_pushing(osc, n, band, vc_lock, f_guess):
    """DC pushing (%/%) at the lock control, vdd - vctrl held, as the vco bench takes it."""
    f_up, f_down = vco.matched_frequencies(osc, [
        dict(name=f"push{n}_up", dv=vc_lock, band=band, vdd_scale=1 + PUSH_STEP, f_guess=f_guess),
        dict(name=f"push{n}_dn", dv=vc_lock, band=band, vdd_scale=1 - PUSH_STEP, f_guess=f_guess)])
    return fitting.pushing(f_down, f_up, 1 - PUSH_STEP, 1 + PUSH_STEP)


# PUMPS

def ops_failed():
    """True once an operating point has failed in this process, as every one does at ff."""
    return any(entry.endswith(":op") for entry in spice_run.RETRIES)


def pump_figures(env, bias, library):
    """Per-code pump currents {n: {"icp1_up": A, ...}} at each N's locked vbn, vctrl and vbp.

    bias is {n: (vbn, vctrl, vbp)}. icp1 is taken at its code for that N, and icp2
    as the least-squares unit through ICP2_MIN, the nominal code and ICP2_MAX.
    """
    icp2_codes = sorted({codes.ICP2_MIN, codes.ICP2_NOMINAL, codes.ICP2_MAX})
    result = {}
    for n, (vbn, vctrl, vbp) in bias.items():
        icp1 = codes.icp1_code(n)
        # icp1 sits at its code while icp2 steps, since the held outputs keep the pumps apart.
        # Source stepping alone takes a quarter of the CPU of gmin stepping, and at tt the two
        # agree within 3e-4 of each current, inside the op's reltol of 1e-3. Where operating
        # points have failed (ff), it failed at the first point after 118 s, so the points
        # keep gmin stepping there.
        table = pump.pump_currents(env, vbn, vctrl, vbp, icp2_codes, library=library,
                                   name=f"currents{n}", icp1_code=icp1,
                                   source_stepping=not ops_failed())
        result[n] = {"table": table}
        for direction in ("up", "dn"):
            result[n][f"icp1_{direction}"] = table["icp1"][direction][icp1] / icp1
            try:
                unit, spread = fitting.unit_current(
                    icp2_codes, [table["icp2"][direction][code] for code in icp2_codes])
            except FitError as err:
                raise measure.MeasureError(f"icp2 {direction} at N = {n}: {err}") from None
            result[n][f"icp2_{direction}"] = unit
            result[n][f"icp2_{direction}_spread_pct"] = spread
    return result


# HOLD DROOP

def hold_deck(env, vctrl, stop):
    # Standby as the control logic leaves it: hold switch open, pumps and bias off, the
    # loop capacitor at the locked vctrl.
    return f"""model hold droop
.include {env.header}
.include {env.netlist}
Vdd vdd 0 {{vdd}}
Xhold vctrl 0 0 vdd 0 hold
Xcp1 0 vdd 0 vdd 0 0 0 0 0 0 vbn vctrl 0 vdd 0 cp
Xbias vctrl vbp vbn 0 vdd 0 bias_gen
.ic v(xhold.inner)={vctrl:.6f} v(vctrl)={vctrl:.6f}
.options method=trap
.control
tran 1n {stop:.4e} 0 {HOLD_STEP:g}
wrdata hold.dat v(xhold.inner)
.endc
.end
"""


def hold_droop(env, vctrl):
    stop = STANDBY_START + STANDBY
    # At ff and -40 C the standby operating point of the stacked pump and the bias generator
    # together fails in every stepping mode, so it is solved with a 1 GOhm shunt on every node
    # and handed to the run as .ic on every node. The run itself has no shunt, and its nodes
    # settle within STANDBY_START, so the droop window sees only the devices' leakage.
    deck = pump.start_from_op(env.workdir, "hold", hold_deck(env, vctrl, stop),
                              op_options=HOLD_OP_OPTIONS)
    data = spice_run.run(env.workdir, "hold", deck, stop=stop, probes=["xhold.inner"])
    return fitting.droop(data["time"], data["xhold.inner"], env.vdd, STANDBY_START, STANDBY)


# PUMP START
# Both pumps from standby to pump_en at the top ratio's lock bias and codes; every ratio's wake
# takes this start, since the stacks' gate load on pd and nb does not change with the code.

def start_figures(env, library, bias, pumps, n, say):
    vbn, vctrl, vbp = bias[n]
    curves = pump.pump_start(env, library, vbn, vctrl, vbp, codes.icp1_code(n),
                             codes.ICP2_NOMINAL, pumps[n]["table"])
    start = {}
    for name in pump.PUMPS:
        rise = fitting.pump_start(curves["time"], curves[name])
        say(f"pump_start_{name}_ns", rise["settle"] * 1e9)
        say(f"pump_start_{name}_delay_ns", rise["delay"] * 1e9)
        say(f"pump_start_{name}_tau_ns", rise["tau"] * 1e9)
        say(f"pump_start_{name}_fit_rms_pct", rise["fit_rms"] * 100)
        start[name] = rise
    np.savetxt(env.workdir / "pump_start.txt",
               np.column_stack([curves["time"], curves["icp1"], curves["icp2"]]),
               header="time_after_pump_en_s icp1_share icp2_share (pumps from standby, up and dn mean)")
    return start


# LOCK DETECTOR WINDOW
# lock_det's quiet window at the corner, on transistors: the mismatch bench's window run of the
# nominal part (refbuf, pfd, lock_det and the pumps' input devices), one phase error a 0.8 ns
# cycle, searched to 1 ps on each side from its tt answer, at the top ratio's lock bias.
# The flags change half a period after their sample plus lock_det's delay line: about 610 ps
# after the reference edge at tt, where the mismatch bench reads them at 660 ps, but 690 ps at
# ss. So the flags are read at 760 ps at every corner, and every flag change of the run must
# fall at least WINDOW_FLAG_MARGIN before the read.
WINDOW_RESOLUTION = 1.5e-12
WINDOW_OP_OPTIONS = ".options rshunt=1e9\n"
WINDOW_READ = 0.76e-9
WINDOW_PAUSE = 0.765e-9
WINDOW_FLAG_MARGIN = 20e-12


def flag_lag(time, flags, vdd, first=mismatch.WINDOW_FIRST, period=mismatch.WINDOW_PERIOD):
    """Latest time after its reference edge at which any flag crosses half the supply (s)."""
    latest = None
    for flag in flags:
        changes = np.concatenate([measure.crossings(time, flag, 0.5 * vdd, edge)
                                  for edge in ("rise", "fall")])
        if changes.size:
            after = np.max((changes - first) % period)
            latest = after if latest is None else max(latest, after)
    if latest is None:
        raise measure.MeasureError("no flag changed in the window run")
    return float(latest)


def lock_window(env, library, bias, say):
    """(lag, lead) in s at which lock_det starts to flag, from the searched record."""
    before = spice_run.cpu_seconds()
    loads = mismatch.window_library(env, library)
    circuit = mismatch.window_circuit(env, loads, bias)
    probes = ("up", "dn", "early", "late")
    try:
        guess = mismatch.released_guess(env, "window", circuit, probes)
    except SimError:
        # At ff the released operating point fails in every stepping mode, so it is solved with
        # a 1 GOhm shunt on every node, as the lock_det bench does, and only guides the run's own.
        spice_run.RETRIES.append("window:op")
        guess = mismatch.released_guess(env, "window_shunt",
                                        lambda reset: circuit(reset) + WINDOW_OP_OPTIONS, probes)
    # As the mismatch bench's run_window, keeping the searches for their record: a run that
    # stops on a timestep too small is repeated once from the start at half the step.
    for attempt, tmax in enumerate((mismatch.WINDOW_TMAX, 0.5 * mismatch.WINDOW_TMAX)):
        choosers = {side: mismatch.Search(mismatch.NOMINAL_GUESS) for side in mismatch.SIDES}
        try:
            mismatch.staged_window(env, loads, bias, choosers, guess, None, "window", tmax,
                                   read_after=WINDOW_READ, pause_after=WINDOW_PAUSE)
            break
        except spice_run.StepError:
            if attempt:
                raise
            spice_run.RETRIES.append("window:step")
    data = measure.read_wrdata(env.workdir / "window.dat", mismatch.WINDOW_PROBES)
    latest = flag_lag(data["time"], [data[name] for name in mismatch.WINDOW_PROBES], env.vdd)
    say("window_flag_ps", latest * 1e12)
    if latest > WINDOW_READ - WINDOW_FLAG_MARGIN:
        raise measure.MeasureError(f"lock_det's flags change {latest * 1e12:.0f} ps after the "
                                   f"reference edge, within {WINDOW_FLAG_MARGIN * 1e12:.0f} ps "
                                   f"of the read at {WINDOW_READ * 1e12:.0f} ps")
    errors, raised = [0.0], [False]
    for side, sign in (("lag", 1), ("lead", -1)):
        for error, flag in choosers[side].results.items():
            errors.append(sign * error * 1e-12)
            raised.append(flag)
    lag, lead = fitting.quiet_window(errors, raised, resolution=WINDOW_RESOLUTION)
    say("window_lag_ps", lag * 1e12)
    say("window_lead_ps", lead * 1e12)
    say("window_cpu_s", spice_run.cpu_seconds() - before)
    return lag, lead


# CORNER FIT

def measure_corner(env, ratios=RATIOS, report=None, balance=True, start=True, window=True):
    """Fit the loop model at env's corner from transistor runs of the ring, bias, pumps and hold.
    Without balance the pump balance run is left out, and the fit holds no balance or leak;
    without start the pump start run is left out, and the fit holds no start; without window
    the lock_det window run is left out, and the fit holds no window."""
    say = report or (lambda name, value: None)
    osc = vco.Oscillator()
    table = kick.band_table(osc)

    rings = {}
    for n in ratios:
        rings[n] = oscillator_fit(osc, n, table)
        for key in ("band", "vc_lock", "vbp_offset", "vbn", "kv", "kv2", "kp", "gm_b", "f_bias",
                    "step_fit_rms", "step_dvbp", "push", "step_cpu_s", "push_cpu_s"):
            say(f"n{n}_{key}", rings[n][key])

    bias = {n: (ring["vbn"], env.vdd - ring["vc_lock"], env.vdd - ring["vc_lock"] + ring["vbp_offset"])
            for n, ring in rings.items()}
    library, _ = pump.cell_library(env)
    pumps = pump_figures(env, bias, library)
    for n in ratios:
        for key, value in pumps[n].items():
            if key != "table":
                say(f"n{n}_{key}", value)

    # BALANCE AND LEAK
    # The net charge into C1 at zero phase error, at the top ratio's codes, is held as a leak
    # current, since the loop settles where the pump cancels it.
    top = max(ratios)
    measured = {"c1": None, "icp2": None}
    leak = None
    if balance:
        icp1_code = codes.icp1_code(top)
        measured = pump.balance(env, bias[top][1], pumps[top]["table"],
                                codes={"icp1": icp1_code, "icp2": codes.ICP2_NOMINAL},
                                edges=BALANCE_EDGES, library=library)
        icp1 = icp1_code * 0.5 * (pumps[top]["icp1_up"] + pumps[top]["icp1_dn"])
        leak = -measured["c1"] * 1e-12 * icp1 * FREF
        say("balance_icp1_ps", measured["c1"])
        say("balance_icp2_ps", measured["icp2"])
        say("leak", leak)

    rises = start_figures(env, library, bias, pumps, top, say) if start else None
    lag, lead = lock_window(env, library, bias[top], say) if window else (None, None)

    droop = hold_droop(env, env.vdd - rings[top]["vc_lock"])
    say("droop", droop)

    c1 = fitting.C1 * env.cscale
    items = []
    for n in ratios:
        ring = rings[n]
        c_vbp = ring["gm_b"] / (2 * np.pi * ring["f_bias"])
        items.append(RatioFit(
            n=n, band=int(ring["band"]), f_lock=ring["f_lock"], vc_lock=ring["vc_lock"],
            vbp_offset=ring["vbp_offset"], vbn=ring["vbn"], kv=ring["kv"], kv2=ring["kv2"],
            kp=ring["kp"], gm_b=ring["gm_b"], f_bias=ring["f_bias"], c_vbp=c_vbp,
            ring_load_vbp=c_vbp - fitting.C_VBP * env.cscale,
            icp1_up=pumps[n]["icp1_up"], icp1_dn=pumps[n]["icp1_dn"],
            icp2_up=pumps[n]["icp2_up"], icp2_dn=pumps[n]["icp2_dn"], push=ring["push"]))
    return CornerFit(corner=env.corner, vdd=env.vdd, cscale=env.cscale, c1=c1, droop=droop,
                     balance_icp1_ps=measured["c1"], balance_icp2_ps=measured["icp2"],
                     ratios=tuple(items), leak=leak, window_lag=lag, window_lead=lead,
                     pump_start=None if rises is None else
                     {name: {key: rise[key] for key in ("delay", "tau", "settle")}
                      for name, rise in rises.items()})


# LOOP ROWS

def loop_rows(fit, out):
    """Bandwidth and phase margin at every N, each at ICP2_MIN, the nominal code and ICP2_MAX."""
    for n in (item.n for item in fit.ratios):
        for label, code in (("min", codes.ICP2_MIN), ("nom", codes.ICP2_NOMINAL),
                            ("max", codes.ICP2_MAX)):
            summary = loop.summary(fit.loop_params(n, codes.icp1_code(n), code))
            out(f"fn_n{n}_{label}_mhz", summary["fn_mhz"])
            out(f"zeta_n{n}_{label}", summary["zeta"])
            out(f"bandwidth_n{n}_{label}_mhz", summary["bandwidth_mhz"])
            out("bandwidth_mhz", summary["bandwidth_mhz"])
            out(f"phase_margin_n{n}_{label}_deg", summary["phase_margin_deg"])
            out("phase_margin_deg", summary["phase_margin_deg"])


# MODEL DECK AGAINST THE EQUATIONS
# The deck's pulses, bridges and bias pole against the equations' impulses: the largest
# per-cycle difference after a 50 ps step, in percent of the step, must stay under this.
DECK_STEP = 50e-12
DECK_CYCLES = 40
DECK_BOUND_PCT = 5.0


def deck_check(fit, folder, osdi, n, icp2_code, step, cycles, pump_start=False):
    """Largest per-cycle difference of the deck from the equations after a step, in percent of
    it; with pump_start the pumps start at the step with the fit's measured rise, off before."""
    out = loop_model.fitted_step(fit, folder, n=n, icp2_code=icp2_code, step=step, cycles=cycles,
                                 osdi=osdi, pump_start=pump_start)
    # The pumps' mismatch gives the deck a static offset, which the equations leave out.
    offset = float(np.mean(out["lead_errors"]))
    params = fit.loop_params(n, codes.icp1_code(n), icp2_code)
    gains = fit.start_gains(cycles) if pump_start else None
    predicted = loop.free_response(params, out["errors"][0] - offset, cycles, gains=gains)
    difference = loop.step_agreement_pct(out["errors"] - offset, predicted, step)
    return difference, offset, out["cpu_s"]


# RELOCK
# Wake is counted from the standby request: two cycles of its synchroniser, 100 ns for the
# bias and ring, then the reference edge that releases the divider and the next, at which
# pump_en rises and the first fb edge is compared. The pumps' currents then rise as the pump
# start run measured (zero at the first edge, since the bias has a dead time of several ns).
# The first fb edge lags its reference by one ring period of divider and release latency plus
# the wake phase, swept over a ring period.
WAKE_WAIT = 100e-9
WAKE_CYCLES = 4
WAKE_PHASES = 8
RELOCK_BOUND = 10e-12
RELOCK_CYCLES = 400
RELOCK_DECK_CYCLES = 80


def wake_errors(fit, n):
    return [(phase + WAKE_PHASES) / WAKE_PHASES / (n * fit.fref) for phase in range(WAKE_PHASES)]


def relock_ns(fit, n, icp2_code, error0):
    """Wake to the first cycle after which the phase error stays under 10 ps; raises when it never does."""
    params = fit.loop_params(n, codes.icp1_code(n), icp2_code)
    errors = loop.free_response(params, error0, RELOCK_CYCLES, control0=fit.droop,
                                leak=fit.leak or 0.0, gains=fit.start_gains(RELOCK_CYCLES))
    cycle = loop.settled_cycle(errors, RELOCK_BOUND)
    return (WAKE_WAIT + (WAKE_CYCLES + cycle) / fit.fref) * 1e9


def relock_rows(fit, out):
    """Worst relock time of each N over the wake phases and the three icp2 codes; misses listed.

    relock_ns is judged at every value printed, so when any N never comes within
    the bound none is printed, and the row stands unmeasured rather than met on the
    others. The settled error of each such N is printed instead.
    """
    worst = {}
    misses = []
    for n in (item.n for item in fit.ratios):
        try:
            worst[n] = max(relock_ns(fit, n, code, error0)
                           for code in (codes.ICP2_MIN, codes.ICP2_NOMINAL, codes.ICP2_MAX)
                           for error0 in wake_errors(fit, n))
        except ValueError as err:
            params = fit.loop_params(n, codes.icp1_code(n), codes.ICP2_NOMINAL)
            errors = loop.free_response(params, 0.0, RELOCK_CYCLES, leak=fit.leak or 0.0,
                                        gains=fit.start_gains(RELOCK_CYCLES))
            out(f"relock_n{n}_settled_error_ps", errors[-1] * 1e12)
            misses.append(f"no relock at N = {n}: {err}")
            continue
        out(f"relock_n{n}_ns", worst[n])
    if not misses:
        for n in worst:
            out("relock_ns", worst[n])
    return worst, misses


# JITTER AFTER TRIM
# The trim runs through the RTL from the nominal code on each ratio's budget, with the monitor
# drawing Gaussian edges of the budget's jitter at each code. At N = 10 the ring, pumps and bias
# are taken at N = 10's own lock point; the edge runs stay at 4.0 GHz.
TRIM_SEED = 1
TRIM_RATIOS = (10, 16)


def jitter_rows(env, fit, budgets, out):
    trim_codes = range(codes.ICP2_MIN, codes.ICP2_MAX + 1)
    tables = {16: budgets["by_code"]}
    for n in TRIM_RATIOS:
        if n in tables:
            continue
        ring = noise_sources.ring_from_isf(env, fit, n=n)
        sources = noise_sources.measure_sources(env, fit, n=n)
        tables[n] = noise.jitter_by_code(fit, sources, ring, n, trim_codes)
        out(f"jitter_least_n{n}_ps", min(tables[n].values()))
    study = trim.trim_study(tables, Path(env.workdir) / "trim", TRIM_SEED, source="noise_budget",
                            sweep=False)
    for n, result in sorted(study["ratios"].items()):
        out(f"trim_code_n{n}", result["trimmed_code"])
        out(f"trim_estimate_n{n}_ps", result["trimmed_estimate_ps"])
        out(f"trim_jitter_n{n}_ps", result["injected_at_trimmed_ps"])
        out(f"trim_least_code_n{n}", result["least_code"])
        out(f"trim_excess_n{n}_pct", result["trim_excess_pct"])
    out("trim_excess_pct", study["worst_trim_excess_pct"])
    out("trim_cpu_s", study["cpu_s"])
    out("jitter_rms_ps", study["ratios"][16]["injected_at_trimmed_ps"])
    return study


# MONITOR

def monitor_rows(env, out):
    """Monitor and front-end rows; False when a part they need is missing."""
    try:
        import frontend
        from model import monitor
    except ImportError as err:
        print(f"model bench: monitor rows not run, {err}", file=sys.stderr)
        return False
    curves = frontend.front_end(env)
    for name in ("delay_step_ps", "comparator_window_ps", "comparator_offset_ps"):
        out(name, curves[name])
    # The first two mismatch seeds stand for the top and bottom comparators.
    offsets = curves["comparator_offsets_ps"]
    rows = monitor.monitor_rows(curves["coarse_ps"], curves["fine_top_ps"], curves["fine_bot_ps"],
                                curves["comparator_window_ps"], (offsets[0], offsets[1]), seed=1)
    for name in ("monitor_error_3ps_pct", "monitor_error_8ps_pct", "monitor_fail_3ps",
                 "monitor_fail_8ps", "monitor_cases"):
        out(name, rows[name])
    out("frontend_cpu_s", curves["cpu_s"])
    out("monitor_cpu_s", rows["cpu_s"])
    return True


def single_step(osc, n, band, vc_lock, f_guess, current):
    """Kp as the fit took it before the pair: one run, a step of current out of vbp."""
    leads = BASE_TIMES[1:] if ops_failed() else BASE_TIMES
    for attempt, lead in enumerate(leads):
        t_step = vco.SETTLE + lead
        run = osc.run(f"step{n}_single{attempt}", vc_lock, band, f_guess=f_guess,
                      stop=t_step + AFTER_TIME, extra=step_source(t_step, current))
        try:
            return fitting.vbp_step(run["time"], run["vbp"], vco.ring_edges(run, vco.SETTLE),
                                    t_step + 0.5 * STEP_EDGE, current)
        except fitting.SettlingError:
            if attempt == len(leads) - 1:
                raise
    raise AssertionError("unreachable")


def kp_check(corner, folder, ratios=(16,)):
    """The bench's pair against a pair at 10 mV, a pair at ten times tighter tolerances and half
    the step, and the single 10 mV step that the fit took before, at the committed fit's lock
    control of each ratio."""
    import loop as loop_bench
    env = loop_bench.corner_environment(corner, folder)
    fit = CornerFit.load(ROOT / "model" / "fits" / f"{corner}.json")
    osc = vco.Oscillator()
    cases = [("bench", STEP_CURRENT, None, None)]
    cases += [(f"i{current * 1e6:g}ua", current, None, None) for current in CHECK_CURRENTS]
    cases += [("tight", STEP_CURRENT, CHECK_TOLERANCES, 0.5 * vco.KEEP_STEP), ("single", 3e-6)]
    for n in ratios:
        item = fit.ratio(n)
        base = None
        for tag, current, *settings in cases:
            if tag == "single":
                found = single_step(osc, n, item.band, item.vc_lock, item.f_lock, current)
            else:
                found = kp_step(osc, n, item.band, item.vc_lock, item.f_lock, current=current,
                                tolerances=settings[0], step=settings[1], tag=f"_{tag}")
            base = base or found
            print(f"check_n{n}_{tag}_dvbp_mv = {found['dvbp'] * 1e3:.4f}")
            print(f"check_n{n}_{tag}_kp_ghz_per_v = {found['kp'] / 1e9:.4f}")
            print(f"check_n{n}_{tag}_kp_over_bench = {found['kp'] / base['kp']:.4f}")
            print(f"check_n{n}_{tag}_gm_b_ms = {found['gm_b'] * 1e3:.4f}")
            print(f"check_n{n}_{tag}_bias_pole_mhz = {found['f_bias'] / 1e6:.2f}")
            print(f"check_n{n}_{tag}_fit_rms_pct = {found['fit_rms'] * 100:.3f}")
            print(f"check_n{n}_{tag}_cpu_s = {spice_run.cpu_seconds():.1f}", flush=True)


def main():
    if len(sys.argv) > 1:
        # python3 benches/model.py kp-check CORNER FOLDER [N ...], outside sign-off
        if len(sys.argv) < 4 or sys.argv[1] != "kp-check":
            raise SimError("usage: model.py [kp-check CORNER FOLDER [N ...]]")
        kp_check(sys.argv[2], Path(sys.argv[3]),
                 tuple(int(word) for word in sys.argv[4:]) or (16,))
        return
    env = spice_run.environment()
    failures = []

    def out(name, value):
        print(f"{name} = {value:.6g}")

    # FIT
    fit = measure_corner(env, report=lambda name, value: out(f"fit_{name}", value))
    fit.save(env.workdir / "fit.json")
    for item in fit.ratios:
        out(f"kv_n{item.n}_ghz_per_v", item.kv / 1e9)
        out(f"kp_over_kv_n{item.n}", item.kp / item.kv)
        out(f"kp_n{item.n}_ghz_per_v", item.kp / 1e9)
        out(f"push_n{item.n}_pct_per_pct", item.pushing())
        out(f"gm_b_n{item.n}_ms", item.gm_b * 1e3)
        out(f"bias_pole_n{item.n}_mhz", item.f_bias / 1e6)
        out(f"icp1_unit_n{item.n}_ua", 0.5 * (item.icp1_up + item.icp1_dn) * 1e6)
        out(f"icp2_unit_n{item.n}_ua", 0.5 * (item.icp2_up + item.icp2_dn) * 1e6)
        out(f"band_n{item.n}", item.band)
        out(f"vc_lock_n{item.n}_mv", item.vc_lock * 1e3)
    out("droop_mv", fit.droop * 1e3)
    out("balance_icp1_ps", fit.balance_icp1_ps)
    out("balance_icp2_ps", fit.balance_icp2_ps)
    out("balance_ps", max(abs(fit.balance_icp1_ps), abs(fit.balance_icp2_ps)))
    out("leak_na", fit.leak * 1e9)
    for name in ("icp1", "icp2"):
        out(f"pump_start_{name}_tau_ns", fit.pump_start[name]["tau"] * 1e9)
    out("pump_start_ns", max(rise["settle"] for rise in fit.pump_start.values()) * 1e9)
    lag, lead = fit.window()
    out("window_lag_ps", lag * 1e12)
    out("window_lead_ps", lead * 1e12)

    # LOOP EQUATIONS
    loop_rows(fit, out)

    # MODEL DECK
    osdi = loop_model.build_osdi(env.workdir / "osc.osdi")
    difference, offset, cpu = deck_check(fit, env.workdir / "deck_step", osdi, 16,
                                         codes.ICP2_NOMINAL, DECK_STEP, DECK_CYCLES)
    out("deck_step_difference_pct", difference)
    out("deck_static_offset_ps", offset * 1e12)
    out("deck_step_cpu_s", cpu)
    if difference > DECK_BOUND_PCT:
        failures.append(f"model deck differs from the equations by {difference:.2f}% of the step")

    # RELOCK
    # The sweep runs on the equations' sampled response, and the deck checks its largest wake
    # error at the outer ratios. A loop that never relocks misses the row but is no failed run.
    _, misses = relock_rows(fit, out)
    for miss in misses:
        print(f"model bench: {miss}", file=sys.stderr)
    for n in (16, 10):
        error0 = max(wake_errors(fit, n))
        difference, _, cpu = deck_check(fit, env.workdir / f"deck_wake{n}", osdi, n,
                                        codes.ICP2_NOMINAL, error0, RELOCK_DECK_CYCLES,
                                        pump_start=True)
        out(f"deck_wake_n{n}_difference_pct", difference)
        out(f"deck_wake_n{n}_cpu_s", cpu)
        if difference > DECK_BOUND_PCT:
            failures.append(f"model deck differs from the equations by {difference:.2f}% "
                            f"of the wake error at N = {n}")

    # NOISE BUDGET AND TRIM
    # Estimates from simulated device noise and sensitivities; jitter_rms_ps is printed at the
    # code the trim ends at.
    ring = noise_sources.ring_from_isf(env, fit, out=out)
    budgets = noise_sources.noise_rows(env, fit, ring, out)
    study = jitter_rows(env, fit, budgets, out)

    # FLICKER TEN TIMES LARGER
    # The kit gives no flicker coefficients, so the trimmed jitter is also printed with every
    # flicker part ten times the device model's default.
    scaled, scaled_ring = noise.scale_flicker(budgets["sources"], ring, 10)
    trimmed = study["ratios"][16]["trimmed_code"]
    out("jitter_flicker10_ps", noise.budget(fit, scaled, scaled_ring, 16, trimmed)["total_ps"])

    # MONITOR
    if not monitor_rows(env, out):
        failures.append("monitor rows missing")

    out("cpu_s", spice_run.cpu_seconds())
    if failures:
        raise SimError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError, FitError, loop_model.ModelError, trim.TrimError,
            ValueError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        sys.exit(1)
