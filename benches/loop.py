#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import vco  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# LOOP SETTING
FREF = 250e6
SEL = 3                      # div58 by 8, N = 16
N = 2 * (5 + SEL)
TARGET = N * FREF
# Codes from the kick bench and the lock runs recorded in doc/failures.md. icp2 at full
# scale gives a kick of about 0.13 of the error a cycle, and icp1 at code 12 damps the loop
# near 0.7 with the balance point within about 3 ps of zero.
ICP1_CODE = 12
ICP2_CODE = 63
STEP = 50e-12                # reference leads the first compared fb edge by this
CYCLES = 30                  # compared reference cycles in the lock run
LAST = 20
SETTLE_BOUND = 10e-12
SIGN_THRESHOLD = 2e-12

# SEQUENCE
# The control logic is not built yet, so the bench drives its outputs as the sequencer will:
# bias and ring parked during the operating point and enabled at WAKE, pumps enabled and
# dividers released at RELEASE once the ring runs, PFD released half a cycle before the
# first compared reference edge.
WAKE = 20e-12
RELEASE = 14e-9
EDGE = 25e-12
RSOURCE = 100.0
CLOAD = 20e-15
CPIN = 1e-15                 # reference pin wire
RLOGIC = 1e3
CLOGIC = 2e-15
ALIGN_REF = 1e-9             # reference source edge of the alignment run
# The models return NaN at 3 to 4 ps steps on this deck, and ngspice then aborts.
TMAX = 2e-12


class BenchError(RuntimeError):
    pass


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def tie(bits):
    return " ".join("vdd" if bit else "0" for bit in bits)


def reference_pwl(first, cycles, vdd, tstop):
    # The reference sits low until one period before its first rising edge.
    ramp = EDGE / 0.8
    points = [(0.0, 0.0)]
    period = 1 / FREF
    for cycle in range(cycles + 2):
        rise = first + cycle * period
        fall = rise + 0.5 * period
        for centre, start, end in ((rise, 0.0, vdd), (fall, vdd, 0.0)):
            if centre + ramp > tstop:
                break
            points.append((centre - 0.5 * ramp, start))
            points.append((centre + 0.5 * ramp, end))
    return " ".join(f"{t:.13e} {v:.6g}" for t, v in points)


def pfd_source(release, vdd):
    if release is None:
        return f"Vpfdrst pfdrst_src 0 dc {vdd:g}"
    return f"Vpfdrst pfdrst_src 0 pwl(0 {vdd:g} {release:.6e} {vdd:g} {release + EDGE:.6e} 0)"


def deck(name, header, netlist, band, vpre, vdd, pfd_release, ref_first, tstop):
    band_bits = code_bits(band, 3)
    sel_bits = code_bits(SEL, 2)
    park_coarse = code_bits(64, 7)
    park_fine = code_bits(64, 7)
    if ref_first is None:
        reference = "Vref refsrc 0 dc 0"
    else:
        reference = f"Vref refsrc 0 pwl({reference_pwl(ref_first, CYCLES, vdd, tstop)})"
    return f"""westrim loop {name}
.include {header}
.include {netlist}
.include {ROOT}/spice/ring.sp
.include {ROOT}/spice/westrim_core.sp

* SUPPLY AND REFERENCE
Vdd vdd 0 {{vdd}}
{reference}
Rref refsrc ref_clk {RSOURCE:g}
Cref ref_clk 0 {CPIN:g}

* SEQUENCE
* Logic outputs arrive through 1 kohm and 2 fF of wire, since 100 ohm onto bare gates
* makes a 0.2 ps node that stalls the time step.
Vrun run_src 0 pwl(0 0 {WAKE:.4e} 0 {WAKE + EDGE:.4e} {vdd:g})
Rrun run_src run {RLOGIC:g}
Crun run 0 {CLOGIC:g}
Vpump pump_src 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + EDGE:.4e} {vdd:g})
Rpump pump_src pump_en {RLOGIC:g}
Cpump pump_en 0 {CLOGIC:g}
Vdivrst divrst_src 0 pwl(0 {vdd:g} {RELEASE:.4e} {vdd:g} {RELEASE + EDGE:.4e} 0)
Rdivrst divrst_src div_rst {RLOGIC:g}
Cdivrst div_rst 0 {CLOGIC:g}
{pfd_source(pfd_release, vdd)}
Rpfdrst pfdrst_src pfd_rst {RLOGIC:g}
Cpfdrst pfd_rst 0 {CLOGIC:g}

* CORE
* Codes are static in this run, so they are tied to the rails as the logic's outputs would hold them.
xtop ref_clk clk_out fb_clk ref_buf
+ {tie(band_bits)} {tie(sel_bits)}
+ {tie(code_bits(ICP1_CODE, 6))} {tie(code_bits(ICP2_CODE, 6))}
+ run pump_en vdd 0 div_rst pfd_rst
+ {tie(park_coarse)}
+ {tie(park_fine)} {tie(park_fine)}
+ hit_top hit_bot early late vdd 0 westrim_core
Cload clk_out 0 {CLOAD:g}

.ic v(xtop.vctrl)={vpre:.6f} v(xtop.xhold.inner)={vpre:.6f}
.options method=trap
.control
tran 1e-12 {tstop:.6e} 0 {TMAX:g}
let short_ps = ({tstop:.6e} - time[length(time)-1])*1e12
echo stop_short_ps $&short_ps
wrdata {name}.dat v(ref_buf) v(fb_clk) v(clk_out) v(xtop.vctrl) v(xtop.vbp) v(xtop.xhold.inner)
rusage all
.endc
.end
"""


