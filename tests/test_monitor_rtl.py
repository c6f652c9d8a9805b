import importlib.util
from pathlib import Path

import numpy as np
import pytest

import monitor as mon

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("monitor_bench", ROOT / "tb" / "monitor" / "bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


# A missing verilator raises here, so every test below fails rather than skips.
@pytest.fixture(scope="module")
def binary():
    return bench.build()


def lines(coarse_step, fine_step, bottom_scale=1.0, carry=0.0):
    """Linear lines; carry adds that share to the coarse steps at codes 15, 31 and 63 and bows
    the fine line, as a DAC's major carries do."""
    steps = np.full(127, coarse_step)
    steps[[15, 31, 63]] *= 1.0 + carry
    coarse = np.concatenate([[40.0], 40.0 + np.cumsum(steps)])
    fine = np.arange(128) * fine_step * (1.0 + carry * np.linspace(0.2, -0.2, 128)) + 12.0
    return coarse, fine, fine * bottom_scale


def replay(binary, folder, config, starts):
    log = folder / "rtl.log"
    result = bench.run(binary, f"+stream={folder / 'stream.txt'}", f"+log={log}",
                       f"+starts={starts}", f"+n={config.n}", f"+m={config.m}", f"+k={config.k}",
                       f"+div={config.div_n}")
    assert result.returncode == 0, result.stdout + result.stderr
    text = log.read_text().splitlines()
    windows = [tuple(int(v) for v in line.split()) for line in text if line[:1].isdigit()]
    results = [[int(v) for v in line.split()[1:]] for line in text if line.startswith("result")]
    tail = [line for line in text if line.startswith("stream")]
    return windows, results, tail


def assert_agree(outcomes, windows, results, tail):
    assert tail == ["stream short 0 left 0"]
    assert windows == [w for outcome in outcomes for w in outcome.windows]
    assert len(results) == len(outcomes)
    for outcome, result in zip(outcomes, results):
        finished, fail, estimate, coarse, top, bottom, step12, period12 = result
        assert finished == 1
        assert fail == (outcome.dead_zone is None)
        assert estimate == (outcome.dead_zone or 0)
        assert (coarse, top, bottom) == (outcome.held.coarse, outcome.held.top, outcome.held.bottom)
        if outcome.held.calibrated:
            assert (step12, period12) == (outcome.held.step12, outcome.held.period12)


class ScriptedCounts(mon.StreamCounts):
    """Counts set by rule rather than drawn: majority windows see edges at coarse codes
    70 and 110, and every update window sees one hit over the median target."""

    def __call__(self, window):
        coarse, top, bottom = window
        if (top, bottom) == (mon.MID, mon.MID):
            hits = self.n if coarse <= 70 or 90 <= coarse <= 110 else 0
            counts = (hits, hits)
        else:
            counts = (self.n // 2 + 1, self.n // 2 + 1)
        decisions = np.zeros((2, self.n), dtype=bool)
        decisions[0, :counts[0]] = True
        decisions[1, :counts[1]] = True
        self.decisions.append(decisions)
        return counts


# SELF-CHECKING CASES

def test_bench_cases(binary, tmp_path):
    result = bench.run(binary, cwd=tmp_path)
    summary = [line for line in result.stdout.splitlines() if line.startswith("monitor bench:")]
    assert result.returncode == 0, result.stdout
    assert summary == ["monitor bench: 12 passed, 0 failed"]


# MODEL AND RTL ON ONE DECISION STREAM

CASES = {
    "n16_3ps_drift": (mon.Config(n=1024, m=50, k=10, div_n=16), (8.66, 0.525, 1.0, 0.0), 37.0,
                      3.0, (0.6, -0.4), 8.66),
    "n14_carry_steps": (mon.Config(n=1024, m=50, k=10, div_n=14), (8.66, 0.525, 1.0, 0.2), 120.0,
                        5.0, (0.3, 0.1), 3.0),
    "n10_8ps_ss": (mon.Config(n=2048, m=100, k=20, div_n=10), (10.18, 0.576, 1.03, 0.0), 211.0,
                   8.0, (1.5, -0.9), -4.0),
    "n12_fine_end": (mon.Config(n=1024, m=50, k=10, div_n=12), (8.66, 0.525, 1.0, 0.0), 50.0,
                     3.0, (40.0, -40.0), 0.0),
}


@pytest.mark.parametrize("name", sorted(CASES))
def test_model_and_rtl_agree(binary, tmp_path, name):
    config, shape, phase, jitter, offsets, drift = CASES[name]
    coarse, top, bottom = lines(*shape)
    fronts = [mon.FrontEnd(coarse, top, bottom, config.div_n, phase + shift, jitter, 1.0, offsets)
              for shift in (0.0, drift)]
    outcomes = mon.record_stream(config, fronts, 7, tmp_path / "stream.txt")
    assert_agree(outcomes, *replay(binary, tmp_path, config, 2))


def test_model_and_rtl_agree_on_the_cap(binary, tmp_path):
    config = mon.Config(n=256, m=13, k=0, div_n=16)
    coarse, top, bottom = lines(8.66, 0.525)
    counts = ScriptedCounts(mon.FrontEnd(coarse, top, bottom, 16, 0.0, 3.0), None, config.n)
    outcome = mon.measure(config, counts)
    counts.write(tmp_path / "stream.txt")
    assert outcome.cause == "cap"
    assert_agree([outcome], *replay(binary, tmp_path, config, 1))


def test_a_changed_decision_is_seen(binary, tmp_path):
    config, shape, phase, jitter, offsets, _ = CASES["n16_3ps_drift"]
    coarse, top, bottom = lines(*shape)
    fronts = [mon.FrontEnd(coarse, top, bottom, config.div_n, phase, jitter, 1.0, offsets)]
    outcomes = mon.record_stream(config, fronts, 7, tmp_path / "stream.txt")
    text = (tmp_path / "stream.txt").read_text().splitlines()
    text[5] = "00" if text[5] != "00" else "11"
    (tmp_path / "stream.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(AssertionError):
        assert_agree(outcomes, *replay(binary, tmp_path, config, 1))


def test_a_short_stream_is_seen(binary, tmp_path):
    config, shape, phase, jitter, offsets, _ = CASES["n16_3ps_drift"]
    coarse, top, bottom = lines(*shape)
    fronts = [mon.FrontEnd(coarse, top, bottom, config.div_n, phase, jitter, 1.0, offsets)]
    outcomes = mon.record_stream(config, fronts, 7, tmp_path / "stream.txt")
    text = (tmp_path / "stream.txt").read_text().splitlines()
    (tmp_path / "stream.txt").write_text("\n".join(text[:-100]) + "\n")
    windows, results, tail = replay(binary, tmp_path, config, 1)
    assert tail != ["stream short 0 left 0"]
    with pytest.raises(AssertionError):
        assert_agree(outcomes, windows, results, tail)
