#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SPAN_MV = (250, 450)          # vdd - vctrl at the slow and fast ends
BAND = re.compile(r"^band(\d)_(slow|fast)_ghz = ([-+0-9.eE]+)\s*$")


def band_table(log):
    """Band frequencies at both ends of the span from a vco bench log."""
    table = {}
    for line in Path(log).read_text().splitlines():
        match = BAND.match(line)
        if match:
            table.setdefault(int(match[1]), {})[match[2]] = float(match[3])
    if sorted(table) != list(range(8)) or any(len(ends) != 2 for ends in table.values()):
        raise ValueError(f"{log}: expected both ends of bands 0 to 7")
    return table


def main(target, logs):
    figure, axes = plt.subplots(1, len(logs), sharey=True, figsize=(3.2 * len(logs), 3.6))
    if len(logs) == 1:
        axes = [axes]
    for axis, (corner, log) in zip(axes, logs):
        table = band_table(log)
        for band, ends in table.items():
            axis.plot(SPAN_MV, (ends["slow"], ends["fast"]), "o-", markersize=3, label=f"band {band}")
        for f in (2.5, 3.0, 3.5, 4.0):
            axis.axhline(f, color="0.85", linewidth=0.8)
        axis.set_title(f"{corner}")
        axis.set_xlabel("vdd - vctrl (mV)")
    axes[0].set_ylabel("ring frequency (GHz)")
    axes[-1].legend(fontsize=6, loc="upper left")
    figure.suptitle("westrim tuning, both ends of the control span (transistors)", fontsize=9)
    figure.text(0.01, 0.01, "made by benches/plot_tuning.py from the vco bench logs", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 0.95))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_tuning.py TARGET_PNG CORNER=VCO_LOG ...")
    pairs = [argument.split("=", 1) for argument in sys.argv[2:]]
    if any(len(pair) != 2 for pair in pairs):
        sys.exit("plot_tuning: each log is given as CORNER=PATH")
    try:
        main(sys.argv[1], pairs)
    except (OSError, ValueError) as err:
        sys.exit(f"plot_tuning: {err}")
