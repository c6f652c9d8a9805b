import math
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import codes

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "osc.va"
OSDI = ROOT / "build" / "model" / "osc.osdi"


class ModelError(RuntimeError):
    """A model run that did not complete; never read it as a result."""


@dataclass(frozen=True)
class LoopSetup:
    # REFERENCE AND DIVIDER
    fref: float = 250e6
    n: int = 16
    edge: float = 25e-12            # reference 10-90 edge
    rsource: float = 100.0
    cload: float = 1e-15

    # OSCILLATOR
    f0: float | None = None         # Hz at the preset; None takes n * fref
    vc0: float = 0.35               # vdd - vctrl at the preset
    kv: float = 6.0e9               # Hz/V of vdd - vctrl
    kv2: float = 0.0
    kp_ratio: float = 0.45          # kp / kv, until the kick bench measures it
    push: float = 0.0
    ustop: float = 0.0              # vdd - vctrl below which the ring stops; 0 never stops

    # PFD
    reset_delay: float = 30e-12
    clk_delay: float = 10e-12

    # PUMPS, LOOP CAPACITOR AND BIAS
    icp1: float = 20e-6
    icp2: float = 30e-6
    mismatch1: float = 0.0          # dn current over up current, less one
    mismatch2: float = 0.0
    leak: float = 0.0               # A drawn out of vctrl
    c1: float = 12e-12              # scaled by cscale in the deck
    gm_b: float = 100e-6            # vbp buffer transconductance
    f_bias: float = 60e6            # bias pole
    # Pump start: pump_en at start_at (s), then each pump's share of its current rises after a
    # dead time with a time constant, as the model bench measures it; None: full from the start.
    start_at: float | None = None
    start_delay1: float = 0.0
    start_tau1: float = 1e-9
    start_delay2: float = 0.0
    start_tau2: float = 1e-9

    # RUN
    step: float = 50e-12            # reference edges earlier by this from step_cycle on
    step_cycle: int = 10
    preset_offset: float = 0.0      # V on vctrl and vbp from the locking value
    cycles: int = 300
    tmax: float = 1e-12
    vdd: float = 0.7
    watch_ring: bool = False        # dump the ring's edges and print vctrl's extremes

    def validate(self):
        positive = ["fref", "edge", "rsource", "cload", "vc0", "kv", "reset_delay",
                    "clk_delay", "icp1", "c1", "gm_b", "f_bias", "tmax", "vdd"]
        for name in positive:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be a positive number, got {value!r}")
        for name in ["kv2", "kp_ratio", "push", "icp2", "mismatch1", "mismatch2", "leak", "step",
                     "preset_offset", "ustop"]:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, got {value!r}")
        if self.start_at is not None:
            for name in ("start_at", "start_delay1", "start_tau1", "start_delay2", "start_tau2"):
                value = getattr(self, name)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ValueError(f"{name} must be a finite number, got {value!r}")
            if self.start_tau1 <= 0 or self.start_tau2 <= 0:
                raise ValueError("start_tau1 and start_tau2 must be positive")
        if self.f0 is not None and (not isinstance(self.f0, (int, float))
                                    or not math.isfinite(self.f0) or self.f0 <= 0):
            raise ValueError(f"f0 must be None or a positive number, got {self.f0!r}")
        if self.kp_ratio < 0 or self.icp2 < 0 or self.ustop < 0:
            raise ValueError("kp_ratio, icp2 and ustop must not be negative")
        if not isinstance(self.watch_ring, bool):
            raise ValueError(f"watch_ring must be True or False, got {self.watch_ring!r}")
        if not isinstance(self.n, int) or self.n < 2:
            raise ValueError(f"n must be an integer of 2 or more, got {self.n!r}")
        if not 1 <= self.step_cycle <= self.cycles - 20:
            raise ValueError("step_cycle must leave at least 20 cycles after the step")
        if abs(self.step) >= 0.25 / self.fref:
            raise ValueError("step must stay within a quarter of the reference period")
        if self.tmax > 0.02 / (self.n * self.fref):
            raise ValueError("tmax must give at least 50 steps an oscillator cycle")

    @property
    def fvco(self):
        return self.f0 if self.f0 is not None else self.n * self.fref

    @property
    def period(self):
        return 1.0 / self.fref

    @property
    def first_edge(self):
        # The oscillator starts 0.4 cycle before its first rising crossing, low, so the
        # divider's first count is the crossing aligned to this edge.
        return 0.4 / self.fvco + 1e-12

    @property
    def tstop(self):
        return self.first_edge + (self.cycles - 0.5) * self.period

    def reference_edges(self):
        """50% times of the reference's rising edges, in order."""
        edges = []
        for cycle in range(self.cycles):
            shift = self.step if cycle >= self.step_cycle else 0.0
            edges.append(self.first_edge + cycle * self.period - shift)
        return edges


