import os

import numpy as np
import pytest

import spice_run
from spice_run import SimError


# DECKS
# A 1 V ramp over 1 ns into a 1k and 1k divider: v(out) is half the ramp.

def divider_deck(tran="tran 10p 1n", control=""):
    return f"""divider
Vin in 0 pwl(0 0 1n 1)
R1 in out 1k
R2 out 0 1k
.control
set num_threads=1
{tran}
wrdata div.dat v(in) v(out)
{control}
.endc
.end
"""


def test_run_reaches_stop_and_reads_probes(tmp_path):
    data = spice_run.run(tmp_path, "div", divider_deck(), stop=1e-9, probes=["v(in)", "v(out)"])
    assert data["time"][-1] == pytest.approx(1e-9)
    assert np.allclose(data["v(out)"], 0.5 * data["v(in)"], atol=1e-6)
    middle = np.argmin(np.abs(data["time"] - 0.5e-9))
    assert data["v(out)"][middle] == pytest.approx(0.25, abs=0.01)
    assert (tmp_path / "div.sp").is_file() and (tmp_path / "div.log").is_file()


def test_run_without_probes_reads_stop_echo(tmp_path):
    deck = divider_deck(control=spice_run.stop_echo(1e-9))
    assert spice_run.run(tmp_path, "div", deck, stop=1e-9) is None


def test_run_short_of_stop_raises(tmp_path):
    with pytest.raises(SimError, match="stopped at 1.0000e-09"):
        spice_run.run(tmp_path, "div", divider_deck(), stop=2e-9, probes=["v(in)", "v(out)"])


def test_stop_echo_short_of_stop_raises(tmp_path):
    deck = divider_deck(control=spice_run.stop_echo(2e-9))
    with pytest.raises(SimError, match="1000 ps early"):
        spice_run.run(tmp_path, "div", deck, stop=2e-9)


def test_stop_without_echo_or_probes_raises(tmp_path):
    with pytest.raises(SimError, match="no stop_short_ps"):
        spice_run.run(tmp_path, "div", divider_deck(), stop=1e-9)


def test_garbled_wrdata_raises(tmp_path):
    # Three columns a row where the probes ask for four.
    deck = divider_deck().replace("v(in) v(out)", "v(in) v(out) v(in)")
    with pytest.raises(SimError, match="unreadable output.*columns"):
        spice_run.run(tmp_path, "div", deck, stop=1e-9, probes=["v(in)", "v(out)"])


def test_missing_probe_file_raises(tmp_path):
    deck = divider_deck().replace("wrdata div.dat", "wrdata other.dat")
    with pytest.raises(SimError, match="unreadable output"):
        spice_run.run(tmp_path, "div", deck, stop=1e-9, probes=["v(in)", "v(out)"])


def test_nonzero_exit_raises(tmp_path):
    deck = divider_deck().replace(".control", ".include absent_nokit.sp\n.control")
    with pytest.raises(SimError):
        spice_run.run(tmp_path, "div", deck, stop=1e-9, probes=["v(in)", "v(out)"])


# RETRY EDITS

def test_halve_step_halves_step_and_maximum_step():
    text = spice_run.halve_step("t\n.control\ntran 2p 10n 0 1p uic\n.endc\n")
    assert "tran 1.0000e-12 10n 0 5.0000e-13 uic" in text
    assert "tran 5.0000e-13 10n" in spice_run.halve_step("tran 1.000e-12 10n")


def test_start_from_zero_adds_uic_and_ics():
    text = spice_run.start_from_zero(divider_deck(), [".ic v(out)=0.1"])
    lines = text.splitlines()
    assert "tran 10p 1n uic" in lines
    assert lines.index(".ic v(out)=0.1") == lines.index(".control") - 1


def test_from_op_starts_from_solved_nodes(tmp_path):
    deck = divider_deck().replace("Vin in 0 pwl(0 0 1n 1)", "Vin in 0 dc 0.6")
    text = spice_run.from_op(tmp_path, "div", deck)
    start = next(line for line in text.splitlines() if line.startswith(".ic"))
    values = dict(item[2:].split(")=") for item in start.split()[1:])
    # The 100 Mohm shunt of the op run moves v(out) by a few uV.
    assert float(values["out"]) == pytest.approx(0.3, abs=1e-5)
    assert float(values["in"]) == pytest.approx(0.6, abs=1e-9)
    assert "tran 10p 1n uic" in text


def test_from_op_restores_gmin_stepping(tmp_path):
    deck = divider_deck().replace("Vin in 0 pwl(0 0 1n 1)", "Vin in 0 dc 0.6\n.options method=trap gminsteps=0\n.options gminsteps=0")
    spice_run.from_op(tmp_path, "div", deck)
    op_deck = (tmp_path / "div_op.sp").read_text().lower()
    assert "gminsteps" not in op_deck.replace("*.options gminsteps=0", "")
    assert ".options method=trap" in op_deck


