#!/usr/bin/env python3
import copy
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kick  # noqa: E402
import measure  # noqa: E402
import pump  # noqa: E402
import spice_run  # noqa: E402
import vco  # noqa: E402
from spice_run import SimError  # noqa: E402

# SETTING
# Thirty fixed seeds of numpy's default generator, drawn for cp, cp, pfd and lock_det in that
# order, so seeds 1 to 10 give the pumps and pfd the offsets of the pump bench's mismatch mode.
SEEDS = tuple(range(1, 31))
BLOCKS = ("cp", "cp", "pfd", "lock_det")
OFFSET_ALLOWANCE_PS = 15.0
TARGET_GHZ = 4.0

# BALANCE RUN
# Both pumps drive held outputs at vctrl and vbp through meters, from an operating point with
# the pfd already out of reset, so one edge at zero error is measured. Releasing the reset inside
# the run costs a quarter of the run at these tolerances, for a few aC of ringing; the released
# state is solved once on the nominal part and seeds the operating point of every run.
BALANCE_EDGE = 0.3e-9
BALANCE_BEFORE = 0.25e-9
BALANCE_AFTER = 0.45e-9
BALANCE_PROBES = ["i(vmeter1)", "i(vmeter2)", "v(up)", "v(dn)"]
# The pump bench's chgtol of 0.1 aC takes steps of 0.2 ps through the edge. At 10 aC the seeds'
# runs cost half as much, and the nominal part is run at both to show that the balance holds.
BALANCE_TOLERANCES = {"reltol": 1e-4, "vntol": 1e-9, "chgtol": 1e-17}
TOLERANCE_SHIFT_MAX = 0.1

# WINDOW RUN
# One phase error a 0.8 ns cycle, lag and lead cycles in turn, in one staged run. lock_det's flags
# change about 610 ps after the reference edge and are read at 660 ps, where the run pauses and
# the next error of the side just read is set, two cycles ahead, since a lead edge of the next
# cycle may come before the pause.
WINDOW_PERIOD = 0.8e-9
WINDOW_FIRST = 0.3e-9
READ_AFTER = 0.66e-9
PAUSE_AFTER = 0.665e-9
REPEAT_AFTER = 1.0e-9
WINDOW_TMAX = 10e-12
WINDOW_PROBES = ["early", "late"]
SIDES = ("lag", "lead")
# Errors are whole ps from 1 ps to ERROR_MAX, so a lead edge never reaches the previous cycle's
# pulse or the pause before it.
ERROR_MAX = 150
SEARCH_TESTS = 16
# The nominal part's search starts at the window that the second core's lock_det gave, and is
# checked against a 1 ps sweep of CHECK_SPAN either side of its answer.
NOMINAL_GUESS = 76
CHECK_SPAN = 4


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


class Sweep:
    """Errors in whole ps tested in the given order; the answer is the sweep's first raise."""

    def __init__(self, errors):
        self.errors = [int(error) for error in errors]
        self.results = {}

    def next_error(self):
        left = [error for error in self.errors if error not in self.results]
        return left[0] if left else None

    def record(self, error, raised):
        self.results[int(error)] = bool(raised)

    def threshold(self):
        if self.next_error() is not None:
            raise measure.MeasureError("the sweep is not finished")
        found = flag_threshold(np.array(self.errors) * 1e-12,
                               np.array([self.results[error] for error in self.errors]))
        return float(round(found * 1e12))


