#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# REFERENCE
FREF = 250e6
EDGE = 25e-12                # 10 to 90% edge of the reference and of every logic output
RSOURCE = 100.0
CPIN = 1e-15                 # reference pin wire
CLOAD = 20e-15               # clk_out load

# SEQUENCE
# The deck starts with every node and the supply at 0 V, which is the exact solution with
# the supply off, so no operating point is solved. The supply then rises with the logic in
# reset: run and pump_en low, div_rst and pfd_rst high.
RAMP = 2e-9                  # vdd from 0 to its corner value
WAKE = 2.5e-9                # run rises: bias and ring start
RELEASE = 16e-9              # pump_en rises and div_rst falls
RLOGIC = 1e3                 # logic output resistance and wire
CLOGIC = 2e-15

# CODES
MONITOR_PARK = 64            # coarse and fine lines at mid-code, monitor idle

# RUN SETTINGS
TMAX = 2e-12
DEFAULT_TOLERANCES = {"reltol": 1e-3, "vntol": 1e-6, "chgtol": 1e-14}
PROBES = ["ref_buf", "fb_clk", "clk_out", "xtop.vctrl", "xtop.vbp", "xtop.xhold.inner",
          "@c.xtop.xhold.c1[i]"]
BLOCKS = ("refbuf", "pfd", "cp", "hold", "bias_gen", "delay_cell", "d2s", "div2", "div58",
          "lock_det", "coarse_dly", "vcdl", "edge_cmp")


# JUNCTIONS
# Fin pitch by the diffusion between gates, as every device of spice/ carries them.
FIN_PITCH = 27e-9
DIFFUSION = 34e-9
FIN_AREA = FIN_PITCH * DIFFUSION


class DeckError(ValueError):
    pass


def code_bits(value, width, name):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << width:
        raise DeckError(f"{name} must be an integer from 0 to {(1 << width) - 1}, got {value!r}")
    return [(value >> bit) & 1 for bit in range(width)]


def tie(bits):
    return " ".join("vdd" if bit else "0" for bit in bits)


def _pwl(points):
    return " ".join(f"{t:.13e} {v:.6g}" for t, v in points)


def reference_points(first, cycles, vdd, tstop):
    """PWL corners of the reference source: low until first, then cycles rising edges at FREF."""
    ramp = EDGE / 0.8
    points = [(0.0, 0.0)]
    if first is None or cycles == 0:
        return points
    if first - 0.5 * ramp <= RAMP:
        raise DeckError(f"first reference edge {first:.3e} s lies within the supply ramp")
    period = 1 / FREF
    for cycle in range(cycles):
        rise = first + cycle * period
        fall = rise + 0.5 * period
        for centre, start, end in ((rise, 0.0, vdd), (fall, vdd, 0.0)):
            if centre + 0.5 * ramp > tstop:
                return points
            points.append((centre - 0.5 * ramp, start))
            points.append((centre + 0.5 * ramp, end))
    return points


def logic_points(vdd, high_at_start, change):
    """PWL corners of a logic output: follows the supply ramp while high, toggles at change."""
    ramp = EDGE / 0.8
    if high_at_start:
        points = [(0.0, 0.0), (RAMP, vdd)]
    else:
        points = [(0.0, 0.0)]
    if change is not None:
        if change <= RAMP:
            raise DeckError(f"logic change at {change:.3e} s lies within the supply ramp")
        start, end = (vdd, 0.0) if high_at_start else (0.0, vdd)
        points += [(change, start), (change + ramp, end)]
    return points


