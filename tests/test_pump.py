from pathlib import Path

import numpy as np
import pytest

import pump
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9
UA = 1e-6
AC = 1e-18


# SYNTHETIC PULSES

def pulse_current(t, start, width, current, edge=2 * PS):
    """Trapezoid pulse of a current, flat for width between the mid points of its edges."""
    rise = np.clip((t - (start - 0.5 * edge)) / edge, 0, 1)
    fall = np.clip((t - (start + width - 0.5 * edge)) / edge, 0, 1)
    return current * (rise - fall)


def pump_run(up_width, dn_width, current=2.6 * UA, leak=0.0, edges=(2 * NS, 6 * NS), stop=8 * NS):
    """Output current of a pump on a fine grid: up sinks, dn sources, both from each edge."""
    t = np.linspace(0, stop, 160001)
    total = np.full_like(t, leak)
    for edge in edges:
        total -= pulse_current(t, edge, up_width, current)
        total += pulse_current(t, edge, dn_width, current)
    return t, total


# CHARGE OF A WINDOW

def test_charge_of_a_known_pulse():
    t = np.linspace(0, 4 * NS, 40001)
    current = pulse_current(t, 1 * NS, 50 * PS, 2.6 * UA)
    assert pump.cycle_charge(t, current, 0, 4 * NS) == pytest.approx(130 * AC, rel=1e-3)
    assert pump.cycle_charge(t, current, 0, 1 * NS + 25 * PS) == pytest.approx(65 * AC, rel=1e-2)


def test_charge_of_a_constant_leak():
    t = np.array([0, 1, 2, 4]) * NS
    current = np.full(4, 2 * 1e-9)
    assert pump.cycle_charge(t, current, 0.5 * NS, 3.5 * NS) == pytest.approx(6 * AC, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(-1 * NS, 2 * NS), (1 * NS, 5 * NS), (3 * NS, 2 * NS)])
def test_window_outside_the_run_fails(start, stop):
    t = np.linspace(0, 4 * NS, 11)
    with pytest.raises(MeasureError):
        pump.cycle_charge(t, np.zeros(11), start, stop)


@pytest.mark.parametrize("t, current", [
    (np.linspace(0, 1, 5), np.zeros(4)),
    (np.linspace(0, 1, 5), np.array([0, 1, np.nan, 0, 0])),
    (np.array([0, 2, 1, 3, 4]), np.zeros(5)),
    (np.linspace(0, 1, 5), ["a", "b", "c", "d", "e"]),
])
def test_garbled_waveform_fails(t, current):
    with pytest.raises(MeasureError):
        pump.cycle_charge(t, current, 0.1, 0.9)


# BALANCE IN PS

def test_balance_of_a_known_charge():
    assert pump.balance_ps(2.6 * AC, 2.6 * UA) == pytest.approx(1.0)
    assert pump.balance_ps(-5.2 * AC, 2.6 * UA) == pytest.approx(-2.0)
    assert pump.balance_ps(13 * AC, 13 * UA) == pytest.approx(1.0)


@pytest.mark.parametrize("current", [0, -2.6 * UA, np.nan, "x"])
def test_balance_needs_a_positive_current(current):
    with pytest.raises(MeasureError):
        pump.balance_ps(2.6 * AC, current)


def test_longer_up_pulse_gives_negative_balance():
    # Up sinks for 2 ps longer than dn sources, so the loop must settle with fb leading by 2 ps.
    t, current = pump_run(52 * PS, 50 * PS)
    charge = pump.cycle_charge(t, current, 4 * NS, 8 * NS)
    assert charge == pytest.approx(-5.2 * AC, rel=1e-2)
    assert pump.balance_ps(charge, 2.6 * UA) == pytest.approx(-2.0, rel=1e-2)


def test_longer_dn_pulse_gives_positive_balance():
    t, current = pump_run(50 * PS, 53 * PS)
    charge = pump.cycle_charge(t, current, 4 * NS, 8 * NS)
    assert pump.balance_ps(charge, 2.6 * UA) == pytest.approx(3.0, rel=1e-2)


def test_window_charges_follow_each_node():
    t, first = pump_run(52 * PS, 50 * PS)
    _, second = pump_run(50 * PS, 51 * PS, current=13 * UA, leak=1e-9)
    data = {"time": t, "@c.xhold.c1[i]": first + 0.5e-9, "i(vmeter1)": first, "i(vmeter2)": second}
    charges = pump.window_charges(data, [2 * NS, 6 * NS])
    assert charges["icp1"] == pytest.approx([-5.2 * AC, -5.2 * AC], rel=1e-2)
    assert charges["c1"] == pytest.approx([-3.2 * AC, -3.2 * AC], rel=1e-2)
    assert charges["icp2"] == pytest.approx([17 * AC, 17 * AC], rel=1e-2)


