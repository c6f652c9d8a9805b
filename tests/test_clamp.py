import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import clamp  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "clamp"


# CLAMP POINT

def test_clamp_point_of_an_exponential():
    dv = np.arange(0.25, 0.70, 0.005)
    current = 1e-12 * np.exp((dv - 0.25) / 0.012)
    expected = 0.25 + 0.012 * np.log(1e6)
    assert clamp.clamp_point(dv, current) == pytest.approx(expected, abs=2e-4)


def test_clamp_point_moves_with_the_level():
    dv = np.linspace(0.3, 0.6, 31)
    current = np.linspace(0, 4e-6, 31)
    assert clamp.clamp_point(dv, current, 1e-6) == pytest.approx(0.375)
    assert clamp.clamp_point(dv, current, 2e-6) == pytest.approx(0.45)


def test_current_of_the_wrong_sign_never_clamps():
    dv = np.linspace(0.3, 0.6, 31)
    with pytest.raises(measure.MeasureError):
        clamp.clamp_point(dv, -np.linspace(0, 4e-6, 31))


def test_clamp_on_from_the_start_fails():
    dv = np.linspace(0.3, 0.6, 31)
    with pytest.raises(measure.MeasureError):
        clamp.clamp_point(dv, np.full(31, 2e-6))


def test_clamp_point_of_unequal_lengths_fails():
    with pytest.raises(measure.MeasureError):
        clamp.clamp_point(np.linspace(0.3, 0.6, 31), np.zeros(30))


def test_value_outside_the_sweep_fails():
    dv = np.linspace(0.3, 0.6, 31)
    assert clamp.value_at(dv, 2 * dv, 0.35) == pytest.approx(0.7)
    with pytest.raises(measure.MeasureError):
        clamp.value_at(dv, dv, 0.65)


# GAIN

def test_gain_of_a_tanh_pair():
    vd = np.arange(-10, 11) * 1e-3
    out = 0.3 * np.tanh(vd * 2.5 / 0.3)
    assert clamp.gain_at_zero(vd, out) == pytest.approx(2.5, rel=1e-3)


def test_gain_keeps_its_sign():
    vd = np.arange(-10, 11) * 1e-3
    assert clamp.gain_at_zero(vd, -1.7 * vd) == pytest.approx(-1.7)


def test_sweep_without_zero_fails():
    vd = np.arange(1, 21) * 1e-3
    with pytest.raises(measure.MeasureError):
        clamp.gain_at_zero(vd, vd)


def test_gain_of_a_garbled_output_fails():
    vd = np.arange(-10, 11) * 1e-3
    with pytest.raises(measure.MeasureError):
        clamp.gain_at_zero(vd, np.full(21, np.nan))


# PROBE COPY

def test_probe_copy_moves_the_clamp_terminals():
    text = (CASES / "bias_gen_clamp.sp").read_text()
    copy = clamp.probe_copy(text)
    lines = {line.split()[0]: line.split() for line in copy.splitlines() if line and line[0] in "NnXx."}
    assert lines[".subckt"][-1] == "vcl"
    assert lines[".subckt"][1] == "bias_probe"
    assert lines["Nc7"][1:5] == ["vdd", "cg", "vcl", "vss"]
    assert lines["Nc2"][1:5] == ["cd", "vcl", "ctail", "vdd"]
    assert lines["Nm5"][2] == "vctrl"


def test_probe_copy_without_the_clamp_fails():
    text = (CASES / "bias_gen_clamp.sp").read_text()
    without = "\n".join(line for line in text.splitlines() if not line.startswith("Nc7"))
    with pytest.raises(clamp.ClampError):
        clamp.probe_copy(without)


def test_probe_copy_without_bias_gen_fails():
    with pytest.raises(clamp.ClampError):
        clamp.probe_copy(".subckt other a b\n.ends\n")
