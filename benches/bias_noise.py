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

# CONTROL POINTS
# The 4.0 GHz lock point lies between 0.30 and 0.40 V of vdd - vctrl at every corner (vco bench,
# op40_dv_mv). The span's ends show the amplifier's headroom.
POINTS = (0.25, 0.30, 0.35, 0.40, 0.45)
OP_NODES = ("vdd", "xbias.atail", "xbias.rep", "vctrl", "vbp")
SWEEP = (1e3, 1e9)
POINTS_PER_DECADE = 20
WHITE_BAND = (10e6, 50e6)


# MEASUREMENTS

def white_density(freq, density, band=WHITE_BAND):
    """Median density over the band (V/rtHz)."""
    freq = measure._increasing(freq, "noise frequencies", 2)
    density = measure._vector(density, "noise density", 2)
    if density.size != freq.size:
        raise measure.MeasureError(f"{freq.size} frequencies, {density.size} densities")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise measure.MeasureError("noise density is negative or not finite")
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError(f"sweep holds no band {band[0]:.3g} to {band[1]:.3g} Hz")
    return float(np.median(density[inside]))


def flicker_corner(freq, density, white):
    """Frequency at which the density falls to sqrt 2 times white, interpolated in log f."""
    freq = measure._increasing(freq, "noise frequencies", 2)
    density = measure._vector(density, "noise density", 2)
    white = measure._scalar(white, "white density", positive=True)
    level = np.sqrt(2) * white
    below = np.nonzero(density < level)[0]
    if below.size == 0:
        raise measure.MeasureError("density never falls to sqrt 2 times white")
    index = below[0]
    if index == 0:
        raise measure.MeasureError("density is under sqrt 2 times white at the sweep's start")
    low, high = np.log(density[index - 1]), np.log(density[index])
    weight = (np.log(level) - low) / (high - low)
    return float(np.exp(np.log(freq[index - 1]) + weight * np.log(freq[index] / freq[index - 1])))


def op_values(text, nodes=OP_NODES):
    """Node voltages from an ngspice print of v(node) lines; a missing or garbled node fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^v\((\S+)\)\s*=\s*(\S+)\s*$", line.strip())
        if match and match.group(1) in nodes:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"v({match.group(1)}): garbled value {match.group(2)!r}") from None
    missing = [node for node in nodes if node not in found]
    if missing:
        raise measure.MeasureError(f"no operating point for {', '.join(missing)}")
    return found


# DECK

def noise_deck(header, netlist, dv, name):
    # The parked ring loads vbp and vbn with its gates. The default solver, since KLU breaks .noise.
    return f"""bias noise
.include {header}
.include {netlist}
.include {vco.ROOT}/spice/ring.sp
Vsup vdd 0 {{vdd}}
Vctrl vdd vctrl dc {dv} ac 1
Xbias vctrl vbp vbn vdd vdd 0 bias_gen
Xring vbp vbn 0 0 0 0 p0 p1 p2 p3 n0 n1 n2 n3 vdd 0 ring
.control
op
print {" ".join(f"v({node})" for node in OP_NODES)}
noise v(vbn) vctrl dec {POINTS_PER_DECADE} {SWEEP[0]:g} {SWEEP[1]:g}
setplot previous
wrdata {name}_vbn.dat inoise_spectrum
setplot const
noise v(vbp) vctrl dec {POINTS_PER_DECADE} {SWEEP[0]:g} {SWEEP[1]:g}
setplot previous
wrdata {name}_vbp.dat onoise_spectrum
.endc
.end
"""


def spectrum(path):
    data = measure.read_wrdata(path, ["density"])
    if data["time"][0] > SWEEP[0] * 1.01 or data["time"][-1] < SWEEP[1] * 0.99:
        raise SimError(f"{path}: noise sweep does not cover {SWEEP[0]:g} to {SWEEP[1]:g} Hz")
    return data["time"], data["density"]


def main():
    env = spice_run.environment()
    missing = vco.missing_blocks(env.netlist.read_text(), ("bias_gen", "delay_cell"))
    if missing:
        raise SimError(f"netlist lacks {', '.join(missing)}")
    for dv in POINTS:
        tag = f"{int(round(dv * 1e3))}"
        name = f"noise_{tag}"
        spice_run.run(env.workdir, name, noise_deck(env.header, env.netlist, dv, name))
        log = (env.workdir / f"{name}.log").read_text(errors="replace")
        if "klu" in log.lower():
            raise SimError(f"{name}: the noise run used KLU")
        node = op_values(log)
        print(f"amp_tail_vsd_mv_{tag} = {(node['vdd'] - node['xbias.atail']) * 1e3:.1f}")
        print(f"replica_error_mv_{tag} = {(node['xbias.rep'] - node['vctrl']) * 1e3:.2f}")
        print(f"vbp_error_mv_{tag} = {(node['vbp'] - node['vctrl']) * 1e3:.2f}")
        freq, vbn = spectrum(env.workdir / f"{name}_vbn.dat")
        white = white_density(freq, vbn)
        print(f"vctrl_white_nv_{tag} = {white * 1e9:.3f}")
        print(f"vctrl_corner_khz_{tag} = {flicker_corner(freq, vbn, white) / 1e3:.1f}")
        print(f"vctrl_10k_nv_{tag} = {float(np.interp(1e4, freq, vbn)) * 1e9:.2f}")
        print(f"vctrl_1m_nv_{tag} = {float(np.interp(1e6, freq, vbn)) * 1e9:.3f}")
        freq, vbp = spectrum(env.workdir / f"{name}_vbp.dat")
        print(f"vbp_1m_nv_{tag} = {float(np.interp(1e6, freq, vbp)) * 1e9:.3f}")
        print(f"vbp_white_nv_{tag} = {white_density(freq, vbp) * 1e9:.3f}")
    print(f"cpu_s = {spice_run.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError) as err:
        print(f"bias noise bench failed: {err}", file=sys.stderr)
        sys.exit(1)
