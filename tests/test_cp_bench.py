import re
import subprocess
from pathlib import Path

BENCH = Path(__file__).resolve().parents[1] / "benches" / "cp_start.sp"


# BENCH SECTION
# The start figures of the cp bench, from their label to the count of failed measures.

def start_section():
    text = BENCH.read_text()
    control = text[text.index(".control"):]
    start = control.index("* START FIGURES")
    stop = control.index('echo "failed_measures')
    return control[start:stop]


def run_section(tmp_path, ramps, tstop="45n", finals=(0.32, 0.33, 0.32, 0.33)):
    """Known ramps on xcp1.pd, xcp1.nb, xcp2.pd and xcp2.nb: (start, stop, settled level) each."""
    pwl = [f"PWL(0 {v0} 3.0125n {v0} {t1} {v1})" for (v0, t1, v1) in ramps]
    deck = f"""start section
.subckt fake1 a
Vpd pd 0 {pwl[0]}
Vnb nb 0 {pwl[1]}
Ra a 0 1meg
.ends fake1
.subckt fake2 a
Vpd pd 0 {pwl[2]}
Vnb nb 0 {pwl[3]}
Ra a 0 1meg
.ends fake2
Xcp1 a1 fake1
Xcp2 a2 fake2
Vddcp vddcp 0 0.7
Rsb vddcp 0 1meg
.control
set num_threads=1
set fails_first = "0"
set pd1f = "{finals[0]}"
set nb1f = "{finals[1]}"
set pd2f = "{finals[2]}"
set nb2f = "{finals[3]}"
set vddf = "0.7"
tran 10p {tstop} 0 10p
{start_section()}
echo "failed_measures = $&fails"
.endc
.end
"""
    (tmp_path / "start.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "start.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    return dict(re.findall(r"^(\w+) = (\S+)", result.stdout, re.M))


# KNOWN RAMPS
# A linear ramp over T to its level enters the 1% band at 0.99 T after en's edge.

def ramp(v0, level, length_ns):
    return (v0, f"{3.0125 + length_ns}n", level)


def test_start_is_the_slowest_gate(tmp_path):
    got = run_section(tmp_path, [ramp(0.7, 0.32, 20), ramp(0, 0.33, 10),
                                 ramp(0.7, 0.32, 10), ramp(0, 0.33, 10)])
    assert got["failed_measures"] == "0"
    assert abs(float(got["start_ns"]) - 19.8) < 0.03


def test_slowest_gate_in_either_pump(tmp_path):
    got = run_section(tmp_path, [ramp(0.7, 0.32, 10), ramp(0, 0.33, 10),
                                 ramp(0.7, 0.32, 10), ramp(0, 0.33, 30)])
    assert abs(float(got["start_ns"]) - 29.7) < 0.05
    got = run_section(tmp_path, [ramp(0.7, 0.32, 10), ramp(0, 0.33, 30),
                                 ramp(0.7, 0.32, 10), ramp(0, 0.33, 10)])
    assert abs(float(got["start_ns"]) - 29.7) < 0.05


def test_band_is_one_percent_of_the_drive(tmp_path):
    # pd at 0.2 V: the band is 1% of vdd - pd (5 mV), entered at 19.8 ns; 1% of pd (2 mV)
    # would be entered at 19.92 ns.
    got = run_section(tmp_path, [ramp(0.7, 0.2, 20), ramp(0, 0.33, 5),
                                 ramp(0.7, 0.32, 5), ramp(0, 0.33, 5)],
                      finals=(0.2, 0.33, 0.32, 0.33))
    assert abs(float(got["start_ns"]) - 19.8) < 0.03


def test_standby_current(tmp_path):
    # 0.7 V across 1 Mohm draws 0.7 uA.
    got = run_section(tmp_path, [ramp(0.7, 0.32, 10), ramp(0, 0.33, 10)] * 2)
    assert abs(float(got["standby_ua"]) - 0.7) < 0.001


def test_unsettled_gate_fails(tmp_path):
    got = run_section(tmp_path, [ramp(0.7, 0.35, 20), ramp(0, 0.33, 10),
                                 ramp(0.7, 0.32, 10), ramp(0, 0.33, 10)])
    assert got["failed_measures"] != "0"
    assert "start_ns" not in got


def test_short_run_fails(tmp_path):
    got = run_section(tmp_path, [ramp(0.7, 0.32, 10), ramp(0, 0.33, 10),
                                 ramp(0.7, 0.32, 10), ramp(0, 0.33, 10)], tstop="40n")
    assert got["failed_measures"] != "0"
    assert "start_ns" not in got
