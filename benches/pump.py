#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice_run  # noqa: E402
from spice_run import SimError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import codes as loop_codes  # noqa: E402

# PUMPS
# The nominal codes are the control logic's reset values at N = 16.
PUMPS = ("icp1", "icp2")
UNITS = {"icp1": 3, "icp2": 6}
NOMINAL = {"icp1": loop_codes.icp1_code(16), "icp2": loop_codes.ICP2_NOMINAL}
CODES = tuple(range(64))
DIRECTIONS = ("up", "dn")

# LOOP SETTING
FREF = 250e6
PERIOD = 1 / FREF
TARGET_GHZ = 4.0

# BALANCE RUN
# The run starts from the operating point with every node held by .ic. The cycle of the first
# edge is not measured, and the cycles after it must agree.
EDGE = 25e-12
RSOURCE = 100.0
CPIN = 1e-15
RLOGIC = 1e3
CLOGIC = 2e-15
RELEASE = 0.2e-9
FIRST_EDGE = 2e-9
EDGES = 3
TMAX = 5e-12
TIGHT = {"reltol": 1e-4, "vntol": 1e-9, "chgtol": 1e-19}
TIGHTER = {"reltol": 1e-5, "vntol": 1e-10, "chgtol": 1e-20}

# MISMATCH
SEEDS = range(1, 11)
SIGMA_VT = 0.015

# BLOCKS
# The listed cells come from the signoff netlist. The bias generator, hold block, ring and the
# oscillator's output blocks are taken from spice/ when the netlist lacks them, so the lock search
# runs and the pumps see the loop's own vbn and loads.
BENCH_CELLS = ("refbuf", "pfd", "cp", "lock_det")
LOAD_CELLS = ("bias_gen", "hold", "delay_cell", "d2s", "div2")


# MEASUREMENT

def cycle_charge(t, current, start, stop):
    """Charge of a current between two times, by the trapezoid rule with the ends interpolated."""
    t = measure._vector(t, "time", 2)
    current = measure._vector(current, "current", 2)
    start = measure._scalar(start, "start")
    stop = measure._scalar(stop, "stop")
    if t.size != current.size:
        raise measure.MeasureError(f"time has {t.size} samples, current has {current.size}")
    if np.any(np.diff(t) < 0):
        raise measure.MeasureError("time is not monotonic")
    if not (t[0] <= start < stop <= t[-1]):
        raise measure.MeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the run")
    return float(measure.cycle_charges(t, current, [start, stop])[0])


def balance_ps(charge, current):
    """Static phase error in ps at which a pump's net charge per cycle is cancelled.

    charge is the net charge a reference cycle into the pump's output node at zero phase error
    (positive into the node), current the pump's current. An up pulse (fb lagging) sinks current
    from the node, so the loop settles with fb lagging by charge/current: a positive balance
    means fb lags at lock.
    """
    charge = measure._scalar(charge, "charge")
    current = measure._scalar(current, "current", positive=True)
    return charge / current * 1e12


def spread_ps(charges, current):
    """Largest change of the charge between successive cycles, in ps of the pump current."""
    charges = measure._vector(charges, "charges", 2)
    current = measure._scalar(current, "current", positive=True)
    return float(np.max(np.abs(np.diff(charges))) / current * 1e12)


def three_sigma(values):
    """Three standard deviations of values about their mean (sample deviation)."""
    values = measure._vector(values, "values", 2)
    return float(3 * np.std(values, ddof=1))


def code_bits(value, width=6):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 2 ** width:
        raise measure.MeasureError(f"code must be an integer from 0 to {2 ** width - 1}, got {value!r}")
    return [(int(value) >> bit) & 1 for bit in range(width)]


def mean_current(table, pump, code):
    """Mean of the up and dn currents of a pump at a code, from a pump_currents table."""
    try:
        up, dn = table[pump]["up"][code], table[pump]["dn"][code]
    except KeyError as err:
        raise measure.MeasureError(f"no current for {pump} at code {code} ({err})") from None
    # Code 0 carries only the off legs' leakage, which may read either sign.
    return 0.5 * (measure._scalar(up, "up current", positive=code != 0)
                  + measure._scalar(dn, "dn current", positive=code != 0))


# DC RESULTS

# The first point's icp1 against the others' when icp1 sits at one code, relative: each op
# converges to within reltol (1e-3) of its currents.
ICP1_AGREE = 1e-3
ABORTED = ("simulation(s) aborted", "simulation aborted")
POINT = re.compile(r"^point\s+(\w+)\s+(\d+)\s*$")
VALUE = re.compile(r"^\s*(i\(vo[12]\))\s*=\s*(\S+)\s*$", re.I)


