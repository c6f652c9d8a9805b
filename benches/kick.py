#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice_run  # noqa: E402
import vco  # noqa: E402

TARGET_GHZ = 4.0
KICK_CURRENT = 20e-6
KICK_FLAT = 90e-12
KICK_EDGE = 10e-12
KICK_CHARGE = KICK_CURRENT * (KICK_FLAT + KICK_EDGE)
KICK_TIME = 3e-9
STOP = 15e-9
KV_STEP = 0.01


def fill_bands(first, last, count=8):
    """Band table from the outer bands' (slow, fast) frequencies, with 1/f linear in band code."""
    try:
        outer = np.array([first, last], dtype=float)
    except (TypeError, ValueError) as err:
        raise measure.MeasureError(f"outer bands: not numeric pairs ({err})") from None
    if outer.shape != (2, 2) or not np.all(np.isfinite(outer)) or np.any(outer <= 0):
        raise measure.MeasureError(f"outer bands must be two positive (slow, fast) pairs, got {outer!r}")
    codes = np.arange(count)[:, None] / (count - 1)
    return 1 / (1 / outer[0] + (1 / outer[1] - 1 / outer[0]) * codes)


# Frequency guesses (slow, fast end) of the outer bands' runs. Band 7's fast end runs at 1.6 to
# 3.6 GHz, too few edges for a 6 GHz guess at every corner, which then ran again at 2 GHz; it
# now starts there.
OUTER_GUESSES = {0: (1.2e9, 6e9), 7: (1.2e9, 2e9)}


def band_table(osc):
    # Only the outer bands are simulated; the inner ones are placed by 1/f linear in band code,
    # which is enough to choose the band and bracket the control search.
    outer = []
    for band, guesses in OUTER_GUESSES.items():
        outer.append([osc.frequency(f"b{band}_{index}", dv, band, f_guess=guesses[index])[0]
                      for index, dv in enumerate(vco.SPAN)])
    return fill_bands(*outer)


def kick_source(current):
    t0 = KICK_TIME
    t1 = t0 + KICK_EDGE
    t2 = t1 + KICK_FLAT
    t3 = t2 + KICK_EDGE
    # Positive current sinks charge from vbp, as an asserted up does.
    return f"Ikick vbp 0 pwl(0 0 {t0:.4e} 0 {t1:.4e} {current:.4e} {t2:.4e} {current:.4e} {t3:.4e} 0)"


def on_grid(reference, other, name):
    return np.interp(reference["time"], other["time"], other[name])


def edge_shift(reference, kicked, after, f0):
    """Reference edges after a time, and the kicked edge nearest each minus that edge."""
    # A reference edge within a quarter period of the end can lose its later kicked partner
    # to the stop time, so those edges are left out.
    end = min(reference["time"][-1], kicked["time"][-1]) - 0.25 / f0
    ref = vco.ring_edges(reference, after)
    ref = ref[ref < end]
    hit = vco.ring_edges(kicked, after - 0.5 / f0)
    if ref.size == 0:
        raise measure.MeasureError(f"no reference edges between {after:.3e} s and the end")
    return ref, np.array([hit[np.argmin(np.abs(hit - edge))] - edge for edge in ref])


def late_shift(reference, kicked, f0):
    # Edge shift once vbp has recovered, averaged over the last quarter of the run.
    start = KICK_TIME + 0.75 * (STOP - KICK_TIME)
    _, shift = edge_shift(reference, kicked, start, f0)
    if np.any(np.abs(shift) > 0.25 / f0):
        raise measure.MeasureError("kicked and reference edges cannot be paired")
    return float(np.mean(shift))


def early_shift(reference, kicked):
    ref = vco.ring_edges(reference, vco.SETTLE)
    hit = vco.ring_edges(kicked, vco.SETTLE)
    ref = ref[ref < KICK_TIME]
    hit = hit[hit < KICK_TIME]
    if ref.size != hit.size or ref.size < 3:
        raise measure.MeasureError("edges before the kick do not match")
    return float(np.max(np.abs(hit - ref)))


def phase_rise(reference, kicked, f0, final):
    # Time after the kick at which the edge shift reaches 1 - 1/e of its final value,
    # interpolated between edges.
    ref, shift = edge_shift(reference, kicked, KICK_TIME, f0)
    fraction = shift / final
    level = 1 - np.exp(-1)
    reached = np.nonzero(fraction >= level)[0]
    if reached.size == 0 or reached[0] == 0:
        raise measure.MeasureError("edge shift does not rise through 63% of its final value")
    index = reached[0]
    weight = (level - fraction[index - 1]) / (fraction[index] - fraction[index - 1])
    return ref[index - 1] + weight * (ref[index] - ref[index - 1]) - KICK_TIME


