import re
from pathlib import Path

import numpy as np
import pytest

import core_deck
from core_deck import DeckError
from spice_run import Env

NS = 1e-9
PS = 1e-12
VDD = 0.7


# FIXTURES

def netlist(tmp_path, blocks=core_deck.BLOCKS, include=False, name="netlist.sp"):
    text = "\n".join(f".subckt {block} a b vdd vss\n.ends" for block in blocks)
    if include:
        part = tmp_path / "cells.sp"
        part.write_text(text)
        text = f"* cells\n.include {part}\n"
    path = tmp_path / name
    path.write_text(text)
    return path


def env(tmp_path, **changes):
    values = dict(header=tmp_path / "header.sp", netlist=netlist(tmp_path), workdir=tmp_path,
                  vdd=VDD, corner="tt", process="tt", rscale=1.0, cscale=1.0, cwire=0.15e-15)
    values.update(changes)
    return Env(**values)


def make(tmp_path, **changes):
    args = dict(band=5, sel=3, icp1=12, icp2=63, vctrl=0.35, tstop=30 * NS)
    args.update(changes)
    return core_deck.deck("run", env(tmp_path), **args)


def core_line(text):
    # The instance continues over + lines; join them into one word list.
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("xtop "))
    words = lines[start].split()
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def pwl_of(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    values = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(values[0::2], values[1::2]))


def flat(points):
    return [value for point in points for value in point]


# CODES

def test_codes_go_least_significant_bit_first(tmp_path):
    words = core_line(make(tmp_path, band=1, sel=2, icp1=12, icp2=33))
    assert words[5:8] == ["vdd", "0", "0"]
    assert words[8:10] == ["0", "vdd"]
    assert words[10:16] == ["0", "0", "vdd", "vdd", "0", "0"]
    assert words[16:22] == ["vdd", "0", "0", "0", "0", "vdd"]


def test_pump_codes_land_on_their_own_pins_in_both_orders(tmp_path):
    one = core_line(make(tmp_path, icp1=1, icp2=62))
    two = core_line(make(tmp_path, icp1=62, icp2=1))
    assert one[10:16] == two[16:22] == ["vdd", "0", "0", "0", "0", "0"]
    assert one[16:22] == two[10:16] == ["0", "vdd", "vdd", "vdd", "vdd", "vdd"]


def test_control_pins_and_parked_monitor(tmp_path):
    words = core_line(make(tmp_path))
    assert words[22:28] == ["run", "pump_en", "vdd", "0", "div_rst", "pfd_rst"]
    park = ["0"] * 6 + ["vdd"]
    assert words[28:35] == words[35:42] == words[42:49] == park
    assert words[-3:] == ["vdd", "0", "westrim_core"]


@pytest.mark.parametrize("field,value", [("band", 8), ("sel", -1), ("icp1", 64), ("icp2", 2.0),
                                         ("icp2", True)])
def test_code_out_of_range_is_refused(tmp_path, field, value):
    with pytest.raises(DeckError):
        make(tmp_path, **{field: value})


# SEQUENCE

def test_reference_edges_at_their_times():
    first = 20 * NS
    points = core_deck.reference_points(first, 3, VDD, 40 * NS)
    half = 0.5 * core_deck.EDGE / 0.8
    assert len(points) == 1 + 4 * 3
    assert points[1] == pytest.approx((first - half, 0.0))
    assert points[2] == pytest.approx((first + half, VDD))
    assert points[3] == pytest.approx((first + 2 * NS - half, VDD))
    assert points[4] == pytest.approx((first + 2 * NS + half, 0.0))
    assert points[5][0] == pytest.approx(first + 4 * NS - half)


def test_reference_stops_before_the_stop_time():
    points = core_deck.reference_points(20 * NS, 10, VDD, 23 * NS)
    assert points[-1][0] < 23 * NS
    assert len(points) == 1 + 4


def test_reference_edge_in_the_ramp_is_refused():
    with pytest.raises(DeckError):
        core_deck.reference_points(core_deck.RAMP, 2, VDD, 40 * NS)