def parse_points(text, codes, icp1_code=None):
    """Pump output currents from the DC run's points: a "point DIRECTION CODE" line, then both meters.

    With icp1_code, icp1 sat at that code through every point while codes stepped icp2 alone,
    so icp1 is read at its code from the first point and must agree at every other.
    """
    table = {pump: {direction: {} for direction in DIRECTIONS} for pump in PUMPS}
    point = None
    seen = {}
    for line in text.splitlines():
        match = POINT.match(line)
        if match:
            point = (match.group(1), int(match.group(2)))
            if point[0] not in DIRECTIONS:
                raise measure.MeasureError(f"unknown direction in {line.strip()!r}")
            seen[point] = {}
            continue
        match = VALUE.match(line)
        if match and point is not None:
            try:
                seen[point][match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"unreadable current in {line.strip()!r}") from None
    for direction in DIRECTIONS:
        for code in codes:
            values = seen.get((direction, code), {})
            if set(values) != {"i(vo1)", "i(vo2)"}:
                raise measure.MeasureError(f"no currents for {direction} at code {code}")
            # Up sinks from the output and dn sources into it, so each is checked for its sign.
            sign = -1 if direction == "up" else 1
            for pump, meter in zip(PUMPS, ("i(vo1)", "i(vo2)")):
                current = sign * values[meter]
                at = icp1_code if pump == "icp1" and icp1_code is not None else code
                if at > 0 and current <= 0:
                    raise measure.MeasureError(
                        f"{pump} {direction} at code {at} has the wrong sign ({values[meter]:.4e} A)")
                if at != code and at in table[pump][direction]:
                    first = table[pump][direction][at]
                    # The outputs and bias are held by sources, so icp2's code cannot move icp1.
                    if abs(current - first) > ICP1_AGREE * abs(first):
                        raise measure.MeasureError(
                            f"icp1 {direction} at code {at} moves with icp2's code "
                            f"({first:.6e} A, then {current:.6e} A at code {code})")
                    continue
                table[pump][direction][at] = current
    return table


# DECKS

def cell_library(env):
    """Path of a netlist with every block the bench needs, and the blocks taken from spice/."""
    text = env.netlist.read_text()
    defined = {line.split()[1].lower() for line in text.splitlines()
               if line.split()[:1] and line.split()[0].lower() == ".subckt" and len(line.split()) > 1}
    missing = [cell for cell in BENCH_CELLS if cell not in defined]
    if missing:
        raise SimError(f"netlist {env.netlist} lacks {', '.join(missing)}")
    added = [cell for cell in LOAD_CELLS if cell not in defined]
    path = env.workdir / "pump_cells.sp"
    parts = [text] + [(ROOT / "spice" / f"{cell}.sp").read_text() for cell in added]
    parts.append((ROOT / "spice" / "ring.sp").read_text())
    path.write_text("\n".join(parts))
    return path, added


def options_line(tolerances):
    return ".options method=trap " + " ".join(f"{key}={value:g}" for key, value in tolerances.items())


def bias_deck(env, library, vctrl):
    return f"""pump bias
.include {env.header}
.include {library}
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {vctrl:.6f}
Xbias vctrl vbp vbn vdd vdd 0 bias_gen
.control
set numdgt=10
op
print v(vbn) v(vbp)
.endc
.end
"""


