#!/usr/bin/env python3
"""Read energy by block and stage, on a copy of the top with one supply each.

    python3 benches/energy_split.py [corner]      tt unless given
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "energy_split"
CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"

# blocks split stage by stage; the other blocks draw from one source each
STAGED = ("control", "row_decoder", "sae_chain")

# stage groups of the staged blocks, by instance name
GROUPS = {
    "control": [
        (r"x(la|ld|lwe|ltm)", "input latches"),
        (r"x(gate|gaten|wlrn|wlrd)$", "latch gate"),
        (r"x(clkn|clkd)$", "clock buffer"),
        (r"xpre$", "PRE_N driver"),
        (r"x(tapsel|done|hold)$", "done latch"),
        (r"xkill", "wordline kill"),
        (r"xwlen", "WLEN"),
        (r"xwden", "WDEN"),
        (r"xsae", "SAE"),
        (r"xsel", "column selects"),
    ],
    "row_decoder": [
        (r"x(lown|highn)\d", "predecode gates"),
        (r"x(low|high)\d", "predecode drivers"),
        (r"xrown\d", "row gates"),
        (r"xwl\d", "wordline drivers"),
        (r"(xrep|xrowrep|xwlr|xmr)", "replica row"),
    ],
    "sae_chain": [
        (r"x[np]\d+$", "delay stages"),
        (r"x[np]t$", "TM inverter"),
        (r"x[np]e", "early tap"),
        (r"x[np]n", "normal tap"),
        (r"x[np]o", "tap output"),
        (r"x[np]w$", "write tap"),
    ],
}

BLOCK_NAMES = {
    "control": "control",
    "row_decoder": "row decoder",
    "sae_chain": "SAE chain",
    "array": "array",
    "column_slice": "column slices without sense amplifiers",
    "sense_amp": "sense amplifiers",
}


def logical_lines(text):
    """Join SPICE continuation lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def supply_of(block, instance):
    """Supply net name for an instance of a staged block."""
    for pattern, group in GROUPS[block]:
        if re.match(pattern, instance, re.I):
            return "vdd_" + re.sub(r"\W+", "_", f"{block} {group}").lower()
    return "vdd_" + block + "_other"


def split_staged(block):
    """Copy of a staged block whose top-level instances draw from their group's
    supply port. Returns the netlist and the supply ports in order."""
    lines = logical_lines((CELLS / f"{block}.sp").read_text())
    out, ports, depth = [], [], 0
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            depth += 1
            if depth == 1:
                header_index = len(out)
        elif head == ".ends":
            depth -= 1
        elif depth == 1 and head[:1] == "x":
            net = supply_of(block, words[0])
            if net not in ports:
                ports.append(net)
            code = line.partition(";")[0]
            line = " ".join(net if w == "VDD" else w for w in code.split())
        out.append(line)
    words = out[header_index].split()
    words[1] = f"{block}_split"
    out[header_index] = " ".join(words + ports)
    return "\n".join(out) + "\n", ports


def split_slice():
    """The column slice with its sense amplifier on a supply of its own."""
    out = []
    for line in logical_lines((CELLS / "column_slice.sp").read_text()):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = "column_slice_split"
            line = " ".join(words + ["VDDSA"])
        elif words and words[-1] == "sense_amp":
            line = " ".join("VDDSA" if w == "VDD" else w for w in words)
        out.append(line)
    return "\n".join(out) + "\n"


