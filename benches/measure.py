import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """Raised when a measurement cannot be made from its input."""


# INPUT CHECKS

def _vector(values, name, min_len=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise MeasureError(f"{name}: not numeric ({err})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < min_len:
        raise MeasureError(f"{name}: {array.size} values, need at least {min_len}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or infinity")
    return array


def _scalar(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: not finite ({number})")
    if positive and number <= 0:
        raise MeasureError(f"{name}: must be positive, got {number}")
    return number


def _increasing(times, name, min_len=2):
    array = _vector(times, name, min_len)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name}: edge times are not strictly increasing")
    return array


# NGSPICE WRDATA

def _bare_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_wrdata(path, names, single_scale=False):
    """Read an ngspice wrdata file into arrays keyed "time" and by the vector names, in wrdata order.

    By default every vector has its own time column before it, as ngspice
    writes them. Pass single_scale=True for files written under
    set wr_singlescale, which have one leading time column. A header line from
    set wr_vecnames must name the same vectors, where v(x) and x are equal.
    """
    names = list(names)
    if not names:
        raise MeasureError("read_wrdata: no vector names given")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # column layout
    if single_scale:
        width = 1 + len(names)
        time_columns = [0]
        value_columns = list(range(1, width))
    else:
        width = 2 * len(names)
        time_columns = list(range(0, width, 2))
        value_columns = list(range(1, width, 2))

    # header line
    first = lines[0].split()
    try:
        float(first[0])
    except (ValueError, IndexError):
        expected = ["time"] * width
        for column, name in zip(value_columns, names):
            expected[column] = _bare_name(name)
        if [_bare_name(field) for field in first] != expected:
            raise MeasureError(f"{path}: header {first} does not match {expected}")
        lines = lines[1:]
        if not lines:
            raise MeasureError(f"{path}: header but no data")
        first_line = 2
    else:
        first_line = 1

    # numeric rows
    # A blank line inside the data separates the plots of a sweep; refuse it
    # rather than join two runs into one time axis.
    rows = []
    for number, line in enumerate(lines, start=first_line):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinity in data")

    time = data[:, time_columns[0]]
    for column in time_columns[1:]:
        if not np.array_equal(data[:, column], time):
            raise MeasureError(f"{path}: time column {column} differs from column 0")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")

    # A paired file read as single-scale with one name too many fits the
    # column count, so a vector equal to time is taken as a time column.
    if single_scale:
        for column in value_columns:
            if np.array_equal(data[:, column], time):
                raise MeasureError(f"{path}: column {column} repeats time (a paired file?)")

    result = {"time": time}
    for column, name in zip(value_columns, names):
        result[name] = data[:, column]
    return result


def _raw_name(name):
    name = _bare_name(name)
    if name.startswith("i(@") and name.endswith(")"):
        return name[2:-1]
    return name


def read_raw(path, names, partial=False):
    """Read an ngspice binary rawfile of one real transient plot into arrays keyed "time" and by names.

    names must be the file's vectors after time, in order, where v(x) and x
    are equal, and so are i(@c1[i]) and @c1[i]. ngspice in batch mode writes
    the file as it runs, so partial=True reads a run still going, up to its
    last whole time point; otherwise the point count of the header must match.
    """
    names = list(names)
    if not names:
        raise MeasureError("read_raw: no vector names given")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    lines = content[:marker].decode("ascii", errors="replace").splitlines()

    # header
    fields = {}
    listed = []
    in_variables = False
    for line in lines:
        if in_variables and line.startswith(("\t", " ")):
            listed.append(line.split())
            continue
        in_variables = False
        key, sep, value = line.partition(":")
        if sep:
            fields[key.strip()] = value.strip()
            in_variables = key.strip() == "Variables"
    if fields.get("Flags") != "real" or "Transient" not in fields.get("Plotname", ""):
        raise MeasureError(f"{path}: not a real transient plot")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    found = [entry[1] if len(entry) >= 3 else "" for entry in listed]
    expected = ["time"] + [_raw_name(name) for name in names]
    if len(found) != count or [_raw_name(name) for name in found] != expected:
        raise MeasureError(f"{path}: vectors {found} do not match {expected}")

    # data
    body = content[marker + len("Binary:\n"):]
    width = 8 * count
    whole = len(body) // width
    if not partial and (len(body) != whole * width or whole != points):
        raise MeasureError(f"{path}: {len(body)} bytes for {points} points of {count} vectors")
    if whole < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.frombuffer(body[:whole * width], dtype="<f8").reshape(whole, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinity in data")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    result = {"time": time.copy()}
    for column, name in enumerate(names, start=1):
        result[name] = data[:, column].copy()
    return result


# EDGES

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level on the given edge ("rise" or "fall"), linearly interpolated."""
    t = _vector(t, "time", 2)
    v = _vector(v, "signal", 2)
    level = _scalar(level, "level")
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} samples, signal has {v.size}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")

    # A sample exactly on the level counts once, on the step that reaches it.
    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    elif edge == "fall":
        index = np.nonzero((before > level) & (after <= level))[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(times):
    """Periods between successive edges."""
    return np.diff(_increasing(times, "edges"))


def frequency(times):
    """Mean frequency over the whole periods between the first and last edge."""
    times = _increasing(times, "edges")
    return (times.size - 1) / (times[-1] - times[0])


# PHASE ERROR

def phase_errors(ref_edges, fb_edges):
    """Per reference edge, fb edge time minus reference edge time (positive when fb lags).

    Each reference edge is paired with the fb edge within half a reference
    period (the median period). A cycle with no fb edge or with two raises, so
    trim ref_edges to the cycles where an fb edge is due.
    """
    ref = _increasing(ref_edges, "reference edges")
    fb = _increasing(fb_edges, "fb edges", 1)
    half = 0.5 * np.median(np.diff(ref))

    errors = np.empty(ref.size)
    for cycle, ref_time in enumerate(ref):
        near = fb[np.abs(fb - ref_time) < half]
        if near.size == 0:
            raise MeasureError(f"reference cycle {cycle} at {ref_time:.4e} s has no fb edge")
        if near.size > 1:
            raise MeasureError(
                f"reference cycle {cycle} at {ref_time:.4e} s has {near.size} fb edges")
        errors[cycle] = near[0] - ref_time
    return errors


def final_error(errors, last=20):
    """Largest |error| over the last reference cycles."""
    errors = _vector(errors, "errors")
    if errors.size < last:
        raise MeasureError(f"{errors.size} cycles given, need at least {last}")
    return float(np.max(np.abs(errors[-last:])))


def settling_time(times, errors, bound, hold=20):
    """Time of the first cycle from which |error| stays below bound to the end of the run.

    Raises when the run never settles, or when fewer than hold cycles remain
    below the bound, because a run that ends just after the error dips under
    the bound has not shown that it stays there.
    """
    times = _increasing(times, "times", 1)
    errors = _vector(errors, "errors")
    bound = _scalar(bound, "bound", positive=True)
    if times.size != errors.size:
        raise MeasureError(f"{times.size} times but {errors.size} errors")

    outside = np.nonzero(np.abs(errors) >= bound)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= errors.size:
        raise MeasureError(f"never settles: last |error| {abs(errors[-1]):.3e} >= bound {bound:.3e}")
    if errors.size - first < hold:
        raise MeasureError(
            f"settled for only {errors.size - first} cycles at the end of the run, need {hold}")
    return float(times[first])


def drift(errors, last=20):
    """Change of the error across the last cycles, from a straight line fitted to them."""
    errors = _vector(errors, "errors")
    if isinstance(last, bool) or not isinstance(last, (int, np.integer)) or last < 2:
        raise MeasureError(f"last must be an integer of 2 or more, got {last!r}")
    if errors.size < last:
        raise MeasureError(f"{errors.size} cycles given, need at least {last}")
    slope = np.polyfit(np.arange(last, dtype=float), errors[-last:], 1)[0]
    return float(slope * (last - 1))


# CYCLE COUNT AND SIGN

def cycle_counts(ref_edges, out_edges):
    """Output edges in each reference cycle [ref[i], ref[i+1])."""
    ref = _increasing(ref_edges, "reference edges")
    out = _vector(out_edges, "output edges", 0)
    if np.any(np.diff(out) <= 0):
        raise MeasureError("output edges: edge times are not strictly increasing")
    index = np.searchsorted(out, ref, side="left")
    return np.diff(index)


def count_errors(ref_edges, out_edges, n):
    """Number of reference cycles whose count of output rising edges differs from n."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise MeasureError(f"divide ratio must be a positive integer, got {n!r}")
    return int(np.count_nonzero(cycle_counts(ref_edges, out_edges) != n))


def cycle_charges(t, current, ref_edges):
    """Charge of a current over each reference cycle [ref[i], ref[i+1]), by the trapezoid rule."""
    t = _vector(t, "time", 2)
    current = _vector(current, "current", 2)
    ref = _increasing(ref_edges, "reference edges")
    if t.size != current.size:
        raise MeasureError(f"time has {t.size} samples, current has {current.size}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    if ref[0] < t[0] or ref[-1] > t[-1]:
        raise MeasureError("reference edges run outside the simulated time")

    # charge at each edge, exact for a piecewise-linear current
    steps = np.diff(t)
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[:-1] + current[1:]) * steps)])
    sample = np.clip(np.searchsorted(t, ref, side="right") - 1, 0, t.size - 2)
    current_at_edge = np.interp(ref, t, current)
    at_edge = charge[sample] + 0.5 * (current[sample] + current_at_edge) * (ref - t[sample])
    return np.diff(at_edge)