def deck(name, env, *, band, sel, icp1, icp2, vctrl, tstop, tmax=TMAX, ref_first=None,
         ref_cycles=0, pfd_release=None, release=RELEASE, tolerances=DEFAULT_TOLERANCES,
         probes=PROBES, extra="", staged=False, monitor=True, left_out=(), pump_release=None):
    """Text of the whole transistor deck; it writes name.dat with probes and echoes stop_short_ps.
    A staged deck has its reference train, PFD release and C1 trim as sources parked past the
    stop, for a staged run to set (STAGED SOURCES below). Without monitor the core is the
    loop-alone core (LOOP-ALONE CORE below), and left_out names further instances of it that
    stay only as their loads. pump_release, when given, raises pump_en then rather than with the
    divider's release."""
    band_bits = code_bits(band, 3, "band")
    sel_bits = code_bits(sel, 2, "sel")
    ia = code_bits(icp1, 6, "icp1")
    ib = code_bits(icp2, 6, "icp2")
    park = code_bits(MONITOR_PARK, 7, "monitor code")
    vdd = env.vdd
    if not 0 < vctrl < vdd:
        raise DeckError(f"preset vctrl {vctrl} V lies outside 0 to {vdd} V")
    if not tstop > 0 or not 0 < tmax <= tstop:
        raise DeckError(f"stop {tstop} s and maximum step {tmax} s do not make a run")
    if not WAKE < release:
        raise DeckError(f"release at {release:.3e} s comes before wake at {WAKE:.3e} s")
    pump_release = release if pump_release is None else pump_release
    if not WAKE < pump_release:
        raise DeckError(f"pump release at {pump_release:.3e} s comes before wake at {WAKE:.3e} s")
    missing = {"reltol", "vntol", "chgtol"} - set(tolerances)
    if missing:
        raise DeckError(f"tolerances lack {', '.join(sorted(missing))}")
    absent = missing_blocks(env.netlist)
    if absent:
        raise DeckError(f"netlist {env.netlist} lacks {', '.join(absent)}, and the deck runs the real blocks only")
    options = " ".join(f"{key}={value:g}" for key, value in tolerances.items())
    vectors = " ".join(probe if probe.startswith(("@", "i(")) else f"v({probe})" for probe in probes)
    if ref_first is None and ref_cycles:
        raise DeckError("reference cycles given without a first edge")
    reference = _pwl(reference_points(ref_first, ref_cycles, vdd, tstop))
    if staged:
        reference_cards = (f"Vref refsrc refmid pwl({reference})\n"
                           f"Vref_train refmid 0 {train_pulse(vdd, PARKED)}")
        pfd_cards = (f"Vpfdrst pfdrst_src pfdrst_mid pwl({_pwl(logic_points(vdd, True, None))})\n"
                     f"Vpfd_release pfdrst_mid 0 {release_pulse(vdd, PARKED)}\n"
                     f"Itrim 0 xtop.vctrl {trim_pulse(0.0, PARKED)}")
    else:
        reference_cards = f"Vref refsrc 0 pwl({reference})"
        pfd_cards = f"Vpfdrst pfdrst_src 0 pwl({_pwl(logic_points(vdd, True, pfd_release))})"

    if monitor and left_out:
        raise DeckError("instances are left out of the loop-alone core only")
    if monitor:
        core, core_cards = "westrim_core", f".include {ROOT}/spice/westrim_core.sp"
        core_note = "the monitor is parked"
    else:
        core, core_cards = LOOP_CORE, loop_core(env.netlist, left_out=left_out)
        core_note = "the monitor's internals are left out"
        if left_out:
            core_note = f"the monitor's internals and {', '.join(left_out)} are left out"

    # C1 keeps its preset charge while the supply rises, so its inner node and vctrl start
    # vdd - vctrl below ground and reach vctrl with the supply.
    start = vctrl - vdd
    return f"""westrim core {name}
.include {env.header}
.include {env.netlist}
.include {ROOT}/spice/ring.sp
{core_cards}

* SUPPLY RAMP
Vdd vdd 0 pwl({_pwl([(0.0, 0.0), (RAMP, vdd)])})

* REFERENCE
{reference_cards}
Rref refsrc ref_clk {RSOURCE:g}
Cref ref_clk 0 {CPIN:g}

* RESET SEQUENCE
* Logic outputs arrive through 1 kohm and 2 fF of wire, as from the control logic's cells.
Vrun run_src 0 pwl({_pwl(logic_points(vdd, False, WAKE))})
Rrun run_src run {RLOGIC:g}
Crun run 0 {CLOGIC:g}
Vpump pump_src 0 pwl({_pwl(logic_points(vdd, False, pump_release))})
Rpump pump_src pump_en {RLOGIC:g}
Cpump pump_en 0 {CLOGIC:g}
Vdivrst divrst_src 0 pwl({_pwl(logic_points(vdd, True, release))})
Rdivrst divrst_src div_rst {RLOGIC:g}
Cdivrst div_rst 0 {CLOGIC:g}
{pfd_cards}
Rpfdrst pfdrst_src pfd_rst {RLOGIC:g}
Cpfdrst pfd_rst 0 {CLOGIC:g}

* CORE
* Static codes are tied to the rails as the logic's outputs hold them; {core_note}.
xtop ref_clk clk_out fb_clk ref_buf
+ {tie(band_bits)} {tie(sel_bits)}
+ {tie(ia)} {tie(ib)}
+ run pump_en vdd 0 div_rst pfd_rst
+ {tie(park)}
+ {tie(park)} {tie(park)}
+ hit_top hit_bot early late vdd 0 {core}
Cload clk_out 0 {CLOAD:g}
{extra}
.ic v(xtop.xhold.inner)={start:.6f} v(xtop.vctrl)={start:.6f}
.options method=trap {options}
.control
save {vectors}
tran {min(tmax, 1e-12):.4e} {tstop:.6e} 0 {tmax:.4e} uic
{spice_run.stop_echo(tstop)}
wrdata {name}.dat {vectors}
.endc
.end
"""


