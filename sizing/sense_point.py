"""Operating point of the sense amplifier's pair and the latch's input-referred sensitivity.

Run from the project root: .venv/bin/python -m sizing.sense_point --tail 1,1
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from sizing.acm import gm_over_id
from sizing.pairs import characterise, kit_models, run_ngspice, write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "sense_amp.sp"
TEMP_C = 27.0
VDD = 1.2
INPUT_MV = 20.0
GATE_STEP_MV = 10.0
DEVICE = re.compile(r"^(XM\d+) (.*) (sg13_lv_[np]mos) w=(\S+)u l=(\S+)u(.*)$")


class PointError(RuntimeError):
    pass


def variant_text(sizes, gate_offsets=(0.0, 0.0)):
    """The project's sense amplifier with some devices resized and the latch gates offset.

    sizes maps a device name (XM0) to (w_um, l_um). The offsets, in volts, go in series
    with the gate of XM3 (latch NMOS) and XM5 (latch PMOS), so each acts as a threshold
    shift of that one device.
    """
    lines = []
    seen = set()
    for line in CELL.read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            name, nodes, model, width, length, rest = match.groups()
            if name in sizes:
                width, length = (f"{value:g}" for value in sizes[name])
                seen.add(name)
            if name == "XM3":
                drain, gate, source, bulk = nodes.split()
                nodes = f"{drain} gate_xm3 {source} {bulk}"
                lines.append(f"vgate_xm3 gate_xm3 {gate} {gate_offsets[0]:g}")
            if name == "XM5":
                drain, gate, source, bulk = nodes.split()
                nodes = f"{drain} gate_xm5 {source} {bulk}"
                lines.append(f"vgate_xm5 gate_xm5 {gate} {gate_offsets[1]:g}")
            line = f"{name} {nodes} {model} w={width}u l={length}u{rest}"
        lines.append(line)
    missing = set(sizes) - seen
    if missing:
        raise PointError(f"no device {', '.join(sorted(missing))} in {CELL}")
    return "\n".join(lines) + "\n"


def device_size(name, text=None):
    for line in (text or CELL.read_text()).splitlines():
        match = DEVICE.match(line)
        if match and match.group(1) == name:
            return float(match.group(4)), float(match.group(5))
    raise PointError(f"no device {name} in {CELL}")


def operating_point(text, models, folder, square_current, slope):
    """Pair current, inversion level, gm/ID and gain before regeneration at tt, 27 C."""
    (folder / "sense_amp_variant.sp").write_text(text)
    deck = folder / "point.sp"
    # SAE from the bench's inverter; inputs held 50 mV below VDD, 20 mV apart
    deck.write_text(f"""* sense amplifier operating point