# SPREAD AND CURRENTS

def test_three_sigma_of_known_values():
    values = [1.0, -1.0, 1.0, -1.0]
    assert pump.three_sigma(values) == pytest.approx(3 * np.std(values, ddof=1))
    assert pump.three_sigma([0.2, 0.2, 0.2]) == pytest.approx(0, abs=1e-12)


def test_three_sigma_needs_two_values():
    with pytest.raises(MeasureError):
        pump.three_sigma([0.3])


def test_mean_current_in_both_orders():
    table = {"icp1": {"up": {12: 2.0 * UA}, "dn": {12: 3.0 * UA}},
             "icp2": {"up": {32: 14.0 * UA}, "dn": {32: 12.0 * UA}}}
    assert pump.mean_current(table, "icp1", 12) == pytest.approx(2.5 * UA)
    assert pump.mean_current(table, "icp2", 32) == pytest.approx(13.0 * UA)
    with pytest.raises(MeasureError):
        pump.mean_current(table, "icp1", 13)


@pytest.mark.parametrize("code", [-1, 64, 1.5, True, "3"])
def test_code_out_of_range_fails(code):
    with pytest.raises(MeasureError):
        pump.code_bits(code)


def test_code_bits_lsb_first():
    assert pump.code_bits(12) == [0, 0, 1, 1, 0, 0]
    assert pump.code_bits(32) == [0, 0, 0, 0, 0, 1]


# DC POINTS

def test_points_from_a_run():
    table = pump.parse_points((CASES / "pump_points.txt").read_text(), [0, 1, 12])
    assert table["icp1"]["up"][12] == pytest.approx(2.564194688 * UA)
    assert table["icp1"]["dn"][12] == pytest.approx(2.5591238 * UA)
    assert table["icp2"]["up"][1] == pytest.approx(0.4160942616 * UA)
    assert table["icp2"]["dn"][1] == pytest.approx(0.41557015014 * UA)


def test_points_missing_a_code_fail():
    with pytest.raises(MeasureError):
        pump.parse_points((CASES / "pump_points.txt").read_text(), [0, 1, 12, 32])


def test_points_with_a_wrong_sign_fail():
    text = (CASES / "pump_points.txt").read_text().replace("i(vo1) = -2.564194688e-06",
                                                            "i(vo1) = 2.564194688e-06")
    with pytest.raises(MeasureError):
        pump.parse_points(text, [0, 1, 12])


def test_points_garbled_fail():
    text = (CASES / "pump_points.txt").read_text().replace("2.5591238000e-06", "2.55nan")
    with pytest.raises(MeasureError):
        pump.parse_points(text, [0, 1, 12])
    with pytest.raises(MeasureError):
        pump.parse_points("", [1])


# ICP1 HELD AT ITS CODE

def test_points_with_icp1_held_read_icp1_at_its_code():
    text = (CASES / "pump_points_icp1_held.txt").read_text()
    table = pump.parse_points(text, [47, 54, 63], icp1_code=22)
    assert table["icp1"]["up"] == {22: pytest.approx(15.01608904 * UA)}
    assert table["icp1"]["dn"] == {22: pytest.approx(15.067057806 * UA)}
    assert table["icp2"]["up"][63] == pytest.approx(82.37640921 * UA)
    assert table["icp2"]["dn"][47] == pytest.approx(61.721331127 * UA)


def test_points_with_icp1_moving_fail():
    # icp1 at the last point 1% above the first
    text = (CASES / "pump_points_icp1_held.txt").read_text().replace(
        "i(vo1) = 1.5067057575e-05", "i(vo1) = 1.5217728151e-05")
    with pytest.raises(MeasureError, match="moves with icp2"):
        pump.parse_points(text, [47, 54, 63], icp1_code=22)


def test_points_with_icp1_held_missing_a_code_fail():
    with pytest.raises(MeasureError):
        pump.parse_points((CASES / "pump_points_icp1_held.txt").read_text(), [22, 47, 54, 63],
                          icp1_code=22)


class FakeEnv:
    def __init__(self, workdir):
        self.workdir, self.header, self.vdd = workdir, "header.sp", 0.7


def test_currents_deck_ties_icp1_and_skips_gmin_stepping(tmp_path):
    deck = pump.currents_deck("c", FakeEnv(tmp_path), "lib.sp", 0.28, 0.37, 0.36, [47, 63],
                              icp1_code=22, source_stepping=True)
    # 22 is 010110, lsb first 0 1 1 0 1 0
    assert "Xcp1 up upb dn dnb 0 vdd vdd 0 vdd 0 vbn o1" in deck
    assert "Xcp2 up upb dn dnb c0 c1 c2 c3 c4 c5 vbn o2" in deck
    assert ".options gminsteps=0" in deck
    plain = pump.currents_deck("c", FakeEnv(tmp_path), "lib.sp", 0.28, 0.37, 0.36, [47, 63])
    assert "Xcp1 up upb dn dnb c0 c1 c2 c3 c4 c5 vbn o1" in plain
    assert "gminsteps" not in plain