# DECK

def _pwl_reference(setup):
    # The 50% point is a breakpoint of its own, so the bridge sees the crossing on a time point.
    ramp = setup.edge / 0.8
    high = setup.vdd
    points = [(0.0, 0.0)]
    for rise in setup.reference_edges():
        fall = rise + 0.5 * setup.period
        for centre, start, end in ((rise, 0.0, high), (fall, high, 0.0)):
            points.append((centre - 0.5 * ramp, start))
            points.append((centre, 0.5 * high))
            points.append((centre + 0.5 * ramp, end))
    points = [p for p in points if p[0] <= setup.tstop]
    return " ".join(f"{t:.12e} {v:.6g}" for t, v in points)


def deck_text(setup, osdi, vcd, header=None):
    setup.validate()
    fvco = setup.fvco
    kp = setup.kp_ratio * setup.kv
    cbias = setup.gm_b / (2 * math.pi * setup.f_bias)
    vctrl0 = setup.vdd - setup.vc0 + setup.preset_offset

    # The oscillator's rising crossing sits one bridge delay before the
    # reference's, because the divider adds one more digital delay on fb.
    bridge = 1e-12
    phase0 = -(setup.first_edge - bridge) * fvco

    def start(pump):
        # share of the pump's current after pump_en, zero before its dead time
        if setup.start_at is None:
            return ""
        begin = setup.start_at + getattr(setup, f"start_delay{pump}")
        return (f"*(1-exp(-max(time-{begin:.12e},0)/"
                f"{getattr(setup, f'start_tau{pump}'):.6e}))")

    lines = ["westrim behavioural loop"]
    if header:
        lines.append(f".include {header}")
    else:
        lines += [f".param vdd={setup.vdd:g} rscale=1 cscale=1 cwire=0.15e-15", ".temp 25"]

    lines += [
        "",
        "* SUPPLY AND REFERENCE",
        "Vdd vdd 0 {vdd}",
        f"Vref refsrc 0 pwl({_pwl_reference(setup)})",
        f"Rref refsrc ref {setup.rsource:g}",
        f"Cref ref 0 {setup.cload:g}",
        "",
        "* PFD",
        f".model bridge_ref adc_bridge(in_low={0.5 * setup.vdd:g} in_high={0.5 * setup.vdd:g} "
        f"rise_delay={bridge:g} fall_delay={bridge:g})",
        f".model pfd_ff d_dff(clk_delay={setup.clk_delay:g} set_delay=1e-12 "
        f"reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)",
        "* The gate and the flip-flop's own 1 ps make up the reset delay.",
        f".model pfd_and d_and(rise_delay={setup.reset_delay - 1e-12:g} fall_delay=1e-12)",
        ".model pfd_high d_pullup",
        ".model pump_gate dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10e-12 t_fall=10e-12)",
        "Aref [ref] [refd] bridge_ref",
        "Ahigh high pfd_high",
        "Aup high refd NULL rstd upd upbd pfd_ff",
        "Adn high fbd NULL rstd dnd dnbd pfd_ff",
        "Arst [upd dnd] rstd pfd_and",
        "Agate [upd dnd] [upa dna] pump_gate",
        "",
        "* PUMPS",
        "* An asserted up sinks current from vctrl and vbp, which speeds the ring up.",
        f"Bcp1 vctrl 0 I={setup.icp1:g}*(v(upa)-{1 + setup.mismatch1:.6g}*v(dna)){start(1)}",
        f"Bcp2 vbp 0 I={setup.icp2:g}*(v(upa)-{1 + setup.mismatch2:.6g}*v(dna)){start(2)}",
        f"Ileak vctrl 0 {setup.leak:g}",
        "",
        "* LOOP CAPACITOR AND BIAS POLE",
        f"C1 vctrl vdd {{{setup.c1:g}*cscale}}",
        f"Gbias 0 vbp vctrl vbp {setup.gm_b:g}",
        f"Cbias vbp vdd {cbias:.6g}",
        "",
        "* OSCILLATOR",
        ".model ring_model westrim_osc",
        "Vb0 b0 0 0",
        "Vb1 b1 0 0",
        "Vb2 b2 0 0",
        "Nring vctrl vbp vdd 0 b0 b1 b2 op on qp qn ring_model",
        f"+ f0={fvco:.9g} vc0={setup.vc0:g} kv={setup.kv:.6g} kv2={setup.kv2:.6g} kp={kp:.6g}",
        f"+ vdd0={setup.vdd:g} push={setup.push:g} phase0={phase0:.9g}",
        # Only a stopping ring names ustop, so every other deck reads as before.
        *([f"+ ustop={setup.ustop:g}"] if setup.ustop > 0 else []),
        "Bclk clk 0 V=v(op)-v(on)",
        "",
        "* DIVIDER",
        f".model bridge_clk adc_bridge(in_low=0 in_high=0 rise_delay={bridge:g} fall_delay={bridge:g})",
        f".model divider d_fdiv(div_factor={setup.n} high_cycles={setup.n // 2} i_count=0 "
        f"rise_delay={bridge:g} fall_delay={bridge:g})",
        "Aclk [clk] [clkd] bridge_clk",
        "Adiv clkd fbd divider",
        "",
        f".ic v(vctrl)={vctrl0:.6g} v(vbp)={vctrl0:.6g}",
        ".options method=trap",
        f".tran 1e-12 {setup.tstop:.12e} 0 {setup.tmax:g}",
        "",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "run",
        "* echo prints five digits, so the shortfall is printed rather than the last time",
        f"let short_ps = ({setup.tstop:.12e} - time[length(time)-1])*1e12",
        "echo stop_short_ps $&short_ps",
        "let vctrl_end = v(vctrl)[length(time)-1]",
        "echo vctrl_final $&vctrl_end",
        *(["let vctrl_lo = vecmin(v(vctrl))", "echo vctrl_min $&vctrl_lo",
            "let vctrl_hi = vecmax(v(vctrl))", "echo vctrl_max $&vctrl_hi"]
          if setup.watch_ring else []),
        f"eprvcd refd fbd upd dnd{' clkd' if setup.watch_ring else ''} > {vcd}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# BUILD AND RUN

def build_osdi(target=OSDI):
    """Compile the oscillator when the .osdi is missing or older than its source."""
    target = Path(target)
    if target.is_file() and target.stat().st_mtime >= SOURCE.stat().st_mtime:
        return target
    target.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed:\n{result.stdout}{result.stderr}")
    return target


def _vcd_changes(path):
    """Value changes (time, value) of each signal in an ngspice eprvcd file, initial dump first."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no event dump")
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    scale = None
    codes = {}
    state = {}
    now = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0] in ("$date", "$version", "$enddefinitions", "$dumpvars", "$end"):
            continue
        if words[0] == "$timescale":
            text = "".join(words[1:-1])
            digits = text.rstrip("munpfs")
            if not digits or text[len(digits):] not in units:
                raise ModelError(f"{path}:{number}: timescale {text!r}")
            scale = float(digits) * units[text[len(digits):]]
        elif words[0] == "$var":
            if len(words) != 6:
                raise ModelError(f"{path}:{number}: {line.strip()!r}")
            codes[words[3]] = words[4]
            state[words[4]] = []
        elif line.startswith("#"):
            if scale is None or not line[1:].isdigit():
                raise ModelError(f"{path}:{number}: time {line.strip()!r}")
            now = int(line[1:]) * scale
        elif line[0] in "01xzXZ" and line[1:] in codes:
            state[codes[line[1:]]].append((now, line[0]))
        else:
            raise ModelError(f"{path}:{number}: unread line {line.strip()!r}")
    if scale is None or not codes:
        raise ModelError(f"{path}: no timescale or no signals")
    return state


def read_vcd_edges(path):
    """Rising and falling times of each signal, as {name: (rises, falls)}.

    A rise is a change to 1 from 0 and a fall one to 0 from 1, timed after the
    dump of initial values.
    """
    edges = {}
    for name, changes in _vcd_changes(path).items():
        pairs = list(zip(changes[1:], changes[:-1]))
        edges[name] = tuple([time for (time, value), (_, last) in pairs
                             if value == new and last == old and time is not None]
                            for new, old in (("1", "0"), ("0", "1")))
    return edges


def read_vcd(path):
    """Rising-edge times of each signal in an ngspice eprvcd file."""
    return {name: rises for name, (rises, _) in read_vcd_edges(path).items()}


def run(setup, folder, header=None, osdi=None):
    """Run the closed loop in ngspice; returns reference and fb rising edges and the run's figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(osdi) if osdi else build_osdi()
    deck = folder / "loop_model.sp"
    vcd = folder / "loop_model.vcd"
    log = folder / "loop_model.log"
    if vcd.exists():
        vcd.unlink()
    deck.write_text(deck_text(setup, osdi.resolve(), vcd.name, header))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(result.stdout + result.stderr)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # run checks
    if result.returncode != 0:
        raise ModelError(f"ngspice exit {result.returncode}, see {log}")
    printed = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("stop_short_ps", "vctrl_final", "vctrl_min",
                                            "vctrl_max"):
            printed[words[0]] = float(words[1])
    short = printed.get("stop_short_ps")
    if short is None or short > 1e-3:
        raise ModelError(f"run stopped {short} ps before {setup.tstop} s, see {log}")

    edges = read_vcd(vcd)
    # A stopping ring gives fewer fb edges, which its case judges itself.
    for name in ("refd",) if setup.watch_ring else ("refd", "fbd"):
        if len(edges.get(name, [])) < setup.cycles - 1:
            raise ModelError(f"{name}: {len(edges.get(name, []))} rising edges in {setup.cycles} cycles")
    out = {"ref": edges["refd"], "fb": edges.get("fbd", []),
           "vctrl_final": printed.get("vctrl_final"),
           "cpu_s": cpu, "log": log}
    if setup.watch_ring:
        for name in ("vctrl_min", "vctrl_max"):
            if name not in printed:
                raise ModelError(f"{name} not printed, see {log}")
            out[name] = printed[name]
        for name in ("fbd", "clkd"):
            if name not in edges:
                raise ModelError(f"no {name} in {vcd}")
        out["ring"] = edges["clkd"]
    return out


# FITTED LOOP

def setup_from_fit(fit, n, icp1_code, icp2_code, **changes):
    """Loop setup at a corner fit, N and pump codes; the deck runs without device models."""
    item = fit.ratio(n)
    icp1_up, icp1_dn = icp1_code * item.icp1_up, icp1_code * item.icp1_dn
    icp2_up, icp2_dn = icp2_code * item.icp2_up, icp2_code * item.icp2_dn
    # The pump's own PFD reset pulse takes both currents, so only their difference acts.
    # Pushing acts only where a deck moves its supply; a fit without it cannot run one.
    try:
        push = item.pushing()
    except ValueError as err:
        raise ModelError(str(err)) from None
    values = dict(fref=fit.fref, n=n, vc0=item.vc_lock, kv=item.kv, kv2=item.kv2,
                  kp_ratio=item.kp / item.kv, push=push, icp1=icp1_up, icp2=icp2_up,
                  mismatch1=icp1_dn / icp1_up - 1, mismatch2=icp2_dn / icp2_up - 1,
                  c1=fit.c1, gm_b=item.gm_b, f_bias=item.f_bias, vdd=fit.vdd,
                  tmax=min(1e-12, 0.02 / (n * fit.fref)))
    values.update(changes)
    return LoopSetup(**values)


def fitted_step(fit, folder, n=16, icp1_code=None, icp2_code=None, step=50e-12, cycles=30,
                lead=10, osdi=None, **changes):
    """Per-cycle phase error (s, fb minus reference) of the model deck after a reference step.

    The loop runs lead cycles in lock before the reference edges move earlier by
    step; the first returned error is the first stepped edge. Codes default to
    the register reset values. With pump_start=True the pumps start at the first
    stepped edge with the fit's measured rise, and are off before it.
    """
    icp1_code = codes.icp1_code(n) if icp1_code is None else icp1_code
    icp2_code = codes.ICP2_NOMINAL if icp2_code is None else icp2_code
    if changes.pop("pump_start", False):
        # pump_en rises at the first stepped edge, as at the first compared edge after wake
        rise = fit.pump_start
        if rise is None:
            raise ModelError(f"no pump start measured for corner {fit.corner}")
        probe = setup_from_fit(fit, n, icp1_code, icp2_code, step=step, step_cycle=lead,
                               cycles=lead + cycles, **changes)
        changes.update(start_at=probe.reference_edges()[lead],
                       start_delay1=rise["icp1"]["delay"], start_tau1=rise["icp1"]["tau"],
                       start_delay2=rise["icp2"]["delay"], start_tau2=rise["icp2"]["tau"])
    setup = setup_from_fit(fit, n, icp1_code, icp2_code, step=step, step_cycle=lead,
                           cycles=lead + cycles, **changes)
    out = run(setup, folder, osdi=osdi)
    ref = np.asarray(out["ref"][:setup.cycles])
    fb = np.asarray(out["fb"])
    half = 0.5 * setup.period
    errors = []
    for cycle, time in enumerate(ref):
        near = fb[np.abs(fb - time) < half]
        if near.size != 1:
            raise ModelError(f"reference cycle {cycle}: {near.size} fb edges")
        errors.append(near[0] - time)
    errors = np.array(errors)
    return {"errors": errors[lead:], "lead_errors": errors[:lead], "ref": ref[lead:],
            "cpu_s": out["cpu_s"], "setup": setup, "log": out["log"]}
