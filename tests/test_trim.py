import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
sys.path.insert(0, str(ROOT))

from model import codes, trim  # noqa: E402


# BENCH LINES

def test_study_lines_parse():
    study = trim.parse_study((CASES / "study_good.txt").read_text(), 10)
    assert (study["low"], study["high"], study["n"], study["m"]) == (27, 30, 4096, 200)
    assert study["fine_step_ps"] == 0.525
    assert (study["end_code"], study["end_estimate"]) == (29, 3300)
    assert study["estimates"] == {27: 3500, 28: 3400, 29: 3290, 30: 3310}


@pytest.mark.parametrize("name, match", [
    ("study_garbled.txt", "unparsed"),
    ("study_missing_code.txt", "codes measured"),
    ("study_monitor_fail.txt", "monitor failed at code 28"),
    ("study_truncated.txt", "0 RESULT"),
])
def test_study_bad_lines_fail(name, match):
    with pytest.raises(trim.TrimError, match=match):
        trim.parse_study((CASES / name).read_text(), 10)


def test_study_of_another_ratio_fails():
    with pytest.raises(trim.TrimError, match="ratio 10, not 16"):
        trim.parse_study((CASES / "study_good.txt").read_text(), 16)


def test_study_with_a_failed_check_fails():
    text = (CASES / "study_good.txt").read_text()
    text = text.replace("CHECK code_29 PASS", "CHECK code_29 FAIL").replace("failures=0", "failures=1")
    with pytest.raises(trim.TrimError, match="code_29"):
        trim.parse_study(text, 10)


def test_study_with_a_repeated_code_fails():
    text = (CASES / "study_good.txt").read_text()
    text = text.replace("TRIM code=30 ", "TRIM code=29 ")
    with pytest.raises(trim.TrimError, match="twice"):
        trim.parse_study(text, 10)


def test_trim_without_done_fails():
    text = (CASES / "study_good.txt").read_text().replace("status=0x11", "status=0x01")
    with pytest.raises(trim.TrimError, match="trim ended"):
        trim.parse_study(text, 10)


def test_study_without_the_sweep():
    lines = (CASES / "study_good.txt").read_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith(("TRIM code", "CHECK code")))
    text = text.replace("checks=7", "checks=3")
    study = trim.parse_study(text, 10, sweep=False)
    assert (study["end_code"], study["estimates"]) == (29, {})
    with pytest.raises(trim.TrimError, match="not none"):
        trim.parse_study((CASES / "study_good.txt").read_text(), 10, sweep=False)
    with pytest.raises(trim.TrimError, match="not 27 to 30"):
        trim.parse_study(text, 10)


def test_empty_output_fails():
    with pytest.raises(trim.TrimError):
        trim.parse_study("", 10)


# ESTIMATE IN PS

def test_estimate_against_hand_value():
    # 1024 is four fine steps of 0.5 ps, a 2 ps dead zone; z = 1.65630 at M/N = 200/4096.
    assert trim.estimate_ps(1024, 0.5, 4096, 200) == pytest.approx(2.0 / (2 * 1.65630), rel=1e-4)


def test_estimate_follows_step_and_counts():
    assert trim.estimate_ps(2048, 0.5, 4096, 200) == pytest.approx(2 * trim.estimate_ps(1024, 0.5, 4096, 200))
    assert trim.estimate_ps(1024, 1.0, 4096, 200) == pytest.approx(2 * trim.estimate_ps(1024, 0.5, 4096, 200))
    assert trim.estimate_ps(1024, 0.5, 1024, 50) == pytest.approx(trim.estimate_ps(1024, 0.5, 4096, 200))


def test_estimate_with_bad_counts_fails():
    with pytest.raises(trim.TrimError):
        trim.estimate_ps(1024, 0.5, 4096, 0)


# TRIM EXCESS

LOW_AT_30 = {27: 2.6, 28: 2.4, 29: 2.1, 30: 2.0, 31: 2.2, 32: 2.5}
LOW_AT_28 = {27: 3.3, 28: 3.0, 29: 3.1, 30: 3.6, 31: 4.0, 32: 4.5}


def test_excess_at_the_least_is_zero():
    assert trim.trim_excess_pct(LOW_AT_30, 30, 27, 32) == 0.0


