import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import codes, loop_model  # noqa: E402
from model.fit import CornerFit, FitError  # noqa: E402

# CASE
# The closed loop at N = 16 and the reset pump codes starts with the ring stopped, vdd - vctrl
# under the stop at the span's slow end, and runs long enough for the slowest corner (ss) to
# hold 10 ps for well over HOLD cycles.
N = 16
USTOP = 0.25
U_START = 0.15
CYCLES = 400
RELOCK_BOUND = 10e-12
HOLD = 20
# A ring slower than 1 GHz counts as stopped: the product runs at 2.5 GHz and over, and the
# model's fmin holds a running ring at 0.5 GHz or more.
RING_PERIOD_MAX = 1e-9
CORNERS = ("tt", "ss", "ff")
FITS = ROOT / "model" / "fits"


class StopCaseError(ValueError):
    """A stop case that cannot give its figures; never read it as a result."""


def _edges(values, name, least=0):
    try:
        edges = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise StopCaseError(f"{name} must be a sequence of times") from None
    if edges.ndim != 1 or edges.size < least:
        raise StopCaseError(f"{name}: need a 1-D sequence of at least {least} times")
    if not np.all(np.isfinite(edges)):
        raise StopCaseError(f"{name} holds NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise StopCaseError(f"{name} must rise strictly")
    return edges


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
            or not math.isfinite(value):
        raise StopCaseError(f"{name} must be a positive number, got {value!r}")
    return float(value)


# MEASUREMENTS

def phase_errors(ref_edges, fb_edges, period):
    """Per reference edge, fb minus reference (s); NaN with no single fb edge within half a period.

    A stopped or slipping ring leaves cycles with no fb edge or two, which count
    as unlocked rather than stopping the measurement.
    """
    ref = _edges(ref_edges, "reference edges", 1)
    fb = _edges(fb_edges, "fb edges")
    half = 0.5 * _positive(period, "period")
    errors = np.full(ref.size, np.nan)
    for cycle, time in enumerate(ref):
        near = fb[np.abs(fb - time) < half]
        if near.size == 1:
            errors[cycle] = near[0] - time
    return errors


def restart_time(ring_edges, stop, period_max=RING_PERIOD_MAX):
    """Time of the ring edge from which every period stays under period_max to the run's stop.

    None when the ring is not running at the stop. The slow first cycles of a
    ring coming out of its stop are left out.
    """
    ring = _edges(ring_edges, "ring edges")
    stop = _positive(stop, "stop")
    period_max = _positive(period_max, "period_max")
    if ring.size and ring[-1] > stop:
        raise StopCaseError(f"ring edge at {ring[-1]:.4e} s after the stop at {stop:.4e} s")
    if ring.size < 2 or stop - ring[-1] >= period_max:
        return None
    slow = np.nonzero(np.diff(ring) >= period_max)[0]
    first = 0 if slow.size == 0 else int(slow[-1]) + 1
    if first >= ring.size - 1:
        return None
    return float(ring[first])


def relock_time(ref_edges, errors, bound=RELOCK_BOUND, hold=HOLD):
    """Reference edge from which |error| stays under bound to the end; None if under hold cycles do.

    A cycle without a single fb edge (NaN) counts as outside the bound.
    """
    ref = _edges(ref_edges, "reference edges", 1)
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise StopCaseError("errors must be a sequence of times") from None
    if errors.shape != ref.shape:
        raise StopCaseError(f"{errors.size} errors for {ref.size} reference edges")
    if np.any(np.isinf(errors)):
        raise StopCaseError("errors hold infinity")
    bound = _positive(bound, "bound")
    if isinstance(hold, bool) or not isinstance(hold, int) or hold < 1:
        raise StopCaseError(f"hold must be a positive integer, got {hold!r}")
    inside = np.abs(np.nan_to_num(errors, nan=np.inf)) < bound
    outside = np.nonzero(~inside)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if ref.size - first < hold:
        return None
    return float(ref[first])


# RUN

def stop_setup(fit, cycles=CYCLES, ustop=USTOP, u_start=U_START):
    """Loop setup at N = 16 and the reset codes, stopped below ustop and started at u_start."""
    item = fit.ratio(N)
    if not u_start < ustop < item.vc_lock:
        raise StopCaseError(f"need u_start < ustop < the lock control {item.vc_lock:.4f} V, "
                            f"got {u_start} and {ustop}")
    # No reference step here: the ring's stop is the disturbance.
    return loop_model.setup_from_fit(fit, N, codes.icp1_code(N), codes.ICP2_NOMINAL,
                                     ustop=ustop, preset_offset=item.vc_lock - u_start,
                                     cycles=cycles, step=0.0, leak=fit.leak or 0.0,
                                     watch_ring=True)


def stop_figures(setup, out):
    """Figures of one stop run from loop_model.run's output."""
    for name in ("ref", "fb", "ring", "vctrl_final", "vctrl_min", "cpu_s"):
        if out.get(name) is None:
            raise StopCaseError(f"run output has no {name}")
    ref = _edges(out["ref"][:setup.cycles], "reference edges", setup.cycles)
    fb = _edges(out["fb"], "fb edges")
    ring = _edges(out["ring"], "ring edges")
    errors = phase_errors(ref, fb, setup.period)

    # A ring that runs before the first reference period ends was never stopped, and the
    # case would show nothing.
    stopped = ring.size == 0 or ring[0] > ref[0] + setup.period
    restart = restart_time(ring, setup.tstop)
    relock = relock_time(ref, errors) if restart is not None else None
    figures = {
        "stopped_at_start": int(stopped),
        "restarted": int(restart is not None),
        "relocked": int(relock is not None),
        "u_start_mv": (setup.vc0 - setup.preset_offset) * 1e3,
        "u_lock_mv": setup.vc0 * 1e3,
        "u_final_mv": (setup.vdd - out["vctrl_final"]) * 1e3,
        "u_max_mv": (setup.vdd - out["vctrl_min"]) * 1e3,
        "fb_edges": fb.size,
        "cpu_s": out["cpu_s"],
    }
    if restart is not None:
        figures["restart_ns"] = restart * 1e9
        later = fb[fb > restart]
        if later.size:
            figures["first_fb_ns"] = later[0] * 1e9
    if relock is not None:
        figures["relock_ns"] = relock * 1e9
        figures["relock_after_restart_ns"] = (relock - restart) * 1e9
    if not np.isnan(errors[-1]):
        figures["final_error_ps"] = errors[-1] * 1e12
    tail = errors[-HOLD:]
    if not np.any(np.isnan(tail)):
        figures["final_error_spread_ps"] = float(np.max(tail) - np.min(tail)) * 1e12
    return figures


def stop_case(fit, folder, osdi=None, cycles=CYCLES):
    setup = stop_setup(fit, cycles=cycles)
    out = loop_model.run(setup, folder, osdi=osdi)
    return stop_figures(setup, out)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Stopped ring at the slow end, restart and relock")
    parser.add_argument("--folder", default=str(ROOT / "build" / "ring_stop"))
    parser.add_argument("--fits", default=str(FITS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    osdi = loop_model.build_osdi()
    print("# model deck without the control logic: the band stays at the fit's and no band "
          "search runs")
    failures = []
    total = 0.0
    for corner in args.corners:
        fit = CornerFit.load(Path(args.fits) / f"{corner}.json")
        if fit.corner != corner:
            raise StopCaseError(f"{corner}.json holds the {fit.corner} fit")
        figures = stop_case(fit, folder / corner, osdi=osdi)
        band = fit.ratio(N).band
        print(f"# {corner}: N = {N}, band {band} held, icp1 {codes.icp1_code(N)}, "
              f"icp2 {codes.ICP2_NOMINAL}, ustop {USTOP * 1e3:.0f} mV")
        for name, value in figures.items():
            print(f"{name}_{corner} = {value:.6g}")
        total += figures["cpu_s"]
        for flag, text in (("stopped_at_start", "ring ran at the start"),
                           ("restarted", "ring did not restart"),
                           ("relocked", f"phase error never held within "
                                        f"{RELOCK_BOUND * 1e12:.0f} ps")):
            if not figures[flag]:
                failures.append(f"{corner}: {text}")
    print(f"cpu_s = {total:.6g}")
    if failures:
        print("ring stop case failed: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StopCaseError, FitError, loop_model.ModelError) as err:
        print(f"ring stop case failed: {err}", file=sys.stderr)
        sys.exit(1)
