import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

# PLANTED FAULTS
# Each patch of rtl/ must make the named check of one logic bench case fail. A name ending in
# "*" stands for every check that starts with it.
CAUGHT = {
    "reset_sync_three_flops": ("cold_sel1", "setup_ctrl"),
    "sel_keeps_icp1": ("cold_sel0", "icp1_for_sel"),
    "sel_3_refused": ("cold_sel3", "status"),
    "icp2_not_reset": ("reset_phases", "preset_icp2_reset"),
    "wake_reads_stored_request": ("sel_standby_cycles", "lock_sel_c*"),
    "wake_fail_first": ("sel_fail_cycles", "fail_sel_c*"),
    "trim_ignores_enable": ("trim_stop_enable", "trim_stop_enable_icp2"),
    "icp2_write_not_seen": ("trim_stop_icp2", "trim_stop_icp2_icp2"),
    "min_write_not_seen": ("trim_stop_min", "trim_stop_min_no_trim_done"),
    "max_write_not_seen": ("trim_stop_max", "trim_stop_max_no_trim_done"),
    "locked_not_gated": ("ref_stop_20us", "ref_loss_seen"),
    "ref_return_ignored": ("ref_stop_20us", "ref_return_preset"),
    "ref_return_search_kept": ("ref_stop_search", "search_restarted"),
    "lock_after_63": ("lock_rule_64", "clear_63_no_lock"),
    "miss_limit_exclusive": ("miss_rule_4_in_16", "four_in_16_lost"),
    "count_window_low_edge": ("count_window", "count_251_kept"),
    "search_bit_kept_slow": ("cold_sel3", "cold_sel3_*"),
    "hits_not_inverted": ("hits_core_wiring", "core_wiring_*"),
    "icp2_low_clamp_kept": ("bad_writes", "icp2_below_min"),
    "fb_count_binary": ("crossing", "gray_one_bit"),
    "wake_without_mask": ("wake_phases", "phase_*"),
    "ref_toggle_free": ("crossing", "no_false_ref_loss"),
}

FAILED = re.compile(r"^  failed (\S+): ")


def failed_checks(text):
    return [m.group(1) for m in (FAILED.match(line) for line in text.splitlines()) if m]


def matches(name, pattern):
    return name.startswith(pattern[:-1]) if pattern.endswith("*") else name == pattern


# PATCH FILES

def test_every_patch_is_listed():
    assert sorted(p.stem for p in FAULTS.glob("*.patch")) == sorted(CAUGHT)


@pytest.mark.parametrize("name", sorted(CAUGHT))
def test_patch_says_it_is_a_test_bug(name):
    first = (FAULTS / f"{name}.patch").read_text().splitlines()[0]
    assert first.startswith("# Deliberate test bug")


@pytest.mark.parametrize("name", sorted(CAUGHT))
def test_named_case_exists(name):
    case, _ = CAUGHT[name]
    assert case in dict(logic.CASES)


def test_check_matching():
    assert matches("lock_sel_c30", "lock_sel_c*")
    assert not matches("fail_sel_c3", "lock_sel_c*")
    assert matches("status", "status") and not matches("status_x", "status")
    text = "case x: MISS, 3 checks, 1 failed\n  failed cold_sel1_band: band 2\n"
    assert failed_checks(text) == ["cold_sel1_band"]
    assert failed_checks("") == []


# FAULT RUNS
# Each run builds the patched logic in a temporary copy of the repository and runs one case.
# The runs are independent Verilator builds of about 45 CPU seconds each, so they go side by
# side, one process a core; the results are then checked one test a patch.

def patched_copy(base, name):
    copy = base / name / "repo"
    for folder in ("rtl", "tb", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    done = subprocess.run(["patch", "-p1", "--batch", "-i", str(FAULTS / f"{name}.patch")],
                          cwd=copy, capture_output=True, text=True)
    if done.returncode != 0:
        return done.returncode, done.stdout + done.stderr
    return 0, copy


def fault_run(base, name):
    code, copy = patched_copy(base, name)
    if code != 0:
        return "patch", code, copy
    case, _ = CAUGHT[name]
    env = dict(os.environ, SIGNOFF_DIR=str(base / name / "run"))
    done = subprocess.run([sys.executable, str(copy / "benches" / "logic.py"), "--quick-build",
                           "--case", case], cwd=copy, env=env, capture_output=True, text=True)
    return "bench", done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def fault_runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("faults")
    workers = max(1, min(len(CAUGHT), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {name: pool.submit(fault_run, base, name) for name in sorted(CAUGHT)}
        return {name: future.result() for name, future in runs.items()}


@pytest.mark.parametrize("name", sorted(CAUGHT))
def test_fault_is_caught(fault_runs, name):
    case, pattern = CAUGHT[name]
    step, code, text = fault_runs[name]
    assert step == "bench" and code == 0, f"{step} failed: {text}"
    assert f"case {case}: MISS" in text, text
    failed = failed_checks(text)
    assert any(matches(check, pattern) for check in failed), text
