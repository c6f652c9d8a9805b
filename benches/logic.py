import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from spice_run import cpu_seconds  # noqa: E402

RTL = ["rtl/westrim_pkg.sv", "rtl/westrim_sync.sv", "rtl/westrim_fb_count.sv", "rtl/westrim_lock.sv",
       "rtl/westrim_regs.sv", "rtl/westrim_ref_watch.sv", "rtl/westrim_monitor.sv", "rtl/westrim_ctrl.sv"]
LOGIC_TB = ["tb/logic/westrim_loop_model.sv", "tb/logic/westrim_tb.sv"]
RESET_TB = ["tb/reset/westrim_reset_tb.sv"]

# Each case runs in its own process with a fixed seed, and limit_us is its watchdog in simulated time.
CASES = [
    ("cold_sel0", 200), ("cold_sel1", 200), ("cold_sel2", 200), ("cold_sel3", 200),
    ("band_gap", 200), ("supply_step_ss", 200), ("sel_write", 200),
    ("fb_lead_200ps", 200), ("fb_lag_200ps", 200),
    ("wake_20us", 200), ("wake_phases", 400), ("wake_dead_ring", 200), ("wake_band_drift", 200),
    ("standby_search", 200), ("sel_in_standby", 200),
    ("fine_dac_end", 40000), ("cal_no_edge", 40000),
    ("trim_down", 40000), ("trim_up", 40000), ("trim_limit", 40000), ("hits_core_wiring", 40000),
    ("reset_phases", 40000), ("bad_writes", 200), ("crossing", 200), ("trim_table", 40000),
]
# The loop model takes its jitter from this table where a case names one.
CASE_ARGS = {"trim_table": [f"+jitter_table={ROOT / 'tests' / 'cases' / 'trim' / 'logic_table.txt'}"]}
SEED = 7


class BenchError(RuntimeError):
    pass


@dataclass
class CaseResult:
    name: str
    checks: int
    failures: int
    failed: list = field(default_factory=list)


# PARSERS

CHECK = re.compile(r"^CHECK (\S+) (PASS|FAIL)(?: (.*))?$")
RESULT = re.compile(r"^RESULT case=(\S+) checks=(\d+) failures=(\d+) sim_us=([0-9.]+)$")
RESET = re.compile(r"^RESET unknowns=(\d+) samples=(\d+)$")


def parse_case(text, name):
    """Checks of one case run; a missing or inconsistent RESULT line is an error."""
    passed, failed, results = 0, [], []
    for line in text.splitlines():
        m = CHECK.match(line)
        if m:
            if m.group(2) == "PASS":
                passed += 1
            else:
                failed.append(f"{m.group(1)}: {m.group(3) or ''}".strip())
            continue
        m = RESULT.match(line)
        if m:
            results.append(m)
    if len(results) != 1:
        raise BenchError(f"{name}: {len(results)} RESULT lines")
    m = results[0]
    if m.group(1) != name:
        raise BenchError(f"{name}: RESULT names case {m.group(1)}")
    checks, failures = int(m.group(2)), int(m.group(3))
    if checks == 0:
        raise BenchError(f"{name}: no checks ran")
    if checks != passed + len(failed) or failures != len(failed):
        raise BenchError(f"{name}: RESULT says {checks} checks and {failures} failures, "
                         f"CHECK lines say {passed + len(failed)} and {len(failed)}")
    return CaseResult(name, checks, failures, failed)


def parse_reset(text):
    """Unknown output bits and samples of the reset test; a missing line is an error."""
    found = [RESET.match(line) for line in text.splitlines()]
    found = [m for m in found if m]
    if len(found) != 1:
        raise BenchError(f"reset test printed {len(found)} RESET lines")
    unknowns, samples = int(found[0].group(1)), int(found[0].group(2))
    if samples == 0:
        raise BenchError("reset test took no samples")
    return unknowns, samples


# BUILD AND RUN

def run(command, cwd, log):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {done.returncode} (log {log}):\n{tail}")
    return done.stdout


def build_logic(workdir):
    obj = workdir / "obj"
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-WIDTH",
               "--timescale", "1ps/1fs", "-Irtl", "--top-module", "westrim_tb",
               "-Mdir", str(obj), "-o", "westrim_tb", *RTL, *LOGIC_TB]
    run(command, ROOT, workdir / "verilator.log")
    binary = obj / "westrim_tb"
    if not binary.exists():
        raise BenchError(f"verilator wrote no {binary}")
    return binary


def build_reset(workdir):
    binary = workdir / "reset_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "westrim_reset_tb", "-o", str(binary), *RTL, *RESET_TB]
    run(command, ROOT, workdir / "iverilog.log")
    return binary


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        binary = build_logic(workdir)
        results = []
        for name, limit_us in CASES:
            text = run([str(binary), f"+case={name}", f"+seed={SEED}", f"+limit_us={limit_us}",
                        *CASE_ARGS.get(name, [])], workdir, workdir / f"case_{name}.log")
            results.append(parse_case(text, name))

        reset_binary = build_reset(workdir)
        unknowns, samples = parse_reset(run(["vvp", "-n", str(reset_binary)], workdir,
                                            workdir / "reset.log"))
    except (BenchError, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1

    # REPORT
    for result in results:
        state = "pass" if result.failures == 0 else "MISS"
        print(f"case {result.name}: {state}, {result.checks} checks, {result.failures} failed")
        for item in result.failed:
            print(f"  failed {item}")
    print(f"reset test: {unknowns} unknown output bits over {samples} samples")
    print(f"failures = {sum(r.failures for r in results)}")
    print(f"cases = {len(results)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
