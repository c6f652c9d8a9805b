import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from model import loop_model
from model.loop_model import ModelError

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "cosim" / "westrim_ctrl_cosim.so"

FREF = 250e6
EDGE = 25e-12
RSOURCE = 100.0
RESET_RELEASE = 20e-9
PRESET_SPAN = 0.375         # vdd - vctrl at the hold block's preset tap
PRESET_RESISTANCE = 2e3     # tap divider and switch
LOCK_WINDOW = 60e-12        # lock detector's sampling delay on ref and fb
OUTPUT_STEP = 1e-9

# D_COSIM PORTS
# Bits of each vector, most significant first. d_cosim takes the vectors in the order of the
# generated outputs.h, which need not be the order of the wrapper's ports.
INPUTS = ["clk", "rst_n", "standby", "reg_we"] + [f"addr{bit}" for bit in range(4, -1, -1)] \
    + [f"wdata{bit}" for bit in range(7, -1, -1)] + ["fb", "early", "late", "hit_top", "hit_bot"]
VECTORS = {
    "out_o": [f"rdata{bit}" for bit in range(7, -1, -1)] + ["locked"]
    + [f"band{bit}" for bit in range(2, -1, -1)] + [f"sel{bit}" for bit in range(1, -1, -1)]
    + [f"icp1_{bit}" for bit in range(5, -1, -1)] + [f"icp2_{bit}" for bit in range(5, -1, -1)]
    + ["run", "pump_en", "hold_en", "preset", "div_rst", "pfd_rst"],
    "line_o": [f"line{bit}" for bit in range(20, -1, -1)],
    "estimate_o": [f"estimate{bit}" for bit in range(15, -1, -1)],
    "state_o": [f"state{bit}" for bit in range(3, -1, -1)],
}
VECTOR = re.compile(r"^VL_DATA\((\d*),(\w+),(\d+),0\)\s*$")


def output_order(header):
    """Output bit names in d_cosim's order, from the generated outputs.h."""
    header = Path(header)
    if not header.is_file():
        raise ModelError(f"no {header}; build the cosim library with make cosim")
    names = []
    for line in header.read_text().splitlines():
        match = VECTOR.match(line.strip())
        if not match:
            continue
        vector, top = match.group(2), int(match.group(3))
        if vector not in VECTORS or len(VECTORS[vector]) != top + 1:
            raise ModelError(f"{header}: unexpected output {vector}[{top}:0]")
        names += VECTORS[vector]
    if sorted(names) != sorted(bit for bits in VECTORS.values() for bit in bits):
        raise ModelError(f"{header}: outputs do not match the wrapper's vectors")
    return names


def band_step(fit):
    """Added period per band code, fitted to the lock bands of every ratio, and the top ratio.

    Bands follow f(band) = F / (1 + step x band), 1/f linear in the band code. Each
    ratio's lock point, seen through the top ratio's fitted law, gives
    r = (1 + step b) / (1 + step b_top), which is linear in step.
    """
    top = max(fit.ratios, key=lambda item: item.n)
    x, y = [], []
    for item in fit.ratios:
        if item is top:
            continue
        offset = item.vc_lock - top.vc_lock
        ratio = (top.f_lock + top.kv * offset + top.kv2 * offset ** 2) / (item.n * fit.fref)
        x.append(item.band - ratio * top.band)
        y.append(ratio - 1)
    x, y = np.array(x), np.array(y)
    if x.size == 0 or not np.any(x):
        raise ModelError("the fit holds one band only, so the band step is unknown")
    return float(np.dot(x, y) / np.dot(x, x)), top


