#!/usr/bin/env python3
"""Runs the self-test controller's Icarus benches and prints their figures."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/sram32x8_bist.sv"]
MODEL = "model/sram32x8_model.sv"
SYSTEM = "tb/bist_system.sv"


class BenchError(Exception):
    pass


def read_figure(log, bench, figure):
    """The one integer that BENCH printed as FIGURE, from a log that reached the bench's end."""
    own = [line.strip() for line in log.splitlines() if line.startswith(bench + ": ")]
    if not own or own[-1] != bench + ": finished":
        raise BenchError(f"{bench} did not reach its end")
    if own.count(bench + ": finished") != 1:
        raise BenchError(f"{bench} finished more than once")
    pattern = re.compile(rf"^{re.escape(bench)}: {re.escape(figure)} = (\S+)$")
    values = [match.group(1) for match in map(pattern.match, own) if match]
    if len(values) != 1:
        raise BenchError(f"{bench} printed {figure} {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{bench} printed {figure} as {values[0]!r}")
    return int(values[0])


def read_failures(log):
    """bist_tb's failure count, which must equal the failed checks that it printed."""
    failures = read_figure(log, "bist_tb", "failures")
    printed = sum(1 for line in log.splitlines() if line.startswith("CHECK FAIL "))
    if printed != failures:
        raise BenchError(f"bist_tb counted {failures} failures but printed {printed} failed checks")
    return failures


def read_unknown_outputs(log):
    """reset_tb's count of output bits seen unknown, which needs a sample that shows them."""
    unknown = read_figure(log, "reset_tb", "unknown_outputs")
    shown = any(line.startswith("reset_tb: unknown outputs ") for line in log.splitlines())
    if shown != (unknown > 0):
        raise BenchError(f"reset_tb counted {unknown} unknown outputs against its samples")
    return unknown


# bench top, its file, the figure's name and its reader
BENCHES = [
    ("bist_tb", "tb/bist_tb.sv", "failures", read_failures),
    ("reset_tb", "tb/reset_tb.sv", "unknown_outputs", read_unknown_outputs),
]


def run(command, log_path):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log_path}")
    return result.stdout


def run_benches(design, out):
    """Both benches around DESIGN (the controller's sources), with their logs in OUT."""
    if not (ROOT / MODEL).is_file():
        raise BenchError(f"{MODEL} is missing")
    figures = {}
    for top, source, name, reader in BENCHES:
        image = out / f"{top}.vvp"
        run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, design), MODEL, SYSTEM, source],
            out / f"{top}.compile.log")
        log = run(["vvp", "-n", str(image)], out / f"{top}.log")
        for line in log.splitlines():
            if line.startswith("CHECK FAIL ") or line.startswith("reset_tb: unknown outputs"):
                print(line, file=sys.stderr)
        figures[name] = reader(log)
    return figures


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bist" / "run")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for name, value in run_benches(RTL, out).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"run_bist: {error}", file=sys.stderr)
        sys.exit(1)
