import os
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import measure


class SimError(RuntimeError):
    pass


# ENVIRONMENT

@dataclass(frozen=True)
class Env:
    header: Path
    netlist: Path | None
    workdir: Path
    vdd: float
    corner: str
    rscale: float
    cscale: float
    cwire: float
    process: str


PATHS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
NUMBERS = ("SIGNOFF_VDD", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_CWIRE")


def environment(need_netlist=True):
    names = [name for name in PATHS + ("SIGNOFF_CORNER", "SIGNOFF_PROCESS") + NUMBERS
             if need_netlist or name != "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimError(f"missing environment: {', '.join(missing)}")
    values = {}
    for name in NUMBERS:
        try:
            values[name] = float(os.environ[name])
        except ValueError:
            raise SimError(f"{name} is not a number: {os.environ[name]!r}") from None
    netlist = os.environ.get("SIGNOFF_NETLIST")
    return Env(header=Path(os.environ["SIGNOFF_HEADER"]),
               netlist=Path(netlist) if netlist else None,
               workdir=Path(os.environ["SIGNOFF_DIR"]),
               vdd=values["SIGNOFF_VDD"],
               corner=os.environ["SIGNOFF_CORNER"],
               rscale=values["SIGNOFF_RSCALE"],
               cscale=values["SIGNOFF_CSCALE"],
               cwire=values["SIGNOFF_CWIRE"],
               process=os.environ["SIGNOFF_PROCESS"])


# RUNS

RETRIES = []
OP_FAILED = "Transient op failed"
STEP_FAILED = "Timestep too small"
SHORT_TOLERANCE_PS = 0.01


def stop_echo(stop):
    """Control lines that echo how far the run fell short of stop, for decks without probes."""
    return (f"let stop_short = ({stop:.6e} - time[length(time)-1])*1e12\n"
            "echo stop_short_ps $&stop_short")


def run(workdir, name, text, stop=None, probes=None, retry=False):
    """Run workdir/name.sp in ngspice, check that it reached stop, and read name.dat when probes are given."""
    workdir = Path(workdir)
    attempts = 4 if retry else 1
    for attempt in range(attempts):
        outcome, data, detail = _attempt(workdir, name, text, stop, probes)
        if outcome == "ok":
            return data
        if not retry or outcome not in ("op", "step") or attempt == attempts - 1:
            raise SimError(f"{name}: {detail}, see {workdir / (name + '.log')}")
        RETRIES.append(f"{name}:{outcome}")
        text = from_op(workdir, name, text) if outcome == "op" else halve_step(text)
    raise AssertionError("unreachable")


def _attempt(workdir, name, text, stop, probes):
    (workdir / f"{name}.sp").write_text(text)
    log = workdir / f"{name}.log"
    data_file = workdir / f"{name}.dat"
    data_file.unlink(missing_ok=True)
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=out,
                              stderr=subprocess.STDOUT, check=False).returncode
    content = log.read_text(errors="replace")
    if OP_FAILED in content:
        return "op", None, "operating point failed"

    # The models can return NaN at a large step, and ngspice then stops with exit code 0.
    data = None
    if probes:
        try:
            data = measure.read_wrdata(data_file, probes)
        except measure.MeasureError as err:
            if STEP_FAILED in content:
                return "step", None, "timestep too small"
            return "bad", None, f"ngspice exit {code}, unreadable output ({err})"
        end = data["time"][-1]
        short = stop is not None and end < stop * (1 - 1e-9)
        where = f"stopped at {end:.4e} s"
    elif stop is not None:
        echoes = [line.split() for line in content.splitlines() if line.startswith("stop_short_ps")]
        if not echoes or len(echoes[-1]) < 2:
            return "bad", None, f"ngspice exit {code}, no stop_short_ps line"
        try:
            short_ps = float(echoes[-1][1])
        except ValueError:
            return "bad", None, f"unreadable stop_short_ps {echoes[-1][1:]}"
        short = short_ps > SHORT_TOLERANCE_PS
        where = f"stopped {short_ps:.4g} ps early"
    else:
        short = False
        where = ""
    # ngspice aborts the analysis on this message, even where the data reach the stop.
    if STEP_FAILED in content:
        return "step", None, f"timestep too small, {where or 'no stop given'}"
    if code != 0:
        return "exit", None, f"ngspice exit {code}"
    if short:
        return "short", None, f"{where} before {stop:.4e} s"
    return "ok", data, ""


# REPEATED DECKS
# ngspice gives the same output for the same deck, so a deck whose text matches one already run
# in this process is not run again: its deck, log and output files are copied from the earlier
# run's folder. Only decks whose includes are absolute paths may use this, since the key is the
# text alone.
_DONE = {}


def run_once(workdir, name, text, outputs=(), stop=None, probes=None):
    """run(), or the copy of an earlier run of the same name and text in another folder.

    outputs are the other files the deck writes (name.dat is copied when probes are given).
    """
    workdir = Path(workdir)
    earlier = _DONE.get((name, text))
    if earlier is None or earlier == workdir:
        data = run(workdir, name, text, stop=stop, probes=probes)
        _DONE[(name, text)] = workdir
        return data
    files = [f"{name}.sp", f"{name}.log", *outputs] + ([f"{name}.dat"] if probes else [])
    for file in files:
        source = earlier / file
        if not source.is_file():
            raise SimError(f"{name}: earlier run in {earlier} lacks {file}")
        shutil.copyfile(source, workdir / file)
    if not probes:
        return None
    try:
        return measure.read_wrdata(workdir / f"{name}.dat", probes)
    except measure.MeasureError as err:
        raise SimError(f"{name}: copied output unreadable ({err})") from None


# STAGED RUNS
# A run that pauses at given times so that the bench can measure what ran and alter sources
# before it resumes. ngspice runs in pipe mode; each stage ends with a marker line.

MARKER = "westrim_stage_done"
STAGE_SLACK = 5e-12


def staged(workdir, name, circuit, tran, probes, stop, plan):
    """Run circuit (no control section) to stop, then call plan(data) with the data so far;
    plan returns (commands, next stop, last), and the run ends at the stop of the last stage.
    Returns the whole run's data."""
    workdir = Path(workdir)
    (workdir / f"{name}.sp").write_text(circuit)
    vectors = " ".join(probe if probe.startswith(("@", "i(")) else f"v({probe})" for probe in probes)
    data_file = workdir / f"{name}.dat"
    final = _number(tran.split()[2])
    log = open(workdir / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-p"], cwd=workdir, stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def send(lines):
        try:
            process.stdin.write("\n".join(lines) + "\n")
            process.stdin.flush()
        except BrokenPipeError:
            raise SimError(f"{name}: ngspice ended early, see {log.name}") from None

    def stage(until):
        send([f"wrdata {name}.dat {vectors}", f"echo {MARKER}"])
        for line in process.stdout:
            log.write(line)
            if line.rstrip().endswith(MARKER) and "echo" not in line:
                break
        else:
            raise SimError(f"{name}: ngspice ended before {until:.4e} s, see {log.name}")
        log.flush()
        content = (workdir / f"{name}.log").read_text(errors="replace")
        try:
            data = measure.read_wrdata(data_file, probes)
        except measure.MeasureError as err:
            raise SimError(f"{name}: unreadable output at the stop {until:.4e} s ({err})") from None
        if STEP_FAILED in content:
            raise StepError(f"{name}: timestep too small, stopped at {data['time'][-1]:.4e} s")
        # ngspice may stop on the last point short of the stop time.
        if data["time"][-1] < until - STAGE_SLACK:
            raise StepError(f"{name}: stopped at {data['time'][-1]:.4e} s before {until:.4e} s")
        return data

    try:
        data_file.unlink(missing_ok=True)
        send([f"source {name}.sp", f"save {vectors}", f"stop when time = {stop:.6e}", tran])
        data = stage(stop)
        last = False
        while not last:
            commands, stop, last = plan(data)
            if stop > final:
                raise SimError(f"{name}: stage stop {stop:.4e} s lies past the run's {final:.4e} s")
            send(["delete all"] + list(commands) + [f"stop when time = {stop:.6e}", "resume"])
            data = stage(stop)
        send(["rusage all", f"echo {MARKER}", "quit"])
        for line in process.stdout:
            log.write(line)
        process.wait(timeout=60)
        return data
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
        log.close()


class StepError(SimError):
    pass


# RETRIES

def halve_step(text):
    """Halve the print step and, when given, the maximum step of the tran line."""
    lines = text.splitlines()
    index = next((i for i, line in enumerate(lines) if line.strip().lower().startswith("tran ")), None)
    if index is None:
        raise SimError("no tran line to halve")
    words = lines[index].split()
    numeric = [i for i, word in enumerate(words[1:], start=1) if word.lower() != "uic"]
    halved = [numeric[0]] + ([numeric[3]] if len(numeric) > 3 else [])
    for i in halved:
        words[i] = f"{_number(words[i]) / 2:.4e}"
    lines[index] = " ".join(words)
    return "\n".join(lines) + "\n"


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _number(word):
    word = word.lower().rstrip("s")
    try:
        return float(word)
    except ValueError:
        pass
    try:
        return float(word[:-1]) * SUFFIXES[word[-1]]
    except (KeyError, ValueError, IndexError):
        raise SimError(f"tran step {word!r} is not a number") from None


def from_op(workdir, name, text):
    """The deck started from an operating point solved alone with a shunt on every node, by uic."""
    workdir = Path(workdir)
    lines = text.splitlines()
    control = _control(lines)
    # A deck may turn gmin stepping off for speed; the op solved alone gets it back.
    circuit = [_without_gminsteps(line) for line in lines[:control]]
    op_text = "\n".join(circuit + [".options rshunt=1e8", ".control", "op", "print all",
                                   ".endc", ".end"])
    (workdir / f"{name}_op.sp").write_text(op_text + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}_op.sp"], cwd=workdir, capture_output=True,
                            text=True, check=False)
    (workdir / f"{name}_op.log").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        key, sep, value = line.partition(" = ")
        key = key.strip()
        if sep and "#" not in key and key not in ("0", "gnd"):
            try:
                values[key] = float(value)
            except ValueError:
                continue
    if result.returncode != 0 or not values:
        raise SimError(f"{name}: operating point failed, see {workdir / (name + '_op.log')}")

    # every node from the op, with the deck's own .ic on top
    own = [line for line in lines if line.lower().startswith(".ic")]
    start = ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())
    body = [line for line in lines if not line.lower().startswith(".ic")]
    return _with_uic(body, [start] + own)


def _without_gminsteps(line):
    words = line.split()
    if not words or words[0].lower() not in (".options", ".option"):
        return line
    kept = [word for word in words if not word.lower().startswith("gminsteps=")]
    return " ".join(kept) if len(kept) > 1 else "*" + line


def start_from_zero(text, ics=()):
    """The deck started from zero node voltages (uic) with the given .ic lines added."""
    return _with_uic(text.splitlines(), list(ics))


def _with_uic(lines, ics):
    lines = list(lines)
    tran = next((i for i, line in enumerate(lines) if line.strip().lower().startswith("tran ")), None)
    if tran is None:
        raise SimError("no tran line for uic")
    if "uic" not in lines[tran].lower().split():
        lines[tran] += " uic"
    control = _control(lines)
    return "\n".join(lines[:control] + ics + lines[control:]) + "\n"


def _control(lines):
    for index, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return index
    raise SimError("deck has no .control section")


# COST

def cpu_seconds():
    """CPU of this process and its finished children, in s."""
    usage = os.times()
    return time.process_time() + usage.children_user + usage.children_system
