#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import noise  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "phase_noise_ss.png"
LABELS = {"ring": "ring", "icp1": "icp1 pump", "icp2": "icp2 pump",
          "bias_replica": "replica amplifier", "bias_buffer": "vbp buffer", "hold": "hold switch",
          "dividers": "div2 and div58", "pfd": "pfd", "d2s": "d2s"}


def load(path):
    """The budget JSON that the model bench writes, at the least-jitter code or else the nominal one."""
    try:
        data = json.loads(Path(path).read_text())
        corner = data["corner"]
        code = str(data.get("least_code", data["nominal_code"]))
        if code not in data["spectra"]:
            code = str(data["nominal_code"])
        entry = data["spectra"][code]
        freq = np.asarray(entry["freq"], dtype=float)
        total = np.asarray(entry["total"], dtype=float)
        sources = {name: np.asarray(values, dtype=float) for name, values in entry["by_source"].items()}
        total_ps = float(entry["total_ps"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as err:
        raise SystemExit(f"plot_noise: unreadable budget {path}: {err}") from None
    if freq.ndim != 1 or freq.size < 2 or total.shape != freq.shape:
        raise SystemExit(f"plot_noise: {path}: spectra and frequencies differ")
    for name, values in sources.items():
        if values.shape != freq.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise SystemExit(f"plot_noise: {path}: spectrum of {name} is garbled")
    if not data.get("ring"):
        raise SystemExit(f"plot_noise: {path}: budget without the ring")
    setting = "least jitter of the trim range" if code == str(data.get("least_code")) else "nominal"
    return corner, int(code), setting, freq, total, sources, total_ps


def plot(path, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner, code, setting, freq, total, sources, total_ps = load(path)
    figure, axes = plt.subplots(figsize=(7, 4.2))
    for name, values in sources.items():
        # A spectrum at zero has no level in dBc/Hz.
        shown = np.where(values > 0, values, np.nan)
        axes.semilogx(freq, noise.dbc_per_hz(shown), label=LABELS.get(name, name), linewidth=1)
    axes.semilogx(freq, noise.dbc_per_hz(total), color="black", linewidth=2,
                  label=f"total, {total_ps:.2f} ps rms")
    axes.set_xlim(noise.F_LOW, noise.F_HIGH)
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise at 4.0 GHz, {corner}, icp2 code {code} ({setting})\n"
                   "estimate from simulated device noise and sensitivities", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=110)
    print(f"plot_noise: {output} from {Path(path).resolve()}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("budget", help="noise_budget.json of a model bench run")
    parser.add_argument("--output", default=str(OUTPUT))
    arguments = parser.parse_args()
    plot(arguments.budget, arguments.output)


if __name__ == "__main__":
    main()
