import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parents[1] / "spice"
CASES = Path(__file__).resolve().parent / "cases" / "junctions"
NAMES = ("asej", "adej", "psej", "pdej")

# Diffusion of every fin: 27 nm of fin pitch by 34 nm between gates.
AREA_PER_FIN = 27e-9 * 34e-9
PERIMETER_PER_FIN = 27e-9
PERIMETER_SIDES = 68e-9


class JunctionError(ValueError):
    pass


# DEVICE LINES

def device_lines(text):
    """Device lines of a netlist with their continuation lines joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif re.match(r"^[Nn]\S*\s", line):
            lines.append(line)
    return lines


def junctions(line):
    """The four junction values of one device line, checked against its fin count."""
    params = dict(re.findall(r"\b(\w+)=(\S+)", line.lower()))
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise JunctionError(f"{line.split()[0]}: no {', '.join(missing)}")
    if params["nfin"].startswith("{"):
        return params
    fins = int(params["nfin"])
    want = {"asej": fins * AREA_PER_FIN, "adej": fins * AREA_PER_FIN,
            "psej": fins * PERIMETER_PER_FIN + PERIMETER_SIDES,
            "pdej": fins * PERIMETER_PER_FIN + PERIMETER_SIDES}
    for name, value in want.items():
        got = float(params[name])
        if abs(got - value) > 1e-3 * value:
            raise JunctionError(f"{line.split()[0]}: {name}={got:g}, {value:g} for {fins} fins")
    return params


def check_netlist(text):
    lines = device_lines(text)
    if not lines:
        raise JunctionError("no device line")
    for line in lines:
        junctions(line)
    return len(lines)


# PRODUCT NETLISTS

@pytest.mark.parametrize("path", sorted(SPICE.glob("*.sp")), ids=lambda p: p.name)
def test_every_device_carries_junctions(path):
    text = path.read_text()
    if not device_lines(text):
        assert "subckt" in text.lower()
        return
    assert check_netlist(text) > 0


# CASES

def test_good_case_passes():
    assert check_netlist((CASES / "good.sp").read_text()) == 3


def test_missing_perimeter_fails():
    with pytest.raises(JunctionError, match="pdej"):
        check_netlist((CASES / "missing_pdej.sp").read_text())


def test_doubled_area_fails():
    with pytest.raises(JunctionError, match="asej"):
        check_netlist((CASES / "double_area.sp").read_text())


def test_empty_netlist_fails():
    with pytest.raises(JunctionError, match="no device"):
        check_netlist(".subckt empty a b\n.ends\n")
