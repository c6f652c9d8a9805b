#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import cold_start, loop_model  # noqa: E402
from model.fit import CornerFit, FitError  # noqa: E402

FOLDER = ROOT / "build" / "model" / "cold_start"
PLOT = ROOT / "doc" / "plots" / "cold_start_tt.png"
STATES = {0: "reset", 1: "preset", 2: "search", 3: "align", 4: "lock", 5: "standby", 6: "wake",
          7: "fail"}


def levels(changes, times):
    """Value of a bit at each time, from its rising and falling edge times."""
    rises, falls = changes
    value = np.zeros(len(times))
    for index, time in enumerate(times):
        last_rise = max([t for t in rises if t <= time], default=-1.0)
        last_fall = max([t for t in falls if t <= time], default=-1.0)
        value[index] = 1.0 if last_rise > last_fall else 0.0
    return value


def phase_errors(ref, fb, start):
    """fb minus reference for each reference edge after start with an fb edge within half a period."""
    ref = np.asarray([edge for edge in ref if edge > start])
    fb = np.asarray(fb)
    errors = np.full(ref.size, np.nan)
    for index, edge in enumerate(ref):
        near = fb[np.abs(fb - edge) < 0.5 / cold_start.FREF]
        if near.size == 1:
            errors[index] = near[0] - edge
    return ref, errors


def plot(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    for name in ("cold_start.vcd", "cold_start.dat"):
        if not (folder / name).is_file():
            raise loop_model.ModelError(f"no {folder / name}: run the cold start first")
    data = np.loadtxt(folder / "cold_start.dat")
    if data.ndim != 2 or data.shape[1] < 4:
        raise loop_model.ModelError("cold_start.dat does not hold time, vctrl, time, vbp")
    changes = loop_model.read_vcd_edges(folder / "cold_start.vcd")
    needed = ["refd", "fbd", "q_locked", "q_pump_en"] + [f"q_band{bit}" for bit in range(3)] \
        + [f"q_state{bit}" for bit in range(4)]
    missing = [name for name in needed if name not in changes]
    if missing:
        raise loop_model.ModelError(f"cold_start.vcd lacks {', '.join(missing)}")

    time = data[:, 0]
    grid = np.linspace(time[0], time[-1], 4000)
    band = sum(levels(changes[f"q_band{bit}"], grid) * 2 ** bit for bit in range(3))
    state = sum(levels(changes[f"q_state{bit}"], grid) * 2 ** bit for bit in range(4))
    locked = levels(changes["q_locked"], grid)
    pumps_on = changes["q_pump_en"][0]
    if not pumps_on:
        raise loop_model.ModelError("the pumps never start in this run")
    ref, errors = phase_errors(changes["refd"][0], changes["fbd"][0], pumps_on[-1])

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 8))
    axes[0].plot(time * 1e6, 1e3 * data[:, 1])
    axes[0].set_ylabel("vctrl (mV)")
    axes[1].step(grid * 1e6, band, where="post")
    axes[1].set_ylabel("band")
    axes[2].step(grid * 1e6, state, where="post")
    axes[2].set_yticks(sorted(STATES))
    axes[2].set_yticklabels([STATES[key] for key in sorted(STATES)])
    axes[2].set_ylabel("sequencer")
    flag = axes[2].twinx()
    flag.step(grid * 1e6, locked, where="post", color="tab:orange")
    flag.set_yticks([0, 1])
    flag.set_ylim(-0.1, 7.5)
    flag.set_ylabel("locked", color="tab:orange")
    axes[3].plot(ref * 1e6, errors * 1e12, ".", markersize=2)
    axes[3].set_ylabel("phase error (ps)")
    axes[3].set_xlabel("time (us)")
    axes[3].set_ylim(-500, 500)
    figure.suptitle("Cold start at tt, behavioural loop model with the control logic (model)")
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    return ref, errors


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", action="store_true", help="run the cold start before plotting")
    parser.add_argument("--stop", type=float, default=8e-6)
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--out", default=str(PLOT))
    args = parser.parse_args()
    if args.run:
        fit = CornerFit.load(ROOT / "model" / "fits" / "tt.json")
        result = cold_start.run(fit, args.folder, stop=args.stop)
        print(f"cpu_s = {result['cpu_s']:.1f}")
    ref, errors = plot(args.folder, args.out)
    settled = errors[-20:]
    if np.any(np.isnan(settled)):
        raise loop_model.ModelError("the last 20 cycles hold cycles without an fb edge")
    print(f"final_error_ps = {np.max(np.abs(settled)) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (loop_model.ModelError, FitError) as err:
        print(f"cold start failed: {err}", file=sys.stderr)
        sys.exit(1)
