import json
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import codes as loop_codes  # noqa: E402
from model.monitor import ONE, z_score  # noqa: E402

# These lists must match the logic bench's (benches/logic.py).
RTL = ["rtl/westrim_pkg.sv", "rtl/westrim_sync.sv", "rtl/westrim_fb_count.sv", "rtl/westrim_lock.sv",
       "rtl/westrim_regs.sv", "rtl/westrim_ref_watch.sv", "rtl/westrim_monitor.sv", "rtl/westrim_ctrl.sv"]
BENCH = ["tb/logic/westrim_loop_model.sv", "tb/logic/westrim_tb.sv"]

RATIOS = (10, 12, 14, 16)
CODE_MAX = 63
STATUS_MONITOR_FAIL = 1 << 2
STATUS_TRIM_DONE = 1 << 4
MONITOR_COUNT = 4096
SOURCES = ("noise_budget", "made_up")


class TrimError(RuntimeError):
    pass


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# TABLES
# One line "code sigma_ps" a code, the format the loop model reads.

CODE_WORD = re.compile(r"^[0-9]{1,2}$")
NUMBER = re.compile(r"^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$")


def check_table(table):
    if not table:
        raise TrimError("empty jitter table")
    for code, sigma in table.items():
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_MAX:
            raise TrimError(f"code {code!r} is not an icp2 code")
        if not (isinstance(sigma, (int, float)) and math.isfinite(sigma) and 0.0 < sigma < 1000.0):
            raise TrimError(f"sigma {sigma!r} ps at code {code} is out of range")


def write_table(path, table):
    check_table(table)
    Path(path).write_text("".join(f"{code} {table[code]:.6g}\n" for code in sorted(table)))


def read_table(path, low=None, high=CODE_MAX):
    """The table of a file; a garbled line, a repeated code or a code missing from low (the reset
    ICP2_MIN unless given) to high fails."""
    low = loop_codes.ICP2_MIN if low is None else low
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimError(f"cannot read jitter table: {error}") from error
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) != 2 or not CODE_WORD.match(words[0]) or not NUMBER.match(words[1]):
            raise TrimError(f"{path} line {number}: garbled line {line!r}")
        code = int(words[0])
        if code in table:
            raise TrimError(f"{path} line {number}: code {code} given twice")
        table[code] = float(words[1])
    check_table(table)
    missing = [code for code in range(low, high + 1) if code not in table]
    if missing:
        raise TrimError(f"{path}: codes {missing} missing")
    return table


# BENCH LINES

SETUP = re.compile(r"^TRIM setup ratio=(\d+) fine_step_ps=([0-9]+\.[0-9]+) n=(\d+) m=(\d+) "
                   r"low=(\d+) high=(\d+)$")
END = re.compile(r"^TRIM end code=(\d+) estimate=(\d+) status=0x([0-9a-f]{2})$")
CODE = re.compile(r"^TRIM code=(\d+) estimate=(\d+) status=0x([0-9a-f]{2})$")
CHECK = re.compile(r"^CHECK (\S+) (PASS|FAIL)(?: (.*))?$")
RESULT = re.compile(r"^RESULT case=(\S+) checks=(\d+) failures=(\d+) sim_us=([0-9.]+)$")


def parse_study(text, ratio, sweep=True):
    """Setup, trim end and the estimate at each code of one study run; anything amiss fails."""
    setups, ends, codes, checks, failed, results = [], [], {}, 0, [], []
    for line in text.splitlines():
        if line.startswith("TRIM"):
            m = SETUP.match(line) or END.match(line) or CODE.match(line)
            if not m:
                raise TrimError(f"unparsed bench line {line!r}")
            if m.re is SETUP:
                setups.append(m)
            elif m.re is END:
                ends.append(m)
            else:
                code = int(m.group(1))
                if code in codes:
                    raise TrimError(f"code {code} measured twice")
                codes[code] = (int(m.group(2)), int(m.group(3), 16))
            continue
        m = CHECK.match(line)
        if m:
            checks += 1
            if m.group(2) == "FAIL":
                failed.append(f"{m.group(1)}: {m.group(3) or ''}".strip())
            continue
        m = RESULT.match(line)
        if m:
            results.append(m)

    if len(results) != 1:
        raise TrimError(f"{len(results)} RESULT lines")
    result = results[0]
    if result.group(1) != "trim_study":
        raise TrimError(f"RESULT names case {result.group(1)}")
    if int(result.group(2)) != checks or int(result.group(3)) != len(failed):
        raise TrimError(f"RESULT says {result.group(2)} checks and {result.group(3)} failures, "
                        f"CHECK lines say {checks} and {len(failed)}")
    if failed:
        raise TrimError("bench checks failed: " + "; ".join(failed))
    if len(setups) != 1 or len(ends) != 1:
        raise TrimError(f"{len(setups)} setup and {len(ends)} end lines")

    setup = setups[0]
    if int(setup.group(1)) != ratio:
        raise TrimError(f"bench ran ratio {setup.group(1)}, not {ratio}")
    low, high = int(setup.group(5)), int(setup.group(6))
    if not 0 <= low <= high <= CODE_MAX:
        raise TrimError(f"code range {low} to {high}")
    expected = list(range(low, high + 1)) if sweep else []
    if sorted(codes) != expected:
        raise TrimError(f"codes measured {sorted(codes)}, not {f'{low} to {high}' if sweep else 'none'}")
    for code, (_, status) in codes.items():
        if status & STATUS_MONITOR_FAIL:
            raise TrimError(f"monitor failed at code {code}")
    end_code, end_estimate, end_status = int(ends[0].group(1)), int(ends[0].group(2)), int(ends[0].group(3), 16)
    if end_status & STATUS_MONITOR_FAIL or not end_status & STATUS_TRIM_DONE:
        raise TrimError(f"trim ended with status 0x{end_status:02x}")
    if not low <= end_code <= high:
        raise TrimError(f"trim ended at code {end_code}, outside {low} to {high}")
    return {
        "ratio": ratio,
        "fine_step_ps": float(setup.group(2)),
        "n": int(setup.group(3)),
        "m": int(setup.group(4)),
        "low": low,
        "high": high,
        "end_code": end_code,
        "end_estimate": end_estimate,
        "estimates": {code: codes[code][0] for code in sorted(codes)},
    }


