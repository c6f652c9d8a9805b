#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kick  # noqa: E402
import measure  # noqa: E402
import vco  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/westrim.toml"
FOLDER = ROOT / "build" / "crossings"


class CrossingError(RuntimeError):
    pass


# CROSSINGS
# Each crossing is a sign-off corner with some of its settings moved to the other end of the
# specification's range. The plain corners run as well, as the figures to compare with.

@dataclass(frozen=True)
class Crossing:
    corner: str
    at: tuple
    base: str
    about: str


CROSSINGS = {
    "ss_cold": Crossing("ss", ("temp=-40",), "ss", "ss, -40 C, 0.665 V, R and C +20%"),
    "ff_hot_low": Crossing("ff", ("temp=125", "vdd=0.665"), "ff", "ff, 125 C, 0.665 V, R and C -20%"),
    "ss_rc_low": Crossing("ss", ("rscale=0.8", "cscale=0.8"), "ss", "ss, 125 C, 0.665 V, R and C -20%"),
    "ff_rc_high": Crossing("ff", ("rscale=1.2", "cscale=1.2"), "ff", "ff, -40 C, 0.735 V, R and C +20%"),
}
CORNERS = {
    "ss": Crossing("ss", (), "ss", "ss, 125 C, 0.665 V, R and C +20%"),
    "ff": Crossing("ff", (), "ff", "ff, -40 C, 0.735 V, R and C -20%"),
}
RUNS = {**CROSSINGS, **CORNERS}


# BENCHES
# The shortest bench of each block, the blocks it stands for, and the figures it must print.

@dataclass(frozen=True)
class Bench:
    name: str
    blocks: tuple
    figures: tuple
    deck: bool = True


BENCHES = {bench.name: bench for bench in (
    Bench("refbuf", ("refbuf",), ("delay_rise_ps", "delay_fall_ps", "edge_rise_ps", "failed_measures")),
    Bench("pfd", ("pfd",), ("reset_ps", "up_ps_0", "dn_ps_0", "up_ps_lag20", "dn_ps_lag20",
                            "up_ps_lead20", "dn_ps_lead20", "up_ps_lag60", "dn_ps_lag60",
                            "up_ps_lead60", "dn_ps_lead60", "rst_clears_up", "failed_measures")),
    Bench("cp", ("cp",), ("unit_sink_ua", "unit_source_ua", "mid_sink_low_ua", "mid_source_low_ua",
                          "mid_sink_high_ua", "mid_source_high_ua", "mismatch_mid_low_pct",
                          "mismatch_mid_high_pct", "offset_low_ps", "offset_high_ps", "failed_measures")),
    Bench("hold", ("hold",), ("run_mode_leak_na", "preset_settle_2mv_ns", "preset_tap_error_mv",
                              "standby_droop_mv", "buffer_offset_mv", "failed_measures")),
    Bench("lock_det", ("lock_det",), tuple(f"{flag}_{case}" for case in
                                           ("lag30", "lead30", "lag60", "lead60", "lag200", "lead200")
                                           for flag in ("early", "late")) + ("failed_measures",)),
    Bench("delay_cell", ("delay_cell",), ("delay_rise_ps", "delay_fall_ps", "swing_mv", "low_level_mv")),
    Bench("d2s", ("d2s",), ("duty_pct", "delay_rise_ps", "delay_fall_ps", "power_uw", "park_na",
                            "duty_swing250_pct", "duty_swing500_pct")),
    Bench("div2", ("div2",), ("divides_4ghz", "latency_edges", "fmax_d2s_ghz", "fmax_chain_ghz",
                              "fmax_div2_ghz")),
    Bench("div58", ("div58",), tuple(f"ratio_sel{k}" for k in range(4)) + ("fmax_ghz",)),
    Bench("kick", ("bias_gen", "ring"), ("band", "dv_mv", "f0_ghz", "kv_ghz_per_v", "kp_ghz_per_v",
                                         "kp_over_kv", "gm_b_ms", "bias_pole_mhz", "cpu_s"), deck=False),
    Bench("clamp", ("bias_gen", "delay_cell"), ("clamp_dv_mv", "clamp_leak_mid_pa", "clamp_leak_fast_end_pa",
                                               "gain_slow", "gain_fast", "gain_clamp", "gain_min",
                                               "pulled_b0_dv_mv", "pulled_b0_ghz", "pulled_b7_dv_mv",
                                               "pulled_b7_ghz", "cpu_s"), deck=False),
    Bench("vco", ("bias_gen", "ring"), tuple(f"band{band}_{end}_ghz" for band in range(8)
                                             for end in ("slow", "fast"))
          + ("f_min_ghz", "f_max_ghz", "band_overlap_pct", "div_errors", "kv_ghz_per_v",
             "pushing_pct_per_pct", "cpu_s"), deck=False),
    Bench("monitor_fe", ("coarse_dly", "vcdl", "edge_cmp"),
          ("delay_step_ps", "fine_range_ps", "fine_step_max_ps", "coarse_range_ps", "coarse_step_ps",
           "coarse_step_max_ps", "coarse_nonmonotonic", "fine_nonmonotonic", "comparator_window_ps",
           "comparator_offset_ps", "cpu_s"), deck=False),
)}