def bias_pole(time_axis, deviation, f0):
    # Smooth over one ring period, then fit the decay from 80% to 20% of the peak.
    uniform = np.linspace(KICK_TIME, STOP, int((STOP - KICK_TIME) * f0 * 40))
    values = np.interp(uniform, time_axis, deviation)
    window = max(1, int(round(len(uniform) / ((STOP - KICK_TIME) * f0))))
    smooth = np.convolve(values, np.ones(window) / window, mode="same")
    peak = int(np.argmax(np.abs(smooth[: len(smooth) // 2])))
    magnitude = np.abs(smooth) / np.abs(smooth[peak])
    after = np.arange(len(smooth)) > peak
    span = after & (magnitude < 0.8) & (magnitude > 0.2)
    first_low = np.nonzero(after & (magnitude <= 0.2))[0]
    if first_low.size:
        span &= np.arange(len(smooth)) < first_low[0]
    if np.count_nonzero(span) < 5:
        raise measure.MeasureError("vbp decay too short to fit")
    slope, _ = np.polyfit(uniform[span], np.log(magnitude[span]), 1)
    if slope >= 0:
        raise measure.MeasureError("vbp does not decay after the kick")
    return -slope / (2 * np.pi)


def analyse_kick(reference, kicked, charge, f0):
    """Figures of one kick against the unkicked reference run (times in s, charge in C drawn from vbp)."""
    floor = early_shift(reference, kicked)
    if floor > 0.05e-12:
        raise measure.MeasureError(f"runs differ by {floor * 1e12:.3f} ps before the kick")
    shift = late_shift(reference, kicked, f0)
    t = reference["time"]
    after = t >= KICK_TIME
    dvbp = on_grid(reference, kicked, "vbp")[after] - reference["vbp"][after]
    dvbn = on_grid(reference, kicked, "vbn")[after] - reference["vbn"][after]
    area = np.trapezoid(dvbp, t[after])
    if area == 0:
        raise measure.MeasureError("vbp does not move after the kick")
    rise = phase_rise(reference, kicked, f0, shift)
    # charge drawn from vbp lowers it, so gm_b = -Q/area for the sink sign convention
    return {
        "shift": shift,
        "area": area,
        "area_vbn": np.trapezoid(dvbn, t[after]),
        "gm_b": -charge / area,
        "kp": -shift * f0 / area,
        "pole": bias_pole(t[after], dvbp, f0),
        "rise": rise,
    }


def main():
    osc = vco.Oscillator()

    # OPERATING POINT AT 4.0 GHZ
    table = band_table(osc)
    band, dv, f0, data, edges = vco.operating_point(osc, TARGET_GHZ, table)
    print(f"band = {band}")
    print(f"dv_mv = {dv * 1e3:.1f}")
    print(f"f0_ghz = {f0 / 1e9:.4f}")

    # KV
    f_lo, *_ = osc.frequency("kv_lo", dv - KV_STEP, band, f_guess=f0)
    f_hi, *_ = osc.frequency("kv_hi", dv + KV_STEP, band, f_guess=f0)
    kv = (f_hi - f_lo) / (2 * KV_STEP)
    print(f"kv_ghz_per_v = {kv / 1e9:.3f}")

    # KICKS
    reference = osc.run("kick_ref", dv, band, f_guess=f0, stop=STOP, extra=kick_source(0.0))
    results = {}
    for sign, label in ((1, "sink"), (-1, "source")):
        kicked = osc.run(f"kick_{label}", dv, band, f_guess=f0, stop=STOP,
                         extra=kick_source(sign * KICK_CURRENT))
        charge = sign * KICK_CHARGE
        kick = analyse_kick(reference, kicked, charge, f0)
        shift, kp, gm_b, rise = kick["shift"], kick["kp"], kick["gm_b"], kick["rise"]
        print(f"kick_{label}_t63_ns = {rise * 1e9:.3f}")
        results[label] = (shift / charge, kp, gm_b, 1 / (2 * np.pi * rise))
        print(f"kick_{label}_ps = {shift * 1e12:.4f}")
        print(f"kick_{label}_ps_per_fc = {shift / charge * 1e-3:.4f}")
        print(f"kp_{label}_ghz_per_v = {kp / 1e9:.3f}")
        print(f"gm_b_{label}_ms = {gm_b * 1e3:.3f}")
        print(f"vbp_area_{label}_fvs = {kick['area'] * 1e15:.4f}")
        print(f"vbn_area_{label}_fvs = {kick['area_vbn'] * 1e15:.4f}")
        print(f"vbp_pole_{label}_mhz = {kick['pole'] / 1e6:.1f}")
        print(f"bias_pole_{label}_mhz = {1 / (2 * np.pi * rise) / 1e6:.1f}")

    per_charge, kp, gm_b, pole = (np.mean([value[i] for value in results.values()])
                                  for i in range(4))
    print(f"kick_ps_per_fc = {per_charge * 1e-3:.4f}")
    print(f"kp_ghz_per_v = {abs(kp) / 1e9:.3f}")
    print(f"kp_over_kv = {abs(kp) / abs(kv):.3f}")
    print(f"gm_b_ms = {gm_b * 1e3:.3f}")
    print(f"bias_pole_mhz = {pole / 1e6:.1f}")
    print(f"runs = {osc.runs}")
    print(f"retried_runs = {len(spice_run.RETRIES)}")
    print(f"cpu_s = {spice_run.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice_run.SimError, measure.MeasureError) as err:
        print(f"kick bench failed: {err}", file=sys.stderr)
        sys.exit(1)
