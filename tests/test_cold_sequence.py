import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cold_sequence  # noqa: E402
from model.fit import CornerFit  # noqa: E402


# EVENT DUMP

def test_bus_values_at_each_change():
    changes = cold_sequence.read_changes(CASES / "cold_events.vcd")
    times, values = cold_sequence.bus(changes, ["band2", "band1", "band0"])
    assert np.allclose(times, [0.0, 1e-9, 2.5e-9])
    assert list(values) == [4, 6, 3]


def test_bit_order_is_most_significant_first():
    changes = cold_sequence.read_changes(CASES / "cold_events.vcd")
    _, values = cold_sequence.bus(changes, ["band0", "band1", "band2"])
    assert list(values) == [1, 3, 6]


def test_single_bit_rises_once():
    changes = cold_sequence.read_changes(CASES / "cold_events.vcd")
    times, values = cold_sequence.bus(changes, ["locked"])
    assert list(values) == [0, 1]
    assert times[1] == pytest.approx(4e-9)


def test_garbled_dump_fails():
    with pytest.raises(cold_sequence.ColdStartError, match="time"):
        cold_sequence.read_changes(CASES / "cold_events_garbled.vcd")


def test_missing_dump_fails(tmp_path):
    with pytest.raises(cold_sequence.ColdStartError, match="no event dump"):
        cold_sequence.read_changes(tmp_path / "none.vcd")


def test_missing_signal_fails():
    changes = cold_sequence.read_changes(CASES / "cold_events.vcd")
    with pytest.raises(cold_sequence.ColdStartError, match="icp2_0"):
        cold_sequence.bus(changes, ["icp2_0"])


# COSIM OUTPUT ORDER

HEADER = ["VL_DATA(8,state_o,3,0)", "VL_DATA(16,estimate_o,15,0)", "VL_DATA(,out_o,31,0)",
          "VL_DATA(,line_o,20,0)"]


def write_header(path, lines):
    path.write_text("/* Generated code: do not edit. */\n" + "\n".join(lines) + "\n")
    return path


def test_output_order_follows_the_header(tmp_path):
    names = cold_sequence.output_names(write_header(tmp_path / "outputs.h", HEADER))
    assert len(names) == 73
    assert names[:4] == ["st3", "st2", "st1", "st0"]
    assert names.index("locked") == 4 + 16 + 8
    assert names[-1] == "fb0"


def test_output_order_in_another_order(tmp_path):
    names = cold_sequence.output_names(write_header(tmp_path / "outputs.h", HEADER[::-1]))
    assert names[0] == "cc6"
    assert names.index("locked") == 21 + 8


def test_output_of_wrong_width_fails(tmp_path):
    lines = HEADER[:3] + ["VL_DATA(,line_o,19,0)"]
    with pytest.raises(cold_sequence.ColdStartError, match="line_o"):
        cold_sequence.output_names(write_header(tmp_path / "outputs.h", lines))


def test_missing_vector_fails(tmp_path):
    with pytest.raises(cold_sequence.ColdStartError, match="expected"):
        cold_sequence.output_names(write_header(tmp_path / "outputs.h", HEADER[:3]))


def test_missing_header_fails(tmp_path):
    with pytest.raises(cold_sequence.ColdStartError, match="make cosim"):
        cold_sequence.output_names(tmp_path / "outputs.h")


# BAND LAW AND ESTIMATE

def fit_with_bands(step):
    fit = CornerFit.load(ROOT / "model" / "fits" / "tt.json")
    base = dataclasses.replace(fit.ratio(16), f_lock=4e9, vc_lock=0.33, kv=32e9, kv2=0.0, band=0)
    others = [dataclasses.replace(fit.ratio(n), vc_lock=0.33 + du, band=band,
                                  f_lock=(4e9 + 32e9 * du) / (1 + step * band))
              for n, band, du in ((10, 6, -0.01), (12, 3, 0.0), (14, 1, 0.005))]
    return dataclasses.replace(fit, ratios=tuple(others + [base]))


def test_band_step_known_answer():
    assert cold_sequence.band_step(fit_with_bands(0.08)) == pytest.approx(0.08, rel=1e-9)
    assert cold_sequence.band_step(fit_with_bands(0.04)) == pytest.approx(0.04, rel=1e-9)


def test_band_step_needs_band_zero_at_16():
    fit = fit_with_bands(0.08)
    ratios = tuple(dataclasses.replace(r, band=2) if r.n == 16 else r for r in fit.ratios)
    with pytest.raises(cold_sequence.ColdStartError, match="band 2"):
        cold_sequence.band_step(dataclasses.replace(fit, ratios=ratios))


def test_estimate_in_ps():
    setup = cold_sequence.ColdSetup()
    # 10 fine codes of 0.525 ps over 2 x 1.6563
    assert setup.sigma_ps(2560) == pytest.approx(10 * 0.525 / (2 * 1.6563), rel=1e-3)