def centred_bounds(ref_edges):
    """Cycle bounds halfway between reference edges, half a median period outside the first and last.

    A cycle so bounded holds the whole pump pulse of its reference edge,
    whether fb leads or lags.
    """
    ref = _increasing(ref_edges, "reference edges")
    half = 0.5 * np.median(np.diff(ref))
    return np.concatenate([[ref[0] - half], 0.5 * (ref[1:] + ref[:-1]), [ref[-1] + half]])


def sign_errors(errors, charges, threshold=2e-12):
    """Cycles with |error| above threshold whose net pump charge into vctrl has the wrong sign.

    fb lagging (error > 0) must be corrected by a negative net charge into
    vctrl (the pump pulls vctrl down and the ring speeds up), and fb leading by
    a positive one. A zero charge against an error is counted as wrong. Raises
    when no cycle exceeds the threshold, since nothing was judged.
    """
    errors = _vector(errors, "errors")
    charges = _vector(charges, "charges")
    threshold = _scalar(threshold, "threshold", positive=True)
    if errors.size != charges.size:
        raise MeasureError(f"{errors.size} errors but {charges.size} charges")

    judged = np.abs(errors) > threshold
    if not np.any(judged):
        raise MeasureError(
            f"no cycle has |error| above {threshold:.3e} s, so no correction sign was judged")
    right = errors[judged] * charges[judged] < 0
    return int(np.count_nonzero(~right))


