import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "hold.sp"


# BENCH SECTION
# The run-mode leakage section of the hold bench, from its label to the transient's run line.

def leak_section():
    text = BENCH.read_text()
    control = text[text.index(".control"):]
    start = control.index("* RUN-MODE LEAKAGE")
    stop = re.search(r"^run$", control, re.M).start()
    return control[start:stop]


def run_section(tmp_path, circuit):
    deck = f"""leak section
{circuit}
.control
set num_threads=1
{leak_section()}
echo "runfail = $runfail"
.endc
.end
"""
    (tmp_path / "leak.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "leak.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    return dict(re.findall(r"^(\w+) = (\S+)", result.stdout, re.M))


# KNOWN CURRENTS
# 1 Gohm from vrun at 0.37 V draws 0.37 nA; to 0.7 V it gives 0.33 nA back.

def test_sink_reads_positive(tmp_path):
    values = run_section(tmp_path, "Vfix vfix 0 0.37\nVmrun vfix vrun 0\nRl vrun 0 1g\n")
    assert float(values["run_mode_leak_na"]) == pytest.approx(0.37, rel=1e-3)
    assert values["runfail"] == "0"


def test_source_reads_negative(tmp_path):
    circuit = "Vfix vfix 0 0.37\nVmrun vfix vrun 0\nVt top 0 0.7\nRl vrun top 1g\n"
    values = run_section(tmp_path, circuit)
    assert float(values["run_mode_leak_na"]) == pytest.approx(-0.33, rel=1e-3)
    assert values["runfail"] == "0"


# MISSING METER

def test_missing_meter_fails(tmp_path):
    values = run_section(tmp_path, "Vfix vfix 0 0.37\nRl vfix 0 1g\n")
    assert "run_mode_leak_na" not in values
    assert values["runfail"] == "1"