def test_excess_against_hand_values():
    assert trim.trim_excess_pct(LOW_AT_30, 31, 27, 32) == pytest.approx(10.0)
    assert trim.trim_excess_pct(LOW_AT_28, 30, 27, 32) == pytest.approx(20.0)
    # the least is taken within the range only
    assert trim.trim_excess_pct(LOW_AT_30, 32, 31, 32) == pytest.approx(100.0 * 0.3 / 2.2)


def test_worst_excess_both_orders():
    first = {10: trim.trim_excess_pct(LOW_AT_30, 31, 27, 32), 16: trim.trim_excess_pct(LOW_AT_28, 30, 27, 32)}
    second = {16: first[16], 10: first[10]}
    assert trim.worst_excess(first) == (16, pytest.approx(20.0))
    assert trim.worst_excess(second) == (16, pytest.approx(20.0))
    swapped = {10: first[16], 16: first[10]}
    assert trim.worst_excess(swapped) == (10, pytest.approx(20.0))
    assert trim.worst_excess({16: swapped[16], 10: swapped[10]}) == (10, pytest.approx(20.0))


def test_least_takes_the_lower_code_on_a_tie():
    assert trim.least({27: 2.0, 28: 1.5, 29: 1.5}, 27, 29) == (28, 1.5)


def test_excess_with_a_missing_code_fails():
    with pytest.raises(trim.TrimError, match="missing"):
        trim.trim_excess_pct({27: 2.0, 29: 2.5}, 29, 27, 29)


def test_worst_of_nothing_fails():
    with pytest.raises(trim.TrimError):
        trim.worst_excess({})


# TABLE WRITER AND READER

def test_table_round_trip(tmp_path):
    table = {code: 2.0 + 0.01 * (code - 40) ** 2 for code in range(27, 64)}
    path = tmp_path / "table.txt"
    trim.write_table(path, table)
    back = trim.read_table(path)
    assert sorted(back) == list(range(27, 64))
    assert all(back[c] == pytest.approx(table[c], rel=1e-5) for c in table)
    assert path.read_text().splitlines()[0] == "27 3.69"


def test_table_of_the_reset_window_reads_and_one_short_of_it_fails(tmp_path):
    low = codes.ICP2_MIN
    path = tmp_path / "window.txt"
    trim.write_table(path, {code: 2.0 for code in range(low, 64)})
    assert sorted(trim.read_table(path)) == list(range(low, 64))
    trim.write_table(path, {code: 2.0 for code in range(low + 1, 64)})
    with pytest.raises(trim.TrimError):
        trim.read_table(path)


def test_made_up_tables_are_least_near_40():
    for name in ("made_up_n10.txt", "made_up_n16.txt"):
        table = trim.read_table(CASES / name)
        assert abs(trim.least(table, 27, 63)[0] - 40) <= 2


@pytest.mark.parametrize("name, match", [
    ("table_garbled.txt", "line 3: garbled"),
    ("table_missing_code.txt", r"codes \[29\] missing"),
    ("table_repeated.txt", "line 3: code 28 given twice"),
    ("no_such_table.txt", "cannot read"),
])
def test_bad_tables_fail(name, match):
    with pytest.raises(trim.TrimError, match=match):
        trim.read_table(CASES / name, low=27, high=30)


@pytest.mark.parametrize("table", [{}, {27: -1.0}, {27: float("nan")}, {64: 2.0}, {27.0: 2.0}])
def test_writer_refuses_bad_tables(tmp_path, table):
    with pytest.raises(trim.TrimError):
        trim.write_table(tmp_path / "table.txt", table)


@pytest.mark.parametrize("word", ["2.5x", "-2.5", ".e5", "2.5e", "nan", "1,5"])
def test_reader_refuses_bad_numbers(tmp_path, word):
    path = tmp_path / "table.txt"
    path.write_text(f"27 {word}\n")
    with pytest.raises(trim.TrimError, match="garbled"):
        trim.read_table(path, low=27, high=27)


def test_study_refuses_a_bad_seed_or_count(tmp_path):
    with pytest.raises(trim.TrimError, match="seed"):
        trim.trim_study({10: LOW_AT_30}, tmp_path, seed=-1)
    with pytest.raises(trim.TrimError, match="monitor count"):
        trim.trim_study({10: LOW_AT_30}, tmp_path, seed=1, monitor_count=4000)
    with pytest.raises(trim.TrimError, match="source"):
        trim.trim_study({10: LOW_AT_30}, tmp_path, seed=1, source="guess")