def parse_bias(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*v\((vb[np])\)\s*=\s*(\S+)\s*$", line, re.I)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if set(values) != {"vbn", "vbp"}:
        raise measure.MeasureError("bias run printed no vbn and vbp")
    return values["vbn"], values["vbp"]


def currents_deck(name, env, library, vbn, vctrl, vbp, codes, icp1_code=None, source_stepping=False,
                  shunt=False):
    """DC points of both pumps; with icp1_code, icp1 is tied at that code and codes step icp2 alone.
    source_stepping skips gmin stepping, which every point otherwise needs first. shunt puts
    1 Gohm on every node."""
    vdd = env.vdd
    options = ".options gminsteps=0\n" if source_stepping else ""
    if shunt:
        options += ".options rshunt=1e9\n"
    if icp1_code is None:
        icp1_bits = "c0 c1 c2 c3 c4 c5"
    else:
        icp1_bits = " ".join("vdd" if bit else "0" for bit in code_bits(icp1_code))
    lines = []
    for direction in DIRECTIONS:
        on = direction == "up"
        lines += [f"alter vup dc={vdd if on else 0:g}", f"alter vupb dc={0 if on else vdd:g}",
                  f"alter vdn dc={0 if on else vdd:g}", f"alter vdnb dc={vdd if on else 0:g}"]
        for code in codes:
            lines += [f"alter vc{bit} dc={value * vdd:g}" for bit, value in enumerate(code_bits(code))]
            lines += ["op", f"echo point {direction} {code} >> {name}.txt",
                      f"print i(vo1) i(vo2) >> {name}.txt"]
    control = "\n".join(lines)
    return f"""pump currents
.include {env.header}
.include {library}
Vdd vdd 0 {{vdd}}
Vbn vbn 0 {vbn:.6f}
Vctrl vctrl 0 {vctrl:.6f}
Vvbp vbp 0 {vbp:.6f}
Vup up 0 0
Vupb upb 0 {{vdd}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vo1 o1 vctrl 0
Vo2 o2 vbp 0
Xcp1 up upb dn dnb {icp1_bits} vbn o1 vdd vdd 0 cp unit={UNITS['icp1']}
Xcp2 up upb dn dnb c0 c1 c2 c3 c4 c5 vbn o2 vdd vdd 0 cp unit={UNITS['icp2']}
{options}.control
set numdgt=10
{control}
.endc
.end
"""


def clock_pwl(vdd, tstop):
    ramp = EDGE / 0.8
    points = [(0.0, 0.0)]
    for cycle in range(int(tstop / PERIOD) + 1):
        rise = FIRST_EDGE + cycle * PERIOD
        for centre, start, end in ((rise, 0.0, vdd), (rise + 0.5 * PERIOD, vdd, 0.0)):
            if centre + ramp > tstop:
                break
            points.append((centre - 0.5 * ramp, start))
            points.append((centre + 0.5 * ramp, end))
    return " ".join(f"{t:.13e} {v:.6g}" for t, v in points)


def balance_deck(name, env, library, vctrl, codes, tolerances, tmax, tstop, cells=None):
    cells = cells or {}
    pump = [cells.get("cp1", "cp"), cells.get("cp2", "cp")]
    pfd = cells.get("pfd", "pfd")
    ties = {pumpname: " ".join("vdd" if bit else "0" for bit in code_bits(codes[pumpname]))
            for pumpname in PUMPS}
    clock = clock_pwl(env.vdd, tstop)
    return f"""pump balance
.include {env.header}
.include {library}

* SUPPLY
Vdd vdd 0 {{vdd}}

* CLOCKS THROUGH 100 OHM
* ref and fb come from identical sources and buffers, so their edges meet at the pfd.
Vref refsrc 0 pwl({clock})
Vfb fbsrc 0 pwl({clock})
Rref refsrc refin {RSOURCE:g}
Rfb fbsrc fbin {RSOURCE:g}
Cref refin 0 {CPIN:g}
Cfb fbin 0 {CPIN:g}
Xrbuf refin ref vdd 0 refbuf
Xfbuf fbin fb vdd 0 refbuf

* PFD AND LOCK DETECTOR
* The pfd is held in reset through the operating point and released before the first edge, as
* the control logic does at wake, which gives its flip-flops one solution.
Vrst rstsrc 0 pwl(0 {env.vdd:g} {RELEASE:.4e} {env.vdd:g} {RELEASE + EDGE:.4e} 0)
Rrst rstsrc rst {RLOGIC:g}
Crst rst 0 {CLOGIC:g}
Xpfd ref fb rst up upb dn dnb vdd 0 {pfd}
Xlock up dn ref fb early late vdd 0 lock_det

* PUMPS
Xcp1 up upb dn dnb {ties['icp1']} vbn vctrl1 vdd vdd 0 {pump[0]} unit={UNITS['icp1']}
Xcp2 up upb dn dnb {ties['icp2']} vbn vbp2 vdd vdd 0 {pump[1]} unit={UNITS['icp2']}
Vmeter1 vctrl1 vctrl 0
Vmeter2 vbp2 vbp 0

* LOOP CAPACITOR, BIAS AND RING LOAD
* The ring is parked, so vbp and vbn carry its gate load without its switching.
Xhold vctrl vdd 0 vdd 0 hold
Xbias vctrl vbp vbn vdd vdd 0 bias_gen
Xring vbp vbn 0 0 0 0 p0 p1 p2 p3 n0 n1 n2 n3 vdd 0 ring

.ic v(vctrl)={vctrl:.6f} v(xhold.inner)={vctrl:.6f}
{options_line(tolerances)}
.control
save {" ".join(BALANCE_PROBES)}
tran 1e-12 {tstop:.6e} 0 {tmax:g}
wrdata {name}.dat {" ".join(BALANCE_PROBES)}
.endc
.end
"""


def parse_op(text):
    """Node voltages from a "print all" after op."""
    values = {}
    for line in text.splitlines():
        key, sep, value = line.partition(" = ")
        key = key.strip()
        if not sep or "#" in key or key in ("0", "gnd"):
            continue
        try:
            values[key] = float(value)
        except ValueError:
            continue
    if not values:
        raise SimError("operating point printed no node voltages")
    return values


def start_from_op(workdir, name, text, op_options=""):
    """The deck started from its own operating point, solved at default tolerances.

    At tight tolerances the operating point of the flip-flops fails in every stepping mode,
    while at the defaults it converges, so it is solved alone and handed to the transient as
    .ic on every node. The transient then solves its own operating point with those nodes
    held, so the devices' internal nodes, which .ic does not reach, start at their solution;
    a start by uic put them at zero and kicked the pumps' bias nodes, whose gate load of the
    stacked legs takes tens of ns to recover. op_options go to the lone op only.
    """
    lines = text.splitlines()
    control = lines.index(".control")
    own = [line for line in lines if line.lower().startswith(".ic")]
    # .ic does not reach a lone op, so the nodes it sets are held by sources there.
    held = [f"Vop{index} {node} 0 dc {value}" for index, (node, value) in
            enumerate(re.findall(r"v\(([^)]+)\)=(\S+)", " ".join(own), re.I))]
    body = [line for line in lines[:control]
            if not line.lower().startswith((".options", ".ic"))]
    op_text = "\n".join(body + held + [f".options method=trap {op_options}".rstrip(), ".control",
                                        "set numdgt=10", "op",
                                        "print all", ".endc", ".end"])
    spice_run.run(workdir, f"{name}_op", op_text + "\n")
    values = parse_op((Path(workdir) / f"{name}_op.log").read_text(errors="replace"))
    start = ".ic " + " ".join(f"v({node})={value:.10g}" for node, value in values.items())
    rest = [line for line in lines if not line.lower().startswith(".ic")]
    control = rest.index(".control")
    return "\n".join(rest[:control] + [start] + own + rest[control:]) + "\n"


BALANCE_PROBES = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "@c.xhold.c1[i]", "i(vmeter1)",
                  "i(vmeter2)", "v(vctrl)", "v(vbn)"]


