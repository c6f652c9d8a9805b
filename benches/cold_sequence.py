import argparse
import json
import math
import re
import resource
import subprocess
import sys
import textwrap
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np
from scipy.special import erfinv

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop_model  # noqa: E402
from model.fit import CornerFit  # noqa: E402

COSIM = ROOT / "build" / "cosim" / "westrim_ctrl_cosim.so"
OUTPUTS_H = ROOT / "build" / "cosim" / "_obj_dir" / "outputs.h"
FITS = ROOT / "model" / "fits"
SAMPLER = ROOT / "benches" / "cold_sampler.va"

TREF = 4e-9
FIRST_EDGE = 2e-9               # 50 % time of the first reference edge at the source
MONITOR_Z = math.sqrt(2) * erfinv(1 - 2 * 200 / 4096)


class ColdStartError(RuntimeError):
    """A cold start that did not run or cannot be read; never plot it as a result."""


# PFD RESET
# From fb's digital edge to up falling, with fb lagging, in the deck's PFD models: 10 ps of
# clock delay, 1 ps rise, 29 ps of reset gate, 1 ps of OR and 2 ps of reset (a short ngspice
# run of those models alone). lock_det's flag delays are the fitted window plus this time.
PFD_RESET = 43e-12
# Flag delay of the rehearsal runs, made before the fit held lock_det's window.
REHEARSAL_FLAG_DELAY = 50e-12


@dataclass(frozen=True)
class ColdSetup:
    corner: str = "tt"
    n: int = 16                 # SEL keeps its reset value
    cycles: int = 185_000       # bound of the run, through the first calibration
    # No edge waits for a time point: each fb edge bounds the step to land 0.25 ps after it,
    # the reference and the monitor ramp are breakpoints, and each delayed monitor edge is read
    # back to its crossing by the sampler. The step only follows vbp's bias pole in between.
    tmax: float = 200e-12
    seed: int = 7
    jitter_ps: float = 3.0      # output edge against the reference, rms
    reset_cycles: int = 5
    write_cycle: int = 10       # MON_N = 1, so the monitor counts N = 1024

    # FRONT END
    # Linear lines through code 0 and code 127 of the monitor_fe bench at tt on commit 0d6f3a9
    # (transistors, 256.8 CPU s): zero delays and average steps. The comparator offsets are
    # stand-ins of about a third of that run's 3.64 ps at 3 sigma, one of each sign.
    coarse_zero_ps: float = 242.3
    coarse_step_ps: float = 10.51
    fine_zero_ps: float = 33.4
    fine_step_ps: float = 0.584
    offset_top_ps: float = 1.0
    offset_bot_ps: float = -1.5

    # HOLD AND LOCK DETECTOR
    preset_u: float = 0.375     # vdd - vctrl at the preset tap
    preset_tau: float = 30e-9
    # Pushing and lock_det's window from the corner's fit; False runs a rehearsal with no
    # pushing and the old flag delay, and says so in every figure.
    fitted: bool = True

    # SUPPLY
    # Steps of vdd as (time in s, scale of the fitted vdd), each with a 1 ns edge.
    supply_steps: tuple = ()
    supply_edge: float = 1e-9

    @property
    def tstop(self):
        return FIRST_EDGE + self.cycles * TREF

    def sigma_ps(self, estimate):
        """Monitor estimate (fine codes, 8 fractional bits) as rms jitter in ps."""
        return estimate / 256.0 * self.fine_step_ps / (2.0 * MONITOR_Z)


def supply_source(vdd, setup):
    """Vdd's value or PWL from the setup's steps."""
    if not setup.supply_steps:
        return "{vdd}"
    points, level, last = [(0.0, vdd)], vdd, 0.0
    for when, scale in setup.supply_steps:
        if when <= last + setup.supply_edge or not 0.5 < scale < 1.5:
            raise ColdStartError(f"supply step {scale} at {when} s out of order or range")
        points += [(when, level), (when + setup.supply_edge, vdd * scale)]
        level, last = vdd * scale, when + setup.supply_edge
    return "pwl(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + ")"


def supply_fit(fit, setup):
    """Pushing of the N ratio and the late and early flag delays of lock_det."""
    if not setup.fitted:
        return 0.0, REHEARSAL_FLAG_DELAY, REHEARSAL_FLAG_DELAY
    try:
        push = fit.ratio(setup.n).pushing()
        lag, lead = fit.window()
    except (AttributeError, ValueError) as error:
        raise ColdStartError(f"the {setup.corner} fit holds no pushing or lock_det window: "
                             f"{error}") from None
    return push, lag + PFD_RESET, lead + PFD_RESET


# BAND LAW

