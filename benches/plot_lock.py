#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

STEP_PS = 50.0
LEAD = 4                     # settling run cycles before the step, as in loop.py


def table(path, columns, least):
    """Rows of a cycle table written by the loop bench; refuses a missing or short one."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise measure.MeasureError(f"{path}: {err}") from None
    if data.shape[1] != columns or data.shape[0] < least or not np.all(np.isfinite(data)):
        raise measure.MeasureError(
            f"{path}: expected {columns} finite columns and at least {least} rows, got {data.shape}")
    return data


def main(run, target):
    run = Path(run)
    settle = table(run / "settle_cycles.txt", 3, LEAD + 20)
    ten = table(run / "ten_cycles.txt", 3, 10)
    model = table(run / "model_cycles.txt", 1, 10)[:, 0]
    corner = run.name

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    cycles = np.arange(settle.shape[0]) - LEAD
    top.plot(cycles, settle[:, 1] * 1e12, "o-", markersize=2.5, label="phase error")
    top.axhspan(-10, 10, color="0.9")
    top.axvspan(cycles[-20] - 0.5, cycles[-1] + 0.5, color="0.8", alpha=0.5,
                label="last 20 cycles")
    top.set_ylabel("phase error at PFD (ps)")
    top.set_xlabel("reference cycle from the 50 ps step")
    top.set_title(f"settling run at {corner}: behavioural oscillator with its divided output, "
                  "other blocks transistors", fontsize=9)
    top.legend(loc="upper right", fontsize=8)

    index = np.arange(ten.shape[0])
    bottom.plot(index, ten[:, 1] * 1e12, "o-", label="whole transistor deck")
    bottom.plot(index, model[:ten.shape[0]] * 1e12, "s--", label="behavioural model deck")
    bottom.set_ylabel("phase error at PFD (ps)")
    bottom.set_xlabel("reference cycle from the 50 ps step")
    highest = max(STEP_PS, ten[:, 1].max() * 1e12, model.max() * 1e12)
    bottom.set_ylim(min(-5.0, bottom.get_ylim()[0]), highest * 1.15)
    bottom.set_title(f"ten-cycle run at {corner} against the model", fontsize=9)
    bottom.legend(loc="upper right", fontsize=8)

    figure.text(0.01, 0.005, f"made by benches/plot_lock.py from {run} of the loop bench",
                fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER TARGET_PNG")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as err:
        sys.exit(f"plot_lock: {err}")