PROBES = ["ref_buf", "fb_clk", "clk_out", "xtop.vctrl", "xtop.vbp", "xtop.xhold.inner"]


def simulate(workdir, name, text, tstop):
    before = os.times()
    code, content, log = run_ngspice(workdir, name, text)
    if "Transient op failed" in content:
        # At ff and -40 C the operating point of the whole deck fails, even with 100 Mohm on
        # every node. The run then starts from zero node voltages with the bench's own .ic
        # (uic), and the parked bias and ring power up within the first ns. The alignment and
        # lock decks share that start, so their fb edges still agree.
        code, content, log = run_ngspice(workdir, name, start_from_zero(text))
        print(f"{name}_uic_start = 1")
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    if code != 0:
        raise BenchError(f"{name}: ngspice exit {code}, see {log}")
    short = [line.split()[1] for line in content.splitlines() if line.startswith("stop_short_ps")]
    if not short or float(short[-1]) > 0.01:
        raise BenchError(f"{name}: run did not reach {tstop:.3e} s, see {log}")
    data = measure.read_wrdata(workdir / f"{name}.dat", PROBES)
    return data, cpu


def start_from_zero(text):
    # The supply node is set too, or C1 to vdd starts uncharged and lifts vctrl by vdd.
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    lines[index] += " uic"
    control = lines.index(".control")
    lines.insert(control, ".ic v(vdd)={vdd}")
    return "\n".join(lines)


def run_ngspice(workdir, name, text):
    (workdir / f"{name}.sp").write_text(text)
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    return code, log.read_text(), log


def preset(osc):
    """Band nearest the target at mid-span, then the control that gives the target in it."""
    mid = 0.5 * (vco.SPAN[0] + vco.SPAN[1])
    table = {}
    for band in vco.BANDS:
        f, *_ = osc.frequency(f"search_b{band}", mid, band, f_guess=TARGET)
        table[band] = f
    band = min(table, key=lambda b: abs(np.log(table[b] / TARGET)))
    known = [(mid, table[band])]
    dv = mid + (0.02 if table[band] < TARGET else -0.02)
    for attempt in range(5):
        f, *_ = osc.frequency(f"preset_{attempt}", dv, band, f_guess=TARGET)
        if abs(f / TARGET - 1) < 0.002:
            return band, dv, f, table
        known.append((dv, f))
        (v1, f1), (v2, f2) = known[-2], known[-1]
        dv = v2 + (v1 - v2) * (TARGET - f2) / (f1 - f2)
    raise BenchError(f"no preset control within 0.2% of {TARGET / 1e9} GHz in band {band}")