# TIME INTERVAL ERROR

def tie(edges, period=None):
    """Time interval error of edges against an ideal clock.

    With period given, only the phase of the ideal clock is fitted; without,
    period and phase are a least-squares fit. Give the period when it is known
    (a locked output runs at exactly N times the reference), because a fitted
    period over a few ripple cycles absorbs part of a sinusoidal error. An edge
    spacing more than half a period off the ideal means a missed or extra edge
    and raises.
    """
    edges = _increasing(edges, "edges", 2 if period is not None else 3)
    index = np.arange(edges.size, dtype=float)
    if period is None:
        period, phase = np.polyfit(index, edges, 1)
    else:
        period = _scalar(period, "period", positive=True)
        phase = np.mean(edges - index * period)

    spacing = np.diff(edges)
    if np.any(np.abs(spacing - period) > 0.5 * period):
        raise MeasureError("edge spacing departs from the period by over half a period (missed or extra edge)")
    return edges - (phase + index * period)


def tie_pp(edges, period=None):
    """Peak-to-peak time interval error."""
    error = tie(edges, period)
    return float(np.max(error) - np.min(error))


def ripple_pushing_pct_per_pct(tie_peak_to_peak, ripple_peak, vdd, ripple_freq):
    """Pushing P in %/% from the TIE of a clock under sinusoidal supply ripple.

    Inverts TIE_pp = 2 P (ripple_peak / vdd) / (2 pi ripple_freq).
    """
    tie_peak_to_peak = _scalar(tie_peak_to_peak, "TIE peak-to-peak")
    if tie_peak_to_peak < 0:
        raise MeasureError(f"TIE peak-to-peak is negative ({tie_peak_to_peak})")
    ripple_peak = _scalar(ripple_peak, "ripple peak", positive=True)
    vdd = _scalar(vdd, "vdd", positive=True)
    ripple_freq = _scalar(ripple_freq, "ripple frequency", positive=True)
    return tie_peak_to_peak * 2 * math.pi * ripple_freq / (2 * ripple_peak / vdd)