# START AFTER PUMP_EN
# Both pumps at their codes from standby, outputs and vbn held at the lock bias, as after wake
# with the bias generator settled. One copy of each pump holds up on and one dn, so each
# current flows throughout; pump_en rises at START_EN through the logic's wire. Each output is
# held through 1 ohm, and the run uses gear at a 20 ps step with a 1 Gohm shunt, as the cp deck
# does: with trap the held outputs' currents rang from point to point by 2.5 % at ff, and at ff
# with the start boost no step after en's edge converged at a 0.1 ns step or with the outputs
# held by sources alone.
START_EN = 1e-9
START_STOP = 121e-9
START_TMAX = 20e-12
START_HOLD = 1.0
START_METERS = {("icp1", "up"): "vo1u", ("icp1", "dn"): "vo1d",
                ("icp2", "up"): "vo2u", ("icp2", "dn"): "vo2d"}
START_PROBES = [f"i({meter})" for meter in START_METERS.values()]
# Each share is taken over the run's own end, the mean of its last START_END_MEAN, which must
# agree with the DC current at the same bias within START_END_AGREE, or the bias had not settled
# by the stop. The transient's reltol of 1e-3 leaves up to 0.3 % between them at tt.
START_END_MEAN = 20e-9
START_END_AGREE = 5e-3


def start_deck(name, env, library, vbn, vctrl, vbp, icp1_code, icp2_code):
    vdd = env.vdd
    ramp = EDGE / 0.8
    ties = {"icp1": " ".join("vdd" if bit else "0" for bit in code_bits(icp1_code)),
            "icp2": " ".join("vdd" if bit else "0" for bit in code_bits(icp2_code))}
    outputs = {"icp1": "vctrl", "icp2": "vbp"}
    # up on: up high, upb low; dn on: dn high, dnb low
    steering = {"up": "vdd 0 0 vdd", "dn": "0 vdd vdd 0"}
    pumps = []
    for (pumpname, direction), meter in START_METERS.items():
        node = f"o{meter[2:]}"
        pumps.append(f"{meter.capitalize()} {node} m{meter[2:]} 0")
        pumps.append(f"Rhold{meter[2:]} m{meter[2:]} {outputs[pumpname]} {START_HOLD:g}")
        pumps.append(f"X{pumpname}{direction} {steering[direction]} {ties[pumpname]} vbn {node} en "
                     f"vdd 0 cp unit={UNITS[pumpname]}")
    pumps = "\n".join(pumps)
    return f"""pump start
.include {env.header}
.include {library}
Vdd vdd 0 {{vdd}}
Vbn vbn 0 {vbn:.6f}
Vctrl vctrl 0 {vctrl:.6f}
Vvbp vbp 0 {vbp:.6f}
Ven en_src 0 pwl(0 0 {START_EN:.4e} 0 {START_EN + ramp:.4e} {vdd:g})
Ren en_src en {RLOGIC:g}
Cen en 0 {CLOGIC:g}
{pumps}
.options method=gear rshunt=1e9
.control
save {" ".join(START_PROBES)}
tran 2e-12 {START_STOP:.4e} 0 {START_TMAX:g}
wrdata {name}.dat {" ".join(START_PROBES)}
.endc
.end
"""


