import math
import resource
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.special import ndtr, ndtri

# ENGINE CONSTANTS
# These mirror the localparams of rtl/westrim_monitor.sv and must change with them.
CODES = 128
MID = 64
FRAC = 8
ONE = 1 << FRAC
STEP_START = 6
RUN_CAP = 32
RECENTRE_CAP = 2
DIV_MIN = 10
DIV_MAX = 16
SEARCH_REACH = 62
STEP12_MIN = 12 * 2 * ONE
# Twelve periods in Q8 fine codes times div_n is 12 * 256 * 4000 ps / fine step, so these
# bounds accept a fine step of 1.2 ps down to 0.3 ps.
PERIOD12_MIN = 10_240_000
PERIOD12_MAX = 40_960_000
ESTIMATE_MAX = (1 << 16) - 1

FREF_PS = 4000.0


class MonitorFail(Exception):
    """The engine raised monitor_fail; the argument names the cause."""


class MonitorInputError(ValueError):
    """A curve or argument that the model refuses."""


# ENGINE

@dataclass
class Config:
    n: int = 4096
    m: int = 200
    k: int = 41
    div_n: int = 16


@dataclass
class Held:
    """The engine's registers that outlive one window: codes and calibration."""
    calibrated: bool = False
    coarse: int = MID
    top: int = MID
    bottom: int = MID
    step12: int = 0
    period12: int = 0


@dataclass
class Line:
    target: int
    code: int
    dmax: int = 0
    sign: int = 1
    prev_code: int = -1
    prev_hits: int = 0
    stage: str = "update"
    here_code: int = 0
    here_hits: int = 0
    position: int = 0


def interpolate(code_a, hits_a, code_b, hits_b, target):
    if code_a < code_b:
        low, hits_low, hits_high = code_a, hits_a, hits_b
    else:
        low, hits_low, hits_high = code_b, hits_b, hits_a
    num = hits_low - target
    den = hits_low - hits_high
    if den <= 0:
        frac = ONE // 2
    elif num <= 0:
        frac = 0
    elif num >= den:
        frac = ONE
    else:
        frac = (num << FRAC) // den
    return low * ONE + frac


def figure6(line, hits, k):
    """One pass of the update rule; returns (delta, dmax, sign)."""
    error = hits - line.target
    size = abs(error)
    sign = (error > 0) - (error < 0)
    if size < line.dmax:
        mag = size
    elif sign * line.sign > 0:
        mag = line.dmax
    elif sign * line.sign < 0:
        mag = line.dmax - 1
    else:
        mag = 0
    if size > k:
        return sign * mag, mag, sign
    if mag > 0:
        return sign, 1, sign
    return 0, 0, sign


def line_next(line, hits, k):
    """Next state of one line after a window, or the failure cause. Nothing is committed here."""
    new = Line(**line.__dict__)
    if line.stage == "neighbour":
        new.position = interpolate(line.here_code, line.here_hits, line.code, hits, line.target)
        new.stage = "done"
        return new, None

    delta, new.dmax, new.sign = figure6(line, hits, k)
    if delta != 0:
        code = line.code + delta
        if not 0 <= code < CODES:
            return None, "clamp"
        new.prev_code, new.prev_hits, new.code = line.code, hits, code
        return new, None

    error = hits - line.target
    if error == 0:
        new.position = line.code * ONE
        new.stage = "done"
        return new, None
    neighbour = line.code + (1 if error > 0 else -1)
    if not 0 <= neighbour < CODES:
        return None, "clamp"
    if line.prev_code == neighbour:
        new.position = interpolate(line.code, hits, neighbour, line.prev_hits, line.target)
        new.stage = "done"
        return new, None
    new.stage = "neighbour"
    new.here_code, new.here_hits, new.code = line.code, hits, neighbour
    return new, None


def run(held, coarse, targets, starts, k):
    """Both lines' update runs side by side at one coarse code; returns their positions (Q8)."""
    lines = [Line(target=t, code=s, dmax=STEP_START) for t, s in zip(targets, starts)]
    held.coarse, held.top, held.bottom = coarse, starts[0], starts[1]
    for _ in range(RUN_CAP):
        hits = yield (coarse, lines[0].code, lines[1].code)
        nxt = []
        for line, h in zip(lines, hits):
            if line.stage == "done":
                nxt.append(line)
                continue
            new, cause = line_next(line, h, k)
            if cause:
                raise MonitorFail(cause)
            nxt.append(new)
        lines = nxt
        held.top, held.bottom = lines[0].code, lines[1].code
        if all(line.stage == "done" for line in lines):
            return lines[0].position, lines[1].position
    raise MonitorFail("cap")


