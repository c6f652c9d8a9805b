#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice_run  # noqa: E402
import vco  # noqa: E402
from spice_run import SimError  # noqa: E402

# SWEEPS
SWEEP = (0.25, 0.70, 0.005)  # vdd - vctrl, start, stop, step
MID = 0.35
CLAMP_CURRENT = 1e-6  # current that marks the clamp point
GAIN_STEP = 1e-3  # differential input step of the gain sweep
GAIN_POINTS = 10  # steps each side of zero
PULL_BANDS = (0, 7)

# The clamp's two vctrl terminals are moved to a port of their own in a copy of bias_gen, so a
# source of its own reads the clamp's current alone.
CLAMP_DEVICES = ("nc2", "nc7")


class ClampError(SimError):
    pass


# MEASUREMENTS

def clamp_point(dv, current, level=CLAMP_CURRENT):
    """First vdd - vctrl at which the current sourced into vctrl reaches level, interpolated."""
    dv = measure._increasing(dv, "control sweep", 2)
    current = measure._vector(current, "clamp current", 2)
    level = measure._scalar(level, "clamp level", positive=True)
    if current.size != dv.size:
        raise measure.MeasureError(f"sweep has {dv.size} points, current has {current.size}")
    above = np.nonzero(current >= level)[0]
    if above.size == 0:
        raise measure.MeasureError(f"clamp current never reaches {level:.3g} A")
    index = above[0]
    if index == 0:
        raise measure.MeasureError("clamp current is over the level at the start of the sweep")
    low, high = current[index - 1], current[index]
    return float(dv[index - 1] + (level - low) / (high - low) * (dv[index] - dv[index - 1]))


def value_at(dv, values, point):
    dv = measure._increasing(dv, "control sweep", 2)
    values = measure._vector(values, "values", 2)
    point = measure._scalar(point, "point")
    if values.size != dv.size:
        raise measure.MeasureError(f"sweep has {dv.size} points, values have {values.size}")
    if not dv[0] <= point <= dv[-1]:
        raise measure.MeasureError(f"{point} lies outside the sweep {dv[0]} to {dv[-1]}")
    return float(np.interp(point, dv, values))


def gain_at_zero(vd, out):
    """Small-signal gain d(out)/d(vd) at vd = 0 from a sweep symmetric about zero."""
    vd = measure._increasing(vd, "input sweep", 3)
    out = measure._vector(out, "output", 3)
    if out.size != vd.size:
        raise measure.MeasureError(f"sweep has {vd.size} points, output has {out.size}")
    centre = int(np.argmin(np.abs(vd)))
    if centre == 0 or centre == vd.size - 1 or abs(vd[centre]) > 1e-12:
        raise measure.MeasureError("input sweep does not hold zero inside it")
    return float((out[centre + 1] - out[centre - 1]) / (vd[centre + 1] - vd[centre - 1]))


# DECKS