def pump_start(env, library, vbn, vctrl, vbp, icp1_code, icp2_code, currents, name="start"):
    """Each pump's current after pump_en over its settled value, up and dn mean:
    {"time": s from pump_en, "icp1": share, "icp2": share, "end": {(pump, direction): end
    current over the DC current}}.

    currents is a pump_currents table with icp1 at icp1_code and icp2 at icp2_code.
    """
    text = start_deck(name, env, library, vbn, vctrl, vbp, icp1_code, icp2_code)
    data = spice_run.run(env.workdir, name, text, stop=START_STOP, probes=START_PROBES, retry=True)
    t = data["time"]
    keep = t >= START_EN
    result = {"time": t[keep] - START_EN, "end": {}}
    codes = {"icp1": icp1_code, "icp2": icp2_code}
    for pumpname in PUMPS:
        shares = []
        for direction in DIRECTIONS:
            try:
                final = currents[pumpname][direction][codes[pumpname]]
            except KeyError:
                raise measure.MeasureError(f"no DC current for {pumpname} {direction} "
                                           f"at code {codes[pumpname]}") from None
            final = measure._scalar(final, f"{pumpname} {direction} DC current", positive=True)
            # Up sinks from the output, and the meter reads current into the pump's output.
            sign = -1 if direction == "up" else 1
            current = sign * data[f"i({START_METERS[(pumpname, direction)]})"][keep]
            end = float(np.mean(current[t[keep] >= START_STOP - START_END_MEAN]))
            result["end"][(pumpname, direction)] = end / final
            if abs(end / final - 1) > START_END_AGREE:
                raise measure.MeasureError(
                    f"{pumpname} {direction} ends at {end / final:.4f} of its DC current after "
                    f"{START_STOP * 1e9:.0f} ns; the start did not settle within the run")
            shares.append(current / end)
        result[pumpname] = 0.5 * (shares[0] + shares[1])
    return result


# BIAS LEVELS
# pd and nb of both pumps at a DC bias with pump_en high and up and dn off, as between the
# pulses of a locked loop: the levels that the pumps' bias settles to after pump_en.
BIAS_NODES = tuple(f"{instance}.{node}" for instance in ("xcp1", "xcp2") for node in ("pd", "nb"))
LEVEL = re.compile(r"^\s*v\((xcp[12]\.(?:pd|nb))\)\s*=\s*(\S+)\s*$", re.I)


def levels_deck(env, library, vbn, vctrl, vbp, icp1_code, icp2_code):
    ties = [" ".join("vdd" if bit else "0" for bit in code_bits(code))
            for code in (icp1_code, icp2_code)]
    return f"""pump bias levels
.include {env.header}
.include {library}
Vdd vdd 0 {{vdd}}
Vbn vbn 0 {vbn:.6f}
Vctrl vctrl 0 {vctrl:.6f}
Vvbp vbp 0 {vbp:.6f}
Xcp1 0 vdd 0 vdd {ties[0]} vbn vctrl vdd vdd 0 cp unit={UNITS['icp1']}
Xcp2 0 vdd 0 vdd {ties[1]} vbn vbp vdd vdd 0 cp unit={UNITS['icp2']}
.control
set numdgt=10
op
print {" ".join(f"v({node})" for node in BIAS_NODES)}
.endc
.end
"""


def parse_levels(text):
    values = {}
    for line in text.splitlines():
        match = LEVEL.match(line)
        if match:
            try:
                values[match.group(1).lower()] = measure._scalar(float(match.group(2)), "level")
            except ValueError:
                raise measure.MeasureError(f"unreadable level in {line.strip()!r}") from None
    missing = [node for node in BIAS_NODES if node not in values]
    if missing:
        raise measure.MeasureError(f"bias levels run printed no {', '.join(missing)}")
    return values