# ROW LIMITS
# The specification's rows that these benches feed, with their locked limits.
VCO_LOW_MAX_GHZ = 2.5
VCO_HIGH_MIN_GHZ = 4.0
BAND_OVERLAP_MIN_PCT = 5.0
# Budget of the fine range for each comparator's offset, a side, as the pending list states it.
OFFSET_BUDGET_PS = 3.0
# Largest fine step for which the monitor's interpolated positions keep their accuracy budget, and
# largest coarse step that the fine range was sized for.
FINE_STEP_BUDGET_PS = 0.8
COARSE_STEP_BUDGET_PS = 15.0
# One output period at 2.5 GHz, which the coarse line must span to reach any output edge.
COARSE_SPAN_PS = 400.0
DIVIDE_TOLERANCE = 0.25
# Least cell gain at which the four-stage ring still runs with margin, and the span's fast end.
GAIN_MIN = 1.5
SPAN_FAST_MV = 1e3 * vco.SPAN[1]


# FIGURE LINES

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")


def read_figures(text, names):
    """Last value of each named figure in a bench's log; a garbled value or a missing name fails."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        # ngspice's meas lines carry "at= time" after the value.
        value = value.split()[0]
        if not re.fullmatch(NUMBER, value):
            raise CrossingError(f"figure {name}: garbled value {value!r}")
        number = float(value)
        if not math.isfinite(number):
            raise CrossingError(f"figure {name}: not finite ({value})")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise CrossingError(f"figures missing: {', '.join(missing)}")
    return found


# VERDICTS
# Each returns the list of faults of one bench's figures; an empty list means it works.

def _flag(figures, name, value):
    return [] if figures[name] == value else [f"{name} = {figures[name]:g}, expected {value}"]


def faults_refbuf(f):
    return _flag(f, "failed_measures", 0)


def faults_pfd(f):
    faults = _flag(f, "failed_measures", 0) + _flag(f, "rst_clears_up", 1)
    if f["up_ps_0"] <= 0 or f["dn_ps_0"] <= 0:
        faults.append("dead zone: no up or dn pulse at zero error")
    for case, sign in (("lag20", 1), ("lead20", -1), ("lag60", 1), ("lead60", -1)):
        net = f[f"up_ps_{case}"] - f[f"dn_ps_{case}"]
        if net * sign <= 0:
            faults.append(f"{case}: up minus dn is {net:.1f} ps, wrong sign")
    return faults


def faults_cp(f):
    faults = _flag(f, "failed_measures", 0)
    for name in ("unit_sink_ua", "unit_source_ua", "mid_sink_low_ua", "mid_source_low_ua",
                 "mid_sink_high_ua", "mid_source_high_ua"):
        if f[name] <= 0:
            faults.append(f"{name} = {f[name]:g}, not positive")
    return faults


def faults_hold(f):
    return _flag(f, "failed_measures", 0)


def faults_lock_det(f):
    # The right flag alone at 200 ps and never the wrong one. The window's edge moves with the
    # corner, so a flag at 30 ps or none at 60 ps is a note, not a fault.
    faults = _flag(f, "failed_measures", 0) + _flag(f, "late_lag200", 1) + _flag(f, "early_lead200", 1)
    for case in ("30", "60", "200"):
        faults += _flag(f, f"early_lag{case}", 0) + _flag(f, f"late_lead{case}", 0)
    return faults


def faults_delay_cell(f):
    return [] if f["swing_mv"] > 0 and f["delay_rise_ps"] > 0 else ["no delay or swing"]


def faults_d2s(f):
    return []


def faults_div2(f):
    return _flag(f, "divides_4ghz", 1)


def faults_div58(f):
    faults = []
    for k in range(4):
        ratio = f[f"ratio_sel{k}"]
        if abs(ratio - 2 * (5 + k)) > DIVIDE_TOLERANCE:
            faults.append(f"sel {k} divides by {ratio:.2f}")
    # The sweep starts at 3.5 GHz, above the 2.0 GHz that div58 gets at 4.0 GHz out.
    if f["fmax_ghz"] <= 0:
        faults.append("no clock frequency of the sweep divides")
    return faults


def faults_kick(f):
    faults = []
    for name, limit, sense in (("f_min_ghz", VCO_LOW_MAX_GHZ, "max"), ("f_max_ghz", VCO_HIGH_MIN_GHZ, "min"),
                               ("band_overlap_pct", BAND_OVERLAP_MIN_PCT, "min")):
        if name in f and ((sense == "max" and f[name] > limit) or (sense == "min" and f[name] < limit)):
            faults.append(f"{name} = {f[name]:.4g} misses {'at most' if sense == 'max' else 'at least'} {limit}")
    return faults


def faults_clamp(f):
    faults = []
    if f["gain_min"] < GAIN_MIN:
        faults.append(f"gain_min = {f['gain_min']:.3g} under {GAIN_MIN}")
    if f["clamp_dv_mv"] <= SPAN_FAST_MV:
        faults.append(f"clamp at {f['clamp_dv_mv']:.0f} mV acts inside the span")
    for band in (0, 7):
        if f[f"pulled_b{band}_ghz"] <= 0:
            faults.append(f"band {band} does not run at the clamp")
    return faults


def faults_vco(f):
    return faults_kick(f) + _flag(f, "div_errors", 0)


def faults_monitor_fe(f):
    faults = _flag(f, "coarse_nonmonotonic", 0) + _flag(f, "fine_nonmonotonic", 0)
    if f["fine_range_ps"] <= f["coarse_step_max_ps"]:
        faults.append("fine range does not cover the largest coarse step")
    if f["coarse_range_ps"] < COARSE_SPAN_PS:
        faults.append(f"coarse range {f['coarse_range_ps']:.0f} ps is under one 2.5 GHz period")
    return faults


FAULTS = {name: globals()[f"faults_{name}"] for name in BENCHES}


def notes_of(bench, f):
    """Figures beyond a budget that is no row of its own."""
    if bench == "lock_det":
        return ([f"no {flag} flag at 60 ps" for flag, case in (("late", "lag60"), ("early", "lead60"))
                 if f.get(f"{flag}_{case}", 1) == 0]
                + [f"{flag} flag at 30 ps" for flag, case in (("late", "lag30"), ("early", "lead30"))
                   if f.get(f"{flag}_{case}", 0) == 1])
    if bench != "monitor_fe":
        return []
    notes = []
    for name, budget, what in (("comparator_offset_ps", OFFSET_BUDGET_PS, "comparator offset"),
                               ("fine_step_max_ps", FINE_STEP_BUDGET_PS, "largest fine step"),
                               ("coarse_step_max_ps", COARSE_STEP_BUDGET_PS, "largest coarse step")):
        if f.get(name, 0) > budget:
            notes.append(f"{what} {f[name]:.2f} ps over the {budget:g} ps budget")
    return notes


# KICK BAND TABLE
# kick runs only the outer bands at the two ends of the control span; vco_low is band 7's slow
# end and vco_high band 0's fast end. The overlap comes from the inner bands that kick places by
# 1/f linear in code, so it is an estimate, not the vco bench's row.

def band_figures(workdir):
    outer = []
    for band in (0, 7):
        pair = []
        for index in range(2):
            path = Path(workdir) / f"b{band}_{index}.dat"
            if not path.exists():
                raise CrossingError(f"kick band run {path.name} is missing")
            data = measure.read_wrdata(path, vco.probe_names(False))
            pair.append(measure.frequency(vco.ring_edges(data, vco.SETTLE)) / 1e9)
        outer.append(pair)
    table = kick.fill_bands(*outer)
    return {"band0_slow_ghz": outer[0][0], "band0_fast_ghz": outer[0][1],
            "band7_slow_ghz": outer[1][0], "band7_fast_ghz": outer[1][1],
            "f_min_ghz": float(table[:, 0].min()), "f_max_ghz": float(table[:, 1].max()),
            "band_overlap_pct": measure.band_overlap_pct(table)}


# RUNS

def run_folder(run, bench):
    return FOLDER / run / bench


def bench_log(folder, bench):
    name = "run.log" if BENCHES[bench].deck else "command.log"
    logs = sorted((folder / "spec" / bench).glob(f"*/{name}"))
    if len(logs) != 1:
        raise CrossingError(f"{bench}: expected one {name} under {folder}, found {len(logs)}")
    return logs[0]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def signoff_sim(run, bench):
    crossing = RUNS[run]
    folder = run_folder(run, bench)
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing.corner, "--out", str(folder)]
    for setting in crossing.at:
        command += ["--at", setting]
    start = children_cpu()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    (FOLDER / run).mkdir(parents=True, exist_ok=True)
    (FOLDER / run / f"{bench}.out").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result, children_cpu() - start, " ".join(command)


# Signoff refuses --at rscale or cscale for a deck whose own text names neither, although its
# blocks use both through the cells it includes. The stand-in takes the deck that signoff composed
# at the base corner, sets rscale and cscale in its header and runs it in ngspice.
REFUSAL = re.compile(r"never uses \{(rscale|cscale)\}")


def stand_in(run, bench):
    crossing = RUNS[run]
    base = run_folder(crossing.base, bench)
    base_log = bench_log(base, bench)
    folder = run_folder(run, bench) / "standin"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text = (base_log.parent / "run.sp").read_text()
    for setting in crossing.at:
        name, value = setting.split("=")
        text, count = re.subn(rf"(?m)^\.param {name}=.*$", f".param {name}={value}", text)
        if count == 0:
            raise CrossingError(f"{bench}: the base deck sets no {name}")
    (folder / "run.sp").write_text(text)
    shutil.copy(base_log.parent / "cells.spice", folder / "cells.spice")
    shutil.copy(base / "spice" / ".spiceinit", folder / ".spiceinit")
    start = children_cpu()
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env={**os.environ, "HOME": str(folder)},
                              check=False).returncode
    return code, children_cpu() - start, folder / "run.log"


def evaluate(bench, text):
    figures = read_figures(text, BENCHES[bench].figures)
    return figures, FAULTS[bench](figures)


def run_one(run, bench):
    record = {"run": run, "bench": bench, "blocks": list(BENCHES[bench].blocks),
              "about": RUNS[run].about, "form": "signoff sim"}
    result, cpu, command = signoff_sim(run, bench)
    record["command"] = command
    record["cpu_s"] = round(cpu, 1)
    output = result.stdout + result.stderr
    try:
        if REFUSAL.search(output):
            record["refused"] = output.strip().splitlines()[-1]
            code, cpu, log = stand_in(run, bench)
            record["form"] = "stand-in: base corner deck, rscale and cscale set, ngspice"
            record["cpu_s"] = round(record["cpu_s"] + cpu, 1)
            record["log"] = str(log.relative_to(ROOT))
            if code != 0:
                raise CrossingError(f"ngspice exit {code}")
            text = log.read_text(errors="replace")
        else:
            if "SIGNOFF ERROR" in output:
                raise CrossingError(output.strip().splitlines()[-1])
            log = bench_log(run_folder(run, bench), bench)
            record["log"] = str(log.relative_to(ROOT))
            text = log.read_text(errors="replace")
            if result.returncode != 0:
                tail = [line for line in output.strip().splitlines()[-3:] if not line.startswith("Not a sign-off")]
                raise CrossingError(f"signoff sim exit {result.returncode}: {' / '.join(tail)}")
        figures, faults = evaluate(bench, text)
        if bench == "kick":
            figures.update(band_figures(log.parent))
            faults += faults_kick(figures)
        record.update(figures=figures, faults=faults, notes=notes_of(bench, figures),
                      verdict="works" if not faults else "fails")
    except (CrossingError, measure.MeasureError) as err:
        record.update(figures={}, faults=[str(err)], notes=[], verdict="fails")
    (run_folder(run, bench) / "crossing.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


# TABLE

SHOWN = {
    "refbuf": ("delay_rise_ps", "delay_fall_ps", "edge_rise_ps"),
    "pfd": ("reset_ps", "up_ps_0", "dn_ps_0"),
    "cp": ("unit_sink_ua", "mid_sink_low_ua", "mismatch_mid_low_pct", "offset_low_ps"),
    "hold": ("run_mode_leak_na", "preset_settle_2mv_ns", "standby_droop_mv"),
    "lock_det": ("late_lag60", "early_lead60", "late_lag30", "early_lead30"),
    "delay_cell": ("delay_rise_ps", "swing_mv"),
    "d2s": ("duty_pct", "delay_rise_ps", "power_uw"),
    "div2": ("divides_4ghz", "fmax_chain_ghz", "fmax_div2_ghz"),
    "div58": ("ratio_sel0", "ratio_sel3", "fmax_ghz"),
    "kick": ("f_min_ghz", "f_max_ghz", "band_overlap_pct", "kv_ghz_per_v", "kp_ghz_per_v", "gm_b_ms",
             "bias_pole_mhz"),
    "clamp": ("clamp_dv_mv", "clamp_leak_mid_pa", "gain_slow", "gain_fast", "gain_clamp", "pulled_b0_ghz",
              "pulled_b7_ghz"),
    "vco": ("band0_fast_ghz", "band7_slow_ghz", "f_min_ghz", "f_max_ghz", "band_overlap_pct", "div_errors",
            "kv_ghz_per_v", "pushing_pct_per_pct"),
    "monitor_fe": ("delay_step_ps", "comparator_window_ps", "comparator_offset_ps", "fine_range_ps",
                   "coarse_range_ps"),
}


def rescore(record):
    """Faults and notes again from a record's figures, so that a changed verdict needs no rerun."""
    figures = record["figures"]
    if not figures:
        return
    faults = FAULTS[record["bench"]](figures)
    record.update(faults=faults, notes=notes_of(record["bench"], figures),
                  verdict="works" if not faults else "fails")