# STAGED SOURCES
# A staged run sets these by alter while it is paused. Parked sources act only after PARKED.
PARKED = 1.0
TRIM_WIDTH = 1e-9


def train_pulse(vdd, first):
    """Reference train whose first rising edge is centred at first, as reference_points draws it."""
    ramp = EDGE / 0.8
    return (f"pulse(0 {vdd:g} {first - 0.5 * ramp:.13e} {ramp:.6e} {ramp:.6e} "
            f"{0.5 / FREF - ramp:.6e} {1 / FREF:.6e})")


def release_pulse(vdd, at):
    """Series source that takes pfd_rst low from at, with the logic's edge."""
    return f"pulse(0 {-vdd:g} {at:.13e} {EDGE / 0.8:.6e} {EDGE / 0.8:.6e} 10 20)"


def trim_pulse(current, at):
    """Current into vctrl for TRIM_WIDTH from at, with 50 ps edges."""
    return f"pulse(0 {current:.6e} {at:.13e} 5e-11 5e-11 {TRIM_WIDTH - 50e-12:.6e} 10)"


def alter_line(source, pulse):
    values = pulse[pulse.index("(") + 1:pulse.rindex(")")]
    return f"alter @{source}[pulse] = [ {values} ]"


def split_control(text):
    """The deck without its control section, and its tran line."""
    lines = text.splitlines()
    start, end = lines.index(".control"), lines.index(".endc")
    tran = [line for line in lines[start:end] if line.startswith("tran ")]
    if len(tran) != 1:
        raise DeckError("deck has no single tran line")
    return "\n".join(lines[:start] + lines[end + 1:]) + "\n", tran[0]


# LOOP-ALONE CORE
# The runs that judge the loop alone leave out the monitor, idle in mission mode: the coarse
# line, both fine lines and both comparators, about 280 of the core's 880 devices. Each of their
# devices with a terminal on a loop net stays as the load it puts there, with the wire loads of
# its own nets: the coarse line's input inverter on ref_buf and each comparator's input inverter
# on clk_out. The comparators' clock inputs hang on the fine lines and leave with them.
LOOP_CORE = "westrim_loop"
MONITOR = ("xcoarse", "xfine_top", "xfine_bot", "xcmp_top", "xcmp_bot")
CORE_FILE = ROOT / "spice" / "westrim_core.sp"
RING_FILE = ROOT / "spice" / "ring.sp"
SUPPLIES = ("vdd", "vss")
TERMINALS = {"n": 4, "r": 2, "c": 2}


def cards(lines):
    """Cards of a netlist, lower case, continuation lines joined, comments dropped."""
    out = []
    for raw in lines:
        line = re.split(r"\s\$", raw)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise DeckError("continuation line with no card before it")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt(lines, name):
    """Ports and body cards of one subcircuit."""
    ports, body = None, []
    for card in cards(lines):
        words = card.split()
        if ports is None:
            if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
        elif words[0] == ".ends":
            return ports, body
        else:
            body.append(card)
    raise DeckError(f"no complete subcircuit {name}")


def card_nets(card):
    """Nets of a device, resistor, capacitor or instance card."""
    words = card.split()
    kind = words[0][0]
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    if kind not in TERMINALS or len(words) <= TERMINALS[kind]:
        raise DeckError(f"card {words[0]}: cannot read its nets")
    return words[1:1 + TERMINALS[kind]]


def renamed(card, name, nets):
    words = card.split()
    count = len(card_nets(card))
    return " ".join([name] + nets + words[1 + count:])