def probe_copy(netlist_text):
    """bias_gen as bias_probe, with the clamp's vctrl terminals on a port vcl of their own."""
    lines = netlist_text.splitlines()
    start = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "bias_gen"]]
    if len(start) != 1:
        raise ClampError("netlist holds no single bias_gen")
    end = next((i for i in range(start[0], len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise ClampError("bias_gen has no .ends")
    body = lines[start[0]:end + 1]
    body[0] = body[0].replace("bias_gen", "bias_probe", 1) + " vcl"
    moved = 0
    for index, line in enumerate(body):
        words = line.split()
        if words and words[0].lower() in CLAMP_DEVICES:
            terminals = ["vcl" if word.lower() == "vctrl" else word for word in words[1:5]]
            body[index] = " ".join([words[0]] + terminals + words[5:])
            moved += 1
    if moved != len(CLAMP_DEVICES):
        raise ClampError(f"found {moved} of the clamp devices {', '.join(CLAMP_DEVICES)}")
    return "\n".join(body) + "\n"


def sweep_deck(header, netlist, probe):
    start, stop, step = SWEEP
    # Vc reads every current into vctrl, Vcl the clamp's alone; both sit at vctrl.
    return f"""clamp sweep
.include {header}
.include {netlist}
{probe}
Vsup vdd 0 {{vdd}}
Vdv vdd vset dc {MID}
Vc vset vctrl dc 0
Vcl vset vcl dc 0
Ven en 0 {{vdd}}
Xbias vctrl vbp vbn en vdd 0 vcl bias_probe
.control
dc Vdv {start} {stop} {step}
wrdata clamp_sweep.dat i(vc) i(vcl)
.endc
.end
"""


def gain_deck(header, netlist, dv, name):
    # Xref has its inputs tied to its outputs, which gives the ring's balanced common mode.
    return f"""clamp gain
.include {header}
.include {netlist}
Vsup vdd 0 {{vdd}}
Vdv vdd vctrl dc {dv}
Ven en 0 {{vdd}}
Xbias vctrl vbp vbn en vdd 0 bias_gen
Xref cm cm cm cm vbp vbn 0 0 0 vdd 0 delay_cell
Vd d 0 dc 0
Ep inp cm d 0 0.5
En inn cm d 0 -0.5
Xdut inp inn outp outn vbp vbn 0 0 0 vdd 0 delay_cell
Cload_p outp 0 1f
Cload_n outn 0 1f
.control
dc Vd {-GAIN_STEP * GAIN_POINTS} {GAIN_STEP * GAIN_POINTS} {GAIN_STEP}
wrdata {name}.dat v(outn) v(outp)
.endc
.end
"""


def cell_gain(workdir, header, netlist, dv, name):
    data = spice_run.run(workdir, name, gain_deck(header, netlist, dv, name), None, ["outn", "outp"])
    return gain_at_zero(data["time"], data["outp"] - data["outn"])


def main():
    env = spice_run.environment()
    text = env.netlist.read_text()
    missing = vco.missing_blocks(text, ("bias_gen", "delay_cell"))
    if missing:
        raise ClampError(f"netlist lacks {', '.join(missing)}")

    # CLAMP POINT AND LEAKAGE
    probe = probe_copy(text)
    data = spice_run.run(env.workdir, "clamp_sweep", sweep_deck(env.header, env.netlist, probe), None,
                         ["i(vc)", "i(vcl)"])
    dv = data["time"]
    clamp = -data["i(vcl)"]  # sourced into vctrl
    total = -data["i(vc)"] - data["i(vcl)"]
    point = clamp_point(dv, clamp)
    print(f"clamp_dv_mv = {point * 1e3:.1f}")
    print(f"clamp_dv_over_vdd = {point / env.vdd:.4f}")
    for name, at in (("mid", MID), ("fast_end", vco.SPAN[1])):
        print(f"clamp_leak_{name}_pa = {value_at(dv, clamp, at) * 1e12:.3f}")
    print(f"vctrl_leak_mid_pa = {value_at(dv, total, MID) * 1e12:.3f}")
    if point <= vco.SPAN[1]:
        print(f"clamp acts inside the span ({point:.3f} V)", file=sys.stderr)

    # CELL GAIN
    gains = {}
    for name, at in (("slow", vco.SPAN[0]), ("fast", vco.SPAN[1]), ("clamp", point)):
        gains[name] = cell_gain(env.workdir, env.header, env.netlist, round(at, 4), f"gain_{name}")
        print(f"gain_{name} = {gains[name]:.3f}")
    print(f"gain_min = {min(gains.values()):.3f}")

    # RING HELD AT THE CLAMP
    # vctrl is pulled to vss through the vco deck's 1 kohm, about 0.2 mA, far above any pump.
    osc = vco.Oscillator()
    for band in PULL_BANDS:
        f, run, _ = osc.frequency(f"pull_b{band}", env.vdd, band, f_guess=(6e9, 2.5e9)[band == 7])
        window = run["time"] > vco.SETTLE
        held = env.vdd - float(np.mean(run["vctrl"][window]))
        swing = float(np.max(run["p3"][window]) - np.min(run["p3"][window]))
        print(f"pulled_b{band}_dv_mv = {held * 1e3:.1f}")
        print(f"pulled_b{band}_ghz = {f / 1e9:.4f}")
        print(f"pulled_b{band}_swing_mv = {swing * 1e3:.1f}")
    print(f"cpu_s = {spice_run.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError) as err:
        print(f"clamp bench failed: {err}", file=sys.stderr)
        sys.exit(1)