# ENVIRONMENT

NAMES = dict(SIGNOFF_HEADER="/h.sp", SIGNOFF_NETLIST="/n.sp", SIGNOFF_DIR="/w", SIGNOFF_VDD="0.7",
             SIGNOFF_CORNER="ss", SIGNOFF_PROCESS="ss", SIGNOFF_RSCALE="1.2", SIGNOFF_CSCALE="0.8",
             SIGNOFF_CWIRE="0.15e-15")


@pytest.fixture
def signoff_env(monkeypatch):
    for name in NAMES:
        monkeypatch.delenv(name, raising=False)

    def set_names(**changes):
        for name, value in {**NAMES, **changes}.items():
            if value is not None:
                monkeypatch.setenv(name, value)
    return set_names


def test_environment_reads_every_field(signoff_env):
    signoff_env()
    env = spice_run.environment()
    assert (env.vdd, env.corner, env.rscale, env.cscale, env.cwire) == (0.7, "ss", 1.2, 0.8, 0.15e-15)
    assert str(env.netlist) == "/n.sp" and str(env.workdir) == "/w"


@pytest.mark.parametrize("name", sorted(NAMES))
def test_environment_names_missing_variable(signoff_env, name):
    signoff_env(**{name: None})
    with pytest.raises(SimError, match=name):
        spice_run.environment()


def test_environment_without_netlist(signoff_env):
    signoff_env(SIGNOFF_NETLIST=None)
    assert spice_run.environment(need_netlist=False).netlist is None


def test_environment_garbled_number(signoff_env):
    signoff_env(SIGNOFF_CSCALE="1.2x")
    with pytest.raises(SimError, match="SIGNOFF_CSCALE"):
        spice_run.environment()


def test_cpu_seconds_counts_children(tmp_path):
    before = spice_run.cpu_seconds()
    spice_run.run(tmp_path, "div", divider_deck(), stop=1e-9, probes=["v(in)", "v(out)"])
    assert spice_run.cpu_seconds() > before
    assert os.times().children_user + os.times().children_system > 0


# RETRIES WITH A STAND-IN NGSPICE
# The stand-in stops at half the run with "Timestep too small" while the step exceeds 1 ps,
# and fails the operating point of a deck without uic that holds the word opfail.

FAKE = r'''#!/usr/bin/env python3
import re, sys
text = open(sys.argv[-1]).read()
if re.search(r"^op$", text, re.M):
    print("out = 3.000000e-01")
    sys.exit(0)
words = re.search(r"^tran (\S+) (\S+)(.*)$", text, re.M).groups()
step, stop = float(words[0]), float(words[1])
if "opfail" in text and "uic" not in words[2]:
    print("Transient op failed")
    sys.exit(0)
end = stop if step <= 1e-12 else stop / 2
if end < stop:
    print("doAnalyses: TRAN:  Timestep too small")
with open("div.dat", "w") as out:
    for k in range(11):
        print(f"{end * k / 10:.6e} 0.0 {end * k / 10:.6e} 0.0", file=out)
'''


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(spice_run, "RETRIES", [])
    return tmp_path


def test_retry_halves_step_until_run_completes(fake_ngspice):
    data = spice_run.run(fake_ngspice, "div", divider_deck("tran 4e-12 1e-9"), stop=1e-9,
                         probes=["v(in)", "v(out)"], retry=True)
    assert data["time"][-1] == pytest.approx(1e-9)
    assert spice_run.RETRIES == ["div:step", "div:step"]
    assert "tran 1.0000e-12 1e-9" in (fake_ngspice / "div.sp").read_text()


def test_retry_gives_up_after_three_halvings(fake_ngspice):
    with pytest.raises(SimError, match="timestep too small"):
        spice_run.run(fake_ngspice, "div", divider_deck("tran 16e-12 1e-9"), stop=1e-9,
                      probes=["v(in)", "v(out)"], retry=True)
    assert spice_run.RETRIES == ["div:step"] * 3


def test_step_failure_without_retry_raises(fake_ngspice):
    with pytest.raises(SimError, match="timestep too small"):
        spice_run.run(fake_ngspice, "div", divider_deck("tran 2e-12 1e-9"), stop=1e-9,
                      probes=["v(in)", "v(out)"])
    assert spice_run.RETRIES == []


def test_retry_solves_failed_op_alone(fake_ngspice):
    deck = divider_deck("tran 1e-12 1e-9").replace("divider", "divider opfail")
    data = spice_run.run(fake_ngspice, "div", deck, stop=1e-9, probes=["v(in)", "v(out)"],
                         retry=True)
    assert data["time"][-1] == pytest.approx(1e-9)
    assert spice_run.RETRIES == ["div:op"]
    assert ".ic v(out)=0.3" in (fake_ngspice / "div.sp").read_text()