def band_step(fit):
    """Added period per band code, fraction of band 0, least squares over the fitted ratios.

    The oscillator divides a band-0 law by 1 + bstep x band. The N = 16 fit gives that law in its
    own band, and each ratio fitted in another band gives one point: its band and its lock
    frequency against the N = 16 law at the same control.
    """
    base = fit.ratio(16)
    xs, ys = [], []
    for item in fit.ratios:
        if item.band == base.band:
            continue
        du = item.vc_lock - base.vc_lock
        f_base = base.f_lock + base.kv * du + base.kv2 * du * du
        ratio = item.f_lock / f_base
        # ratio x (1 + s x band) = 1 + s x base band, linear in s
        xs.append(base.band - ratio * item.band)
        ys.append(ratio - 1.0)
    if not xs:
        raise ColdStartError(f"no fitted ratio outside band {base.band}")
    xs, ys = np.array(xs, float), np.array(ys, float)
    step = float(np.dot(xs, ys) / np.dot(xs, xs))
    if not 0.0 < step < 1.0:
        raise ColdStartError(f"band step {step} out of range")
    return step


def band0_law(fit):
    """The N = 16 fit's law taken to band 0: (f0, kv, kv2, kp) at its lock control."""
    base = fit.ratio(16)
    scale = 1.0 + band_step(fit) * base.band
    return base.f_lock * scale, base.kv * scale, base.kv2 * scale, base.kp * scale


# COSIM PORTS

VECTORS = {
    "out_o": ([f"rdata{i}" for i in range(7, -1, -1)] + ["locked", "band2", "band1", "band0",
              "sel1", "sel0"] + [f"icp1_{i}" for i in range(5, -1, -1)]
              + [f"icp2_{i}" for i in range(5, -1, -1)]
              + ["run", "pump_en", "hold_en", "preset", "div_rst", "pfd_rst"]),
    "line_o": ([f"cc{i}" for i in range(6, -1, -1)] + [f"ft{i}" for i in range(6, -1, -1)]
               + [f"fb{i}" for i in range(6, -1, -1)]),
    "estimate_o": [f"est{i}" for i in range(15, -1, -1)],
    "state_o": [f"st{i}" for i in range(3, -1, -1)],
}

# clk, rst_n, standby, reg_we, reg_addr, reg_wdata = 0x01, fb, early, late, hits. The address is
# 0x06 (MON_N) for the write, then 0x10, so that reg_rdata shows STATUS.
INPUTS = (["refd", "rstn", "lo", "we", "status", "lo", "write", "write", "lo"] + ["lo"] * 7
          + ["hi", "fbd", "early", "late", "hit_top", "hit_bot"])


def output_names(outputs_h=OUTPUTS_H):
    """d_cosim output bits in index order, from the vectors' order in the generated outputs.h."""
    path = Path(outputs_h)
    if not path.is_file():
        raise ColdStartError(f"{path} missing; run `make cosim`")
    names, seen = [], set()
    for text in path.read_text().splitlines():
        m = re.match(r"VL_DATA\(\d*,(\w+),(\d+),(\d+)\)$", text.strip())
        if not m:
            continue
        port, msb, lsb = m.group(1), int(m.group(2)), int(m.group(3))
        if port not in VECTORS or len(VECTORS[port]) != msb - lsb + 1 or port in seen:
            raise ColdStartError(f"{path}: port {port}[{msb}:{lsb}] does not match the wrapper")
        seen.add(port)
        names += VECTORS[port]
    if seen != set(VECTORS):
        raise ColdStartError(f"{path}: vectors {sorted(seen)}, expected {sorted(VECTORS)}")
    return names


# DECK

def _summer(node, prefix, bits, unit):
    # Linear sum of code bits on a 1 ohm load; a B-source over many nodes costs far more a step.
    lines = [f"R{node} {node} 0 1"]
    for i in range(bits):
        lines.append(f"G{node}{i} 0 {node} {prefix}{i} 0 {unit * (1 << i):.6g}")
    return lines


def _line(setup, node, fine, offset):
    # Delay in ramp volts (1 V a ns): codes, zero delays, offset and the jitter.
    zero = (setup.coarse_zero_ps + setup.fine_zero_ps + offset) * 1e-3
    return (_summer(node, "c", 7, setup.coarse_step_ps * 1e-3)
            + [f"G{node}f{i} 0 {node} {fine}{i} 0 {setup.fine_step_ps * 1e-3 * (1 << i):.6g}"
               for i in range(7)]
            + [f"I{node} 0 {node} {zero:.6g}", f"G{node}j 0 {node} jit 0 1"])


def _write_pulse(vdd, setup):
    # reg_we from the falling reference edge before the write edge to the one after it.
    start = FIRST_EDGE + (setup.write_cycle - 0.5) * TREF
    return (f"pwl(0 0 {start:.6e} 0 {start + 20e-12:.6e} {vdd:g} {start + TREF:.6e} {vdd:g} "
            f"{start + TREF + 20e-12:.6e} 0)")


def _bits(prefix, count):
    return " ".join(f"{prefix}{i}" for i in range(count))


