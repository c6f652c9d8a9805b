import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import cold_start  # noqa: E402
from model.fit import CornerFit, RatioFit  # noqa: E402
from model.loop_model import ModelError  # noqa: E402

HEADER = """/* Generated code: do not edit. */
VL_DATA(8,state_o,3,0)
VL_DATA(16,estimate_o,15,0)
VL_DATA(,out_o,31,0)
VL_DATA(,line_o,20,0)
"""


def test_output_order_follows_the_header(tmp_path):
    path = tmp_path / "outputs.h"
    path.write_text(HEADER)
    names = cold_start.output_order(path)
    assert len(names) == 73
    assert names[:4] == ["state3", "state2", "state1", "state0"]
    assert names[20:29] == ["rdata7", "rdata6", "rdata5", "rdata4", "rdata3", "rdata2", "rdata1",
                            "rdata0", "locked"]
    assert names[-1] == "line0"
    # the wrapper's own order would put out_o first
    path.write_text("VL_DATA(,out_o,31,0)\nVL_DATA(,line_o,20,0)\nVL_DATA(16,estimate_o,15,0)\n"
                    "VL_DATA(8,state_o,3,0)\n")
    assert cold_start.output_order(path)[0] == "rdata7"


@pytest.mark.parametrize("text", [
    HEADER.replace("state_o,3,0", "state_o,4,0"),
    HEADER.replace("VL_DATA(,line_o,20,0)\n", ""),
    HEADER.replace("line_o", "lines_o"),
])
def test_output_order_refuses_other_vectors(tmp_path, text):
    path = tmp_path / "outputs.h"
    path.write_text(text)
    with pytest.raises(ModelError):
        cold_start.output_order(path)


def test_output_order_missing_header(tmp_path):
    with pytest.raises(ModelError):
        cold_start.output_order(tmp_path / "outputs.h")


def ratio(n, band, vc_lock, kv=32e9):
    return RatioFit(n=n, band=band, f_lock=n * 250e6, vc_lock=vc_lock, vbp_offset=0.0, vbn=0.27,
                    kv=kv, kv2=0.0, kp=12e9, gm_b=0.29e-3, f_bias=88e6, c_vbp=0.52e-12,
                    ring_load_vbp=0.02e-12, icp1_up=0.18e-6, icp1_dn=0.18e-6, icp2_up=0.35e-6,
                    icp2_dn=0.35e-6)


@pytest.mark.parametrize("top_band", [0, 1])
def test_band_step_known_answer(top_band):
    # Bands 1/f linear with 0.1 of band 0's period per code; the top ratio's own band follows
    # 4 GHz + 32 GHz/V from its lock control.
    step, kv, vc_top = 0.1, 32e9, 0.33
    items = [ratio(16, top_band, vc_top)]
    for n, band in ((10, 6), (12, 3)):
        target = n * 250e6 * (1 + step * band) / (1 + step * top_band)
        items.append(ratio(n, band, vc_top + (target - 4e9) / kv))
    fit = CornerFit(corner="tt", vdd=0.7, cscale=1.0, c1=12e-12, droop=0.0, balance_icp1_ps=None,
                    balance_icp2_ps=None, ratios=tuple(items))
    found, top = cold_start.band_step(fit)
    assert found == pytest.approx(step, rel=1e-9)
    assert top.n == 16


def test_band_step_needs_two_bands():
    fit = CornerFit(corner="tt", vdd=0.7, cscale=1.0, c1=12e-12, droop=0.0, balance_icp1_ps=None,
                    balance_icp2_ps=None, ratios=(ratio(16, 0, 0.33), ratio(14, 0, 0.3)))
    with pytest.raises(ModelError):
        cold_start.band_step(fit)