def test_failed_op_without_retry_raises(fake_ngspice):
    deck = divider_deck("tran 1e-12 1e-9").replace("divider", "divider opfail")
    with pytest.raises(SimError, match="operating point failed"):
        spice_run.run(fake_ngspice, "div", deck, stop=1e-9, probes=["v(in)", "v(out)"])


def test_step_failure_at_the_last_point_is_retried(fake_ngspice):
    # the stand-in stops at 0.5 ns, which is the stop asked for, but still reports the failure
    with pytest.raises(SimError, match="timestep too small"):
        spice_run.run(fake_ngspice, "div", divider_deck("tran 2e-12 1e-9"), stop=0.5e-9,
                      probes=["v(in)", "v(out)"])


# STAGED RUNS

STAGED = """divider with a parked pulse
Vin in 0 pwl(0 0 1n 1)
Vstep out2 0 pulse(0 0 1 1p 1p 1 2)
R1 in out 1k
R2 out 0 1k
.end
"""


def test_staged_run_alters_a_source_only_after_the_stop(tmp_path):
    calls = []

    def plan(data):
        calls.append(data["time"][-1])
        return ["alter @vstep[pulse] = [ 0 0.5 0.6n 1p 1p 1 2 ]"], 1e-9, True

    data = spice_run.staged(tmp_path, "div", STAGED, "tran 10p 2n 0 10p", ["in", "out2"],
                            0.4e-9, plan)
    assert len(calls) == 1 and calls[0] == pytest.approx(0.4e-9, abs=20e-12)
    t = data["time"]
    assert t[-1] == pytest.approx(1e-9, abs=20e-12)
    assert np.all(data["out2"][t < 0.59e-9] == 0)
    assert data["out2"][-1] == pytest.approx(0.5)
    assert data["in"][-1] == pytest.approx(t[-1] * 1e9, rel=1e-3)


def test_staged_stop_past_the_run_raises(tmp_path):
    with pytest.raises(SimError, match="past the run"):
        spice_run.staged(tmp_path, "div", STAGED, "tran 10p 2n 0 10p", ["in"], 0.4e-9,
                         lambda data: ([], 3e-9, True))


def test_staged_run_of_a_broken_deck_raises(tmp_path):
    with pytest.raises(SimError):
        spice_run.staged(tmp_path, "div", "broken\nR1 a\n.end\n", "tran 10p 2n 0 10p", ["a"],
                         0.4e-9, lambda data: ([], 1e-9, True))


# REPEATED DECKS

def test_run_once_copies_a_repeated_deck(tmp_path, monkeypatch):
    first, second = tmp_path / "a", tmp_path / "b"
    first.mkdir()
    second.mkdir()
    monkeypatch.setattr(spice_run, "_DONE", {})
    ran = spice_run.run_once(first, "div", divider_deck(), stop=1e-9, probes=["v(in)", "v(out)"])

    def no_run(*args):
        raise AssertionError("a repeated deck ran again")

    monkeypatch.setattr(spice_run, "_attempt", no_run)
    copied = spice_run.run_once(second, "div", divider_deck(), stop=1e-9,
                                probes=["v(in)", "v(out)"])
    assert np.array_equal(copied["v(out)"], ran["v(out)"])
    assert (second / "div.log").read_text() == (first / "div.log").read_text()
    assert (second / "div.sp").read_text() == divider_deck()


def test_run_once_runs_a_changed_deck(tmp_path, monkeypatch):
    first, second = tmp_path / "a", tmp_path / "b"
    first.mkdir()
    second.mkdir()
    monkeypatch.setattr(spice_run, "_DONE", {})
    spice_run.run_once(first, "div", divider_deck(), stop=1e-9, probes=["v(in)", "v(out)"])
    # 2 k on top: v(out) is a third of the ramp, not half
    other = divider_deck().replace("R1 in out 1k", "R1 in out 2k")
    data = spice_run.run_once(second, "div", other, stop=1e-9, probes=["v(in)", "v(out)"])
    end = data["v(out)"][-1]
    assert end == pytest.approx(1 / 3, abs=1e-4)


def test_run_once_fails_when_the_earlier_output_is_gone(tmp_path, monkeypatch):
    first, second = tmp_path / "a", tmp_path / "b"
    first.mkdir()
    second.mkdir()
    monkeypatch.setattr(spice_run, "_DONE", {})
    spice_run.run_once(first, "div", divider_deck(), stop=1e-9, probes=["v(in)", "v(out)"])
    (first / "div.dat").unlink()
    with pytest.raises(SimError, match="lacks div.dat"):
        spice_run.run_once(second, "div", divider_deck(), stop=1e-9, probes=["v(in)", "v(out)"])
