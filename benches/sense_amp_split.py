#!/usr/bin/env python3
"""Charge of one sense amplifier a read, by device group, for several tails.

    python3 benches/sense_amp_split.py [corner]      tt unless given
"""

import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.energy_split import logical_lines  # noqa: E402

OUT = ROOT / "build" / "sense_amp_split"
CELL = ROOT / "cells" / "sense_amp.sp"

GROUPS = [
    (r"XM(5|6)$", "latch_pmos"),
    (r"XM(7|8)$", "inner_reset"),
    (r"XM(9|10|25)$", "output_reset"),
    (r"XM(1[1-9]|2[0-4])$", "output_stage"),
]

# name, tail width and length, inner-node resets kept
VARIANTS = [
    ("tail_0p5_1", "0.5u", "1u", True),
    ("built", None, None, True),
    ("tail_3_0p13", "3u", "0.13u", True),
    ("built_inner_unreset", None, None, False),
]

DV_MV = 20
LINE_FF = 35


class SplitError(Exception):
    pass


class WrongDecision(SplitError):
    """DOUT did not follow the input; the charges were still measured."""

    def __init__(self, message, shares):
        super().__init__(message)
        self.shares = shares


def group_of(instance):
    for pattern, group in GROUPS:
        if re.match(pattern, instance, re.I):
            return group
    return None


def split_cell(name, tail_w, tail_l, keep_inner):
    """A copy of the amplifier whose groups draw from supply ports of their own,
    without the inner-node resets XM7 and XM8 unless keep_inner."""
    lines = logical_lines(CELL.read_text())
    out = []
    for line in lines:
        words = line.partition("*")[0].split()
        head = words[0] if words else ""
        if head.lower() == ".subckt":
            out.append(" ".join([".subckt", f"sense_amp_{name}"] + words[2:]
                                + [f"VDD_{g.upper()}" for _, g in GROUPS]))
            continue
        if head.lower() == ".ends":
            out.append(f".ends sense_amp_{name}")
            continue
        if head in ("XM7", "XM8") and not keep_inner:
            continue
        if head == "XM0" and tail_w:
            line = re.sub(r"w=\S+", f"w={tail_w}", re.sub(r"l=\S+", f"l={tail_l}", line))
        if head.upper().startswith("XM"):
            line = retarget(line)
        out.append(line)
    if tail_w and not any(line.startswith("XM0 ") for line in out):
        raise SplitError("no tail device XM0 in cells/sense_amp.sp")
    return "\n".join(out) + "\n"


def retarget(line):
    group = group_of(line.split()[0])
    if not group:
        return line
    return " ".join(f"VDD_{group.upper()}" if w == "VDD" else w for w in line.split())


def deck(name):
    """Three reads, 4 ns apart: DL low, DLB low (DOUT flips), DLB low again (DOUT holds)."""
    supplies = [g for _, g in GROUPS]
    sources = "\n".join(f"v{g} vdd vdd_{g} 0" for g in supplies)
    ports = " ".join(f"vdd_{g}" for g in supplies)
    measures = []
    for read, start in (("flip", 4.45), ("repeat", 8.45)):
        for g in supplies:
            measures += [f"let q_{g} = 1",
                         f"meas tran q_{g} integ i(v{g}) from={start}n to={start + 4}n",
                         f"let fc = q_{g} * 1e15",
                         f'echo "{read} {g} $&fc"']
    return f"""* sense amplifier charge split, variant {name}
.param dv={DV_MV}m
.options method=gear reltol=1e-4
vvdd vdd 0 {{vdd}}
{sources}

* SAE from an inverter, high from 0.5 ns to 3 ns of each 4 ns cycle
vsaein saein_src 0 pulse({{vdd}} 0 0.5n 50p 50p 2.45n 4n)
rsaein saein_src saein 200
xdrvp sae saein vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdrvn sae saein 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* data lines: DL low, then DLB low twice
vdl dl_src 0 pwl(0 {{vdd-dv}} 4.1n {{vdd-dv}} 4.15n {{vdd}})
vdlb dlb_src 0 pwl(0 {{vdd}} 4.1n {{vdd}} 4.15n {{vdd-dv}})
rdl dl_src dl 1k
rdlb dlb_src dlb 1k
cdl dl 0 {LINE_FF}f
cdlb dlb 0 {LINE_FF}f

xdut dl dlb sae dout vdd 0 {ports} sense_amp_{name}
cout dout 0 10f
xregp regin dout vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xregn regin dout 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
.ic v(xdut.q)=0 v(xdut.qb)={{vdd}} v(dout)=0

.include sense_amp_{name}.sp

.control
set num_threads=1
save v(sae) v(dout) v(vdd) {" ".join(f"i(v{g})" for g in supplies)}
tran 2p 12.6n
let half = 0.5 * v(vdd)[0]
let delay = -1
meas tran delay trig v(sae) val=$&half rise=2 targ v(dout) val=$&half rise=1
let delay_ns = delay * 1e9
echo "sae_to_dout_ns $&delay_ns"
let final = -1
meas tran final find v(dout) at=12.5n
let final_v = final
echo "dout_final $&final_v"
{chr(10).join(measures)}
.endc
.end
"""