def test_reset_outputs_follow_the_ramp_then_release(tmp_path):
    text = make(tmp_path, release=16 * NS, pfd_release=17 * NS)
    ramp = core_deck.RAMP
    assert flat(pwl_of(text, "Vdd")) == pytest.approx([0, 0, ramp, VDD])
    divrst = pwl_of(text, "Vdivrst")
    assert flat(divrst[:3]) == pytest.approx([0, 0, ramp, VDD, 16 * NS, VDD])
    assert divrst[-1][1] == 0
    pump = pwl_of(text, "Vpump")
    assert pump[0] == (0, 0) and pump[1] == pytest.approx((16 * NS, 0))
    assert pump[-1][1] == pytest.approx(VDD)
    run = pwl_of(text, "Vrun")
    assert run[1] == pytest.approx((core_deck.WAKE, 0))
    assert pwl_of(text, "Vpfdrst")[2] == pytest.approx((17 * NS, VDD))


def test_pfd_held_in_reset_without_a_release(tmp_path):
    assert flat(pwl_of(make(tmp_path), "Vpfdrst")) == pytest.approx([0, 0, core_deck.RAMP, VDD])


def test_release_before_wake_is_refused(tmp_path):
    with pytest.raises(DeckError):
        make(tmp_path, release=1 * NS)
    with pytest.raises(DeckError):
        make(tmp_path, release=16 * NS, pump_release=2 * NS)


def test_pump_release_moves_pump_en_alone(tmp_path):
    text = make(tmp_path, release=8 * NS, pump_release=3 * NS)
    pump = pwl_of(text, "Vpump")
    assert pump[1] == pytest.approx((3 * NS, 0)) and pump[-1][1] == pytest.approx(VDD)
    assert pwl_of(text, "Vdivrst")[2] == pytest.approx((8 * NS, VDD))


# START AND RUN SETTINGS

def test_preset_starts_below_ground_by_the_held_voltage(tmp_path):
    text = make(tmp_path, vctrl=0.30)
    line = next(line for line in text.splitlines() if line.startswith(".ic"))
    assert "v(xtop.xhold.inner)=-0.400000" in line
    assert "v(xtop.vctrl)=-0.400000" in line


def test_preset_outside_the_supply_is_refused(tmp_path):
    with pytest.raises(DeckError):
        make(tmp_path, vctrl=0.75)


def test_step_tolerances_and_saves(tmp_path):
    text = make(tmp_path, tmax=3 * PS, tolerances={"reltol": 1e-4, "vntol": 1e-9, "chgtol": 1e-19})
    tran = next(line for line in text.splitlines() if line.startswith("tran "))
    words = tran.split()
    assert float(words[2]) == pytest.approx(30 * NS)
    assert float(words[4]) == pytest.approx(3 * PS)
    assert words[-1] == "uic"
    assert ".options method=trap reltol=0.0001 vntol=1e-09 chgtol=1e-19" in text
    save = next(line for line in text.splitlines() if line.startswith("save "))
    wrdata = next(line for line in text.splitlines() if line.startswith("wrdata "))
    assert save.split()[1:] == wrdata.split()[2:]
    assert "@c.xtop.xhold.c1[i]" in save.split()
    assert wrdata.split()[1] == "run.dat"
    assert "echo stop_short_ps" in text


def test_probes_keep_their_order(tmp_path):
    text = make(tmp_path, probes=["xtop.vbp", "clk_out"])
    wrdata = next(line for line in text.splitlines() if line.startswith("wrdata "))
    assert wrdata.split()[2:] == ["v(xtop.vbp)", "v(clk_out)"]


def test_missing_tolerance_is_refused(tmp_path):
    with pytest.raises(DeckError):
        make(tmp_path, tolerances={"reltol": 1e-4, "vntol": 1e-9})


def test_step_longer_than_the_run_is_refused(tmp_path):
    with pytest.raises(DeckError):
        make(tmp_path, tstop=1 * PS, tmax=2 * PS)


# NETLIST

def test_netlist_through_an_include_is_read(tmp_path):
    assert core_deck.missing_blocks(netlist(tmp_path, include=True)) == []


