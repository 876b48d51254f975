"""Whole-macro ngspice runs for the command benches of the searches."""

import re
from pathlib import Path

from benches.command import Corner, SimulationError, run  # noqa: F401
from benches.gen_stimulus import (ARRAY, EDGE_NS, SAMPLE_BEFORE_EDGE_NS, clock_pwl,  # noqa: F401
                                  edge, level, pwl, word_cells)

ROOT = Path(__file__).resolve().parent.parent.parent
INPUTS = [f"a{i}" for i in range(5)] + [f"din{i}" for i in range(8)] + ["we", "tm"]


def clock_mid(cycle):
    """CLK source at 50% in a cycle, in ns."""
    return edge(cycle) + EDGE_NS / 2


def sample_time(cycle):
    return edge(cycle + 1) - SAMPLE_BEFORE_EDGE_NS


def clock_source(cycles):
    return [f"vclk clk_src 0 {clock_pwl(cycles)}", "rclk clk_src clk 200"]


def input_sources(values, changes):
    """values[name][k] is the level of an input in cycle k, and changes[name][k]
    the start of its 50 ps ramp from the level of cycle k-1 (only where they
    differ). Each pin is driven through 1 kOhm."""
    lines = []
    for name in INPUTS:
        series, times = values[name], changes[name]
        points = [(0.0, level(series[0]))]
        for k in range(1, len(series)):
            if series[k] == series[k - 1]:
                continue
            start = times[k]
            if start <= points[-1][0]:
                raise ValueError(f"{name}: change of cycle {k} at {start:.3f} ns is out of order")
            points += [(start, level(series[k - 1])), (start + EDGE_NS, level(series[k]))]
        lines += [f"v{name} {name}_src 0 {pwl(points)}", f"r{name} {name}_src {name} 1k"]
    return lines


def macro_deck(title, corner, stimulus, control, stop_ns, array=None, netlist=None):
    """A deck of the whole macro at the corner, with the extracted slice from
    the corner's netlist. array is a bench-local array netlist, if any, and
    netlist a bench-local copy of the corner's cells."""
    array = Path(array) if array else ROOT / "cells" / "array.sp"
    netlist = Path(netlist).resolve() if netlist else corner.netlist
    lines = [f"* {title}",
             f".include {corner.header}",
             f".include {netlist}",
             f".include {array.resolve()}",
             f".include {ROOT / 'cells' / 'sram32x8.sp'}",
             f".include {ROOT / 'benches' / 'array_wire.inc'}",
             f".include {ROOT / 'benches' / 'top_wire.inc'}",
             "",
             "vsupply vdd 0 {vdd}",
             "xdut clk a0 a1 a2 a3 a4 din0 din1 din2 din3 din4 din5 din6 din7 we tm",
             "+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 sram32x8"]
    lines += [f"cl{b} dout{b} 0 10f" for b in range(8)]
    lines += [""] + stimulus + [""]
    lines += [".options method=gear reltol=1e-3 klu",
              f".tran 10p {stop_ns:.4f}n 0 200p uic", ""]
    lines += [".control", "set num_threads=1"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sample_commands(signals, times_ns):
    """Control lines that echo 'sample INDEX SIGNAL VALUE' for each signal at
    each time. A failed measure echoes a value below -1."""
    lines = []
    for index, t in enumerate(times_ns):
        for signal in signals:
            lines += ["let s = -9", f"meas tran s find v({signal}) at={t:.4f}n",
                      f'echo "sample {index} {signal} $&s"']
    return lines


SAMPLE = re.compile(r"^sample (\d+) (\S+) (\S+)$")


def read_samples(log, count, signals):
    """The sampled values, as {signal: [value at each time]}."""
    found = {signal: [None] * count for signal in signals}
    for line in log.splitlines():
        match = SAMPLE.match(line.strip())
        if match:
            index, signal, value = int(match[1]), match[2], float(match[3])
            if signal in found and index < count:
                found[signal][index] = value
    for signal, values in found.items():
        for index, value in enumerate(values):
            if value is None or value < -1:
                raise SimulationError(f"sample {index} of {signal} is missing or its measure failed")
    return found


def read_waveform(path):
    """Time and value columns of a one-vector wrdata file."""
    times, values = [], []
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if len(parts) != 2:
            continue
        try:
            times.append(float(parts[0]))
            values.append(float(parts[1]))
        except ValueError:
            continue
    if len(times) < 10:
        raise SimulationError(f"{path} holds no waveform")
    return times, values


def rising_crossings(times, values, threshold):
    """Times (s) at which the waveform crosses threshold upwards, interpolated."""
    crossings = []
    for i in range(1, len(times)):
        if values[i - 1] < threshold <= values[i]:
            span = values[i] - values[i - 1]
            crossings.append(times[i - 1] + (threshold - values[i - 1]) / span * (times[i] - times[i - 1]))
    return crossings
