import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bias_noise  # noqa: E402
import measure  # noqa: E402

FREQ = np.geomspace(1e3, 1e9, 121)


def spectrum(white, corner):
    return white * np.sqrt(1 + corner / FREQ)


@pytest.mark.parametrize("corner", [40e3, 400e3])
def test_white_and_corner_of_a_known_spectrum(corner):
    density = spectrum(5e-9, corner)
    white = bias_noise.white_density(FREQ, density)
    assert white == pytest.approx(5e-9, rel=0.02)
    assert bias_noise.flicker_corner(FREQ, density, white) == pytest.approx(corner, rel=0.05)


def test_corner_follows_the_white_level():
    density = spectrum(5e-9, 100e3)
    assert bias_noise.flicker_corner(FREQ, density, 2 * 5e-9) < 100e3 / 2


def test_sweep_without_the_white_band_fails():
    freq = np.geomspace(1e3, 1e6, 61)
    with pytest.raises(measure.MeasureError):
        bias_noise.white_density(freq, 5e-9 * np.ones(61))


def test_flat_spectrum_has_no_corner():
    with pytest.raises(measure.MeasureError):
        bias_noise.flicker_corner(FREQ, np.full(FREQ.size, 5e-9), 5e-9)


def test_negative_density_fails():
    density = spectrum(5e-9, 100e3)
    density[50] = -1e-9
    with pytest.raises(measure.MeasureError):
        bias_noise.white_density(FREQ, density)


# OPERATING POINT

OP_LOG = """Circuit: bias noise
v(vdd) = 6.650000e-01
v(xbias.atail) = 5.930000e-01
v(xbias.rep) = 3.150400e-01
v(vctrl) = 3.150000e-01
v(vbp) = 3.149000e-01
"""


def test_operating_point_lines():
    values = bias_noise.op_values(OP_LOG)
    assert values["vdd"] - values["xbias.atail"] == pytest.approx(0.072)
    assert values["xbias.rep"] - values["vctrl"] == pytest.approx(0.04e-3)


def test_missing_node_fails():
    with pytest.raises(measure.MeasureError):
        bias_noise.op_values(OP_LOG.replace("v(vbp)", "v(other)"))


def test_garbled_node_fails():
    with pytest.raises(measure.MeasureError):
        bias_noise.op_values(OP_LOG.replace("3.149000e-01", "nan(ind)x"))