def load(run, bench):
    path = run_folder(run, bench) / "crossing.json"
    return json.loads(path.read_text()) if path.exists() else None


def cell(record, bench):
    if record is None:
        return "not run"
    if record["verdict"] != "works" and not record["figures"]:
        return "fails: " + "; ".join(record["faults"])
    figures = ", ".join(f"{name} {record['figures'][name]:.4g}" for name in SHOWN[bench]
                        if name in record["figures"])
    verdict = record["verdict"] + (" (stand-in)" if record["form"].startswith("stand-in") else "")
    extra = "; ".join(record["faults"] + notes_of(bench, record["figures"]))
    return f"{verdict}: {figures}" + (f"; {extra}" if extra else "")


def table(benches, runs):
    lines = ["| Block | Bench | Run | Verdict and figures | Base corner figures |", "|---|---|---|---|---|"]
    records = []
    for bench in benches:
        for run in runs:
            record = load(run, bench)
            base = load(RUNS[run].base, bench) if run in CROSSINGS else None
            if record is not None:
                rescore(record)
                records.append(record)
            if base is not None:
                rescore(base)
            base_cell = cell(base, bench) if run in CROSSINGS else ""
            lines.append(f"| {', '.join(BENCHES[bench].blocks)} | {bench} | {run} | {cell(record, bench)} "
                         f"| {base_cell} |")
    return "\n".join(lines) + "\n", records


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=list(BENCHES))
    parser.add_argument("--run", action="append", choices=list(RUNS))
    parser.add_argument("--table-only", action="store_true")
    parser.add_argument("--keep", action="store_true", help="skip runs that already have a result")
    args = parser.parse_args(argv)
    benches = args.bench or list(BENCHES)
    runs = args.run or list(RUNS)

    # base corners go first, so the stand-ins find their decks
    order = sorted(runs, key=lambda run: run not in CORNERS)
    if not args.table_only:
        for bench in benches:
            for run in order:
                if args.keep and load(run, bench) is not None:
                    continue
                record = run_one(run, bench)
                print(f"{bench} {run}: {record['verdict']} ({record['cpu_s']} CPU s) "
                      + "; ".join(record["faults"]), flush=True)

    text, records = table(list(BENCHES), list(RUNS))
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "crossings.md").write_text(text)
    (FOLDER / "crossings.json").write_text(json.dumps(records, indent=1) + "\n")
    print(text)
    failed = [f"{r['bench']} {r['run']}" for r in records if r["verdict"] != "works"]
    if failed:
        print("failing: " + ", ".join(failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