def monitor_loads(netlist, core_file=CORE_FILE):
    """Cards of the monitor's devices on loop nets and of the wire loads of their own nets, by
    monitor instance."""
    loads = block_loads(netlist, MONITOR, core_file)
    if not loads:
        raise DeckError("the monitor puts no device on a loop net; check westrim_core")
    return loads


def block_loads(netlist, instances, core_file=CORE_FILE):
    """Cards of the devices that the named instances of westrim_core put on the nets of the
    instances kept, and of the wire loads of their own nets, by instance (PASS DEVICES below)."""
    _, body = subckt(Path(core_file).read_text().splitlines(), "westrim_core")
    names = [card.split()[0] for card in body]
    missing = [name for name in instances if name not in names]
    if missing:
        raise DeckError(f"westrim_core lacks {', '.join(missing)}")
    loop_nets = {net for card in body if card.split()[0] not in instances
                 for net in card_nets(card)} - set(SUPPLIES)
    leaves = list(_lines(Path(netlist)))
    loads = {}
    for card in body:
        instance = card.split()[0]
        if instance not in instances:
            continue
        words = [word for word in card.split() if "=" not in word]
        ports, block = subckt(leaves, words[-1])
        nets = words[1:-1]
        if len(nets) != len(ports):
            raise DeckError(f"{instance}: {len(nets)} nets for the {len(ports)} ports of {words[-1]}")
        outside = dict(zip(ports, nets))
        stem = instance[1:]

        def net_of(net):
            return outside.get(net, f"{stem}_{net}")

        chosen = []
        for item in block:
            kind = item[0]
            if kind == "x":
                raise DeckError(f"{words[-1]}: instance {item.split()[0]} inside a loaded block")
            if kind not in TERMINALS:
                continue
            terminals = card_nets(item)
            if any(outside.get(net) in loop_nets for net in terminals):
                chosen.append(item)

        # PASS DEVICES
        # A chosen device whose gate hangs on an inner net that no chosen device drives is a pass
        # device. Its clock holds it on while a pump pulse goes by, so that clock net goes to the
        # rail that turns it on, for every device on the net. The node behind it then carries the
        # loop net's pulse, and the devices on that node count as loads too, once; such a device
        # held off keeps its diffusion there, its far side tied to the node.
        def rail_on(item):
            model = item.split()[5]
            if not model.startswith(("nmos", "pmos")):
                raise DeckError(f"{words[-1]} {item.split()[0]}: model {model} is neither nmos nor pmos")
            rail = outside.get("vdd" if model.startswith("nmos") else "vss")
            if rail not in SUPPLIES:
                raise DeckError(f"{instance}: no supply port to hold {item.split()[0]} on")
            return rail

        def channel(item):
            nets = card_nets(item)
            return {nets[0], nets[2]}

        devices = [item for item in chosen if item[0] == "n"]
        driven = set().union(*(channel(item) for item in devices)) if devices else set()
        held = {}
        for item in devices:
            gate = card_nets(item)[1]
            if gate in outside or gate in driven:
                continue
            rail = rail_on(item)
            if held.get(gate, rail) != rail:
                raise DeckError(f"{instance}: clock net {gate} would be held at both rails")
            held[gate] = rail
        far = {net for item in devices if card_nets(item)[1] in held
               for net in channel(item) if net not in outside}
        behind = [item for item in block if item[0] == "n" and item not in chosen
                  and set(card_nets(item)) & far]
        driven |= set().union(*(channel(item) for item in behind)) if behind else set()
        off = []
        for item in behind:
            gate = card_nets(item)[1]
            if gate in far or gate in driven or gate in outside:
                continue
            if gate not in held:
                raise DeckError(f"{instance} {item.split()[0]}: gate {gate} behind a pass device has no driver")
            if held[gate] == rail_on(item):
                raise DeckError(f"{instance} {item.split()[0]}: a second pass device held on")
            off.append(item)
        conducting = [item for item in devices + behind if not any(item is o for o in off)]
        tied = {}
        for item in off:
            near = channel(item) & far
            for net in channel(item) - far:
                if net not in outside and not any(net in channel(other) for other in conducting):
                    tied[net] = next(iter(near))
        chosen = chosen + behind

        kept, local = [], set()
        for item in chosen:
            terminals = card_nets(item)
            mapped = []
            for index, net in enumerate(terminals):
                if net in held:
                    mapped.append(held[net])
                else:
                    mapped.append(net_of(tied.get(net, net)))
            kept.append(renamed(item, f"{item[0]}{stem}_{item.split()[0][1:]}", mapped))
            local |= {tied.get(net, net) for net in terminals
                      if net not in outside and net not in held}
        for item in block:
            terminals = card_nets(item) if item[0] in TERMINALS else []
            if (item[0] == "c" and len(set(terminals) & local) == 1
                    and set(terminals) - local <= set(SUPPLIES)
                    and not any(outside.get(net) in loop_nets for net in terminals)):
                kept.append(renamed(item, f"c{stem}_{item.split()[0][1:]}",
                                    [net_of(net) for net in terminals]))
        if kept:
            loads[instance] = kept
    return loads