# FIGURES

def estimate_ps(estimate, fine_step_ps, n, m):
    """The monitor's sigma from its estimate, the dead zone in fine steps with 8 fractional bits."""
    if not 0 < m < n / 2:
        raise TrimError(f"monitor counts m {m}, n {n}")
    return estimate / ONE * fine_step_ps / (2.0 * z_score(n, m))


def least(table, low, high):
    """Code and sigma of the least jitter from low to high, the lower code on a tie."""
    codes = [code for code in range(low, high + 1)]
    missing = [code for code in codes if code not in table]
    if missing:
        raise TrimError(f"codes {missing} missing from the table")
    code = min(codes, key=lambda c: (table[c], c))
    return code, table[code]


def trim_excess_pct(table, code, low, high):
    """How far the jitter at the trimmed code lies above the least of the range, in %."""
    if code not in table:
        raise TrimError(f"code {code} missing from the table")
    _, lowest = least(table, low, high)
    return 100.0 * (table[code] - lowest) / lowest


def worst_excess(excess_by_ratio):
    """Ratio and trim_excess_pct of the worst ratio, the lower ratio on a tie."""
    if not excess_by_ratio:
        raise TrimError("no ratio to judge")
    ratio = max(sorted(excess_by_ratio), key=lambda r: excess_by_ratio[r])
    return ratio, excess_by_ratio[ratio]


# BUILD AND RUN

def run(command, cwd, log):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-15:])
        raise TrimError(f"{Path(command[0]).name} exited with {done.returncode} (log {log}):\n{tail}")
    return done.stdout


# C++ OPTIMISATION
# -O1 in place of Verilator's -Os cut the build from 71 to 58 CPU s and a study from 7.7 to
# 6.0 s, with the same trim; -O0 builds in 34 s but a study then takes 45 s.
OPT = "OPT_FAST=-O1 OPT_SLOW=-O1 OPT_GLOBAL=-O1"


def build(workdir):
    # One build job and no host tuning, so the build takes one core.
    obj = workdir / "obj"
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-WIDTH", "-j", "1",
               "-MAKEFLAGS", OPT, "--timescale", "1ps/1fs", "-Irtl", "--top-module", "westrim_tb",
               "-Mdir", str(obj), "-o", "westrim_tb", *RTL, *BENCH]
    run(command, ROOT, workdir / "verilator.log")
    binary = obj / "westrim_tb"
    if not binary.exists():
        raise TrimError(f"verilator wrote no {binary}")
    return binary


def limit_us(monitor_count, codes):
    # A calibration and a measurement take about 2.6 ms at a count of 4096; twice that a code.
    return 2000 + (codes + 2) * 5200 * monitor_count // 4096