def majority(held, coarse, n):
    held.coarse, held.top, held.bottom = coarse, MID, MID
    hits = yield (coarse, MID, MID)
    return hits[0] + hits[1] > n


def calibrate(config, held):
    n, k = config.n, config.k

    # SEARCH FROM MID-CODE
    # Codes 2 to 126 only, so four median codes fit around the edge.
    edge = None
    up = down = yield from majority(held, MID, n)
    for j in range(1, SEARCH_REACH + 1):
        value = yield from majority(held, MID + j, n)
        if up and not value:
            edge = MID + j - 1
            break
        up = value
        value = yield from majority(held, MID - j, n)
        if value and not down:
            edge = MID - j
            break
        down = value
    if edge is None:
        raise MonitorFail("no_edge")

    # NEXT EDGE, ABOVE THEN BELOW
    second = None
    below = False
    for code in range(edge + 2, CODES - 1):
        value = yield from majority(held, code, n)
        if below and not value:
            second = code - 1
            break
        below = value
    if second is None:
        above = True
        for code in range(edge - 1, 0, -1):
            value = yield from majority(held, code, n)
            if value and not above:
                second = code
                break
            above = value
    if second is None:
        raise MonitorFail("no_second_edge")

    # MEDIANS AROUND BOTH EDGES
    codes = [edge + i for i in range(-1, 3)] + [second + i for i in range(-1, 3)]
    sums = []
    for code in codes:
        top, bottom = yield from run(held, code, (n >> 1, n >> 1), (MID, MID), k)
        sums.append(top + bottom)

    # STEP AND PERIOD
    # step12 is twelve mean coarse steps in Q8 fine codes (six steps, each a sum of two lines).
    steps = [sums[i] - sums[i + 1] for i in (0, 1, 2, 4, 5, 6)]
    if min(steps) <= 0:
        raise MonitorFail("calibration")
    step12 = sum(steps)
    if second > edge:
        period12 = (second - edge) * step12 + 6 * (sums[5] - sums[1])
    else:
        period12 = (edge - second) * step12 + 6 * (sums[1] - sums[5])
    if step12 < STEP12_MIN or not PERIOD12_MIN <= period12 * config.div_n <= PERIOD12_MAX:
        raise MonitorFail("calibration")

    # WORKING CODE
    best = 0
    for index in range(1, len(codes)):
        if abs(sums[index] - 2 * MID * ONE) < abs(sums[best] - 2 * MID * ONE):
            best = index
    held.coarse = codes[best]
    held.step12 = step12
    held.period12 = period12
    held.calibrated = True


