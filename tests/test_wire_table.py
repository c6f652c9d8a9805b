import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import wire_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "wire"
LIMITS = {"lock": {"min": None, "max": 10, "unit": "ps", "stretch": False},
          "lock_tt": {"min": None, "max": 10, "unit": "ps", "stretch": False, "corners": ("tt",)},
          "bandwidth": {"min": 5, "max": 20, "unit": "MHz", "stretch": False},
          "delay_step": {"min": None, "max": None, "unit": "ps", "stretch": True}}


def test_margin_sides():
    assert wire_table.margin(3.5, LIMITS["lock"]) == pytest.approx(6.5)
    assert wire_table.margin(12.0, LIMITS["lock"]) == pytest.approx(-2.0)
    assert wire_table.margin(6.0, LIMITS["bandwidth"]) == pytest.approx(1.0)
    assert wire_table.margin(18.5, LIMITS["bandwidth"]) == pytest.approx(1.5)
    assert wire_table.margin(0.5, LIMITS["delay_step"]) is None


def test_worst_in_both_orders():
    assert wire_table.worst([6.0, 18.5], LIMITS["bandwidth"]) == 6.0
    assert wire_table.worst([18.5, 6.0], LIMITS["bandwidth"]) == 6.0
    assert wire_table.worst([19.5, 6.0], LIMITS["bandwidth"]) == 19.5
    assert wire_table.worst([2.0, 4.0], LIMITS["lock"]) == 4.0
    assert wire_table.worst([4.0, 2.0], LIMITS["lock"]) == 4.0


def test_compare_reads_cases():
    single = wire_table.read_values([CASES / "single.csv"])
    double = wire_table.read_values([CASES / "double.csv"])
    lines = wire_table.compare(single, double, LIMITS)
    bandwidth_tt = next(line for line in lines if line["row"] == "bandwidth" and line["corner"] == "tt")
    assert bandwidth_tt["x1"] == pytest.approx(6.4)
    assert bandwidth_tt["x2"] == pytest.approx(5.9)
    assert bandwidth_tt["margin_x2"] == pytest.approx(0.9)
    lock_ss = next(line for line in lines if line["row"] == "lock" and line["corner"] == "ss")
    assert lock_ss["x2"] is None
    assert [line["corner"] for line in lines if line["row"] == "lock_tt"] == ["tt"]
    text = wire_table.markdown(lines)
    assert "not run" in text and "| bandwidth | tt |" in text
    stretch = wire_table.markdown([{"row": "delay_step", "corner": "tt", "limit": LIMITS["delay_step"],
                                    "x1": 0.5, "x2": 0.6, "margin_x1": None, "margin_x2": None}])
    assert "no limit | no limit" in stretch


def test_garbled_and_missing_fail(tmp_path):
    with pytest.raises(wire_table.TableError):
        wire_table.read_values([CASES / "garbled.csv"])
    with pytest.raises(wire_table.TableError):
        wire_table.read_values([tmp_path / "absent.csv"])
    with pytest.raises(wire_table.TableError):
        wire_table.worst([], LIMITS["lock"])