class Search:
    """Least whole-ps error that raises a flag, from a guess.

    The search steps away from the guess by 1, 3, 7 ps and so on until the flag changes, then
    halves the bracket, and ends with a quiet error 1 ps under a raising one. Where the flag
    rises once with the error this is the answer of a 1 ps sweep; a result against that (a quiet
    error above a raising one) fails, and so does a bracket that leaves 1 to high ps or needs
    more than tests errors.
    """

    def __init__(self, guess, high=ERROR_MAX, tests=SEARCH_TESTS):
        self.high = int(high)
        self.guess = int(guess)
        if not 1 <= self.guess <= self.high:
            raise measure.MeasureError(f"guess {guess} ps lies outside 1 to {high} ps")
        self.tests = tests
        self.results = {}
        self.quiet = None
        self.raising = None

    def _bracketed(self):
        return self.quiet is not None and self.raising is not None

    def next_error(self):
        if self._bracketed():
            if self.raising - self.quiet == 1:
                return None
            return (self.quiet + self.raising) // 2
        if not self.results:
            return self.guess
        step = 2 ** len(self.results) - 1
        if self.raising is not None:
            if self.raising == 1:
                raise measure.MeasureError("1 ps already raises a flag")
            return max(1, self.guess - step)
        if self.quiet == self.high:
            raise measure.MeasureError(f"no error up to {self.high} ps raises a flag")
        return min(self.high, self.guess + step)

    def record(self, error, raised):
        error = int(error)
        if len(self.results) >= self.tests:
            raise measure.MeasureError(f"search from {self.guess} ps used {self.tests} errors")
        self.results[error] = bool(raised)
        if raised:
            if self.quiet is not None and error <= self.quiet:
                raise measure.MeasureError(f"{error} ps raises a flag, {self.quiet} ps does not")
            self.raising = error if self.raising is None else min(self.raising, error)
        else:
            if self.raising is not None and error >= self.raising:
                raise measure.MeasureError(f"{error} ps is quiet, {self.raising} ps raises a flag")
            self.quiet = error if self.quiet is None else max(self.quiet, error)

    def threshold(self):
        if self.next_error() is not None:
            raise measure.MeasureError("the search is not finished")
        return float(self.raising)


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


def tolerance_shift(first, second):
    """Largest change of either pump's balance between two runs, in ps."""
    try:
        return max(abs(measure._scalar(first[key], key) - measure._scalar(second[key], key))
                   for key in pump.PUMPS)
    except KeyError as err:
        raise measure.MeasureError(f"a run has no balance for {err}") from None


def lock_offsets(icp1, icp2):
    """icp2's offset at each part's lock point, in ps of its current.

    The loop settles where icp1's net charge is zero, a phase error of minus icp1's balance, and
    there icp2 delivers its own balance less icp1's each cycle.
    """
    icp1 = measure._vector(icp1, "icp1 balances", 2)
    icp2 = measure._vector(icp2, "icp2 balances", 2)
    if icp1.size != icp2.size:
        raise measure.MeasureError(f"{icp1.size} icp1 balances against {icp2.size} icp2 balances")
    return icp2 - icp1


def ps_per_fc(kicks):
    """Ring edge shift per fC on vbp, in ps, from kicks' late shifts (s) and charges (C).

    Kicks of either sign must move the edges the same way per unit charge; the mean of their
    magnitudes is returned.
    """
    ratios = []
    for shift, charge in kicks:
        shift = measure._scalar(shift, "shift")
        charge = measure._scalar(charge, "charge")
        if charge == 0 or shift == 0:
            raise measure.MeasureError(f"a kick of {charge:.3e} C shifted the edges by {shift:.3e} s")
        ratios.append(shift / charge * 1e-3)
    if not ratios or len({np.sign(ratio) for ratio in ratios}) > 1:
        raise measure.MeasureError(f"kicks of opposite charge give ratios {ratios} ps/fC")
    return float(np.mean(np.abs(ratios)))


def periodic_jitter_pp(offset_ps, current, per_fc):
    """Edge shift of the proportional pump's charge at a static offset, in ps peak-to-peak."""
    offset_ps = measure._scalar(offset_ps, "offset")
    current = measure._scalar(current, "current", positive=True)
    per_fc = measure._scalar(per_fc, "ps per fC", positive=True)
    return abs(offset_ps) * 1e-12 * current * 1e15 * per_fc


def quiet_before(t, values, until, vdd, name):
    """Fails unless a logic signal stays under 10% of the supply before a time."""
    t = measure._increasing(t, "time")
    values = measure._vector(values, name, 2)
    early = t < until
    if not np.any(early):
        raise measure.MeasureError(f"no sample of {name} before {until:.4e} s")
    peak = float(np.max(values[early]))
    if peak > 0.1 * vdd:
        raise measure.MeasureError(f"{name} reaches {peak:.3f} V before {until:.4e} s")


# SEEDED CELLS

def seeded_library(env, library, seed):
    """The library with seeded copies of both pumps, the pfd and lock_det, and their names."""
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


def pulse(vdd, rise, period, repeat):
    """Pulse source text with a rising edge centred at rise, high for half a period."""
    ramp = pump.EDGE / 0.8
    return f"pulse(0 {vdd:g} {rise - 0.5 * ramp:.13e} {ramp:.6e} {ramp:.6e} {0.5 * period - ramp:.6e} {repeat:g})"