def engine(config, held, cal):
    """The update engine as a generator: yields window codes, takes (top, bottom) hit counts,
    returns the dead zone in Q8 fine codes. held is changed in place, as the RTL registers are."""
    n, m, k = config.n, config.m, config.k
    if not DIV_MIN <= config.div_n <= DIV_MAX or m < 1 or 2 * m >= n:
        raise MonitorFail("params")
    if cal:
        held.calibrated = False
        yield from calibrate(config, held)
    elif not held.calibrated:
        raise MonitorFail("not_calibrated")

    # MEDIANS AND RE-CENTRING
    # The coarse code moves when the median sits over three quarters of a mean coarse step
    # from mid-code; a half-step threshold toggled between two codes where steps are uneven.
    for attempt in range(RECENTRE_CAP + 1):
        top_median, bot_median = yield from run(held, held.coarse, (n >> 1, n >> 1), (MID, MID), k)
        offset12 = 6 * (top_median + bot_median - 2 * MID * ONE)
        moves = 0
        while offset12 > (3 * held.step12) >> 2:
            offset12 -= held.step12
            moves += 1
        while offset12 < -((3 * held.step12) >> 2):
            offset12 += held.step12
            moves -= 1
        if moves == 0:
            break
        if attempt == RECENTRE_CAP:
            raise MonitorFail("recentre")
        if not 0 <= held.coarse + moves < CODES:
            raise MonitorFail("clamp")
        held.coarse += moves

    # DEAD ZONE
    starts = ((top_median + ONE // 2) >> FRAC, (bot_median + ONE // 2) >> FRAC)
    top, bottom = yield from run(held, held.coarse, (n - m, m), starts, k)
    dead_zone = (bottom - bot_median) - (top - top_median)
    if not 0 <= dead_zone <= ESTIMATE_MAX:
        raise MonitorFail("dead_zone")
    return dead_zone


# FRONT END

@dataclass
class FrontEnd:
    """Delay lines, Gaussian output edges and two comparators, one decision a reference cycle.
    A decision compares the delayed reference with the output rising edge nearest to it:
    a hit means the delayed reference rose first. That is the output clock, at 50 % duty,
    sampled by the delayed reference and inverted."""
    coarse_ps: np.ndarray
    fine_top_ps: np.ndarray
    fine_bot_ps: np.ndarray
    div_n: int
    phase_ps: float
    jitter_ps: float
    window_ps: float = 0.0
    offsets_ps: tuple = (0.0, 0.0)

    def __post_init__(self):
        self.coarse_ps = curve(self.coarse_ps, "coarse_ps")
        self.fine_top_ps = curve(self.fine_top_ps, "fine_top_ps")
        self.fine_bot_ps = curve(self.fine_bot_ps, "fine_bot_ps")
        for name in ("phase_ps", "jitter_ps", "window_ps"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MonitorInputError(f"{name} must be a finite number, got {value!r}")
        if self.jitter_ps < 0 or self.window_ps < 0:
            raise MonitorInputError("jitter_ps and window_ps must not be negative")
        if len(self.offsets_ps) != 2 or not all(math.isfinite(float(v)) for v in self.offsets_ps):
            raise MonitorInputError(
                f"offsets_ps must be two finite numbers, got {self.offsets_ps!r}")
        self.period_ps = FREF_PS / self.div_n

    def margins(self, window):
        """Nearest output edge less the delayed reference, comparator offset included (ps)."""
        coarse, top, bottom = window
        margins = []
        for fine, line, offset in ((top, self.fine_top_ps, self.offsets_ps[0]),
                                   (bottom, self.fine_bot_ps, self.offsets_ps[1])):
            delay = self.coarse_ps[coarse] + line[fine] + offset
            edge = self.phase_ps + self.period_ps * round((delay - self.phase_ps) / self.period_ps)
            margins.append(edge - delay)
        return margins

    def probabilities(self, window):
        spread = math.hypot(self.jitter_ps, self.window_ps)
        margins = self.margins(window)
        if spread == 0:
            return [float(x > 0) for x in margins]
        return [float(ndtr(x / spread)) for x in margins]


def curve(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise MonitorInputError(f"{name}: not a numeric array") from err
    if array.shape != (CODES,):
        raise MonitorInputError(f"{name}: {CODES} delays expected, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MonitorInputError(f"{name}: non-finite delay")
    if np.any(np.diff(array) < 0):
        raise MonitorInputError(f"{name}: delay falls with code")
    return array


# COUNT SOURCES

class BinomialCounts:
    """Hit counts drawn as binomials from the hit probability, exact for independent edges.
    The two lines are drawn independently, although they share each output edge; that
    overstates the scatter of the difference of the two medians."""

    def __init__(self, front, rng, n):
        self.front, self.rng, self.n = front, rng, n

    def __call__(self, window):
        return tuple(int(h) for h in self.rng.binomial(self.n, self.front.probabilities(window)))


class StreamCounts:
    """Hit counts summed from per-cycle decisions, with the output edge shared by both lines.
    Every decision is kept, in window order, for the RTL bench to replay."""

    def __init__(self, front, rng, n):
        self.front, self.rng, self.n = front, rng, n
        self.decisions = []

    def __call__(self, window):
        margins = np.array(self.front.margins(window))
        edge = self.rng.normal(0.0, self.front.jitter_ps, self.n)
        noise = self.rng.normal(0.0, self.front.window_ps, (2, self.n))
        hits = (margins[:, None] + edge[None, :] + noise) > 0
        self.decisions.append(hits)
        return int(hits[0].sum()), int(hits[1].sum())

    def write(self, path):
        lines = []
        for hits in self.decisions:
            lines.extend(f"{int(t)}{int(b)}" for t, b in zip(hits[0], hits[1]))
        Path(path).write_text("\n".join(lines) + "\n")


# DRIVER

@dataclass
class Outcome:
    dead_zone: int | None
    cause: str | None
    windows: list = field(default_factory=list)
    held: Held = None


def measure(config, counts, held=None, cal=True):
    """Runs one start of the engine against a count source, from a copy of held."""
    held = replace(held) if held is not None else Held()
    windows = []
    gen = engine(config, held, cal)
    try:
        window = next(gen)
        while True:
            hits = counts(window)
            windows.append((*window, *hits))
            window = gen.send(hits)
    except StopIteration as stop:
        return Outcome(stop.value, None, windows, held)
    except MonitorFail as fail:
        return Outcome(None, str(fail), windows, held)


def record_stream(config, fronts, seed, path):
    """Runs one start per front end (the first calibrates, the rest measure only) on per-cycle
    decisions, and writes every counted decision to path for the RTL bench."""
    rng = np.random.default_rng(seed)
    counts = StreamCounts(fronts[0], rng, config.n)
    held = Held()
    outcomes = []
    for index, front in enumerate(fronts):
        counts.front = front
        outcomes.append(measure(config, counts, held, cal=index == 0))
        held = outcomes[-1].held
    counts.write(path)
    return outcomes


def z_score(n, m):
    return float(ndtri(1.0 - m / n))


def fine_step_ps(held, div_n):
    return (FREF_PS / div_n) / (held.period12 / (12 * ONE))


def sigma_ps(outcome, config):
    """The estimate in ps, from the dead zone and the engine's own calibration."""
    if outcome.dead_zone is None:
        return None
    step = fine_step_ps(outcome.held, config.div_n)
    return outcome.dead_zone / ONE * step / (2.0 * z_score(config.n, config.m))


# ROWS

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def error_pct(estimate, injected):
    """Relative error of one estimate in %; a failed measurement (None) counts as 100 %."""
    if estimate is None:
        return 100.0
    return abs(estimate / injected - 1.0) * 100.0


def worst_error(estimates, injected):
    errors = [error_pct(estimate, injected) for estimate in estimates]
    if not errors:
        raise MonitorInputError("no estimate to judge")
    return max(errors)


def monitor_rows(coarse_ps, fine_top_ps, fine_bot_ps, window_ps, offsets_ps, seed,
                 ratios=(10, 16), phases=16, jitters_ps=(3.0, 8.0), n=4096, m=200, k=41):
    start = cpu_seconds()
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MonitorInputError(f"seed must be a non-negative integer, got {seed!r}")
    if phases < 1 or not ratios or not jitters_ps:
        raise MonitorInputError("at least one phase, ratio and jitter are needed")
    try:
        offsets = tuple(float(v) for v in offsets_ps)
        window = float(window_ps)
    except (TypeError, ValueError) as err:
        raise MonitorInputError(f"offsets_ps and window_ps must be numbers: {err}") from err
    rows = {"monitor_cases": len(ratios) * phases}
    cases = []
    for jitter_index, jitter in enumerate(jitters_ps):
        estimates = []
        for ratio in ratios:
            config = Config(n=n, m=m, k=k, div_n=ratio)
            for phase_index in range(phases):
                phase = phase_index * (FREF_PS / ratio) / phases
                front = FrontEnd(coarse_ps, fine_top_ps, fine_bot_ps, ratio, phase,
                                 float(jitter), window, offsets)
                rng = np.random.default_rng([seed, jitter_index, ratio, phase_index])
                outcome = measure(config, BinomialCounts(front, rng, n))
                estimates.append(sigma_ps(outcome, config))
                cases.append({"jitter_ps": jitter, "n": ratio, "phase_ps": phase,
                              "estimate_ps": estimates[-1], "fail": outcome.cause,
                              "windows": len(outcome.windows)})
        tag = f"{jitter:g}ps"
        rows[f"monitor_error_{tag}_pct"] = worst_error(estimates, jitter)
        rows[f"monitor_fail_{tag}"] = sum(estimate is None for estimate in estimates)
    rows["cases"] = cases
    rows["cpu_s"] = cpu_seconds() - start
    return rows


# LINES FROM AVERAGE STEPS
# Average coarse and fine steps (ps) of the monitor_fe bench on the second core's front end
# (signoff sim signoff/westrim.toml monitor_fe --corner C on the blocks of commit 0d6f3a9), a
# stand-in until a corner's measured curves are passed in.
AVERAGE_STEPS = {"tt": (10.514, 0.584), "ss": (12.684, 0.659), "ff": (8.783, 0.511)}


def linear_lines(corner):
    coarse_step, fine_step = AVERAGE_STEPS[corner]
    fine = np.arange(CODES) * fine_step
    return np.arange(CODES) * coarse_step, fine, fine.copy()


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="monitor rows from linear lines")
    parser.add_argument("--corner", choices=sorted(AVERAGE_STEPS), default="tt")
    parser.add_argument("--window", type=float, default=1.0, help="comparator window, rms ps")
    parser.add_argument("--offset", type=float, default=0.95, help="comparator offsets +-, ps")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    rows = monitor_rows(*linear_lines(args.corner), args.window, (args.offset, -args.offset),
                        args.seed)
    for name, value in rows.items():
        if name != "cases":
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
