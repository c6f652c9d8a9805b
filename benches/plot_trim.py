#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TITLES = {
    "noise_budget": "injected jitter: the noise budget's estimate from device noise",
    "made_up": "injected jitter: a made-up table, not a noise estimate",
}


class PlotError(RuntimeError):
    pass


def load(path):
    """The study a trim_study run wrote; refuses a missing, garbled or short one."""
    try:
        study = json.loads(Path(path).read_text())
    except (OSError, ValueError) as err:
        raise PlotError(f"{path}: {err}") from None
    if study.get("source") not in TITLES:
        raise PlotError(f"{path}: no known table source")
    if study.get("sweep") is not True:
        raise PlotError(f"{path}: the study ran without the sweep of codes")
    ratios = study.get("ratios", {})
    for n in ("10", "16"):
        if n not in ratios:
            raise PlotError(f"{path}: no study at N = {n}")
        for key in ("estimate_ps", "injected_ps", "trimmed_code", "least_code", "trim_excess_pct"):
            if key not in ratios[n]:
                raise PlotError(f"{path}: N = {n} has no {key}")
        if sorted(ratios[n]["estimate_ps"]) != sorted(ratios[n]["injected_ps"]):
            raise PlotError(f"{path}: N = {n} has estimates and injected jitter at different codes")
    return study


def main(source, target):
    study = load(source)
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), sharey=True)
    for axis, (n, ghz) in zip(axes, (("10", 2.5), ("16", 4.0))):
        ratio = study["ratios"][n]
        codes = sorted(int(c) for c in ratio["injected_ps"])
        injected = [ratio["injected_ps"][str(c)] for c in codes]
        estimated = [ratio["estimate_ps"][str(c)] for c in codes]
        axis.plot(codes, injected, "-", label="injected")
        axis.plot(codes, estimated, "o", markersize=3, label="monitor estimate, trim off")
        trimmed = ratio["trimmed_code"]
        axis.axvline(trimmed, color="C3", linestyle="--", linewidth=1,
                     label=f"trimmed code {trimmed}")
        axis.axvline(ratio["least_code"], color="0.5", linestyle=":", linewidth=1,
                     label=f"least injected at {ratio['least_code']}")
        axis.set_title(f"N = {n}, {ghz} GHz: trim excess {ratio['trim_excess_pct']:.1f} %", fontsize=9)
        axis.set_xlabel("icp2 code")
        axis.legend(fontsize=7, loc="upper center")
    axes[0].set_ylabel("rms jitter of clk_out against ref (ps)")
    figure.suptitle(f"trim through the RTL, monitor count {study['monitor_count']}; "
                    f"{TITLES[study['source']]}", fontsize=9)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=110)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        print("usage: python3 benches/plot_trim.py STUDY_JSON [PNG]", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else ROOT / "doc" / "plots" / "trim_tt.png")
    except PlotError as error:
        print(f"plot_trim error: {error}", file=sys.stderr)
        sys.exit(1)