def core(env, library, vbn, vctrl, vbp, clocks, cells=None, window=False, reset=False):
    """Circuit text of the clocks, pfd and both pumps with held outputs.

    With window the pumps are their input devices alone (cp_inputs in the library) and
    lock_det is in; without it, lock_det is out. With reset the pfd's reset is held.
    """
    cells = cells or {}
    ties = {name: " ".join("vdd" if bit else "0" for bit in pump.code_bits(pump.NOMINAL[name]))
            for name in pump.PUMPS}
    if window:
        detector = f"Xlock up dn ref fb early late vdd 0 {cells.get('lock_det', 'lock_det')}"
        pumps = (f"Xcp1 up upb dn dnb o1 vdd 0 cp_inputs unit={pump.UNITS['icp1']}\n"
                 f"Xcp2 up upb dn dnb o2 vdd 0 cp_inputs unit={pump.UNITS['icp2']}")
    else:
        detector = "* lock_det left out"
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
{clocks}
Rref refsrc refin {pump.RSOURCE:g}
Rfb fbsrc fbin {pump.RSOURCE:g}
Cref refin 0 {pump.CPIN:g}
Cfb fbin 0 {pump.CPIN:g}
Xrbuf refin ref vdd 0 refbuf
Xfbuf fbin fb vdd 0 refbuf

* PFD AND LOCK DETECTOR
Vrst rstsrc 0 dc {env.vdd if reset else 0:g}
Rrst rstsrc rst {pump.RLOGIC:g}
Crst rst 0 {pump.CLOGIC:g}
Xpfd ref fb rst up upb dn dnb vdd 0 {cells.get('pfd', 'pfd')}
{detector}

