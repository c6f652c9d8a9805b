#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from loop import PROBES  # noqa: E402


def main(run, target):
    run = Path(run)
    errors = np.loadtxt(run / "phase_error.txt", ndmin=2)
    if errors.shape[1] != 2 or errors.shape[0] < 2:
        raise measure.MeasureError(f"{run}/phase_error.txt: expected two columns of edges and errors")
    data = measure.read_wrdata(run / "lock.dat", PROBES)
    t = data["time"]
    start = errors[0, 0] - 4e-9

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot((errors[:, 0] - start) * 1e9, errors[:, 1] * 1e12, "o-", markersize=3)
    top.axhspan(-10, 10, color="0.9")
    top.set_ylabel("phase error at PFD (ps)")
    top.set_title("westrim lock at tt, 4.0 GHz, 50 ps reference step (transistors)")
    window = t >= start
    bottom.plot((t[window] - start) * 1e9, data["xtop.xhold.inner"][window] * 1e3, label="C1 node")
    bottom.plot((t[window] - start) * 1e9, data["xtop.vbp"][window] * 1e3, label="vbp", alpha=0.7)
    bottom.set_ylabel("control (mV)")
    bottom.set_xlabel("time from the first compared cycle (ns)")
    bottom.legend(loc="upper right")
    figure.text(0.01, 0.01, f"made by benches/plot_lock.py from {run.name} of the loop bench",
                fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER TARGET_PNG")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as err:
        sys.exit(f"plot_lock: {err}")
