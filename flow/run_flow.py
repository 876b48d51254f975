#!/usr/bin/env python3
"""Stock OpenROAD flow on the self-test controller, then its slack at the slow and fast corners."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb.run_bist import BenchError, run_benches  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
STAGE = "ihp-sg13g2/sram32x8_bist/base"
SLACKS = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"]


class FlowError(Exception):
    pass


def count_route_violations(report):
    """Violations in the detailed router's DRC report: one 'violation type' line each."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise FlowError(f"unexpected line in the route report: {line.strip()!r}")
    return count


def read_route_metric(text):
    """The detailed router's own count of violations after its last iteration, from its metrics."""
    try:
        value = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the route metrics hold no detailedroute__route__drc_errors") from None
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"the route metrics give {value!r} violations")
    return value


def read_slacks(log):
    """The four slacks that sta.tcl printed, from a log that reached its end."""
    lines = [line.strip() for line in log.splitlines() if line.startswith("sta: ")]
    if not lines or lines[-1] != "sta: finished":
        raise FlowError("the timing script did not reach its end")
    figures = {}
    for line in lines[:-1]:
        match = re.fullmatch(r"sta: (\w+) = (\S+)", line)
        if not match:
            raise FlowError(f"unread line from the timing script: {line!r}")
        name, text = match.groups()
        if name in figures:
            raise FlowError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{name} printed as {text!r}") from None
        if value != value or abs(value) > 1e3:
            raise FlowError(f"{name} = {text} is no slack (no path, or an unread corner)")
        figures[name] = value
    missing = [name for name in SLACKS if name not in figures]
    if missing:
        raise FlowError(f"the timing script printed no {', '.join(missing)}")
    return figures


def make_variable(name):
    result = subprocess.run(["make", "--no-print-directory", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
                             f"DESIGN_CONFIG={CONFIG}", f"print-{name}"],
                            cwd=ROOT, capture_output=True, text=True)
    match = re.search(rf"^{name}: (.*)$", result.stdout, re.M)
    if result.returncode != 0 or not match or not match.group(1).strip():
        raise FlowError(f"make print-{name} gave nothing")
    return match.group(1).strip()


def run(command, log_path, env=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return log_path.read_text()


def main():
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow" / "run")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    work = out / "orfs"

    run(["make", "--no-print-directory", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
         f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"], out / "flow.log")

    results = work / "results" / STAGE
    report = work / "reports" / STAGE / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    violations = count_route_violations(report.read_text())
    metric = read_route_metric((work / "logs" / STAGE / "5_2_route.json").read_text())
    if metric != violations:
        raise FlowError(f"the route report lists {violations} violations and its metrics {metric}")

    env = dict(os.environ,
               RESULTS_DIR=str(results),
               BIST_SDC_FILE=str(ROOT / "flow" / "constraint.sdc"),
               SLOW_LIB_FILES=make_variable("SLOW_LIB_FILES"),
               FAST_LIB_FILES=make_variable("FAST_LIB_FILES"))
    log = run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(ROOT / "flow" / "sta.tcl")],
              out / "sta.log", env)
    slacks = read_slacks(log)

    # the self-test benches again, on the routed netlist with the kit's cell models
    gate = out / "gate"
    gate.mkdir(exist_ok=True)
    cells = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "verilog" / "sg13g2_stdcell.v"
    gate_figures = run_benches([results / "6_final.v", cells], gate)

    print(f"route_violations = {violations}")
    for name in SLACKS:
        print(f"{name} = {slacks[name]:.4f}")
    for name, value in gate_figures.items():
        print(f"gate_{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, BenchError, OSError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
