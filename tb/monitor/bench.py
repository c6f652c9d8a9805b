import hashlib
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "tb" / "monitor" / "westrim_monitor_tb.sv", ROOT / "rtl" / "westrim_monitor.sv"]
TOP = "westrim_monitor_tb"


class BenchError(RuntimeError):
    pass


def build(folder=None):
    """Compiles the bench with Verilator and returns the binary.
    A build of the same sources and Verilator version is reused."""
    verilator = shutil.which("verilator")
    if verilator is None:
        raise BenchError("verilator is not on the PATH")
    version = subprocess.run([verilator, "--version"], capture_output=True, text=True).stdout
    digest = hashlib.sha1(version.encode())
    for source in SOURCES:
        digest.update(source.read_bytes())
    folder = Path(folder) if folder else ROOT / "build" / "tb_monitor" / digest.hexdigest()[:12]
    binary = folder / TOP
    if binary.exists():
        return binary
    folder.mkdir(parents=True, exist_ok=True)
    command = [verilator, "--binary", "--timing", "-j", "1", "--top-module", TOP,
               "-Mdir", str(folder), "-o", TOP, *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.exists():
        raise BenchError(f"verilator build failed, see {folder / 'build.log'}")
    return binary


def run(binary, *plusargs, cwd=None, timeout=900):
    return subprocess.run([str(binary), *plusargs], cwd=cwd, capture_output=True, text=True,
                          timeout=timeout)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    start = cpu_seconds()
    try:
        binary = build()
        result = run(binary)
    except (BenchError, subprocess.TimeoutExpired) as err:
        print(f"monitor bench: {err}", file=sys.stderr)
        return 1
    print(result.stdout, end="")
    lines = [line for line in result.stdout.splitlines() if line.startswith("monitor bench:")]
    ok = result.returncode == 0 and len(lines) == 1 and lines[0].endswith(" 0 failed")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