PLOTTED = (["rstn", "refd", "fbd", "locked", "band2", "band1", "band0", "preset", "pump_en"]
           + [f"icp2_{i}" for i in range(6)] + [f"est{i}" for i in range(16)]
           + [f"st{i}" for i in range(4)] + [f"cc{i}" for i in range(7)]
           + [f"ft{i}" for i in range(7)] + [f"fb{i}" for i in range(7)]
           + [f"rdata{i}" for i in range(6)] + ["hit_top", "hit_bot"])


def deck_text(setup, fit, osdi, sampler, cosim, names, vcd):
    if setup.n != 16:
        raise ColdStartError("the deck writes no SEL, so N stays at 16")
    base = fit.ratio(16)
    ratio = fit.ratio(setup.n)
    f0, kv, kv2, kp = band0_law(fit)
    push, late_delay, early_delay = supply_fit(fit, setup)
    vdd = fit.vdd
    fvco = setup.n * fit.fref
    cbias = ratio.gm_b / (2 * math.pi * ratio.f_bias)
    gpre = fit.c1 / setup.preset_tau
    release = FIRST_EDGE + (setup.reset_cycles - 0.5) * TREF
    status_at = FIRST_EDGE + (setup.write_cycle + 1.5) * TREF
    # The reference rises in 1 ps between two breakpoints, so its digital edge is never late.
    half = 0.5e-12

    lines = [
        "westrim cold start, behavioural loop with the control logic",
        f".param vdd={vdd:g}",
        f".options seed={setup.seed} interp method=trap",
        "",
        "* SUPPLY AND REFERENCE",
        "* One pulse source: breakpoints of two sources that nearly coincide stall the time step",
        "* once the time's last bit passes about 3e-21 s (after 15.26 us).",
        f"Vdd vdd 0 {supply_source(vdd, setup)}",
        f"Vref ref 0 pulse(0 {vdd:g} {FIRST_EDGE - half:.6e} {2 * half:.4e} {2 * half:.4e} "
        f"{TREF / 2 - 2 * half:.6e} {TREF:.6e})",
        "",
        "* RESET AND REGISTER WRITE",
        f"Vrst rstsrc 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {vdd:g})",
        f"Vwe wesrc 0 {_write_pulse(vdd, setup)}",
        f"Vaddr addrsrc 0 pwl(0 0 {status_at:.6e} 0 {status_at + 20e-12:.6e} {vdd:g})",
        "",
        "* BRIDGES",
        f".model bridge_in adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 "
        "fall_delay=1e-12)",
        "* Data to the comparator flops passes ahead of a delayed edge seen at the same step.",
        "* XSPICE raises every delay under 1 ps to 1 ps.",
        ".model bridge_fast adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)",
        ".model bridge_line adc_bridge(in_low=0 in_high=0 rise_delay=2e-12 fall_delay=2e-12)",
        ".model bridge_code dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1e-12 t_fall=1e-12)",
        f".model bridge_band dac_bridge(out_low=0 out_high={vdd:g} out_undef=0 t_rise=10e-12 "
        "t_fall=10e-12)",
        "Ain [ref rstsrc wesrc addrsrc] [refd rstn we status] bridge_in",
        "Aaddr status write gate_inv",
        ".model tie_low d_pulldown",
        ".model tie_high d_pullup",
        "Alo lo tie_low",
        "Ahi hi tie_high",
        "",
        "* CONTROL LOGIC",
        "* The output delay is longer than the largest step, so d_cosim never cuts a step short to",
        "* place an output; those cuts stalled the run near 15.26 us in ulp-sized steps.",
        f".model ctrl d_cosim(simulation=\"{cosim}\" delay={2.5 * setup.tmax:g})",
        f"Actrl [{' '.join(INPUTS)}] [{' '.join(names)}] ctrl",
        "",
        "* PFD",
        ".model pfd_ff d_dff(clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 "
        "rise_delay=1e-12 fall_delay=1e-12)",
        "* The gate and the flip-flop's own 1 ps make up a 30 ps reset delay.",
        ".model pfd_and d_and(rise_delay=29e-12 fall_delay=1e-12)",
        ".model gate_or d_or(rise_delay=1e-12 fall_delay=1e-12)",
        ".model gate_and d_and(rise_delay=1e-12 fall_delay=1e-12)",
        ".model gate_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        "Aup hi refd NULL rstall upd NULL pfd_ff",
        "Adn hi fbd NULL rstall dnd NULL pfd_ff",
        "Apair [upd dnd] rstpair pfd_and",
        "Arst [rstpair pfd_rst] rstall gate_or",
        "",
        "* PUMPS",
        "* An asserted up sinks current from vctrl and vbp, which speeds the ring up.",
        ".model pump_gate dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=10e-12 t_fall=10e-12)",
        "Agate [upd dnd pump_en preset] [upa dna pen pre] pump_gate",
        f"Acode [{_bits('icp1_', 6)} {_bits('icp2_', 6)}] [{_bits('i1_', 6)} {_bits('i2_', 6)}] "
        "bridge_code",
        *_summer("icode1", "i1_", 6, 1.0),
        *_summer("icode2", "i2_", 6, 1.0),
        f"Bcp1 vctrl 0 I=v(pen)*{ratio.icp1_up:.6g}*v(icode1)"
        f"*(v(upa)-{ratio.icp1_dn / ratio.icp1_up:.6g}*v(dna))",
        f"Bcp2 vbp 0 I=v(pen)*{ratio.icp2_up:.6g}*v(icode2)"
        f"*(v(upa)-{ratio.icp2_dn / ratio.icp2_up:.6g}*v(dna))",
        "",
        "* LOOP CAPACITOR, PRESET AND BIAS POLE",
        f"C1 vctrl vdd {fit.c1:g}",
        f"Bpre vctrl 0 I=v(pre)*{gpre:.6g}*(v(vctrl)-({vdd - setup.preset_u:g}))",
        f"Gbias 0 vbp vctrl vbp {ratio.gm_b:.6g}",
        f"Cbias vbp vdd {cbias:.6g}",
        "",
        "* OSCILLATOR AND DIVIDER",
        "* Band-0 law of the N = 16 fit, vbp on vctrl as the bias pole holds it at DC, so no",
        "* offset; each band code adds bstep of the band-0 period. The",
        "* divider counts ring cycles in the model's phase while run is high and div_rst low, and",
        "* holds its count otherwise; fb rises each N counted cycles.",
        "Aband [band0 band1 band2] [b0 b1 b2] bridge_band",
        "Adivrst div_rst div_run gate_inv",
        "Adivgate [run div_run] div_on gate_and",
        "Adiven [div_on] [div_en] bridge_band",
        ".model ring_model westrim_osc_div",
        "Nring vctrl vbp vdd 0 b0 b1 b2 div_en ps pc fb ring_model",
        f"+ f0={f0:.9g} vc0={base.vc_lock:.6g} kv={kv:.6g} kv2={kv2:.6g} "
        f"kp={kp:.6g} vdd0={vdd:g} push={push:.6g} "
        f"bstep={band_step(fit):.6g} phase0=0 ndiv={setup.n}",
        "Afb [fb] [fbd] bridge_in",
        "",
        "* LOCK DETECTOR",
        "* Each flag delay is the fitted window on its side plus the PFD's reset time.",
        f".model late_delay d_buffer(rise_delay={late_delay:.6g} fall_delay={late_delay:.6g})",
        f".model early_delay d_buffer(rise_delay={early_delay:.6g} fall_delay={early_delay:.6g})",
        ".model flag_ff d_dff(clk_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)",
        "Arefdl refd refdl late_delay",
        "Afbdl fbd fbdl early_delay",
        "Alate upd refdl NULL NULL late NULL flag_ff",
        "Aearly dnd fbdl NULL NULL early NULL flag_ff",
        "",
        "* MONITOR FRONT END",
        "* A 1 V/ns ramp from each reference edge crosses the line delay plus the seeded edge",
        "* jitter (1 mV a ps), which gives each delayed edge. The ramp tops out at 1.8 ns, so that",
        "* its corners keep clear of the reference's breakpoints.",
        f"Vramp ramp 0 pulse(0 1.8 {FIRST_EDGE:.6e} 1.8e-9 10e-12 1e-12 {TREF:.6e})",
        f"Vjit jit 0 dc 0 trrandom(2 {TREF:.6e} {FIRST_EDGE + 2.5e-9:.6e} "
        f"{setup.jitter_ps * 1e-3:g} 0)",
        f"Aline [{_bits('cc', 7)} {_bits('ft', 7)} {_bits('fb', 7)}] "
        f"[{_bits('c', 7)} {_bits('t', 7)} {_bits('u', 7)}] bridge_code",
        *_line(setup, "lt", "t", setup.offset_top_ps),
        *_line(setup, "lb", "u", setup.offset_bot_ps),
        "Ect ct 0 ramp lt 1",
        "Ecb cb 0 ramp lb 1",
        "Adly [ct cb] [dtop dbot] bridge_line",
        "* A delayed edge is seen at the first time point after its crossing, up to a step late,",
        "* so the data is the output level taken back to the crossing through the phase.",
        f".model sampler westrim_sampler fvco={fvco:.9g}",
        "Nsample_top ps pc ct datatop sampler",
        "Nsample_bot ps pc cb databot sampler",
        "Adata [datatop databot] [dtopd dbotd] bridge_fast",
        "* edge_cmp as westrim_core wires it: latch, then two stages on the same delayed edge.",
        ".model cmp_ff d_dff(clk_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)",
        "Atop1 dtopd dtop NULL NULL top1 NULL cmp_ff",
        "Atop2 top1 dtop NULL NULL top2 NULL cmp_ff",
        "Atop3 top2 dtop NULL NULL hit_top NULL cmp_ff",
        "Abot1 dbotd dbot NULL NULL bot1 NULL cmp_ff",
        "Abot2 bot1 dbot NULL NULL bot2 NULL cmp_ff",
        "Abot3 bot2 dbot NULL NULL hit_bot NULL cmp_ff",
        "",
        f".ic v(vctrl)={vdd:g} v(vbp)={vdd:g}",
        f".tran 20e-9 {setup.tstop:.9e} 0 {setup.tmax:g}",
        "",
        ".control",
        f"pre_osdi {osdi}",
        f"pre_osdi {sampler}",
        "set num_threads=1",
        f"esave {' '.join(PLOTTED)}",
        "save v(vctrl) v(vdd)",
        "run",
        "rusage traniter tranpoints",
        f"let short_ps = ({setup.tstop:.9e} - time[length(time)-1])*1e12",
        "echo stop_short_ps $&short_ps",
        "wrdata vctrl.dat v(vctrl) v(vdd)",
        f"eprvcd {' '.join(PLOTTED)} > {vcd}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# EVENT DUMP

def read_changes(path):
    """Value changes of each 1-bit signal of an eprvcd file: {name: [(time, 0 or 1)]}."""
    path = Path(path)
    if not path.is_file():
        raise ColdStartError(f"{path}: no event dump")
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    scale, now = None, 0.0
    codes, changes = {}, {}
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        words = text.split()
        if not words or words[0] in ("$date", "$version", "$enddefinitions", "$dumpvars", "$end",
                                     "$scope", "$upscope"):
            continue
        if words[0] == "$timescale":
            value = "".join(words[1:-1])
            digits = value.rstrip("munpfs")
            if not digits or value[len(digits):] not in units:
                raise ColdStartError(f"{path}:{number}: timescale {value!r}")
            scale = float(digits) * units[value[len(digits):]]
        elif words[0] == "$var":
            if len(words) != 6:
                raise ColdStartError(f"{path}:{number}: {text.strip()!r}")
            codes[words[3]] = words[4]
            changes[words[4]] = []
        elif text.startswith("#"):
            if scale is None or not text[1:].isdigit():
                raise ColdStartError(f"{path}:{number}: time {text.strip()!r}")
            now = int(text[1:]) * scale
        elif text[0] in "01xzXZ" and text[1:] in codes:
            # Initial values come before the first time stamp; x and z read as 0.
            changes[codes[text[1:]]].append((now, int(text[0] == "1")))
        else:
            raise ColdStartError(f"{path}:{number}: unread line {text.strip()!r}")
    if scale is None or not codes:
        raise ColdStartError(f"{path}: no timescale or no signals")
    return changes


def bus(changes, names):
    """Step waveform (times, values) of a bus from its bit names, most significant first."""
    for name in names:
        if not changes.get(name):
            raise ColdStartError(f"signal {name} missing from the event dump")
    times = np.array(sorted({t for name in names for t, _ in changes[name]}))
    values = np.zeros(len(times), dtype=int)
    for name in names:
        when = np.array([t for t, _ in changes[name]])
        level = np.array([v for _, v in changes[name]])
        index = np.searchsorted(when, times, side="right") - 1
        values = 2 * values + np.where(index >= 0, level[np.maximum(index, 0)], 0)
    return times, values


def value_at(times, values, t):
    index = int(np.searchsorted(times, t, side="right")) - 1
    return values[max(index, 0)]


# RUN

def build_sampler(target):
    target = Path(target)
    result = subprocess.run(["openvaf", str(SAMPLER), "-o", str(target)], capture_output=True,
                            text=True)
    if result.returncode != 0 or not target.is_file():
        raise ColdStartError(f"openvaf failed on {SAMPLER}:\n{result.stdout}{result.stderr}")
    return target


def run(setup, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not COSIM.is_file():
        raise ColdStartError(f"{COSIM} missing; run `make cosim`")
    names = output_names()
    fit = CornerFit.load(FITS / f"{setup.corner}.json")
    osdi = loop_model.build_osdi()
    sampler = build_sampler(folder / "sampler.osdi")
    deck = folder / "cold_start.sp"
    vcd = folder / "cold_start.vcd"
    for old in (vcd, folder / "vctrl.dat"):
        if old.exists():
            old.unlink()
    deck.write_text(deck_text(setup, fit, osdi.resolve(), sampler.resolve(), COSIM.resolve(),
                              names, vcd.name))
    (folder / "setup.json").write_text(json.dumps(asdict(setup), indent=1) + "\n")

    # The log is written as the run goes, so a long run can be followed.
    log = folder / "cold_start.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise ColdStartError(f"ngspice exit {result.returncode}, see {log}")
    text = log.read_text(errors="replace")
    if "time is behind vtime" in text:
        raise ColdStartError(f"d_cosim lost step with the analog time, see {log}")
    short = None
    for text in text.splitlines():
        words = text.split()
        if len(words) == 2 and words[0] == "stop_short_ps":
            short = float(words[1])
    if short is None or short > 1.0:
        raise ColdStartError(f"run stopped {short} ps before {setup.tstop} s, see {log}")
    (folder / "cpu_s.txt").write_text(f"{cpu:.1f}\n")
    return read_run(folder)


def read_run(folder):
    folder = Path(folder)
    data = folder / "vctrl.dat"
    if not data.is_file():
        raise ColdStartError(f"{data} missing")
    table = np.loadtxt(data, ndmin=2)
    if table.shape[1] < 2 or len(table) < 10:
        raise ColdStartError(f"{data}: {table.shape} is no vctrl trace")
    changes = read_changes(folder / "cold_start.vcd")
    cpu = folder / "cpu_s.txt"
    out = {"time": table[:, 0], "vctrl": table[:, 1],
           "vdd": table[:, 3] if table.shape[1] >= 4 else None,
           "cpu_s": float(cpu.read_text()) if cpu.is_file() else float("nan")}
    out.update(read_signals(changes))
    return out


def read_signals(changes):
    """Buses and edges of the event dump that the events, the supply check and the plot read."""
    out = {"locked": bus(changes, ["locked"]),
           "band": bus(changes, ["band2", "band1", "band0"]),
           "icp2": bus(changes, [f"icp2_{i}" for i in range(5, -1, -1)]),
           "estimate": bus(changes, [f"est{i}" for i in range(15, -1, -1)]),
           "state": bus(changes, [f"st{i}" for i in range(3, -1, -1)]),
           "coarse": bus(changes, [f"cc{i}" for i in range(6, -1, -1)]),
           "fine_top": bus(changes, [f"ft{i}" for i in range(6, -1, -1)]),
           "fine_bot": bus(changes, [f"fb{i}" for i in range(6, -1, -1)]),
           "searching": bus(changes, ["rdata5"]),
           "monitor_fail": bus(changes, ["rdata2"]),
           "trim_done": bus(changes, ["rdata4"]),
           "release": rises(changes, "rstn")}
    if changes.get("refd") and changes.get("fbd"):
        out["phase"] = phase_errors(rises(changes, "refd"), rises(changes, "fbd"))
    return out


def rises(changes, name):
    """Times at which a 1-bit signal rises."""
    if not changes.get(name):
        raise ColdStartError(f"signal {name} missing from the event dump")
    values = [(t, v) for t, v in changes[name]]
    return np.array([t for (t, v), (_, before) in zip(values[1:], values[:-1])
                     if v == 1 and before == 0])


def phase_errors(ref, fb):
    """(reference edges, fb edge less reference edge) for each reference edge with an fb edge
    within half a reference period; positive where fb lags."""
    ref, fb = np.asarray(ref, float), np.asarray(fb, float)
    if ref.size == 0 or fb.size == 0:
        raise ColdStartError("no reference or fb edge in the event dump")
    index = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1) if fb.size > 1 else np.zeros(
        ref.size, int)
    before, after = fb[np.maximum(index - 1, 0)], fb[index]
    nearest = np.where(np.abs(before - ref) <= np.abs(after - ref), before, after)
    error = nearest - ref
    keep = np.abs(error) < 0.5 * TREF
    return ref[keep], error[keep]


# EVENTS

STATE_SEARCH = 2                # STATE register: band search


def first_after(times, values, start, test):
    """First change time at or after start whose value passes test; None if none."""
    for when, value in zip(times, values):
        if when >= start and test(value):
            return float(when)
    return None


def events(out):
    """Time of each step of the cold sequence in s; None where the run did not reach it."""
    marks = dict.fromkeys(("reset_release", "search_start", "search_end", "lock",
                           "calibration_start", "first_estimate", "trim_step"))
    if out["release"].size:
        marks["reset_release"] = float(out["release"][0])
    else:
        return marks
    t_state, state = out["state"]
    marks["search_start"] = first_after(t_state, state, marks["reset_release"],
                                        lambda v: v == STATE_SEARCH)
    if marks["search_start"] is not None:
        marks["search_end"] = first_after(t_state, state, marks["search_start"],
                                          lambda v: v != STATE_SEARCH)
    t_locked, locked = out["locked"]
    marks["lock"] = first_after(t_locked, locked, marks["reset_release"], lambda v: v == 1)
    if marks["lock"] is None:
        return marks
    # The calibration starts with the monitor's first coarse move after lock.
    t_coarse, coarse = out["coarse"]
    start = value_at(t_coarse, coarse, marks["lock"])
    marks["calibration_start"] = first_after(t_coarse, coarse, marks["lock"],
                                             lambda v: v != start)
    t_est, est = out["estimate"]
    marks["first_estimate"] = first_after(t_est, est, marks["lock"], lambda v: v != est[0])
    if marks["first_estimate"] is not None:
        t_icp2, icp2 = out["icp2"]
        code = value_at(t_icp2, icp2, marks["first_estimate"])
        marks["trim_step"] = first_after(t_icp2, icp2, marks["first_estimate"],
                                         lambda v: v != code)
    return marks


def milestones(out, setup):
    """Event times in us and the codes and figures beside them."""
    times = events(out)
    marks = {f"{name}_us": (None if when is None else when * 1e6) for name, when in times.items()}
    t_locked, locked = out["locked"]
    t_band, band = out["band"]
    t_est, est = out["estimate"]
    t_icp2, icp2 = out["icp2"]
    lock = marks["lock_us"]
    first = marks["first_estimate_us"]
    marks.update({
        "lock_band": int(value_at(t_band, band, times["lock"])) if lock else None,
        "lock_losses": int(np.sum((locked[1:] == 0) & (locked[:-1] == 1))),
        "first_estimate_ps": (setup.sigma_ps(float(value_at(t_est, est, times["first_estimate"])))
                              if first else None),
        "final_estimate_ps": setup.sigma_ps(float(est[-1])),
        "icp2_at_trim": (int(value_at(t_icp2, icp2, times["trim_step"]))
                         if times["trim_step"] else None),
        "icp2_final": int(icp2[-1]),
        "monitor_fail": int(out["monitor_fail"][1][-1]),
        "coarse_final": int(out["coarse"][1][-1]),
        "end_us": setup.tstop * 1e6,
    })
    if "phase" in out and lock:
        t, error = out["phase"]
        late = t > times["lock"]
        if np.any(late):
            marks["locked_error_rms_ps"] = float(np.sqrt(np.mean(error[late] ** 2)) * 1e12)
            marks["locked_error_peak_ps"] = float(np.max(np.abs(error[late])) * 1e12)
    return marks


# SUPPLY STEP

RELOCK_LIMIT = 1e-6             # lock regained within this after each step


def supply_response(out, steps, end):
    """For each supply step time, whether lock was lost and when regained, the peak phase
    error until the next step, and any band search or band change after the first lock.

    Returns one dict a step: step_us, lost, relock_ns (0 where lock held), peak_error_ps,
    searches and band_changes (counted from the first lock to the run's end, the same for
    every step), and met."""
    t_locked, locked = out["locked"]
    lock = first_after(t_locked, locked, 0.0, lambda v: v == 1)
    if lock is None:
        raise ColdStartError("the loop never locked, so no supply step can be judged")
    if not steps or any(when <= lock for when in steps) or list(steps) != sorted(steps):
        raise ColdStartError(f"supply steps {steps} must follow the first lock at {lock:.3e} s")
    t_state, state = out["state"]
    t_search, search = out["searching"]
    t_band, band = out["band"]
    searches = (int(np.sum((t_state > lock) & (state == STATE_SEARCH)))
                + int(np.sum((t_search > lock) & (search == 1))))
    band_changes = int(np.sum(t_band > lock))
    if "phase" not in out:
        raise ColdStartError("no reference and fb edges in the event dump")
    t_err, error = out["phase"]
    rows = []
    bounds = list(steps) + [end]
    for when, until in zip(bounds[:-1], bounds[1:]):
        if value_at(t_locked, locked, when) != 1:
            raise ColdStartError(f"not locked at the supply step at {when:.3e} s")
        fall = first_after(t_locked, locked, when, lambda v: v == 0)
        lost = fall is not None and fall < until
        relock = 0.0
        if lost:
            back = first_after(t_locked, locked, fall, lambda v: v == 1)
            relock = (back - when) if back is not None and back < until else math.inf
        window = (t_err >= when) & (t_err < until)
        if not np.any(window):
            raise ColdStartError(f"no phase error after the supply step at {when:.3e} s")
        rows.append({"step_us": when * 1e6, "lost": int(lost), "relock_ns": relock * 1e9,
                     "peak_error_ps": float(np.max(np.abs(error[window])) * 1e12),
                     "searches": searches, "band_changes": band_changes,
                     "met": int(searches == 0 and band_changes == 0
                                and relock <= RELOCK_LIMIT)})
    return rows


# PLOT

def title(marks, setup, commit):
    """Plot title that says how far the bounded run got."""
    steps = ["reset", "band search"]
    if marks["lock_us"]:
        steps.append(f"lock at {marks['lock_us']:.2f} us in band {marks['lock_band']}")
    if marks["first_estimate_us"]:
        steps.append(f"first estimate at {marks['first_estimate_us']:.0f} us "
                     f"({marks['first_estimate_ps']:.2f} ps)")
    elif marks["lock_us"]:
        steps.append(f"no estimate by {marks['end_us']:.0f} us")
    if marks["trim_step_us"]:
        steps.append(f"trim step to ICP2 {marks['icp2_at_trim']} at "
                     f"{marks['trim_step_us']:.0f} us")
    else:
        steps.append(f"no trim step within {setup.cycles} cycles")
    kind = "" if setup.fitted else ", rehearsal without pushing or fitted window"
    return (f"Cold start, model deck with the logic at {setup.corner} (N = {setup.n}, monitor "
            f"N = 1024{kind}), commit {commit}: " + ", ".join(steps))


def plot(out, setup, path, text):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    keys = ["band", "locked", "state", "coarse", "icp2"]
    labels = {"state": "STATE", "coarse": "monitor codes", "icp2": "ICP2"}
    fig, axes = plt.subplots(len(keys) + 2, 1, figsize=(6.4, 1.1 * (len(keys) + 2)), sharex=True)
    us = 1e6
    end = setup.tstop * us
    if "phase" in out:
        t, error = out["phase"]
        axes[0].plot(t * us, error * 1e12, ",", ms=1)
        axes[0].set_ylabel("fb - ref (ps)")
        axes[0].set_ylim(-120, 120)
    else:
        axes[0].plot(out["time"] * us, out["vctrl"], lw=0.8)
        axes[0].set_ylabel("vctrl (V)")
    for ax, key in zip(axes[1:-1], keys):
        t, v = out[key]
        ax.step(np.append(t, setup.tstop) * us, np.append(v, v[-1]), where="post", lw=0.8)
        ax.set_ylabel(labels.get(key, key))
        if key == "coarse":
            for name in ("fine_top", "fine_bot"):
                t, v = out[name]
                ax.step(np.append(t, setup.tstop) * us, np.append(v, v[-1]), where="post",
                        lw=0.6)
            ax.legend(["coarse", "fine top", "fine bottom"], fontsize=5, loc="upper left")
    t, v = out["estimate"]
    sigma = setup.sigma_ps(v.astype(float))
    axes[-1].step(np.append(t, setup.tstop) * us, np.append(sigma, sigma[-1]), where="post",
                  lw=0.8)
    axes[-1].axhline(setup.jitter_ps, color="grey", lw=0.6, ls="--")
    axes[-1].set_ylabel("estimate (ps)")
    axes[-1].set_xlabel("time (us)")
    axes[-1].set_xscale("symlog", linthresh=10.0)
    axes[-1].set_xlim(0.0, end)
    for ax in axes:
        ax.grid(True, lw=0.3)
        ax.yaxis.label.set_size(7)
        ax.tick_params(labelsize=7)
    fig.suptitle(textwrap.fill(text, 100), fontsize=7)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    plt.close(fig)


def load_setup(path):
    """The setup a run folder was made with."""
    try:
        data = json.loads(Path(path).read_text())
        data["supply_steps"] = tuple(tuple(step) for step in data["supply_steps"])
        return ColdSetup(**data)
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise ColdStartError(f"{path}: {error}") from None


def commit_name():
    """Short commit of the tree, marked when files differ from it."""
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    if head.returncode != 0:
        raise ColdStartError("no git commit for the run's name")
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=str(ROOT / "build" / "cold_sequence"))
    parser.add_argument("--cycles", type=int, default=ColdSetup.cycles)
    parser.add_argument("--corner", default=ColdSetup.corner)
    parser.add_argument("--rehearsal", action="store_true",
                        help="no pushing and the old flag delay, for fits that hold neither")
    parser.add_argument("--supply-step", type=float, nargs=2, action="append", default=[],
                        metavar=("TIME_US", "SCALE"), help="vdd to SCALE of its value at TIME_US")
    parser.add_argument("--plot", default=None)
    parser.add_argument("--title", default=None)
    parser.add_argument("--replot", action="store_true", help="read the last run again")
    args = parser.parse_args()
    steps = tuple((when * 1e-6, scale) for when, scale in args.supply_step)
    setup = replace(ColdSetup(), corner=args.corner, cycles=args.cycles,
                    fitted=not args.rehearsal, supply_steps=steps)
    folder = Path(args.folder)
    try:
        if args.replot:
            out = read_run(folder)
            commit = (folder / "commit.txt").read_text().strip()
            setup = load_setup(folder / "setup.json")
            steps = setup.supply_steps
        else:
            commit = commit_name()
            out = run(setup, folder)
            (folder / "commit.txt").write_text(commit + "\n")
        marks = milestones(out, setup)
        # A step before the first lock is listed as such and not judged.
        lock = events(out)["lock"]
        judged = [(when, scale) for when, scale in steps if lock is not None and when > lock]
        rows = supply_response(out, [when for when, _ in judged], setup.tstop) if steps else []
    except (ColdStartError, OSError, ValueError) as error:
        print(f"cold start error: {error}", file=sys.stderr)
        return 1
    print(f"run = {setup.corner}, commit {commit}, {'fitted' if setup.fitted else 'rehearsal'}")
    for key, value in marks.items():
        print(f"{key} = {value}")
    for when, scale in steps:
        if (when, scale) not in judged:
            print(f"supply {scale:g} at {when * 1e6:g} us: before the first lock, not judged")
    for (when, scale), row in zip(judged, rows):
        for key, value in row.items():
            print(f"supply {scale:g} at {when * 1e6:g} us: {key} = {value}")
    print(f"cpu_s = {out['cpu_s']:.1f}")
    if args.plot:
        plot(out, setup, args.plot, args.title or title(marks, setup, commit))
    # A step before the first lock judges nothing, so it fails too.
    return 0 if len(judged) == len(steps) and all(row["met"] for row in rows) else 2


if __name__ == "__main__":
    sys.exit(main())
