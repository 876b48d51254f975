"""Fixed-seed mismatch benches of sg13_lv_nmos pairs, written to build/avt/pairs.csv.

Run from the project root: .venv/bin/python -m sizing.pairs
"""

import argparse
import csv
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sizing.acm import fit_specific_current, gm_over_id

LENGTHS_UM = (0.5, 0.25)
# outside the fit: checked for a length floor, --short
SHORT_LENGTHS_UM = (0.13, 0.18)
AREAS_UM2 = (0.5, 1.5, 4.5)
INVERSION_LEVELS = (0.2, 5.0, 150.0)
CURRENT_STEP = 1.1
HOLD_NS = 30.0
RAMP_NS = 1.0
TEMP_C = 27.0
VDD = 1.2
CHARACTERISE_WIDTH_UM = 4.0
FIELDS = ("l_um", "w_um", "area_um2", "inversion", "id_a", "slope_n", "specific_current_a",
          "temp_c", "pairs", "offset_mean_mv", "offset_sigma_mv", "gm_id_measured", "gm_id_acm")


def kit_models():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = Path(root, "ihp-sg13g2/libs.tech/ngspice/models")
    osdi = sorted(Path(root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models.is_dir() or not osdi:
        raise RuntimeError(f"IHP SG13G2 ngspice models not found under {root}")
    return models, osdi


def write_spiceinit(folder, osdi):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(deck, folder):
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck}: {(bad or [done.returncode])[0]}")


def staircase_pwl(levels, hold_ns, ramp_ns):
    points = [(0.0, levels[0])]
    now = hold_ns
    for previous, level in zip(levels, levels[1:]):
        points.append((now, previous))
        points.append((now + ramp_ns, level))
        now += hold_ns
    points.append((now, levels[-1]))
    return " ".join(f"{t:g}n {value:.6e}" for t, value in points)


def sample_times_ns(count, hold_ns):
    return [hold_ns * (k + 1) - 0.5 for k in range(count)]


def read_samples(table, times_ns, columns):
    """Values of each column at the given times from a wrdata file."""
    data = np.atleast_2d(np.loadtxt(table))
    time_s = data[:, 0]
    values = data[:, 1::2]
    if values.shape[1] != columns:
        raise RuntimeError(f"{table} has {values.shape[1]} columns, expected {columns}")
    rows = [int(np.argmin(np.abs(time_s - t * 1e-9))) for t in times_ns]
    return values[rows, :]


def characterise(length_um, models, folder):
    """gm/ID against ID of one nominal device, for n and I_S at this length."""
    gate_levels = np.round(np.arange(0.15, VDD + 1e-9, 0.01), 3)
    hold = 2.0
    deck = folder / f"char_l{length_um:g}.sp"
    deck.write_text(f"""* nominal sg13_lv_nmos, gm/ID against drain current
.lib {models}/cornerMOSlv.lib mos_tt
.temp {TEMP_C}
.options method=gear reltol=1e-4
vgate src 0 pwl({staircase_pwl(list(gate_levels), hold, 0.05)})
rgate src node 1k
vmeter node gd 0
xm gd gd 0 0 sg13_lv_nmos w={CHARACTERISE_WIDTH_UM}u l={length_um}u ng=1
.control
set num_threads=1
save v(gd) i(vmeter)
tran 10p {hold * len(gate_levels)}n
wrdata {deck.stem}.txt v(gd) i(vmeter)
.endc
.end
""")
    run_ngspice(deck, folder)
    samples = read_samples(folder / f"{deck.stem}.txt", sample_times_ns(len(gate_levels), hold), 2)
    voltage, current = samples[:, 0], samples[:, 1]
    keep = current > 1e-9
    voltage, current = voltage[keep], current[keep]
    gm_id = np.gradient(np.log(current), voltage)
    middle = slice(1, -1)
    slope, specific_current = fit_specific_current(current[middle], gm_id[middle], TEMP_C)
    square_current = specific_current * length_um / CHARACTERISE_WIDTH_UM
    return slope, square_current


def pair_deck(length_um, width_um, currents, pairs, seed, models, folder):
    stem = f"pairs_l{length_um:g}_w{width_um:g}"
    levels = []
    for current in currents:
        levels += [current, current * CURRENT_STEP]
    source = staircase_pwl(levels, HOLD_NS, RAMP_NS)
    devices = []
    nodes = []
    for k in range(pairs):
        for side in ("a", "b"):
            node = f"g{side}{k}"
            nodes.append(f"v({node})")
            devices.append(f"i{side}{k} 0 {node} pwl({source})")
            devices.append(f"xm{side}{k} {node} {node} 0 0 sg13_lv_nmos w={width_um}u l={length_um}u ng=1")
    deck = folder / f"{stem}.sp"
    # The diode-connected pairs hold no state, so the initial operating point is unique.
    deck.write_text(f"""* sg13_lv_nmos mismatch pairs, W = {width_um} um, L = {length_um} um
.lib {models}/cornerMOSlv.lib mos_tt_mismatch
.option seed={seed}
.temp {TEMP_C}
.options method=gear reltol=1e-4
{chr(10).join(devices)}
.control
set num_threads=1
save {' '.join(nodes)}
tran 0.1n {HOLD_NS * len(levels)}n
wrdata {stem}.txt {' '.join(nodes)}
.endc
.end
""")
    return deck, len(levels)


def measure_geometry(length_um, width_um, slope, square_current, pairs, seed, models, folder):
    specific_current = square_current * width_um / length_um
    currents = [level * specific_current for level in INVERSION_LEVELS]
    deck, steps = pair_deck(length_um, width_um, currents, pairs, seed, models, folder)
    run_ngspice(deck, folder)
    gates = read_samples(folder / f"{deck.stem}.txt", sample_times_ns(steps, HOLD_NS), 2 * pairs)
    rows = []
    for index, level in enumerate(INVERSION_LEVELS):
        low, high = gates[2 * index], gates[2 * index + 1]
        offset_mv = 1e3 * (low[0::2] - low[1::2])
        gm_id = np.log(CURRENT_STEP) / np.mean(high - low)
        rows.append({
            "l_um": length_um, "w_um": width_um, "area_um2": round(length_um * width_um, 6),
            "inversion": level, "id_a": f"{currents[index]:.6e}", "slope_n": f"{slope:.4f}",
            "specific_current_a": f"{specific_current:.6e}", "temp_c": TEMP_C, "pairs": pairs,
            "offset_mean_mv": f"{np.mean(offset_mv):.4f}",
            "offset_sigma_mv": f"{np.std(offset_mv, ddof=1):.4f}",
            "gm_id_measured": f"{gm_id:.3f}",
            "gm_id_acm": f"{float(gm_over_id(level, slope, TEMP_C)):.3f}",
        })
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/avt", help="output folder")
    parser.add_argument("--pairs", type=int, default=200, help="pairs per geometry")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (at most 2)")
    parser.add_argument("--short", action="store_true", help="also bench the short lengths")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2")

    models, osdi = kit_models()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    out = Path(args.out)
    folder = out / "run"
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, osdi)

    lengths = LENGTHS_UM + (SHORT_LENGTHS_UM if args.short else ())
    with ThreadPoolExecutor(args.jobs) as pool:
        characterised = dict(zip(lengths, pool.map(lambda l: characterise(l, models, folder), lengths)))
        for length_um, (slope, square_current) in characterised.items():
            print(f"L = {length_um} um: n = {slope:.3f}, I_S per square = {square_current * 1e9:.1f} nA")

        jobs = []
        for seed, (length_um, area) in enumerate(((l, a) for l in lengths for a in AREAS_UM2), start=11):
            slope, square_current = characterised[length_um]
            width_um = round(area / length_um, 4)
            jobs.append(pool.submit(measure_geometry, length_um, width_um, slope, square_current,
                                    args.pairs, seed, models, folder))
        rows = []
        for job in jobs:
            rows += job.result()

    table = out / "pairs.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_total = (cpu_after.ru_utime + cpu_after.ru_stime) - (cpu_before.ru_utime + cpu_before.ru_stime)
    print(f"wrote {table} ({len(rows)} rows), ngspice CPU {cpu_total:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
