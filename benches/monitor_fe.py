import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import frontend  # noqa: E402
import measure  # noqa: E402
import spice_run  # noqa: E402
from spice_run import SimError  # noqa: E402

# --lines leaves out the comparator's mismatch seeds.
LINES_ONLY = "--lines" in sys.argv[1:]

# CHECK CODES
# Transients at codes that are not fit points, against the interpolated curves: the carries
# into bits 4, 5 and 6 and codes between the fit points.
CHECK_COARSE = (16, 31, 32, 40, 63, 64, 80, 112)
CHECK_FINE = ((6, 120), (24, 112), (48, 80))


def check_lines(bench, fe):
    """Largest difference between transient delays and the interpolated curves, in ps."""
    rows = []
    for code in CHECK_COARSE:
        stop = frontend.EDGE_AT + 1.3 * fe["coarse_ps"][code] * 1e-12 + 150e-12
        delay = frontend.coarse_run(bench, code, frontend._rounded(stop)) * 1e12
        rows.append(("coarse_dly", code, delay, fe["coarse_ps"][code]))
    t_c = frontend.EDGE_AT + fe["coarse_ps"][frontend.PARK_CODE] * 1e-12 + 60e-12
    limit = 1.3 * fe["fine_top_ps"][-1] * 1e-12
    for pair in CHECK_FINE:
        t_c, delays, _ = frontend.fine_run(bench, pair, frontend._rounded(t_c + limit + 40e-12))
        for code, delay in zip(pair, delays):
            rows.append(("vcdl", code, delay * 1e12, fe["fine_top_ps"][code]))
    return rows


def main():
    cpu0 = spice_run.cpu_seconds()
    env = spice_run.environment()
    bench = frontend.Bench(env)
    fe = frontend.front_end(env, offsets=not LINES_ONLY)
    checks = check_lines(bench, fe)
    coarse_err = max(abs(r[2] - r[3]) for r in checks if r[0] == "coarse_dly")
    fine_err = max(abs(r[2] - r[3]) for r in checks if r[0] == "vcdl")

    # FILES
    with open(env.workdir / "monitor_fe_delay.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["line", "code", "delay_ps"])
        for c, v in enumerate(fe["coarse_ps"]):
            w.writerow(["coarse_dly", c, f"{v:.3f}"])
        for c, v in enumerate(fe["fine_top_ps"]):
            w.writerow(["vcdl", c, f"{v:.4f}"])
    with open(env.workdir / "monitor_fe_checks.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["line", "code", "transient_ps", "curve_ps"])
        for line, code, delay, curve in checks:
            w.writerow([line, code, f"{delay:.4f}", f"{curve:.4f}"])
    if not LINES_ONLY:
        with open(env.workdir / "monitor_fe_offsets.csv", "w", newline="") as fh:
            w = csv.writer(fh)
            w.writerow(["seed", "slow_clock_ps", "fast_clock_ps"])
            for seed, slow, fast in zip(frontend.SEEDS, fe["comparator_offsets_slow_ps"],
                                        fe["comparator_offsets_fast_ps"]):
                w.writerow([seed, f"{slow:.4f}", f"{fast:.4f}"])

    # FIGURES
    for key, value in fe.items():
        if np.ndim(value) == 0 and key != "cpu_s":
            print(f"{key} = {value:.5g}")
    print(f"coarse_curve_error_ps = {coarse_err:.4g}")
    print(f"fine_curve_error_ps = {fine_err:.4g}")
    for line, code, delay, curve in checks:
        print(f"check {line} code {code}: transient {delay:.3f} ps, curve {curve:.3f} ps")
    print("coarse delay against code (ps): " + ", ".join(f"{v:.2f}" for v in fe["coarse_ps"]))
    print("fine delay against code (ps): " + ", ".join(f"{v:.3f}" for v in fe["fine_top_ps"]))
    if not LINES_ONLY:
        for key in ("comparator_offsets_slow_ps", "comparator_offsets_fast_ps"):
            print(f"{key[:-3]} (ps): " + ", ".join(f"{v:.3f}" for v in fe[key]))
    print(f"front_end_cpu_s = {fe['cpu_s']:.4g}")
    print(f"cpu_s = {spice_run.cpu_seconds() - cpu0:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError) as err:
        print(f"monitor_fe: {err}", file=sys.stderr)
        sys.exit(1)