def ring_gate_loads(netlist, ring_file=RING_FILE, ring="ring", bias=("vbn", "vbp")):
    """One card per bias net of the ring, a device with drain on source that carries the fins,
    model and length of every ring device whose gate is on that net, with their junctions.
    The ring comes from ring_file, as the whole deck includes it, and its cells from netlist."""
    leaves = list(_lines(Path(netlist))) + Path(ring_file).read_text().splitlines()
    ports, body = subckt(leaves, ring)
    missing = [net for net in bias if net not in ports]
    if missing:
        raise DeckError(f"{ring} has no port {', '.join(missing)}")
    fins = {net: {} for net in bias}
    for card in body:
        if card[0] != "x":
            continue
        words = [word for word in card.split() if "=" not in word]
        cell_ports, cell = subckt(leaves, words[-1])
        outside = dict(zip(cell_ports, words[1:-1]))
        for item in cell:
            if item[0] != "n":
                continue
            gate = outside.get(card_nets(item)[1])
            if gate not in fins:
                continue
            words_of = item.split()
            params = dict(re.findall(r"\b(\w+)=(\S+)", item))
            try:
                count = int(params["nfin"])
            except (KeyError, ValueError):
                raise DeckError(f"{words[-1]} {words_of[0]}: no whole fin count") from None
            key = (words_of[5], params.get("l", ""))
            fins[gate][key] = fins[gate].get(key, 0) + count
    out = []
    for net in bias:
        if len(fins[net]) != 1:
            raise DeckError(f"{ring}: {len(fins[net])} device kinds on {net}, one expected")
        (model, length), count = next(iter(fins[net].items()))
        rail = "vss" if model.startswith("nmos") else "vdd"
        area, perimeter = count * FIN_AREA, count * FIN_PITCH + 2 * DIFFUSION
        out.append(f"nring_{net} {rail} {net} {rail} {rail} {model} nfin={count} l={length} "
                   f"asej={area:.4e} adej={area:.4e} psej={perimeter:.4e} pdej={perimeter:.4e}")
    return out


def loop_core(netlist, core_file=CORE_FILE, left_out=()):
    """Text of the loop-alone core: westrim_core's ports and cards without the monitor's
    instances, and the monitor's loads on loop nets; each instance in left_out likewise stays
    only as its loads."""
    lines = Path(core_file).read_text().splitlines()
    ports, body = subckt(lines, "westrim_core")
    loads = [card for cards_of in monitor_loads(netlist, core_file).values() for card in cards_of]
    header = [f".subckt {LOOP_CORE} " + " ".join(ports[:4])]
    header += ["+ " + " ".join(ports[i:i + 12]) for i in range(4, len(ports), 12)]
    kept = [card for card in body if card.split()[0] not in MONITOR + tuple(left_out)]
    further = []
    if left_out:
        overlap = [name for name in left_out if name in MONITOR]
        if overlap:
            raise DeckError(f"{', '.join(overlap)} already left out with the monitor")
        found = block_loads(netlist, tuple(left_out), core_file)
        silent = [name for name in left_out if name not in found]
        if silent:
            raise DeckError(f"{', '.join(silent)} put no load on a loop net; check westrim_core")
        for name in left_out:
            further += [f"* {name.upper()} LOADS ON LOOP NETS"] + found[name]
    return "\n".join(["* LOOP-ALONE CORE", "* westrim_core without the monitor's internals."]
                     + header + kept + ["* MONITOR LOADS ON LOOP NETS"] + loads + further
                     + [f".ends {LOOP_CORE}"])


def missing_blocks(netlist):
    """Leaf blocks that the netlist, or a file it includes, does not define."""
    path = Path(netlist)
    if not path.is_file():
        raise DeckError(f"netlist {path} is missing")
    defined = set()
    for line in _lines(path):
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1:
            defined.add(words[1])
    return [block for block in BLOCKS if block not in defined]