def bias_levels(env, library, vbn, vctrl, vbp, icp1_code, icp2_code, name="bias_levels"):
    """{"xcp1.pd": V, "xcp1.nb": V, "xcp2.pd": V, "xcp2.nb": V} at the DC bias and codes."""
    text = levels_deck(env, library, vbn, vctrl, vbp, icp1_code, icp2_code)
    spice_run.run(env.workdir, name, text)
    log = (Path(env.workdir) / f"{name}.log").read_text(errors="replace")
    if any(mark in log for mark in ABORTED):
        raise SimError(f"{name}: the operating point failed, see {name}.log")
    return parse_levels(log)


# MISMATCH COPIES

def mismatch_cell(text, cell, copy, rng):
    """A copy of a subcircuit named copy, with a Gaussian delvtrand on every device."""
    match = re.search(rf"^\s*\.subckt\s+{cell}\b.*?^\s*\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if match is None:
        raise SimError(f"{cell} not in the netlist")
    lines = []
    for line in match.group(0).splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            raise SimError(f"{cell}: continuation lines are not handled by the mismatch copy")
        if stripped.lower().startswith(".subckt"):
            line = re.sub(rf"\b{cell}\b", copy, line, count=1, flags=re.I)
        elif stripped.lower().startswith(".ends"):
            line = f".ends {copy}"
        elif stripped[:1].lower() == "n":
            body = re.split(r"\s\$\s|\s;", line)[0]
            line = f"{body} delvtrand={rng.normal(0.0, SIGMA_VT):.6f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def mismatch_library(env, library, seed):
    """The library with seeded copies of both pumps and the pfd, and the names to instantiate."""
    text = Path(library).read_text()
    rng = np.random.default_rng(seed)
    cells = {"cp1": f"cp_s{seed}_1", "cp2": f"cp_s{seed}_2", "pfd": f"pfd_s{seed}"}
    copies = [mismatch_cell(text, "cp", cells["cp1"], rng), mismatch_cell(text, "cp", cells["cp2"], rng),
              mismatch_cell(text, "pfd", cells["pfd"], rng)]
    path = Path(env.workdir) / f"pump_cells_s{seed}.sp"
    path.write_text(text + "\n" + "\n".join(copies))
    return path, cells


# RUNS

def bias_point(env, library, vctrl, name="bias"):
    """vbn and vbp of the bias generator's transistors at a vctrl."""
    spice_run.run(env.workdir, name, bias_deck(env, library, vctrl))
    return parse_bias((Path(env.workdir) / f"{name}.log").read_text(errors="replace"))


def pump_currents(env, vbn, vctrl, vbp, codes=CODES, library=None, name="currents", icp1_code=None,
                  source_stepping=False, shunt=False):
    """Output currents in A of both pumps per code, up and dn, with the outputs held at vctrl and vbp.

    Returns {"icp1": {"up": {code: A}, "dn": {code: A}}, "icp2": {...}}. Every current is a
    magnitude: up sinks it from the output and dn sources it. With icp1_code, icp1 is measured
    at that code only and codes are icp2's, which saves the points that only one pump needs.
    With source_stepping the points skip gmin stepping, and a run in which any fails is repeated
    with it. A run with gmin stepping in which any fails is repeated once with 1 Gohm on every
    node, as the pumps' stacks at ff and -40 C need; its currents, under 1 nA at these levels,
    are far below the op's reltol of the legs' microamps.
    """
    if library is None:
        library, _ = cell_library(env)
    codes = [int(code) for code in codes]
    for code in codes + ([] if icp1_code is None else [int(icp1_code)]):
        code_bits(code)
    # Each point is written to its own file, since the log interleaves ngspice's notes with it.
    points = Path(env.workdir) / f"{name}.txt"
    points.unlink(missing_ok=True)
    deck = currents_deck(name, env, library, vbn, vctrl, vbp, codes, icp1_code, source_stepping,
                         shunt)
    try:
        spice_run.run(env.workdir, name, deck)
        # A failed op leaves the last point's plot current, so its print would repeat that point.
        log = (Path(env.workdir) / f"{name}.log").read_text(errors="replace")
        failed = any(mark in log for mark in ABORTED)
    except SimError:
        # spice_run.run raises on the transient-op message that a failed op also prints.
        if shunt:
            raise
        failed = True
    if failed:
        if shunt:
            raise SimError(f"{name}: an operating point failed, see {name}.log")
        if source_stepping:
            spice_run.RETRIES.append(f"{name}:source")
            return pump_currents(env, vbn, vctrl, vbp, codes, library, name, icp1_code)
        spice_run.RETRIES.append(f"{name}:shunt")
        return pump_currents(env, vbn, vctrl, vbp, codes, library, name, icp1_code, shunt=True)
    if not points.is_file():
        raise SimError(f"{name}: no {points.name} written")
    return parse_points(points.read_text(errors="replace"), codes, icp1_code)


def window_charges(data, edges):
    """Net charge a reference cycle, one window centred on each edge, for both pumps' nodes."""
    t = data["time"]
    result = {"c1": [], "icp1": [], "icp2": []}
    for edge in edges:
        # Window ends are clipped to the run, since float rounding can put them a few zs outside.
        start, stop = max(edge - 0.5 * PERIOD, t[0]), min(edge + 0.5 * PERIOD, t[-1])
        result["c1"].append(cycle_charge(t, data["@c.xhold.c1[i]"], start, stop))
        result["icp1"].append(cycle_charge(t, data["i(vmeter1)"], start, stop))
        result["icp2"].append(cycle_charge(t, data["i(vmeter2)"], start, stop))
    return {key: np.array(value) for key, value in result.items()}


def balance(env, vctrl, currents, codes=None, tolerances=TIGHT, tmax=TMAX, edges=EDGES,
            library=None, cells=None, name="balance"):
    """Net charge a cycle at zero phase error, and the balance points in ps, at the nominal codes.

    currents is a pump_currents table at the run's bias; the balance is the charge divided by
    the mean of the up and dn currents at the code. c1 is the charge into the loop capacitor
    (icp1 with the hold block and bias generator inputs), icp1 and icp2 the pumps' own output charge.
    """
    codes = dict(NOMINAL if codes is None else codes)
    if library is None:
        library, _ = cell_library(env)
    tstop = round(FIRST_EDGE + (edges - 0.5) * PERIOD, 13)
    text = balance_deck(name, env, library, vctrl, codes, tolerances, tmax, tstop, cells)
    text = start_from_op(env.workdir, name, text)
    data = spice_run.run(env.workdir, name, text, stop=tstop, probes=BALANCE_PROBES, retry=True)
    charges = window_charges(data, FIRST_EDGE + PERIOD * np.arange(1, edges))
    current = {pump: mean_current(currents, pump, codes[pump]) for pump in PUMPS}
    result = {"charges": charges, "current": current}
    for key, pump in (("c1", "icp1"), ("icp1", "icp1"), ("icp2", "icp2")):
        result[key] = balance_ps(charges[key][-1], current[pump])
    return result


def locked_control(env, library):
    """Band, vdd - vctrl and frequency of the ring at 4.0 GHz, from the oscillator's transistors."""
    import kick
    import vco
    # The oscillator reads its blocks from the environment's netlist, so it is pointed at the
    # library that holds them for the length of the search.
    netlist = os.environ.get("SIGNOFF_NETLIST")
    os.environ["SIGNOFF_NETLIST"] = str(library)
    try:
        osc = vco.Oscillator()
    finally:
        os.environ["SIGNOFF_NETLIST"] = netlist
    table = kick.band_table(osc)
    band, dv, f0, _, _ = vco.operating_point(osc, TARGET_GHZ, table)
    return band, dv, f0, osc.runs


# BENCH

def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


def write_table(path, currents, codes):
    lines = ["code,icp1_up_ua,icp1_dn_ua,icp2_up_ua,icp2_dn_ua"]
    for code in codes:
        values = [currents[pump][direction][code] * 1e6 for pump in PUMPS for direction in DIRECTIONS]
        lines.append(f"{code}," + ",".join(f"{value:.6f}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def report_balance(label, result):
    for key, figure in (("c1", "icp1"), ("icp1", "icp1_pump"), ("icp2", "icp2")):
        charges = result["charges"][key]
        for cycle, charge in enumerate(charges):
            print_figure(f"{label}_{figure}_cycle{cycle}_ac", charge * 1e18, 3)
        print_figure(f"{label}_{figure}_ps" if label != "balance" else f"balance_{figure}_ps", result[key], 3)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dv", type=float, help="vdd - vctrl at lock, in V (skips the lock search)")
    parser.add_argument("--seeds", choices=("auto", "on", "off"), default="off",
                        help="mismatch seeds in the loop's deck: auto runs them at tt only; the "
                             "mismatch bench runs the sign-off seeds")
    parser.add_argument("--tolerance-check", choices=("auto", "on", "off"), default="auto",
                        help="rerun at ten times tighter tolerance and half the step: auto at tt only")
    args = parser.parse_args(argv)

    env = spice_run.environment()
    library, added = cell_library(env)
    if added:
        print(f"note: {', '.join(added)} and ring taken from spice/, not from the signoff netlist")
    typical = env.corner == "tt"

    # LOCKED CONTROL
    if args.dv is None:
        band, dv, f0, runs = locked_control(env, library)
        print(f"lock_band = {band}")
        print_figure("lock_f_ghz", f0 / 1e9)
        print(f"lock_runs = {runs}")
    else:
        dv = args.dv
    vctrl = env.vdd - dv
    print_figure("lock_dv_mv", dv * 1e3, 2)

    # BIAS AND UNIT CURRENTS
    vbn, vbp = bias_point(env, library, vctrl)
    print_figure("vbn_v", vbn)
    print_figure("vbp_v", vbp)
    currents = pump_currents(env, vbn, vctrl, vbp, CODES, library)
    write_table(Path(env.workdir) / "pump_currents.csv", currents, CODES)
    for pump in PUMPS:
        # The unit is the slope from code 0 to 63, since the off legs leak a few hundred nA at 125 C.
        unit = (mean_current(currents, pump, 63) - mean_current(currents, pump, 0)) / 63
        print_figure(f"{pump}_unit_ua", unit * 1e6)
        print_figure(f"{pump}_code0_ua", mean_current(currents, pump, 0) * 1e6)
        print_figure(f"{pump}_nominal_ua", mean_current(currents, pump, NOMINAL[pump]) * 1e6)
        print_figure(f"{pump}_full_ua", mean_current(currents, pump, 63) * 1e6)
        for code in (NOMINAL[pump], 63):
            up, dn = currents[pump]["up"][code], currents[pump]["dn"][code]
            print_figure(f"{pump}_code{code}_mismatch_pct", 200 * (dn - up) / (dn + up), 3)
        print(f"{pump}_nominal_code = {NOMINAL[pump]}")

    # BALANCE AT ZERO PHASE ERROR
    nominal = balance(env, vctrl, currents, library=library)
    report_balance("balance", nominal)
    spread = max(spread_ps(nominal["charges"][key], nominal["current"][pump])
                 for key, pump in (("c1", "icp1"), ("icp2", "icp2")))
    print_figure("balance_cycle_spread_ps", spread, 3)
    # C1 takes the pump's charge plus whatever else draws on vctrl (the hold block, the bias inputs).
    leak = (nominal["charges"]["c1"][-1] - nominal["charges"]["icp1"][-1]) / PERIOD
    print_figure("vctrl_other_current_na", leak * 1e9, 3)

    # TOLERANCE CHECK
    if args.tolerance_check == "on" or (args.tolerance_check == "auto" and typical):
        tight = balance(env, vctrl, currents, tolerances=TIGHTER, tmax=TMAX / 2, edges=2,
                        library=library, name="balance_tight")
        report_balance("tighter", tight)
        # The tighter run measures only the first cycle after the settling pulse, so it is
        # compared with the same cycle of the nominal run.
        shift = max(abs(tight["charges"][key][0] - nominal["charges"][key][0]) / nominal["current"][pump]
                    for key, pump in (("c1", "icp1"), ("icp1", "icp1"), ("icp2", "icp2"))) * 1e12
        print_figure("balance_tolerance_shift_ps", shift, 3)

    # MISMATCH SEEDS
    if args.seeds == "on" or (args.seeds == "auto" and typical):
        # Each seed's charge is converted at the nominal currents, so the spread reads in ps of the
        # nominal pump.
        points = {"c1": [], "icp2": []}
        for seed in SEEDS:
            seeded, cells = mismatch_library(env, library, seed)
            result = balance(env, vctrl, currents, edges=2, library=seeded, cells=cells,
                             name=f"balance_s{seed}")
            for key in points:
                points[key].append(result[key])
            print(f"seed_{seed}_balance_icp1_ps = {result['c1']:.3f}")
            print(f"seed_{seed}_balance_icp2_ps = {result['icp2']:.3f}")
        print_figure("balance_3sigma_ps", three_sigma(points["c1"]), 3)
        print_figure("balance_icp2_3sigma_ps", three_sigma(points["icp2"]), 3)
        print_figure("balance_seed_mean_ps", float(np.mean(points["c1"])), 3)

    print(f"retried_runs = {len(spice_run.RETRIES)}")
    print(f"cpu_s = {spice_run.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError) as err:
        print(f"pump bench failed: {err}", file=sys.stderr)
        sys.exit(1)