def write_files():
    OUT.mkdir(parents=True, exist_ok=True)
    benches = []
    for name, tail_w, tail_l, inner in VARIANTS:
        (OUT / f"sense_amp_{name}.sp").write_text(split_cell(name, tail_w, tail_l, inner))
        (OUT / f"split_{name}.sp").write_text(deck(name))
        benches.append(f'[[bench]]\nname = "split_{name}"\n'
                       f'deck = "build/sense_amp_split/split_{name}.sp"\nminutes = 5\n')
    (OUT / "sense_amp_split.toml").write_text(
        'include = "signoff/sram32x8.toml"\n\n'
        "# diagnostic sense-amplifier testbenches, one supply a device group\n"
        + "\n".join(benches))


def parse(log, name):
    """Figures of one variant's run log; anything missing or failed is an error."""
    delay = re.search(r"^sae_to_dout_ns (\S+)", log, re.M)
    final = re.search(r"^dout_final (\S+)", log, re.M)
    shares = {(m.group(1), m.group(2)): float(m.group(3))
              for m in re.finditer(r"^(flip|repeat) (\w+) ([-+0-9.eE]+)$", log, re.M)}
    wanted = [(read, g) for read in ("flip", "repeat") for _, g in GROUPS]
    missing = [f"{read} {g}" for read, g in wanted if (read, g) not in shares]
    if not delay or not final or missing:
        raise SplitError(f"{name}: figures missing ({missing or 'delay or final level'})")
    try:
        delay, final = float(delay.group(1)), float(final.group(1))
    except ValueError as error:
        raise SplitError(f"{name}: {error}") from None
    if any(abs(value) > 1e5 for value in shares.values()):
        raise SplitError(f"{name}: a charge integral failed")
    # a group can only draw charge; a clearly negative share means a reversed source
    if any(value < -1 for value in shares.values()):
        raise SplitError(f"{name}: a group returned charge to the supply")
    if not math.isfinite(delay) or delay <= 0:
        raise WrongDecision(f"{name}: DOUT did not rise after SAE", shares)
    return delay, final, shares


def main(arguments):
    corner = arguments[0] if arguments else "tt"
    write_files()
    run = OUT / "run"
    names = [f"split_{name}" for name, *_ in VARIANTS]
    command = ["signoff", "sim", str((OUT / "sense_amp_split.toml").relative_to(ROOT)), *names,
               "--corner", corner, "--out", str(run.relative_to(ROOT)), "-j", "2"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"sense amplifier charge a read at {corner}, {DV_MV} mV in, {LINE_FF} fF a data line (fC)")
    print(f"{'variant':<22} {'SAE-DOUT':>9} {'latch P':>8} {'inner rst':>9} {'out rst':>8} "
          f"{'stage rep':>9} {'stage flip':>10} {'core':>7}")
    wrong = []
    for name, *_ in VARIANTS:
        logs = list(run.glob(f"spec/split_{name}/{corner}*/run.log"))
        if not logs:
            sys.exit(f"sense_amp_split: no run log for {name}\n{result.stdout}\n{result.stderr}")
        try:
            delay, final, shares = parse(logs[0].read_text(), name)
            timing = f"{delay:8.3f}n"
        except WrongDecision as error:
            # printed with its charges, and the run still fails at the end
            wrong.append(str(error))
            shares, timing = error.shares, f"{'wrong':>9}"
        except SplitError as error:
            sys.exit(f"sense_amp_split: {error}")
        core = sum(shares[("repeat", g)] for g in ("latch_pmos", "inner_reset", "output_reset"))
        print(f"{name:<22} {timing} {shares[('repeat', 'latch_pmos')]:8.1f} "
              f"{shares[('repeat', 'inner_reset')]:9.1f} {shares[('repeat', 'output_reset')]:8.1f} "
              f"{shares[('repeat', 'output_stage')]:9.1f} {shares[('flip', 'output_stage')]:10.1f} {core:7.1f}")
    if wrong:
        sys.exit("sense_amp_split: a variant decided against its input: " + "; ".join(wrong))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