def test_missing_block_is_named_and_refused(tmp_path):
    blocks = [block for block in core_deck.BLOCKS if block != "edge_cmp"]
    path = netlist(tmp_path, blocks, name="short.sp")
    assert core_deck.missing_blocks(path) == ["edge_cmp"]
    with pytest.raises(DeckError, match="edge_cmp"):
        core_deck.deck("run", env(tmp_path, netlist=path), band=0, sel=0, icp1=1, icp2=1,
                       vctrl=0.35, tstop=30 * NS)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(DeckError):
        core_deck.missing_blocks(tmp_path / "none.sp")


# START CHECK

def square(t, period, delay=0.0):
    return np.where(np.mod(t - delay, period) < 0.5 * period, VDD, 0.0)


def fake_run(f_out, fb_period):
    def run(workdir, name, text, stop=None, probes=None, retry=False):
        t = np.arange(0, stop, 1 * PS)
        data = {"time": t, "ref_buf": np.zeros_like(t), "clk_out": square(t, 1 / f_out),
                "fb_clk": np.where(t > core_deck.RELEASE, square(t, fb_period, core_deck.RELEASE), VDD),
                "xtop.vctrl": np.full_like(t, 0.35), "xtop.vbp": np.full_like(t, 0.35),
                "xtop.xhold.inner": np.full_like(t, 0.35), "@c.xtop.xhold.c1[i]": np.zeros_like(t)}
        return data
    return run


def test_start_check_reads_frequency_and_fb_edges(tmp_path, monkeypatch):
    # fb rises every 2 ns from 18 ns; the run stops 3.5 reference periods after 17 ns, at 31 ns.
    monkeypatch.setattr(core_deck.spice_run, "run", fake_run(4.0e9, 2 * NS))
    ok, figures, cpu = core_deck.start_check(env(tmp_path), 2 * PS)
    assert ok
    assert figures["f_out_ghz"] == pytest.approx(4.0, rel=1e-3)
    assert figures["fb_edges"] == 7
    assert figures["vctrl_v"] == pytest.approx(0.35)
    ok, figures, cpu = core_deck.start_check(env(tmp_path), 2 * PS, cycles=8)
    assert figures["fb_edges"] == 15


def test_start_check_reports_a_stopped_run(tmp_path, monkeypatch):
    def stopped(*args, **kwargs):
        raise core_deck.spice_run.SimError("start: timestep too small")
    monkeypatch.setattr(core_deck.spice_run, "run", stopped)
    ok, figures, cpu = core_deck.start_check(env(tmp_path), 2 * PS)
    assert not ok and figures == {}


# STAGED SOURCES