def main():
    header, netlist, workdir, vdd = vco.environment()
    osc = vco.Oscillator()

    # PRESET CODES AND CONTROL
    band, dv, f_preset, table = preset(osc)
    vpre = vdd - dv
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vpre:.4f}")
    print(f"preset_ghz = {f_preset / 1e9:.4f}")

    # ALIGNMENT RUN
    # The PFD stays in reset, so the loop is open and the fb edges of the lock run are known
    # until its PFD is released.
    t_align = RELEASE + 2.5 * N / TARGET + 0.5e-9
    data, cpu_align = simulate(workdir, "align", deck("align", header, netlist, band, vpre, vdd,
                                                       None, ALIGN_REF, t_align), t_align)
    fb = measure.crossings(data["time"], data["fb_clk"], 0.5 * vdd, "rise")
    if fb.size < 2:
        raise BenchError(f"alignment run: {fb.size} fb edges")
    first_fb = fb[1]
    buffered = measure.crossings(data["time"], data["ref_buf"], 0.5 * vdd, "rise")
    if buffered.size < 1 or not 0 < buffered[0] - ALIGN_REF < 0.2e-9:
        raise BenchError("alignment run: no reference edge through refbuf")
    refbuf_delay = buffered[0] - ALIGN_REF
    print(f"refbuf_delay_ps = {refbuf_delay * 1e12:.2f}")

    # LOCK RUN
    # The first compared reference edge at the PFD leads the second fb edge by STEP, a 50 ps
    # phase error.
    ref_first = first_fb - STEP - refbuf_delay
    pfd_release = ref_first - 0.5 / FREF
    tstop = ref_first + (CYCLES - 0.5) / FREF
    data, cpu_lock = simulate(workdir, "lock", deck("lock", header, netlist, band, vpre, vdd,
                                                     pfd_release, ref_first, tstop), tstop)
    t = data["time"]
    ref = measure.crossings(t, data["ref_buf"], 0.5 * vdd, "rise")
    fb = measure.crossings(t, data["fb_clk"], 0.5 * vdd, "rise")
    out = measure.crossings(t, data["clk_out"], 0.5 * vdd, "rise")
    ref = ref[ref > pfd_release]
    fb = fb[fb > pfd_release]
    errors = measure.phase_errors(ref, fb)
    np.savetxt(workdir / "phase_error.txt", np.column_stack([ref, errors]),
               header="ref_edge_s phase_error_s")

    # FIGURES
    final = measure.final_error(errors, LAST)
    counts = measure.count_errors(fb, out, N)
    # Net charge into C1 over each reference cycle, from the change of its own node across a
    # window centred on the reference edge, where the pump pulses fall.
    c1 = 12e-12 * float(os.environ.get("SIGNOFF_CSCALE", "nan"))
    if not np.isfinite(c1):
        raise BenchError("SIGNOFF_CSCALE is missing")
    half = 0.5 / FREF
    windows = [(edge - half, edge + half) for edge in ref if edge + half <= t[-1]]
    held = data["xtop.xhold.inner"]
    charges = np.array([c1 * (np.interp(b, t, held) - np.interp(a, t, held)) for a, b in windows])
    signs = measure.sign_errors(errors[:len(charges)], charges, SIGN_THRESHOLD)
    tail = out[out > ref[-LAST]]
    print(f"first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"final_error_ps = {final * 1e12:.3f}")
    # A run that never settles still gives its final error, which is the row; the settling
    # time is then reported as missing, never as a number.
    try:
        settle = measure.settling_time(ref, errors, SETTLE_BOUND)
        print(f"settle_ns = {(settle - ref[0]) * 1e9:.1f}")
    except measure.MeasureError as err:
        print(f"loop bench: no settling time: {err}", file=sys.stderr)
    print(f"count_errors = {counts}")
    print(f"sign_errors = {signs}")
    print(f"f_out_ghz = {measure.frequency(tail) / 1e9:.5f}")
    print(f"vctrl_final_v = {data['xtop.vctrl'][-1]:.4f}")
    print(f"cpu_lock_s = {cpu_lock:.0f}")
    usage = os.times()
    print(f"cpu_total_s = {usage.children_user + usage.children_system:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, vco.BenchError, measure.MeasureError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