def split_top(staged_ports):
    """The top with one supply port for each block or stage."""
    out, supplies = [], []
    for line in logical_lines((CELLS / "sram32x8.sp").read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        if words[0].lower() == ".subckt":
            header_index = len(out)
            out.append(line)
            continue
        cell = words[-1]
        if words[0].lower().startswith("x") and cell in BLOCK_NAMES:
            nodes = words[1:-1]
            if cell in STAGED:
                nodes = nodes + staged_ports[cell]
                cell = f"{cell}_split"
                for net in staged_ports[words[-1]]:
                    if net not in supplies:
                        supplies.append(net)
            elif cell == "column_slice":
                nodes = ["vdd_column_slice" if n == "VDD" else n for n in nodes] + ["vdd_sense_amp"]
                cell = "column_slice_split"
                for net in ("vdd_column_slice", "vdd_sense_amp"):
                    if net not in supplies:
                        supplies.append(net)
            else:
                net = f"vdd_{cell}"
                nodes = [net if n == "VDD" else n for n in nodes]
                if net not in supplies:
                    supplies.append(net)
            line = " ".join([words[0]] + nodes + [cell])
        out.append(line)
    words = out[header_index].split()
    words[1] = "sram32x8_split"
    out[header_index] = " ".join(words + supplies)
    return "\n".join(out) + "\n", supplies


def split_deck(supplies):
    """The read deck on the split top, with one integral a supply."""
    deck = (BENCHES / "read.sp").read_text()
    checks = (BENCHES / "read_checks.inc").read_text()
    cycle = re.search(r"integ i\(vsupply\) from=(\S+) to=(\S+)", checks)
    if not cycle:
        sys.exit("energy_split: no energy integral in benches/read_checks.inc")
    start, stop = cycle.groups()

    lines = []
    for line in logical_lines(deck):
        words = line.split()
        if words and words[0] == ".include":
            target = words[1]
            if target.endswith("sram32x8.sp"):
                line = ".include top_split.sp"
            elif target.endswith("column_slice.sp"):
                line = ".include column_slice_split.sp"
            elif any(target.endswith(f"/{block}.sp") for block in STAGED):
                block = Path(target).stem
                line = f".include ../../cells/{block}.sp\n.include {block}_split.sp"
            elif target.endswith("read_checks.inc"):
                line = ".include read_checks_split.inc"
            else:
                line = ".include " + os.path.relpath(os.path.normpath(BENCHES / target), OUT)
        elif words and words[0].lower() == "xdut":
            line = " ".join(words[:-1] + supplies + ["sram32x8_split"])
        elif words and words[0].lower() == "vsupply":
            line += "\n" + "\n".join(f"v{net} vdd {net} 0" for net in supplies)
        lines.append(line)

    measures = [".save " + " ".join(f"i(v{net})" for net in supplies)]
    body = checks.rstrip().splitlines()
    end = max(i for i, line in enumerate(body) if line.strip() == ".endc")
    extra = []
    for net in supplies:
        # a failed integral keeps this absurd charge, which main() refuses
        extra += [f"let q_{net} = 1",
                  f"meas tran q_{net} integ i(v{net}) from={start} to={stop}",
                  f"let split_fj = q_{net} * vsup * 1e15",
                  f'echo "split {net} $&split_fj"']
    body = measures + body[:end] + extra + body[end:]
    return "\n".join(lines) + "\n", "\n".join(body) + "\n"


def write_files():
    OUT.mkdir(parents=True, exist_ok=True)
    staged_ports = {}
    for block in STAGED:
        text, ports = split_staged(block)
        staged_ports[block] = ports
        (OUT / f"{block}_split.sp").write_text(text)
    (OUT / "column_slice_split.sp").write_text(split_slice())
    top, supplies = split_top(staged_ports)
    (OUT / "top_split.sp").write_text(top)
    deck, checks = split_deck(supplies)
    (OUT / "read_split.sp").write_text(deck)
    (OUT / "read_checks_split.inc").write_text(checks)
    (OUT / "energy_split.toml").write_text(
        'include = "signoff/sram32x8.toml"\n\n'
        "# diagnostic read deck on a top with one supply a block or stage\n"
        "[[bench]]\n"
        'name = "read_split"\n'
        'deck = "build/energy_split/read_split.sp"\n')
    return supplies


def label(net):
    name = net[len("vdd_"):]
    for block in sorted(BLOCK_NAMES, key=len, reverse=True):
        if name == block:
            return BLOCK_NAMES[block], None
        if name.startswith(block + "_"):
            return BLOCK_NAMES[block], name[len(block) + 1:].replace("_", " ")
    return name, None


def main(arguments):
    corner = arguments[0] if arguments else "tt"
    supplies = write_files()
    run = OUT / "run"
    command = ["signoff", "sim", str(OUT.relative_to(ROOT) / "energy_split.toml"), "read_split",
               "--corner", corner, "--out", str(run.relative_to(ROOT)), "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = list(run.glob(f"spec/read_split/{corner}*/run.log"))
    if not logs:
        sys.exit(f"energy_split: no run log\n{result.stdout}\n{result.stderr}")
    log = logs[0].read_text()
    shares = dict((m.group(1), float(m.group(2)))
                  for m in re.finditer(r"^split (\S+) (\S+)", log, re.M))
    total = re.search(r"^energy_pj\s*=\s*(\S+)", log, re.M)
    missing = [net for net in supplies if net not in shares or abs(shares[net]) > 1e9]
    if missing or not total:
        sys.exit(f"energy_split: figures missing from {logs[0]}: {missing or 'energy_pj'}")
    total_fj = float(total.group(1)) * 1e3

    blocks = {}
    print(f"read energy split at {corner}, energy cycle of the read bench (fJ)")
    for net in supplies:
        block, stage = label(net)
        blocks[block] = blocks.get(block, 0.0) + shares[net]
        if stage:
            print(f"  {block:<42} {stage:<22} {shares[net]:8.1f}")
    print()
    for block, value in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"  {block:<42} {value:8.1f}")
    parts = sum(shares.values())
    print(f"  {'sum of the parts':<42} {parts:8.1f}")
    print(f"  {'read.energy_pj, same run':<42} {total_fj:8.1f}")
    print(f"  {'difference':<42} {parts - total_fj:8.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