def study_ratio(binary, workdir, ratio, table, seed, monitor_count, sweep):
    table_path = workdir / f"table_n{ratio}.txt"
    write_table(table_path, table)
    read_table(table_path)
    sel = ratio // 2 - 5
    command = [str(binary), "+trim_study", f"+sel={sel}", f"+seed={seed}",
               f"+mon_n={monitor_count // 1024}", f"+jitter_table={table_path}",
               f"+limit_us={limit_us(monitor_count, CODE_MAX + 1 if sweep else 1)}"]
    if not sweep:
        command.append("+no_sweep")
    start = cpu_children()
    text = run(command, workdir, workdir / f"study_n{ratio}.log")
    cpu_s = cpu_children() - start
    parsed = parse_study(text, ratio, sweep)
    if parsed["n"] != monitor_count:
        raise TrimError(f"monitor ran at a count of {parsed['n']}, not {monitor_count}")

    low, high = parsed["low"], parsed["high"]

    def convert(estimate):
        return estimate_ps(estimate, parsed["fine_step_ps"], parsed["n"], parsed["m"])

    least_code, least_ps = least(table, low, high)
    code = parsed["end_code"]
    return {
        "trimmed_code": code,
        "trimmed_estimate_ps": convert(parsed["end_estimate"]),
        "injected_at_trimmed_ps": table[code],
        "least_code": least_code,
        "least_injected_ps": least_ps,
        "trim_excess_pct": trim_excess_pct(table, code, low, high),
        "least_estimate_code": (min(parsed["estimates"], key=lambda c: (parsed["estimates"][c], c))
                                if sweep else None),
        "estimate_ps": {c: convert(e) for c, e in parsed["estimates"].items()},
        "injected_ps": {c: table[c] for c in range(low, high + 1)},
        "fine_step_ps": parsed["fine_step_ps"],
        "monitor_n": parsed["n"],
        "monitor_m": parsed["m"],
        "cpu_s": cpu_s,
    }


def trim_study(table_by_n, workdir, seed, monitor_count=MONITOR_COUNT, source="made_up", sweep=True):
    """The trim acting on tables of injected jitter, at each ratio, through the RTL.

    source says where the tables come from: "noise_budget" for the noise budget's estimate
    from device noise, "made_up" for a stand-in. Without the sweep, which costs about 95 % of
    the runs' CPU, only the trim from the nominal code runs and no estimate a code is kept.
    """
    if source not in SOURCES:
        raise TrimError(f"source {source!r} is not one of {SOURCES}")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise TrimError(f"seed must be a non-negative integer, got {seed!r}")
    if monitor_count % 1024 or not 1 <= monitor_count // 1024 <= 16:
        raise TrimError(f"monitor count {monitor_count} is not 1024 to 16384 in steps of 1024")
    if not table_by_n or any(n not in RATIOS for n in table_by_n):
        raise TrimError(f"ratios {sorted(table_by_n)} are not divider ratios")
    for table in table_by_n.values():
        check_table(table)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    start = cpu_children()
    binary = build(workdir)
    build_cpu_s = cpu_children() - start

    ratios = {n: study_ratio(binary, workdir, n, table_by_n[n], seed, monitor_count, sweep)
              for n in sorted(table_by_n)}
    worst_ratio, worst_pct = worst_excess({n: r["trim_excess_pct"] for n, r in ratios.items()})
    run_cpu_s = sum(r["cpu_s"] for r in ratios.values())
    study = {
        "source": source,
        "sweep": sweep,
        "seed": seed,
        "monitor_count": monitor_count,
        "ratios": ratios,
        "worst_trim_excess_pct": worst_pct,
        "worst_ratio": worst_ratio,
        "build_cpu_s": build_cpu_s,
        "run_cpu_s": run_cpu_s,
        "cpu_s": build_cpu_s + run_cpu_s,
    }
    (workdir / "trim_study.json").write_text(json.dumps(study, indent=1) + "\n")
    return study


def main(argv):
    sweep = "--no-sweep" not in argv
    args = [a for a in argv[1:] if a != "--no-sweep"]
    seed = 7
    if len(args) == 5 and args[4].isdigit():
        seed = int(args.pop())
    if len(args) != 4 or args[3] not in SOURCES:
        print(f"usage: python3 model/trim.py WORKDIR TABLE_N10 TABLE_N16 {'|'.join(SOURCES)} [SEED] "
              "[--no-sweep]", file=sys.stderr)
        return 2
    try:
        tables = {10: read_table(args[1]), 16: read_table(args[2])}
        study = trim_study(tables, args[0], seed=seed, source=args[3], sweep=sweep)
    except (TrimError, OSError) as error:
        print(f"trim study error: {error}", file=sys.stderr)
        return 1
    for n, r in study["ratios"].items():
        print(f"N = {n}: trimmed code {r['trimmed_code']} ({r['injected_at_trimmed_ps']:.3f} ps injected, "
              f"{r['trimmed_estimate_ps']:.3f} ps estimated), least {r['least_injected_ps']:.3f} ps "
              f"at code {r['least_code']}, least estimate at code {r['least_estimate_code']}, "
              f"trim_excess_pct = {r['trim_excess_pct']:.2f}, cpu_s = {r['cpu_s']:.1f}")
    print(f"worst_trim_excess_pct = {study['worst_trim_excess_pct']:.2f} at N = {study['worst_ratio']}")
    print(f"build cpu_s = {study['build_cpu_s']:.1f}")
    print(f"cpu_s = {study['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
