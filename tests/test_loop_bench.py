import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import codes  # noqa: E402,F401  (the package, before benches/ joins the path)
from benches import loop as bench  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = bench.PERIOD


# FREQUENCY ERROR

def test_frequency_error_of_a_slow_ring():
    # fb period 6.2 ps long: the ring runs 0.155 % slow
    edges = 20 * NS + np.arange(3) * (PERIOD + 6.2 * PS)
    period, error = bench.frequency_error(edges)
    assert period == pytest.approx(PERIOD + 6.2 * PS)
    assert error == pytest.approx(PERIOD / (PERIOD + 6.2 * PS) - 1)
    assert error < 0


def test_frequency_error_of_a_fast_ring_has_the_other_sign():
    _, error = bench.frequency_error([20 * NS, 20 * NS + PERIOD - 8 * PS])
    assert error == pytest.approx(8 * PS / (PERIOD - 8 * PS), rel=1e-9)


@pytest.mark.parametrize("edges", [[20e-9], [], [20e-9, float("nan")], [24e-9, 20e-9]])
def test_frequency_error_refuses_too_few_or_garbled_edges(edges):
    with pytest.raises(bench.BenchError):
        bench.frequency_error(edges)


# TRIM

def test_trim_raises_vctrl_for_a_fast_ring():
    # 0.1 % fast at Kv 32 GHz/V: 4 MHz / 32 GHz/V = 0.125 mV up
    assert bench.trim_voltage(1e-3, 32e9) == pytest.approx(0.125e-3)
    assert bench.trim_voltage(-1e-3, 32e9) == pytest.approx(-0.125e-3)


def test_trim_refuses_a_kv_that_is_not_positive():
    with pytest.raises(bench.BenchError):
        bench.trim_voltage(1e-3, 0.0)


# FIRST COMPARED EDGE

def test_first_compared_edge_is_the_next_edge_when_there_is_room():
    edge = bench.first_compared_edge(40 * NS, PERIOD, 40.2 * NS, 12 * PS)
    assert edge == pytest.approx(40 * NS + PERIOD)


def test_first_compared_edge_skips_an_edge_too_close_to_now():
    # the PFD must leave reset half a cycle before the reference edge, after now
    edge = bench.first_compared_edge(40 * NS, PERIOD, 42.5 * NS, 12 * PS)
    assert edge == pytest.approx(40 * NS + 2 * PERIOD)
    release = edge - bench.STEP - 12 * PS - 0.5 * PERIOD
    assert release > 42.5 * NS