def test_currents_repeat_with_gmin_stepping_after_a_failed_point(tmp_path, monkeypatch):
    decks = []

    def fake_run(workdir, name, text, **kwargs):
        decks.append(text)
        failed = "gminsteps=0" in text
        (workdir / f"{name}.log").write_text("op simulation(s) aborted\n" if failed else "")
        (workdir / f"{name}.txt").write_text((CASES / "pump_points_icp1_held.txt").read_text())

    monkeypatch.setattr(pump.spice_run, "run", fake_run)
    table = pump.pump_currents(FakeEnv(tmp_path), 0.28, 0.37, 0.36, [47, 54, 63], library="lib.sp",
                               name="c", icp1_code=22, source_stepping=True)
    assert len(decks) == 2 and "gminsteps=0" not in decks[1]
    assert table["icp1"]["up"][22] == pytest.approx(15.01608904 * UA)


def test_currents_repeat_when_the_run_itself_reports_the_failed_op(tmp_path, monkeypatch):
    decks = []

    def fake_run(workdir, name, text, **kwargs):
        decks.append(text)
        (workdir / f"{name}.txt").write_text((CASES / "pump_points_icp1_held.txt").read_text())
        (workdir / f"{name}.log").write_text("")
        # ngspice prints the transient-op message for a failed op too, and run() raises on it
        if "gminsteps=0" in text:
            raise pump.SimError(f"{name}: operating point failed")

    monkeypatch.setattr(pump.spice_run, "run", fake_run)
    table = pump.pump_currents(FakeEnv(tmp_path), 0.28, 0.37, 0.36, [47, 54, 63], library="lib.sp",
                               name="c", icp1_code=22, source_stepping=True)
    assert len(decks) == 2 and "gminsteps=0" not in decks[1]
    assert table["icp2"]["dn"][63] == pytest.approx(81.067998849 * UA)


def test_currents_with_a_failed_point_and_gmin_stepping_repeat_with_a_shunt(tmp_path, monkeypatch):
    decks = []

    def fake_run(workdir, name, text, **kwargs):
        decks.append(text)
        failed = "rshunt" not in text
        (workdir / f"{name}.log").write_text("op simulation(s) aborted\n" if failed else "")
        (workdir / f"{name}.txt").write_text((CASES / "pump_points_icp1_held.txt").read_text())

    monkeypatch.setattr(pump.spice_run, "run", fake_run)
    table = pump.pump_currents(FakeEnv(tmp_path), 0.28, 0.37, 0.36, [47, 54, 63], library="lib.sp",
                               name="c", icp1_code=22)
    assert len(decks) == 2 and "rshunt" not in decks[0] and ".options rshunt=1e9" in decks[1]
    assert table["icp1"]["up"][22] == pytest.approx(15.01608904 * UA)


def test_currents_that_fail_with_the_shunt_too_fail(tmp_path, monkeypatch):
    decks = []

    def fake_run(workdir, name, text, **kwargs):
        decks.append(text)
        (workdir / f"{name}.log").write_text("op simulation(s) aborted\n")
        (workdir / f"{name}.txt").write_text((CASES / "pump_points_icp1_held.txt").read_text())

    monkeypatch.setattr(pump.spice_run, "run", fake_run)
    with pytest.raises(pump.SimError, match="operating point failed"):
        pump.pump_currents(FakeEnv(tmp_path), 0.28, 0.37, 0.36, [47, 54, 63], library="lib.sp",
                           name="c", icp1_code=22)
    assert len(decks) == 2


def test_bias_from_a_log():
    assert pump.parse_bias("v(vbn) = 2.8416501206e-01\nv(vbp) = 3.5420017431e-01\n") == \
        pytest.approx((0.28416501206, 0.35420017431))
    with pytest.raises(MeasureError):
        pump.parse_bias("v(vbn) = 2.8416501206e-01\n")


# MISMATCH COPIES

CELL = """.subckt cp up out vdd vss params: unit=1
* REFERENCE
Nmref pd vbn ra vss nmos_slvt nfin={unit} l=40n $ unit fins
Nmsw out up pd vss nmos_lvt nfin=4 l=20n
Cw pd vss {cwire}
.ends cp
.subckt pfd ref fb up vdd vss
Nma up ref vdd vdd pmos_lvt nfin=2 l=20n
.ends pfd
"""


