import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import logic  # noqa: E402


# CASE PARSER

def test_case_with_a_miss():
    result = logic.parse_case((CASES / "logic_case_miss.txt").read_text(), "cold_sel3")
    assert (result.checks, result.failures) == (3, 1)
    assert result.failed == ["cold_sel3_band: band 2, preset count 238.4"]


def test_case_all_pass():
    text = "CHECK a PASS x\nCHECK b PASS\nRESULT case=trim_up checks=2 failures=0 sim_us=1.0\n"
    result = logic.parse_case(text, "trim_up")
    assert (result.checks, result.failures, result.failed) == (2, 0, [])


def test_case_without_result_fails():
    with pytest.raises(logic.BenchError, match="0 RESULT"):
        logic.parse_case((CASES / "logic_case_truncated.txt").read_text(), "cold_sel3")


def test_case_count_mismatch_fails():
    with pytest.raises(logic.BenchError, match="2 checks"):
        logic.parse_case((CASES / "logic_case_count_mismatch.txt").read_text(), "cold_sel3")


def test_case_of_another_name_fails():
    text = "CHECK a PASS\nRESULT case=trim_up checks=1 failures=0 sim_us=1.0\n"
    with pytest.raises(logic.BenchError, match="names case trim_up"):
        logic.parse_case(text, "trim_down")


def test_case_with_no_checks_fails():
    with pytest.raises(logic.BenchError, match="no checks"):
        logic.parse_case("RESULT case=x checks=0 failures=0 sim_us=0.0\n", "x")


def test_case_garbled_lines_fail():
    text = "CHECK a PASS\nRESULT case=x checks=1 failures=zero sim_us=1.0\n"
    with pytest.raises(logic.BenchError):
        logic.parse_case(text, "x")


def test_case_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_case("", "x")


# RESET PARSER

def test_reset_counts_unknowns():
    assert logic.parse_reset((CASES / "logic_reset_unknowns.txt").read_text()) == (3, 202)


def test_reset_missing_line_fails():
    with pytest.raises(logic.BenchError, match="0 RESET"):
        logic.parse_reset("UNKNOWN in_reset_1ns 3 bits\n")


def test_reset_without_samples_fails():
    with pytest.raises(logic.BenchError, match="no samples"):
        logic.parse_reset("RESET unknowns=0 samples=0\n")


def test_reset_twice_fails():
    with pytest.raises(logic.BenchError, match="2 RESET"):
        logic.parse_reset("RESET unknowns=0 samples=5\nRESET unknowns=1 samples=5\n")


# RESET VALUES AGAINST THE MODEL

def package_value(name):
    text = (ROOT / "rtl" / "westrim_pkg.sv").read_text()
    m = re.search(rf"localparam logic \[\d+:0\] {name}\s*=\s*\d+'d(\d+);", text)
    assert m, f"{name} not found in westrim_pkg.sv"
    return int(m.group(1))


def model_codes():
    # loaded by path, because benches/model.py shadows the model package on this path
    spec = importlib.util.spec_from_file_location("model_codes", ROOT / "model" / "codes.py")
    codes = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(codes)
    return codes


def test_pump_codes_match_the_model():
    codes = model_codes()
    assert package_value("ResetIcp2") == codes.ICP2_NOMINAL
    assert package_value("ResetIcp2Min") == codes.ICP2_MIN
    assert package_value("ResetIcp2Max") == codes.ICP2_MAX
    for sel in range(4):
        assert package_value(f"Icp1Sel{sel}") == codes.icp1_code(2 * (5 + sel))


# CASE LIST

def test_every_case_is_in_the_testbench():
    text = (ROOT / "tb" / "logic" / "westrim_tb.sv").read_text()
    known = set(re.findall(r'^\s+"(\w+)":', text, re.M))
    names = [name for name, _ in logic.CASES]
    assert len(names) == len(set(names))
    assert set(names) == known