.lib {models}/cornerMOSlv.lib mos_tt
.temp {TEMP_C}
.options method=gear reltol=1e-4
.include sense_amp_variant.sp
vvdd vdd 0 {VDD}
vsaein saein 0 pwl(0 {VDD} 0.5n {VDD} 0.55n 0)
xdrvp sae saein vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdrvn sae saein 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vdl dl 0 {VDD - 0.05 + INPUT_MV * 5e-4}
vdlb dlb 0 {VDD - 0.05 - INPUT_MV * 5e-4}
xdut dl dlb sae dout vdd 0 sense_amp
.ic v(xdut.q)=0 v(xdut.qb)={VDD}
.control
set num_threads=1
save v(sae) v(xdut.outdl) v(xdut.outdlb) @n.xdut.xm1.nsg13_lv_nmos[ids] @n.xdut.xm1.nsg13_lv_nmos[gm] @n.xdut.xm5.nsg13_lv_pmos[vth]
tran 1p 3n
wrdata point.txt v(sae) v(xdut.outdl) v(xdut.outdlb) @n.xdut.xm1.nsg13_lv_nmos[ids] @n.xdut.xm1.nsg13_lv_nmos[gm] @n.xdut.xm5.nsg13_lv_pmos[vth]
.endc
.end
""")
    run_ngspice(deck, folder)
    data = np.loadtxt(folder / "point.txt")
    time, values = data[:, 0], data[:, 1::2]
    sae, outdl, outdlb, current, transconductance, threshold = values.T
    start = np.flatnonzero(sae > VDD / 2)
    if start.size == 0:
        raise PointError("SAE never rose")
    start = start[0]
    pmos_threshold = abs(threshold[start])
    mean = 0.5 * (outdl + outdlb)
    fallen = np.flatnonzero((np.arange(len(time)) > start) & (mean < VDD - pmos_threshold))
    if fallen.size == 0:
        raise PointError("the outputs never fell by the PMOS threshold")
    end = fallen[0]

    # pair current and gm/ID halfway through integration
    middle = int(np.argmin(np.abs(time - 0.5 * (time[start] + time[end]))))
    drain_current = abs(current[middle])
    width, length = device_size("XM1", text)
    inversion = drain_current / (square_current * width / length)
    measured = transconductance[middle] / drain_current
    return {
        "pair_current_ua": 1e6 * drain_current,
        "inversion": inversion,
        "gm_id_measured": measured,
        "gm_id_acm": float(gm_over_id(inversion, slope, TEMP_C)),
        "pmos_threshold_v": pmos_threshold,
        "gain": measured * pmos_threshold,
        "integration_ps": 1e12 * (time[end] - time[start]),
    }


def bench_offset(text, name, out, bench="offset", extra=(), samples=0, jobs=1):
    """Offset of a sense amplifier variant on one of the project's benches.

    Nominal with samples = 0, else the sigma over that many mismatch samples.
    """
    library = out / name
    library.mkdir(parents=True, exist_ok=True)
    for cell in (ROOT / "cells").glob("*.sp"):
        shutil.copy(cell, library / cell.name)
    (library / "sense_amp.sp").write_text(text)
    config = (ROOT / "signoff" / "sram32x8.toml").read_text()
    relative = library.resolve().relative_to(ROOT)
    config = config.replace('schematic = "cells/{cell}.sp"', f'schematic = "{relative}/{{cell}}.sp"')
    for old, new in extra:
        config = config.replace(old, new)
    (library / "variant.toml").write_text(config)
    done = subprocess.run(["signoff", "sim", str(relative / "variant.toml"), bench, "--corner", "tt",
                           "--samples", str(samples), "--out", str(relative / "run"), "-j", str(jobs)],
                          cwd=ROOT, capture_output=True, text=True)
    (library / "sim.log").write_text(done.stdout + done.stderr)
    pattern = r"offset_mv=(-?[0-9.eE+-]+)[,\s]" if samples == 0 else r"offset_mv=\S+\(sigma ([0-9.eE+-]+)\)"
    found = re.search(pattern, done.stdout)
    if done.returncode != 0 or not found:
        raise PointError(f"{bench} bench failed for {name}: {done.stdout.strip()[-300:]}")
    return float(found.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tail", default=None, help="tail W,L in um (default: the cell's)")
    parser.add_argument("--pair", default=None, help="input pair W,L in um")
    parser.add_argument("--latch-n", default=None, help="latch NMOS W,L in um")
    parser.add_argument("--latch-p", default=None, help="latch PMOS W,L in um")
    parser.add_argument("--out", default="build/sense_point", help="output folder")
    parser.add_argument("--no-offset", action="store_true", help="skip the latch sensitivities")
    parser.add_argument("--samples", type=int, default=0, help="also the offset sigma over N samples")
    parser.add_argument("--jobs", type=int, default=3, help="signoff runs at a time for --samples")
    args = parser.parse_args(argv)

    sizes = {}
    for option, devices in (("tail", ("XM0",)), ("pair", ("XM1", "XM2")),
                            ("latch_n", ("XM3", "XM4")), ("latch_p", ("XM5", "XM6"))):
        text = getattr(args, option)
        if text is None:
            continue
        try:
            width, length = (float(value) for value in text.split(","))
        except ValueError:
            parser.error(f"--{option.replace('_', '-')}: {text!r} is not W,L")
        for device in devices:
            sizes[device] = (width, length)
    label = "_".join("_".join(f"{value:g}" for value in sizes.get(device, device_size(device)))
                     for device in ("XM0", "XM1", "XM3", "XM5"))

    out = (ROOT / args.out).resolve()
    folder = out / label
    folder.mkdir(parents=True, exist_ok=True)
    models, osdi = kit_models()
    write_spiceinit(folder, osdi)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    pair_length = sizes.get("XM1", device_size("XM1"))[1]
    slope, square_current = characterise(pair_length, models, folder)

    point = operating_point(variant_text(sizes), models, folder, square_current, slope)
    for device in ("XM0", "XM1", "XM3", "XM5"):
        width, length = sizes.get(device, device_size(device))
        print(f"{device} = {width:g}/{length:g} um")
    print(f"slope_n = {slope:.3f}, square_current_na = {1e9 * square_current:.1f}")
    for key, value in point.items():
        print(f"{key} = {value:.3f}")
    if args.no_offset:
        return 0

    step = GATE_STEP_MV * 1e-3
    base = bench_offset(variant_text(sizes), label + "_base", out)
    nmos = bench_offset(variant_text(sizes, (step, 0.0)), label + "_nmos", out)
    pmos = bench_offset(variant_text(sizes, (0.0, step)), label + "_pmos", out)
    print(f"offset_nominal_mv = {base:.3f}")
    print(f"latch_nmos_to_input = {abs(nmos - base) / GATE_STEP_MV:.3f}")
    print(f"latch_pmos_to_input = {abs(pmos - base) / GATE_STEP_MV:.3f}")
    if args.samples:
        sigma = bench_offset(variant_text(sizes), label + "_mismatch", out, samples=args.samples, jobs=args.jobs)
        print(f"offset_sigma_mv = {sigma:.3f} ({args.samples} samples)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PointError, RuntimeError) as error:
        sys.exit(f"sense_point: {error}")
