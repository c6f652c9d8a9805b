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


def test_project_rows_from_a_second_file(tmp_path):
    project = tmp_path / "project.toml"
    project.write_text('[[spec]]\nname = "kv_4g"\nfigure = "vco.kv"\nmax = 12\n')
    single = tmp_path / "one.csv"
    single.write_text("row,where,value,unit,netlist\nkv_4g,ff,11.5,GHz/V,schematic\n"
                      "kv_4g,tt,9.4,GHz/V,schematic\n")
    double = tmp_path / "two.csv"
    double.write_text("row,where,value,unit,netlist\nkv_4g,ff cwire=3e-16,12.5,GHz/V,schematic\n")
    import contextlib, io
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        wire_table.main(["--single", str(single), "--double", str(double), "--limits", str(project)])
    lines = [[cell.strip() for cell in line.strip("|").split("|")]
             for line in text.getvalue().splitlines() if line.startswith("| kv_4g")]
    assert lines[0][1:] == ["tt", "at most 12", "9.4", "not run", "2.6", "not run"]
    assert lines[1][1:] == ["ff", "at most 12", "11.5", "12.5", "0.5", "-0.5"]


def test_a_row_in_two_limits_files_fails(tmp_path):
    project = tmp_path / "project.toml"
    project.write_text('[[spec]]\nname = "vco_low"\nfigure = "vco.f"\nmax = 2.5\n')
    single = tmp_path / "one.csv"
    single.write_text("row,where,value,unit,netlist\nvco_low,tt,1.4,GHz,schematic\n")
    with pytest.raises(wire_table.TableError, match="two limits files"):
        wire_table.main(["--single", str(single), "--double", str(single), "--limits",
                         str(wire_table.LIMITS), str(project)])