def pulse_of(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    return [float(x) for x in re.search(r"pulse\((.*)\)", line).group(1).split()]


def test_staged_deck_parks_train_release_and_trim(tmp_path):
    text = make(tmp_path, ref_first=3 * NS, ref_cycles=1, staged=True)
    assert pulse_of(text, "Vref_train")[2] > 30 * NS
    assert pulse_of(text, "Vpfd_release")[2] > 30 * NS
    trim = pulse_of(text, "Itrim")
    assert trim[1] == 0 and trim[2] > 30 * NS
    assert "Itrim 0 xtop.vctrl" in text
    # the PFD stays in reset until the release source acts
    assert flat(pwl_of(text, "Vpfdrst")) == pytest.approx([0, 0, core_deck.RAMP, VDD])
    # one alignment edge, then the parked train in series
    assert "Vref refsrc refmid" in text and "Vref_train refmid 0" in text


def test_unstaged_deck_has_no_staged_sources(tmp_path):
    text = make(tmp_path)
    assert "Vref_train" not in text and "Itrim" not in text and "Vpfd_release" not in text


def test_train_pulse_centres_its_edges():
    first = 40 * NS
    v1, v2, delay, rise, fall, width, period = [
        float(x) for x in core_deck.train_pulse(VDD, first)[6:-1].split()]
    assert (v1, v2) == (0, VDD)
    assert delay + 0.5 * rise == pytest.approx(first, abs=1e-16)
    assert period == pytest.approx(4 * NS)
    # falling edge centred half a period after the rising one
    assert delay + rise + width + 0.5 * fall == pytest.approx(first + 2 * NS, abs=1e-16)


def test_release_pulse_takes_reset_down_by_the_supply():
    v1, v2, delay = [float(x) for x in core_deck.release_pulse(VDD, 30 * NS)[6:-1].split()][:3]
    assert (v1, v2, delay) == (0, -VDD, pytest.approx(30 * NS))


def test_trim_pulse_carries_current_for_its_width():
    values = [float(x) for x in core_deck.trim_pulse(3e-6, 35 * NS)[6:-1].split()]
    current, delay, rise, fall, width = values[1], values[2], values[3], values[4], values[5]
    charge = current * (width + 0.5 * rise + 0.5 * fall)
    assert charge == pytest.approx(3e-6 * core_deck.TRIM_WIDTH)
    assert delay == pytest.approx(35 * NS)


def test_alter_line_names_the_source_and_its_values():
    line = core_deck.alter_line("itrim", core_deck.trim_pulse(-2e-6, 35 * NS))
    assert line.startswith("alter @itrim[pulse] = [ 0 -2.000000e-06 ")
    assert line.endswith(" ]")


def test_split_control_strips_the_control_section(tmp_path):
    circuit, tran = core_deck.split_control(make(tmp_path))
    assert tran.startswith("tran ") and tran.endswith("uic")
    assert ".control" not in circuit and "wrdata" not in circuit
    assert circuit.rstrip().endswith(".end")


# LOOP-ALONE CORE

SPICE = Path(__file__).resolve().parent.parent / "spice"
CELLS = ("refbuf", "pfd", "cp", "hold", "bias_gen", "delay_cell", "d2s", "div2", "div58",
         "lock_det", "coarse_dly", "vcdl", "edge_cmp")
# monitor instance, its block, and the block's devices that must stay, with the loop net at their gate
LOADS = {"xcoarse": ("coarse_dly", {"nip": "ref_buf", "nin": "ref_buf"}),
         "xcmp_top": ("edge_cmp", {"nb1p": "clk_out", "nb1n": "clk_out"}),
         "xcmp_bot": ("edge_cmp", {"nb1p": "clk_out", "nb1n": "clk_out"})}
MATCHED = ("nfin", "l", "asej", "adej", "psej", "pdej")


def real_netlist(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text("\n".join((SPICE / f"{cell}.sp").read_text() for cell in CELLS))
    return path


def device_params(line):
    words = line.split()
    return {"name": words[0].lower(), "nets": [w.lower() for w in words[1:5]],
            "model": words[5].lower(), **dict(re.findall(r"\b(\w+)=(\S+)", line.lower()))}


def block_device(block, name):
    for line in (SPICE / f"{block}.sp").read_text().splitlines():
        if line.lower().startswith(name + " "):
            return device_params(line.split(" $ ")[0])
    raise AssertionError(f"{block} has no {name}")


def core_instances(text, name):
    joined = re.sub(r"\n\+", " ", text)
    start = joined.index(f".subckt {name}")
    body = joined[start:joined.index(".ends", start)].splitlines()
    return body[0].split()[2:], {line.split()[0].lower(): line.lower() for line in body[1:]
                                 if line.lower().startswith("x")}


def test_loop_core_keeps_every_loop_card_and_leaves_out_the_monitor(tmp_path):
    text = core_deck.loop_core(real_netlist(tmp_path))
    ports, loop = core_instances(text, "westrim_loop")
    full_ports, full = core_instances((SPICE / "westrim_core.sp").read_text(), "westrim_core")
    assert ports == [p.lower() for p in full_ports]
    left_out = set(full) - set(loop)
    assert left_out == {"xcoarse", "xfine_top", "xfine_bot", "xcmp_top", "xcmp_bot"}
    for name, card in loop.items():
        assert card.split() == full[name].split()


def test_monitor_loads_match_the_real_first_stages(tmp_path):
    loads = core_deck.monitor_loads(real_netlist(tmp_path))
    assert set(loads) == set(LOADS)
    drains = []
    for instance, (block, gates) in LOADS.items():
        devices = [device_params(card) for card in loads[instance] if card.startswith("n")]
        stem = instance[1:]
        assert sorted(d["name"] for d in devices) == sorted(f"n{stem}_{n[1:]}" for n in gates)
        for device in devices:
            real = block_device(block, "n" + device["name"][len(stem) + 2:])
            assert device["model"] == real["model"]
            for key in MATCHED:
                assert float(device[key].rstrip("n")) == float(real[key].rstrip("n")), key
            drain, gate, source, bulk = device["nets"]
            assert gate == gates[real["name"]]
            assert (source, bulk) == tuple(real["nets"][2:])
            assert drain == f"{stem}_{real['nets'][0]}"
            drains.append(drain)
        # the inverter's output keeps its wire load, once
        for drain in {d["nets"][0] for d in devices}:
            caps = [card for card in loads[instance] if card.startswith("c") and card.split()[1] == drain]
            assert len(caps) == 1 and caps[0].split()[2:] == ["vss", "{cwire}"]
    # every comparator's load drives its own net
    assert len(set(drains)) == 3


def test_loop_core_carries_junctions_on_every_load(tmp_path):
    for cards in core_deck.monitor_loads(real_netlist(tmp_path)).values():
        for card in cards:
            if card.startswith("n"):
                assert {"asej", "adej", "psej", "pdej"} <= set(device_params(card))


def core_without(tmp_path, dropped):
    text = (SPICE / "westrim_core.sp").read_text()
    kept = [line for line in text.splitlines() if not line.lower().startswith(dropped + " ")]
    path = tmp_path / "core.sp"
    path.write_text("\n".join(kept) + "\n")
    return path


def test_core_without_a_monitor_instance_is_refused(tmp_path):
    with pytest.raises(DeckError, match="xcmp_bot"):
        core_deck.loop_core(real_netlist(tmp_path), core_without(tmp_path, "xcmp_bot"))


def test_monitor_block_missing_from_the_netlist_is_refused(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text("\n".join((SPICE / f"{cell}.sp").read_text() for cell in CELLS
                              if cell != "edge_cmp"))
    with pytest.raises(DeckError, match="edge_cmp"):
        core_deck.monitor_loads(path)


def test_monitor_block_with_an_instance_inside_is_refused(tmp_path):
    path = real_netlist(tmp_path)
    path.write_text(path.read_text().replace(".ends edge_cmp", "Xinner a b c inv\n.ends edge_cmp"))
    with pytest.raises(DeckError, match="xinner"):
        core_deck.monitor_loads(path)


def test_deck_without_the_monitor_runs_the_loop_core(tmp_path):
    path = real_netlist(tmp_path)
    text = core_deck.deck("run", env(tmp_path, netlist=path), band=5, sel=3, icp1=12, icp2=63,
                          vctrl=0.35, tstop=30 * NS, monitor=False)
    assert "westrim_core.sp" not in text
    assert ".subckt westrim_loop" in text
    assert core_line(text)[-1] == "westrim_loop"
    full = core_deck.deck("run", env(tmp_path, netlist=path), band=5, sel=3, icp1=12, icp2=63,
                          vctrl=0.35, tstop=30 * NS)
    assert "spice/westrim_core.sp" in full and core_line(full)[-1] == "westrim_core"
    # the two decks differ in the core only
    assert core_line(text)[:-1] == core_line(full)[:-1]


# RING GATE LOADS

TOY_RING = """.subckt cell a b vbp vbn vdd vss
Nm1 a vbn vss vss nmos_slvt nfin=3 l=40n
Nm2 a vbp vdd vdd pmos_slvt nfin=5 l=40n
Nm3 b a vss vss nmos_slvt nfin=7 l=40n
.ends
.subckt ring vbp vbn vdd vss
Xc0 p q vbp vbn vdd vss cell
Xc1 q p vbp vbn vdd vss cell
.ends
"""


def test_ring_gate_loads_of_the_real_ring_count_every_bias_gate(tmp_path):
    # The cells come from the netlist and the ring from spice/, as the loop bench has them.
    path = tmp_path / "cells.sp"
    path.write_text((SPICE / "delay_cell.sp").read_text())
    vbn, vbp = (device_params(card) for card in core_deck.ring_gate_loads(path))
    # Four cells: one 128-fin tail on vbn, two 16-fin loads on vbp.
    assert (vbn["nets"], vbn["model"], vbn["nfin"]) == (["vss", "vbn", "vss", "vss"], "nmos_slvt", "512")
    assert (vbp["nets"], vbp["model"], vbp["nfin"]) == (["vdd", "vbp", "vdd", "vdd"], "pmos_slvt", "128")


def test_ring_gate_loads_of_a_toy_ring(tmp_path):
    path = tmp_path / "toy.sp"
    path.write_text(TOY_RING)
    vbn, vbp = (device_params(card) for card in core_deck.ring_gate_loads(path, ring_file=path))
    assert vbn["nfin"] == "6" and vbp["nfin"] == "10"
    assert float(vbn["asej"]) == pytest.approx(6 * 27e-9 * 34e-9)
    assert float(vbp["psej"]) == pytest.approx(10 * 27e-9 + 68e-9)
    # Order of the bias nets follows the request, not the netlist.
    first, _ = core_deck.ring_gate_loads(path, ring_file=path, bias=("vbp", "vbn"))
    assert device_params(first)["nfin"] == "10"


@pytest.mark.parametrize("change", [
    ("nfin=3", "nfin={3*unit}"),
    (".subckt ring vbp vbn vdd vss", ".subckt ring vbp bias vdd vss"),
    (".ends\n.subckt ring", "Nm4 b vbp vdd vdd pmos_lvt nfin=1 l=40n\n.ends\n.subckt ring"),
])
def test_ring_gate_loads_fail_on_a_garbled_ring(tmp_path, change):
    path = tmp_path / "toy.sp"
    path.write_text(TOY_RING.replace(*change, 1))
    with pytest.raises(DeckError):
        core_deck.ring_gate_loads(path, ring_file=path)


# LOCK DETECTOR LOADS

def test_lock_det_loads_keep_its_inputs_and_hold_its_pass_gates_on(tmp_path):
    loads = core_deck.block_loads(real_netlist(tmp_path), ("xlock",))
    assert set(loads) == {"xlock"}
    devices = {d["name"]: d for d in (device_params(card) for card in loads["xlock"]
                                      if card.startswith("n"))}
    # input inverters on ref_buf and fb_clk, pass gates on up and dn and the latch stage behind
    assert sorted(devices) == sorted(
        f"nlock_m{name}" for name in ("rd1p", "rd1n", "fd1p", "fd1n", "flt1n", "flt1p", "fet1n",
                                      "fet1p", "fli1p", "fli1n", "flt2n", "flt2p", "fei1p",
                                      "fei1n", "fet2n", "fet2p"))
    assert devices["nlock_mrd1p"]["nets"] == ["lock_rd1", "ref_buf", "vdd", "vdd"]
    assert devices["nlock_mfd1n"]["nets"] == ["lock_fd1", "fb_clk", "vss", "vss"]
    # an n pass gate is held on by vdd on its clock net, a p pass gate by vss
    assert devices["nlock_mflt1n"]["nets"] == ["lock_fla", "vdd", "up", "vss"]
    assert devices["nlock_mflt1p"]["nets"] == ["lock_fla", "vss", "up", "vdd"]
    assert devices["nlock_mfet1n"]["nets"] == ["lock_fea", "vdd", "dn", "vss"]
    assert devices["nlock_mfet1p"]["nets"] == ["lock_fea", "vss", "dn", "vdd"]
    # behind it the latch's inverter stays, and its feedback gate, off on the same clock nets,
    # keeps its diffusion with its far side tied to the latch node
    assert devices["nlock_mfli1n"]["nets"] == ["lock_flab", "lock_fla", "vss", "vss"]
    assert devices["nlock_mflt2n"]["nets"] == ["lock_fla", "vss", "lock_fla", "vss"]
    assert devices["nlock_mflt2p"]["nets"] == ["lock_fla", "vdd", "lock_fla", "vdd"]
    assert devices["nlock_mfet2p"]["nets"] == ["lock_fea", "vdd", "lock_fea", "vdd"]
    for device in devices.values():
        real = block_device("lock_det", "n" + device["name"][len("nlock_"):])
        for key in MATCHED:
            assert device[key] == real[key], key
    # wire loads on the inner nets that stay, none on the held clock nets or the tied ones
    caps = sorted(card.split()[1] for card in loads["xlock"] if card.startswith("c"))
    assert caps == ["lock_fd1", "lock_fea", "lock_feab", "lock_fla", "lock_flab", "lock_rd1"]


TOY_CORE = """.subckt westrim_core a b vdd vss
xkeep a b vdd vss keeper
xtoy a b vdd vss toy
.ends
"""
TOY_KEEPER = """.subckt keeper a b vdd vss
Rk a b 1k
.ends
"""


def toy_loads(tmp_path, body):
    core = tmp_path / "core.sp"
    core.write_text(TOY_CORE)
    cells = tmp_path / "toy.sp"
    cells.write_text(TOY_KEEPER + ".subckt toy a b vdd vss\n" + body + ".ends\n")
    return core_deck.block_loads(cells, ("xtoy",), core)


def test_pass_gate_clock_held_on_both_ways(tmp_path):
    # a p pass gate first, then an n one, on clock nets the block drives from a net of its own
    loads = toy_loads(tmp_path, "Nck ckb ck vss vss nmos_lvt nfin=1 l=20n\n"
                                "Np x ck a vdd pmos_lvt nfin=2 l=20n\n"
                                "Nn x ckb a vss nmos_lvt nfin=3 l=20n\n"
                                "Ni y x vss vss nmos_lvt nfin=4 l=20n\n"
                                "Cw_x x vss {cwire}\nCw_ck ck vss {cwire}\n")
    cards = {card.split()[0]: card.split()[1:5] for card in loads["xtoy"]}
    assert cards["ntoy_p"] == ["toy_x", "vss", "a", "vdd"]
    assert cards["ntoy_n"] == ["toy_x", "vdd", "a", "vss"]
    assert cards["ntoy_i"] == ["toy_y", "toy_x", "vss", "vss"]
    assert "ntoy_ck" not in cards and "ctoy_w_ck" not in cards
    assert cards["ctoy_w_x"][:2] == ["toy_x", "vss"]


def test_pass_gate_clock_at_both_rails_is_refused(tmp_path):
    with pytest.raises(DeckError, match="both rails"):
        toy_loads(tmp_path, "Np x ck a vdd pmos_lvt nfin=1 l=20n\n"
                            "Nn x ck a vss nmos_lvt nfin=1 l=20n\n")


def test_second_pass_gate_held_on_is_refused(tmp_path):
    with pytest.raises(DeckError, match="second pass device"):
        toy_loads(tmp_path, "Nn x ck a vss nmos_lvt nfin=1 l=20n\n"
                            "Nm z ck x vss nmos_lvt nfin=1 l=20n\n")


def test_loaded_block_missing_from_the_core_is_refused(tmp_path):
    with pytest.raises(DeckError, match="xlock"):
        core_deck.block_loads(real_netlist(tmp_path), ("xlock",), core_without(tmp_path, "xlock"))


# FURTHER INSTANCES LEFT OUT

def test_loop_core_leaves_lock_det_out_as_its_loads(tmp_path):
    path = real_netlist(tmp_path)
    text = core_deck.loop_core(path, left_out=("xlock",))
    _, loop = core_instances(text, "westrim_loop")
    assert "xlock" not in loop and "xpfd" in loop and "xdiv58" in loop
    loads = core_deck.block_loads(path, ("xlock",))["xlock"]
    for card in loads:
        assert card in text
    assert core_deck.loop_core(path) == core_deck.loop_core(path, left_out=())


def test_left_out_instances_are_refused_with_the_monitor_or_twice(tmp_path):
    path = real_netlist(tmp_path)
    with pytest.raises(DeckError, match="already left out"):
        core_deck.loop_core(path, left_out=("xcoarse",))
    with pytest.raises(DeckError, match="loop-alone core only"):
        core_deck.deck("run", env(tmp_path, netlist=path), band=5, sel=3, icp1=12, icp2=63,
                       vctrl=0.35, tstop=30 * NS, left_out=("xlock",))
    with pytest.raises(DeckError, match="xnone"):
        core_deck.loop_core(path, left_out=("xnone",))