* PUMPS INTO HELD OUTPUTS
{pumps}
Vmeter1 o1 vctrl 0
Vmeter2 o2 vbp 0
"""


def balance_clocks(vdd):
    edges = np.array([BALANCE_EDGE])
    period = 2 * (BALANCE_AFTER + 0.05e-9)
    return (f"Vref refsrc 0 pwl({edge_pwl(edges, vdd, period)})\n"
            f"Vfb fbsrc 0 pwl({edge_pwl(edges, vdd, period)})")


def window_clocks(vdd, first_lag):
    """Reference train, and fb as two pulse sources in series: cycle 0 at zero error on the
    even source, the first lag test on the odd one."""
    return (f"Vref refsrc 0 {pulse(vdd, WINDOW_FIRST, WINDOW_PERIOD, WINDOW_PERIOD)}\n"
            f"Vfbeven fbsrc fbodd {fb_pulse(vdd, 0, 'lag', 0)}\n"
            f"Vfbodd fbodd 0 {fb_pulse(vdd, 1, 'lag', first_lag)}")


def cycle_edge(cycle, side, error_ps):
    """fb edge of a window cycle: after the reference edge for lag, before it for lead."""
    ref = WINDOW_FIRST + cycle * WINDOW_PERIOD
    return ref + (1 if side == "lag" else -1) * error_ps * 1e-12


def fb_pulse(vdd, cycle, side, error_ps):
    """fb pulse of one cycle, set to repeat REPEAT_AFTER its reference edge.

    ngspice takes a pulse source's next breakpoint only at the source's own last one, so a
    pulse changed by alter would pass unseen. The repeat puts a break of this source after the
    pause at which the pulse of its next cycle is set, and from that break the new edges are
    found. The repeat itself never runs, since the pulse is changed first.
    """
    rise = cycle_edge(cycle, side, error_ps)
    start = rise - 0.5 * pump.EDGE / 0.8
    return pulse(vdd, rise, WINDOW_PERIOD, WINDOW_FIRST + cycle * WINDOW_PERIOD + REPEAT_AFTER - start)


def start_lines(guess):
    if not guess:
        return ""
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in guess.items())


# RELEASED STATE
# The pfd's flip-flops hold two states with reset released and both clocks low, so the
# operating point with the reset held is solved first, then the released one from it with the
# reset's own nets left free.

def released_guess(env, name, circuit, probes):
    held = op_print(env, f"{name}_reset", circuit(True), None)
    released = op_print(env, f"{name}_released", circuit(False), without_reset(held))
    for probe in probes:
        if probe not in released:
            raise SimError(f"{name}: released operating point has no {probe}")
        if released[probe] > 0.1 * env.vdd:
            raise SimError(f"{name}: {probe} at {released[probe]:.3f} V with the reset released")
    return released


def without_reset(values):
    """Node voltages less the reset's own nets (rst, rstsrc and the pfd's rst nodes)."""
    return {node: value for node, value in values.items() if not re.search(r"(^|\.)rst", node)}


def op_print(env, name, circuit, guess):
    text = circuit + f"{start_lines(guess)}\n.control\nop\nprint all > {name}.txt\n.endc\n.end\n"
    spice_run.run(env.workdir, name, text)
    return pump.parse_op((Path(env.workdir) / f"{name}.txt").read_text(errors="replace"))


# BALANCE

def balance_circuit(env, library, bias, cells=None):
    vbn, vctrl, vbp = bias
    return lambda reset: core(env, library, vbn, vctrl, vbp, balance_clocks(env.vdd), cells,
                              reset=reset)


def run_balance(env, library, bias, currents, guess, cells=None, name="balance",
                tolerances=BALANCE_TOLERANCES):
    """Balance in ps of both pumps at zero phase error, charge over nominal current."""
    stop = round(BALANCE_EDGE + BALANCE_AFTER, 13)
    text = balance_circuit(env, library, bias, cells)(False) + f"""{start_lines(guess)}
{pump.options_line(tolerances)}
.control
save {" ".join(BALANCE_PROBES)}
tran 1e-12 {stop:.6e} 0 {pump.TMAX:g}
wrdata {name}.dat {" ".join(BALANCE_PROBES)}
.endc
.end
"""
    data = spice_run.run(env.workdir, name, text, stop=stop, probes=BALANCE_PROBES, retry=True)
    t = data["time"]
    # The pfd must start out of reset with both outputs low, as on the nominal part.
    for probe in ("v(up)", "v(dn)"):
        quiet_before(t, data[probe], BALANCE_EDGE - 0.1e-9, env.vdd, f"{name} {probe}")
    result = {}
    for key, probe in (("icp1", "i(vmeter1)"), ("icp2", "i(vmeter2)")):
        charge = pump.cycle_charge(t, data[probe], BALANCE_EDGE - BALANCE_BEFORE, stop)
        result[key] = pump.balance_ps(charge, pump.mean_current(currents, key, pump.NOMINAL[key]))
    return result


# WINDOW

def window_circuit(env, library, bias, cells=None, first_lag=NOMINAL_GUESS):
    vbn, vctrl, vbp = bias
    return lambda reset: core(env, library, vbn, vctrl, vbp, window_clocks(env.vdd, first_lag),
                              cells, window=True, reset=reset)


def run_window(env, library, bias, chooser, guess, cells=None, name="window"):
    """Run the lag and lead choosers (Sweep or Search) in one staged run; thresholds in ps.

    A run that stops on a timestep too small is repeated once from the start at half the
    maximum step, with the choosers as they were given.
    """
    for attempt, tmax in enumerate((WINDOW_TMAX, 0.5 * WINDOW_TMAX)):
        fresh = copy.deepcopy(chooser)
        try:
            return staged_window(env, library, bias, fresh, guess, cells, name, tmax)
        except spice_run.StepError:
            if attempt:
                raise
            spice_run.RETRIES.append(f"{name}:step")
    raise AssertionError("unreachable")


def staged_window(env, library, bias, chooser, guess, cells, name, tmax, read_after=READ_AFTER,
                  pause_after=PAUSE_AFTER):
    """Odd cycles test lag, even cycles from 2 test lead, and a side that has finished runs its
    cycles at zero error. Cycle 0 is at zero error and must raise nothing. read_after and
    pause_after are times after each reference edge; other corners than tt take later ones."""
    first = chooser["lag"].next_error()
    if first is None:
        raise measure.MeasureError(f"{name}: the lag side has nothing to test")
    circuit = window_circuit(env, library, bias, cells, first)(False) + start_lines(guess) + "\n"
    circuit += ".options method=trap\n.end\n"
    bound = WINDOW_FIRST + (2 * SEARCH_TESTS + 4) * WINDOW_PERIOD
    tran = f"tran 1e-12 {bound:.6e} 0 {tmax:g}"
    planned = {1: ("lag", first)}
    state = {"cycle": 0}

    def plan(data):
        cycle = state["cycle"]
        read = WINDOW_FIRST + cycle * WINDOW_PERIOD + read_after
        t = data["time"]
        raised = bool(flag_states(t, data["early"], [read], env.vdd)[0]
                      | flag_states(t, data["late"], [read], env.vdd)[0])
        if cycle == 0:
            if raised:
                raise measure.MeasureError(f"{name}: a flag rose at zero phase error")
        elif planned[cycle][1] is not None:
            side, error = planned[cycle]
            chooser[side].record(error, raised)
        elif raised:
            raise measure.MeasureError(f"{name}: a flag rose at zero error in cycle {cycle}")
        if all(chooser[side].next_error() is None for side in SIDES):
            return [], data["time"][-1] + 2e-12, True
        ahead = cycle + 2
        side = "lag" if ahead % 2 else "lead"
        error = chooser[side].next_error()
        planned[ahead] = (side, error)
        source = "vfbodd" if ahead % 2 else "vfbeven"
        values = fb_pulse(env.vdd, ahead, side, error or 0)
        state["cycle"] = cycle + 1
        stop = WINDOW_FIRST + (cycle + 1) * WINDOW_PERIOD + pause_after
        if stop > bound:
            raise measure.MeasureError(f"{name}: no answer within {SEARCH_TESTS} tests a side")
        command = f"alter @{source}[pulse] = [ {values[values.index('(') + 1:-1]} ]"
        return [command], stop, False

    spice_run.staged(env.workdir, name, circuit, tran, WINDOW_PROBES,
                     WINDOW_FIRST + pause_after, plan)
    return {side: chooser[side].threshold() for side in SIDES}


# LOCK BIAS

def lock_point(library):
    """Oscillator, band, vdd - vctrl and frequency of the ring at 4.0 GHz at N = 16."""
    # The oscillator reads its blocks from the environment's netlist, so it is pointed at the
    # library that holds them while it is made.
    netlist = os.environ.get("SIGNOFF_NETLIST")
    os.environ["SIGNOFF_NETLIST"] = str(library)
    try:
        osc = vco.Oscillator()
    finally:
        os.environ["SIGNOFF_NETLIST"] = netlist
    table = kick.band_table(osc)
    band, dv, f0, _, _ = vco.operating_point(osc, TARGET_GHZ, table)
    return osc, band, dv, f0


def kick_per_fc(osc, band, dv, f0):
    """Ring edge shift per fC drawn from vbp, mean of a sink and a source kick, in ps."""
    reference = osc.run("kick_ref", dv, band, f_guess=f0, stop=kick.STOP, extra=kick.kick_source(0.0))
    kicks = []
    for sign, label in ((1, "sink"), (-1, "source")):
        kicked = osc.run(f"kick_{label}", dv, band, f_guess=f0, stop=kick.STOP,
                         extra=kick.kick_source(sign * kick.KICK_CURRENT))
        result = kick.analyse_kick(reference, kicked, sign * kick.KICK_CHARGE, f0)
        kicks.append((result["shift"], sign * kick.KICK_CHARGE))
        pump.print_figure(f"kick_{label}_ps", result["shift"] * 1e12)
    return ps_per_fc(kicks)


# BENCH

def main():
    env = spice_run.environment()
    if env.corner != "tt":
        # The specification asks for a short fixed-seed mismatch run where matching matters. The
        # kit has no mismatch models, so the bench draws its own 30 seeds, about 7 CPU minutes at
        # one corner, and runs them at tt, where signoff runs mismatch samples.
        print(f"note: mismatch runs at tt only, nothing run at {env.corner}")
        print(f"cpu_s = {spice_run.cpu_seconds():.1f}")
        return
    library, added = pump.cell_library(env)
    if added:
        print(f"note: {', '.join(added)} and ring taken from spice/, not from the signoff netlist")

    # LOCK BIAS
    osc, band, dv, f0 = lock_point(library)
    print(f"lock_band = {band}")
    pump.print_figure("lock_f_ghz", f0 / 1e9)
    pump.print_figure("lock_dv_mv", dv * 1e3, 2)
    print(f"lock_runs = {osc.runs}")
    per_fc = kick_per_fc(osc, band, dv, f0)
    pump.print_figure("vbp_ps_per_fc", per_fc, 3)
    vctrl = env.vdd - dv
    vbn, vbp = pump.bias_point(env, library, vctrl)
    bias = (vbn, vctrl, vbp)
    pump.print_figure("vbn_v", vbn)
    pump.print_figure("vbp_v", vbp)
    currents = pump.pump_currents(env, vbn, vctrl, vbp, sorted(set(pump.NOMINAL.values())), library)
    icp2 = pump.mean_current(currents, "icp2", pump.NOMINAL["icp2"])
    for key in pump.PUMPS:
        pump.print_figure(f"{key}_nominal_ua", pump.mean_current(currents, key, pump.NOMINAL[key]) * 1e6)

    # ZERO MISMATCH
    balance_guess = released_guess(env, "balance", balance_circuit(env, library, bias), ("up", "dn"))
    nominal = run_balance(env, library, bias, currents, balance_guess)
    for key in pump.PUMPS:
        pump.print_figure(f"balance_{key}_ps", nominal[key], 3)
    pump.print_figure("balance_ps", worst_balance(list(nominal.values())), 3)
    tight = run_balance(env, library, bias, currents, balance_guess, name="balance_tight",
                        tolerances=pump.TIGHT)
    shift = tolerance_shift(nominal, tight)
    pump.print_figure("balance_tolerance_shift_ps", shift, 3)
    if shift > TOLERANCE_SHIFT_MAX:
        raise measure.MeasureError(f"the balance moves by {shift:.3f} ps at the pump bench's "
                                   f"tolerances, over {TOLERANCE_SHIFT_MAX} ps")
    loads = window_library(env, library)
    window_guess = released_guess(env, "window", window_circuit(env, loads, bias),
                                  ("up", "dn", "early", "late"))
    searched = run_window(env, loads, bias, {side: Search(NOMINAL_GUESS) for side in SIDES},
                          window_guess, name="window")
    swept = run_window(env, loads, bias,
                       {side: Sweep(range(int(searched[side]) - CHECK_SPAN,
                                          int(searched[side]) + CHECK_SPAN + 1)) for side in SIDES},
                       window_guess, name="window_sweep")
    for side in SIDES:
        pump.print_figure(f"window_{side}_nominal_ps", searched[side], 1)
        if swept[side] != searched[side]:
            raise measure.MeasureError(f"the {side} search gives {searched[side]:.0f} ps, "
                                       f"the 1 ps sweep {swept[side]:.0f} ps")
    print("window_search_differs = 0")

    # SEEDS
    points = {key: [] for key in pump.PUMPS}
    windows = []
    for seed in SEEDS:
        seeded, cells = seeded_library(env, library, seed)
        result = run_balance(env, seeded, bias, currents, balance_guess, cells, f"balance_s{seed}")
        thresholds = run_window(env, seeded, bias,
                                {side: Search(int(searched[side])) for side in SIDES},
                                window_guess, cells, f"window_s{seed}")
        for key in pump.PUMPS:
            points[key].append(result[key])
            print(f"seed_{seed}_balance_{key}_ps = {result[key]:.3f}")
        print(f"seed_{seed}_window_lag_ps = {thresholds['lag']:.0f}")
        print(f"seed_{seed}_window_lead_ps = {thresholds['lead']:.0f}")
        windows.append(window_of(thresholds["lag"], thresholds["lead"]))

    # FIGURES
    spreads = {key: pump.three_sigma(points[key]) for key in pump.PUMPS}
    for key in pump.PUMPS:
        pump.print_figure(f"balance_{key}_3sigma_ps", spreads[key], 3)
        pump.print_figure(f"balance_{key}_seed_mean_ps", float(np.mean(points[key])), 3)
    spread = max(spreads.values())
    pump.print_figure("balance_3sigma_ps", spread, 3)
    window = min(windows)
    pump.print_figure("window_ps", window, 0)
    pump.print_figure("window_margin_ps", window_margin(window, spread), 1)
    # icp2's charge a cycle at each part's lock point, through the ring's shift per fC on vbp.
    offsets = lock_offsets(points["icp1"], points["icp2"])
    offset = pump.three_sigma(offsets)
    pump.print_figure("icp2_lock_offset_3sigma_ps", offset, 3)
    pump.print_figure("icp2_lock_charge_3sigma_fc", offset * 1e-12 * icp2 * 1e15, 3)
    pump.print_figure("pj_3sigma_ps", periodic_jitter_pp(offset, icp2, per_fc), 3)
    print(f"seeds = {len(SEEDS)}")
    print(f"retried_runs = {len(spice_run.RETRIES)}")
    print(f"cpu_s = {spice_run.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError) as err:
        print(f"mismatch bench failed: {err}", file=sys.stderr)
        sys.exit(1)
