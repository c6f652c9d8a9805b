#!/usr/bin/env python3
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LIMIT_PS = 10.0
NOMINAL_PEAK = 5e-3
PUSHING_LIMIT = 0.3          # %/%, the specification's pushing row


class PlotError(ValueError):
    pass


def load(path):
    try:
        content = json.loads(Path(path).read_text())
        points = content["points"]
        corner = content["corner"]
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise PlotError(f"{path}: not a ripple sweep ({err})") from None
    measured = [point for point in points if "dj_pp_ps" in point]
    if not measured:
        raise PlotError(f"{path}: no measured point")
    for point in measured:
        values = (point.get("freq_hz"), point.get("peak_v"), point.get("dj_pp_ps"))
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise PlotError(f"{path}: garbled point {point}")
    return corner, points, measured


def plot(path, out):
    corner, points, measured = load(path)
    vdd = {"tt": 0.70, "ss": 0.665, "ff": 0.735}.get(corner, 0.70)
    figure, (by_freq, by_peak) = plt.subplots(1, 2, figsize=(10, 4.2))

    # FREQUENCY AT 5 MV
    styles = {"whole transistor deck": ("o", "C0"), "whole transistor deck (bench run)": ("s", "C0")}
    nominal = [point for point in measured if math.isclose(point["peak_v"], NOMINAL_PEAK)]
    for point in nominal:
        marker, colour = styles.get(point["kind"], ("^", "C2"))
        by_freq.loglog(point["freq_hz"] / 1e6, point["dj_pp_ps"], marker, color=colour)
    freqs = np.logspace(0, 3, 50) * 1e6
    bound = 2 * PUSHING_LIMIT * (NOMINAL_PEAK / vdd) / (2 * np.pi * freqs) * 1e12
    by_freq.loglog(freqs / 1e6, bound, "--", color="0.5", label="open loop at 0.3 %/% pushing")
    by_freq.axhline(LIMIT_PS, color="C3", label="limit at 100 MHz")
    kinds = sorted({point["kind"] for point in nominal})
    for kind in kinds:
        marker, colour = styles.get(kind, ("^", "C2"))
        by_freq.plot([], [], marker, color=colour, label=kind)
    by_freq.set_xlabel("ripple frequency (MHz)")
    by_freq.set_ylabel("TIE peak-to-peak (ps)")
    by_freq.set_title(f"5 mV peak through 0.5 ohm, {corner}")
    by_freq.legend(fontsize=7)
    by_freq.grid(True, which="both", alpha=0.3)

    # AMPLITUDE AT 100 MHZ
    amplitude = sorted((point for point in measured if math.isclose(point["freq_hz"], 100e6)),
                       key=lambda point: point["peak_v"])
    if amplitude:
        by_peak.plot([p["peak_v"] * 1e3 for p in amplitude], [p["dj_pp_ps"] for p in amplitude],
                     "o-", color="C0")
    by_peak.axhline(LIMIT_PS, color="C3")
    by_peak.set_xlabel("ripple peak (mV)")
    by_peak.set_ylabel("TIE peak-to-peak (ps)")
    by_peak.set_title("100 MHz")
    by_peak.set_xlim(left=0)
    by_peak.set_ylim(bottom=0)
    by_peak.grid(True, alpha=0.3)

    # POINTS NOT MEASURED
    missing = [point for point in points if "dj_pp_ps" not in point]
    if missing:
        lines = [(f"{p['freq_hz'] / 1e6:g} MHz, {p['peak_v'] * 1e3:g} mV" if p["freq_hz"]
                  else "ripple-off control") + (": failed" if "failed" in p else ": not run")
                 for p in missing]
        figure.text(0.01, 0.01, "; ".join(lines), fontsize=6)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=120)


def main(argv):
    if len(argv) != 2:
        print("usage: plot_ripple.py SWEEP.json OUT.png", file=sys.stderr)
        return 2
    try:
        plot(*argv)
    except PlotError as err:
        print(f"plot_ripple: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