def test_mismatch_copy_renames_and_offsets_every_device():
    copy = pump.mismatch_cell(CELL, "cp", "cp_s3_1", np.random.default_rng(3))
    lines = copy.splitlines()
    assert lines[0] == ".subckt cp_s3_1 up out vdd vss params: unit=1"
    assert lines[-1] == ".ends cp_s3_1"
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == 2 and all("delvtrand=" in line for line in devices)
    assert "$" not in copy and "Cw pd vss {cwire}" in copy
    assert "pfd" not in copy


def test_mismatch_copy_repeats_per_seed():
    first = pump.mismatch_cell(CELL, "cp", "x", np.random.default_rng(5))
    again = pump.mismatch_cell(CELL, "cp", "x", np.random.default_rng(5))
    other = pump.mismatch_cell(CELL, "cp", "x", np.random.default_rng(6))
    assert first == again and first != other


def test_mismatch_copy_of_a_missing_or_continued_cell_fails():
    with pytest.raises(pump.SimError):
        pump.mismatch_cell(CELL, "hold", "x", np.random.default_rng(1))
    continued = CELL.replace("nfin=4 l=20n\n", "nfin=4\n+ l=20n\n")
    with pytest.raises(pump.SimError):
        pump.mismatch_cell(continued, "cp", "x", np.random.default_rng(1))


def test_op_values_skip_branches():
    values = pump.parse_op("vctrl = 3.55e-01\nvop0#branch = 1e-9\nxcp1.pd = 4.2e-01\nnoise line\n")
    assert values == {"vctrl": 0.355, "xcp1.pd": 0.42}
    with pytest.raises(pump.SimError):
        pump.parse_op("nothing here\n")


def test_mean_current_at_code_zero_takes_leakage_of_either_sign():
    table = {"icp1": {"up": {0: -1e-12, 1: 0.2 * UA}, "dn": {0: 3e-12, 1: -0.2 * UA}}}
    assert pump.mean_current(table, "icp1", 0) == pytest.approx(1e-12)
    with pytest.raises(MeasureError):
        pump.mean_current(table, "icp1", 1)


def test_spread_in_both_orders():
    assert pump.spread_ps([1 * AC, 3.6 * AC, 2 * AC], 2.6 * UA) == pytest.approx(1.0)
    assert pump.spread_ps([2 * AC, 3.6 * AC, 1 * AC], 2.6 * UA) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        pump.spread_ps([1 * AC], 2.6 * UA)


# BIAS LEVELS

LEVELS_LOG = """Circuit: pump bias levels
v(xcp1.pd) = 3.206961014e-01
v(xcp1.nb) = 3.232883918e-01
v(xcp2.pd) = 3.206905256e-01
v(xcp2.nb) = 3.226774061e-01
"""


def test_parse_levels_reads_each_node():
    levels = pump.parse_levels(LEVELS_LOG)
    assert levels == {"xcp1.pd": pytest.approx(0.3206961014), "xcp1.nb": pytest.approx(0.3232883918),
                      "xcp2.pd": pytest.approx(0.3206905256), "xcp2.nb": pytest.approx(0.3226774061)}


@pytest.mark.parametrize("text", [LEVELS_LOG.replace("v(xcp2.nb) = 3.226774061e-01\n", ""),
                                  LEVELS_LOG.replace("3.206905256e-01", "nan?"), ""])
def test_parse_levels_refuses_missing_or_garbled(text):
    with pytest.raises(MeasureError):
        pump.parse_levels(text)


def test_start_deck_holds_up_and_dn_on_and_raises_pump_en(tmp_path):
    from spice_run import Env
    env = Env(header=tmp_path / "h.sp", netlist=tmp_path / "n.sp", workdir=tmp_path, vdd=0.7,
              corner="tt", process="tt", rscale=1.0, cscale=1.0, cwire=0.15e-15)
    text = pump.start_deck("start", env, tmp_path / "lib.sp", 0.287, 0.372, 0.372, 14, 54)
    cards = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    # up on: up high, upb low; dn on: dn high, dnb low; codes 14 = 0b001110, 54 = 0b110110
    assert cards["Xicp1up"][1:5] == ["vdd", "0", "0", "vdd"]
    assert cards["Xicp1dn"][1:5] == ["0", "vdd", "vdd", "0"]
    assert cards["Xicp1up"][5:11] == ["0", "vdd", "vdd", "vdd", "0", "0"]
    assert cards["Xicp2dn"][5:11] == ["0", "vdd", "vdd", "0", "vdd", "vdd"]
    assert cards["Xicp2up"][12] == "o2u" and cards["Xicp1dn"][12] == "o1d"
    assert "Vo2u o2u m2u 0" in text and "Rhold2u m2u vbp 1" in text and "Vo1d o1d m1d 0" in text
    assert f"pwl(0 0 {pump.START_EN:.4e} 0" in text