def deck_text(fit, osdi, cosim, stop, tmax, vcd, outputs):
    step, top = band_step(fit)
    item = top
    vdd = fit.vdd
    period = 1 / fit.fref
    icp1 = 0.5 * (item.icp1_up + item.icp1_dn)
    icp2 = 0.5 * (item.icp2_up + item.icp2_dn)
    cbias = item.gm_b / (2 * np.pi * item.f_bias)
    # The oscillator divides its law by 1 + bstep x band, so the top ratio's fitted law is
    # referred to band 0 first.
    scale = 1 + step * item.band

    ramp = EDGE / 0.8
    points = [(0.0, 0.0)]
    rise = 1e-9
    while rise + period < stop:
        for centre, start, end in ((rise, 0.0, vdd), (rise + 0.5 * period, vdd, 0.0)):
            points += [(centre - 0.5 * ramp, start), (centre + 0.5 * ramp, end)]
        rise += period
    reference = " ".join(f"{t:.12e} {v:.4g}" for t, v in points)

    inputs = {"clk": "refd", "rst_n": "rstd", "fb": "fbd", "early": "early", "late": "late"}
    input_nodes = " ".join(inputs.get(name, "low") for name in INPUTS)
    output_nodes = " ".join(f"q_{name}" for name in outputs)
    analog = ["run", "pump_en", "preset", "div_rst", "pfd_rst", "band0", "band1", "band2"] \
        + [f"icp1_{bit}" for bit in range(6)] + [f"icp2_{bit}" for bit in range(6)]
    code1 = "+".join(f"{2 ** bit}*v(a_icp1_{bit})" for bit in range(6))
    code2 = "+".join(f"{2 ** bit}*v(a_icp2_{bit})" for bit in range(6))
    vtap = vdd - PRESET_SPAN
    lines = [
        "westrim cold start, behavioural loop with the control logic",
        f".param vdd={vdd:g} cscale=1",
        "",
        "* SUPPLY, REFERENCE AND RESET",
        "Vdd vdd 0 {vdd}",
        f"Vref refsrc 0 pwl({reference})",
        f"Rref refsrc ref {RSOURCE:g}",
        "Cref ref 0 1f",
        f"Vrst rst 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + EDGE:.4e} {vdd:g})",
        f".model bridge_in adc_bridge(in_low={0.5 * vdd:g} in_high={0.5 * vdd:g} "
        "rise_delay=1e-12 fall_delay=1e-12)",
        "Ain [ref rst] [refd rstd] bridge_in",
        "Alow low pulldown",
        ".model pulldown d_pulldown(load=0)",
        "",
        "* CONTROL LOGIC",
        f".model logic d_cosim simulation=\"{cosim}\"",
        f"Alogic [{input_nodes}] [{output_nodes}] logic",
        ".model to_analog dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=10e-12 t_fall=10e-12)",
        f"Aanalog [{' '.join('q_' + name for name in analog)}] "
        f"[{' '.join('a_' + name for name in analog)}] to_analog",
        "",
        "* PFD AND LOCK DETECTOR",
        ".model pfd_ff d_dff(clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 "
        "rise_delay=1e-12 fall_delay=1e-12)",
        ".model pfd_and d_and(rise_delay=29e-12 fall_delay=1e-12)",
        ".model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)",
        ".model pullup d_pullup",
        "Ahigh high pullup",
        "Aup high refd NULL clear upd upbd pfd_ff",
        "Adn high fbd NULL clear dnd dnbd pfd_ff",
        "Aboth [upd dnd] both pfd_and",
        "Aclear [both q_pfd_rst] clear pfd_or",
        ".model pump_gate dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=10e-12 t_fall=10e-12)",
        "Agate [upd dnd] [upa dna] pump_gate",
        f".model window d_buffer(rise_delay={LOCK_WINDOW:g} fall_delay={LOCK_WINDOW:g})",
        "Arefw refd refw window",
        "Afbw fbd fbw window",
        ".model sample d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 "
        "rise_delay=1e-12 fall_delay=1e-12)",
        "Alate upd refw NULL NULL late NULL sample",
        "Aearly dnd fbw NULL NULL early NULL sample",
        "",
        "* PUMPS, PRESET, LOOP CAPACITOR AND BIAS POLE",
        "* An asserted up sinks current from vctrl and vbp, which speeds the ring up.",
        f"Bcp1 vctrl 0 I={icp1:.6g}*({code1})*v(a_pump_en)*(v(upa)-v(dna))",
        f"Bcp2 vbp 0 I={icp2:.6g}*({code2})*v(a_pump_en)*(v(upa)-v(dna))",
        f"Bpreset vctrl 0 I=v(a_preset)*(v(vctrl)-{vtap:.6g})/{PRESET_RESISTANCE:g}",
        f"C1 vctrl vdd {fit.c1:.6g}",
        f"Gbias 0 vbp vctrl vbp {item.gm_b:.6g}",
        f"Cbias vbp vdd {cbias:.6g}",
        "",
        "* OSCILLATOR",
        "* Band bits drive the oscillator as analog levels, 1 V for a set bit.",
        ".model ring_model westrim_osc",
        "Bb0 b0 0 V=v(a_band0)*{vdd}",
        "Bb1 b1 0 V=v(a_band1)*{vdd}",
        "Bb2 b2 0 V=v(a_band2)*{vdd}",
        "Nring vctrl vbp vdd 0 b0 b1 b2 op on qp qn ring_model",
        f"+ f0={item.f_lock * scale:.9g} vc0={item.vc_lock:.6g} kv={item.kv * scale:.6g} "
        f"kv2={item.kv2 * scale:.6g} kp={item.kp * scale:.6g} bstep={step:.6g}",
        f"+ vdd0={vdd:g} push=0 phase0=0 fmin=0.5e9 fmax=12e9",
        "Bclk clk 0 V=v(op)-v(on)",
        "",
        "* DIVIDER",
        "* The divider's clock is held off while div_rst is high.",
        ".model bridge_clk adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)",
        f".model divider d_fdiv(div_factor={item.n} high_cycles={item.n // 2} i_count=0 "
        "rise_delay=1e-12 fall_delay=1e-12)",
        ".model gate d_and(rise_delay=1e-12 fall_delay=1e-12)",
        ".model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        "Aclk [clk] [clkd] bridge_clk",
        "Arelease q_div_rst run_div invert",
        "Agated [clkd run_div] clkg gate",
        "Adiv clkg fbd divider",
        "",
        f".ic v(vctrl)={vdd - 0.30:.6g} v(vbp)={vdd - 0.30:.6g}",
        ".options method=trap",
        "* Only the controls are kept, at a 1 ns output step, so a run of microseconds stays small.",
        ".save v(vctrl) v(vbp)",
        f".tran {OUTPUT_STEP:g} {stop:.6e} 0 {tmax:g}",
        "",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "run",
        loop_model_stop(stop),
        "linearize v(vctrl) v(vbp)",
        "wrdata cold_start.dat v(vctrl) v(vbp)",
        f"eprvcd refd fbd q_locked q_band2 q_band1 q_band0 q_pump_en q_preset q_state3 q_state2 "
        f"q_state1 q_state0 q_icp1_3 q_icp1_2 > {vcd}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def loop_model_stop(stop):
    return (f"let short_ps = ({stop:.12e} - time[length(time)-1])*1e12\n"
            "echo stop_short_ps $&short_ps")


def run(fit, folder, stop=8e-6, tmax=2e-12, osdi=None, cosim=COSIM):
    """Cold start of the model deck with the logic; returns the waveform, events and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cosim = Path(cosim)
    if not cosim.is_file():
        raise ModelError(f"no cosim library {cosim}; build it with make cosim")
    osdi = Path(osdi) if osdi else loop_model.build_osdi()
    vcd = folder / "cold_start.vcd"
    vcd.unlink(missing_ok=True)
    deck = folder / "cold_start.sp"
    outputs = output_order(cosim.parent / "_obj_dir" / "outputs.h")
    deck.write_text(deck_text(fit, osdi.resolve(), cosim.resolve(), stop, tmax, vcd.name, outputs))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = folder / "cold_start.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"ngspice exit {result.returncode}, see {log}")
    short = [line.split()[1] for line in result.stdout.splitlines()
             if line.startswith("stop_short_ps") and len(line.split()) == 2]
    if not short or float(short[-1]) > 1e-3:
        raise ModelError(f"cold start stopped before {stop} s, see {log}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return {"vcd": vcd, "dat": folder / "cold_start.dat", "cpu_s": cpu, "log": log}