# OSCILLATOR FIGURES

def band_overlap_pct(bands, descending=True):
    """Least overlap of adjacent bands in percent of the overlap's centre, negative for a gap.

    bands holds (f_low, f_high) per band code in code order. By default code 0
    must be the fastest band, because each band bit adds capacitance to the
    ring; pass descending=False for bands listed slowest first.
    """
    try:
        table = np.asarray(bands, dtype=float)
    except (TypeError, ValueError) as err:
        raise MeasureError(f"bands: not numeric ({err})") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
        raise MeasureError(f"bands: need two or more (f_low, f_high) pairs, got shape {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasureError("bands: frequencies must be finite and positive")
    inverted = np.nonzero(table[:, 0] >= table[:, 1])[0]
    if inverted.size:
        raise MeasureError(f"band {inverted[0]} is inverted (f_low >= f_high)")

    # slowest first
    ordered = table[::-1] if descending else table
    for code in range(ordered.shape[0] - 1):
        slow, fast = ordered[code], ordered[code + 1]
        if not (fast[0] > slow[0] and fast[1] > slow[1]):
            order = "descending" if descending else "ascending"
            raise MeasureError(f"bands are not in {order} frequency order with code")

    slow_high = ordered[:-1, 1]
    fast_low = ordered[1:, 0]
    overlap = (slow_high - fast_low) / (0.5 * (slow_high + fast_low)) * 100
    return float(np.min(overlap))


def pushing_pct_per_pct(f_nom, f_pert, vdd_nom, vdd_pert):
    """Frequency pushing (delta f / f) / (delta vdd / vdd), in %/%."""
    f_nom = _scalar(f_nom, "f_nom", positive=True)
    f_pert = _scalar(f_pert, "f_pert", positive=True)
    vdd_nom = _scalar(vdd_nom, "vdd_nom", positive=True)
    vdd_pert = _scalar(vdd_pert, "vdd_pert", positive=True)
    if vdd_pert == vdd_nom:
        raise MeasureError("vdd_pert equals vdd_nom")
    return ((f_pert - f_nom) / f_nom) / ((vdd_pert - vdd_nom) / vdd_nom)


def worst_magnitude(values):
    """Largest magnitude among the values (the worst pushing of several points)."""
    values = _vector(values, "values")
    return float(np.max(np.abs(values)))