def _lines(path, depth=0):
    # One level of .include, as the netlists that signoff and the design runs write.
    for line in path.read_text().splitlines():
        words = line.split()
        if depth == 0 and words[:1] and words[0].lower() == ".include" and len(words) > 1:
            included = Path(words[1].strip("'\""))
            if not included.is_absolute():
                included = path.parent / included
            if not included.is_file():
                raise DeckError(f"{path} includes {included}, which is missing")
            yield from _lines(included, depth + 1)
        else:
            yield line


# START CHECK
# Supply ramp, wake, divider and pump release and a few closed-loop reference cycles of the
# whole deck, at each maximum step given, longest first.
CHECK_DV = 0.35              # vdd - vctrl, mid-span
CHECK_BAND = {"tt": 0, "ss": 0, "ff": 4}   # ring at 4.0 to 4.8 GHz at mid-span
CHECK_CYCLES = 4
CHECK_SEL = 3


def start_check(env, tmax, tolerances=DEFAULT_TOLERANCES, cycles=CHECK_CYCLES, monitor=True):
    """Run the start deck at one maximum step; returns (reached stop, figures, CPU s)."""
    ref_first = RELEASE + 1e-9
    pfd_release = ref_first - 0.5 / FREF
    tstop = round(ref_first + (cycles - 0.5) / FREF, 13)
    name = f"start_{tmax * 1e12:g}ps"
    text = deck(name, env, band=CHECK_BAND[env.corner], sel=CHECK_SEL, icp1=12, icp2=32,
                vctrl=env.vdd - CHECK_DV, tstop=tstop, tmax=tmax, ref_first=ref_first,
                ref_cycles=cycles, pfd_release=pfd_release, tolerances=tolerances, monitor=monitor)
    before = spice_run.cpu_seconds()
    try:
        data = spice_run.run(env.workdir, name, text, stop=tstop, probes=PROBES)
    except spice_run.SimError as err:
        print(f"{name}: {err}", file=sys.stderr)
        return False, {}, spice_run.cpu_seconds() - before
    cpu = spice_run.cpu_seconds() - before
    t = data["time"]
    half = 0.5 * env.vdd
    out = measure.crossings(t, data["clk_out"], half, "rise")
    fb = measure.crossings(t, data["fb_clk"], half, "rise")
    out = out[out > RELEASE]
    fb = fb[fb > RELEASE]
    figures = {"points": t.size, "fb_edges": fb.size,
               "vctrl_v": float(data["xtop.vctrl"][-1])}
    if out.size > 2:
        figures["f_out_ghz"] = measure.frequency(out[-10:]) / 1e9
    return True, figures, cpu


def main(argv):
    parser = argparse.ArgumentParser(description="start check of the whole transistor deck")
    parser.add_argument("steps_ps", nargs="*", type=float, help="maximum steps to try, in ps")
    for key, value in DEFAULT_TOLERANCES.items():
        parser.add_argument(f"--{key}", type=float, default=value)
    parser.add_argument("--cycles", type=int, default=CHECK_CYCLES, help="closed-loop reference cycles")
    parser.add_argument("--loop-alone", action="store_true",
                        help="the loop-alone core, without the monitor's internals")
    args = parser.parse_args(argv)
    tolerances = {key: getattr(args, key) for key in DEFAULT_TOLERANCES}
    env = spice_run.environment()
    steps = sorted((step * 1e-12 for step in args.steps_ps), reverse=True) or [TMAX]
    for key, value in tolerances.items():
        print(f"{key} = {value:g}")
    largest = None
    for tmax in steps:
        ok, figures, cpu = start_check(env, tmax, tolerances, args.cycles, not args.loop_alone)
        tag = f"{tmax * 1e12:g}ps".replace(".", "p")
        print(f"start_{tag} = {int(ok)}")
        print(f"start_{tag}_cpu_s = {cpu:.1f}")
        for key, value in figures.items():
            print(f"start_{tag}_{key} = {value:.6g}")
        if ok and largest is None:
            largest = tmax
    print(f"cpu_s = {spice_run.cpu_seconds():.1f}")
    if largest is None:
        print("core deck: no step ran to the stop time", file=sys.stderr)
        return 1
    print(f"largest_step_ps = {largest * 1e12:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (DeckError, spice_run.SimError, measure.MeasureError) as err:
        print(f"core deck failed: {err}", file=sys.stderr)
        sys.exit(1)
