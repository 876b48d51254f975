#!/usr/bin/env python3
"""Datasheet plots from the run folders of `signoff run signoff/sram32x8.toml`
and `signoff run signoff/sram32x8_assembled.toml`.

Usage: python doc/plot_figures.py [--no-offsets] [MACRO_RUN [ASSEMBLED_RUN]]
(default build/signoff/sram32x8 and build/signoff/sram32x8_assembled)
Writes doc/offset_tt.png, doc/differential_corners.png and doc/energy_split.png;
--no-offsets leaves doc/offset_tt.png as it is, for a run without the offset samples.
"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class RunError(RuntimeError):
    pass


def figures(log, name):
    """Every value printed as 'name = number' in one bench log."""
    values = []
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == name:
            values.append(float(match.group(2)))
    if not values:
        raise RunError(f"{log}: no {name}")
    return values


def offsets(run):
    logs = sorted((run / "spec/offset").glob("tt_sample_*/run.log"))
    if len(logs) != 40:
        raise RunError(f"{run}: {len(logs)} offset samples, expected 40")
    return np.array([figures(log, "offset_mv")[0] for log in logs])


def plot_offsets(values, path):
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.hist(values, bins=np.arange(-16, 12, 2), color="tab:blue", edgecolor="white")
    ax.axvline(values.mean(), color="black", linewidth=1)
    ax.set_xlabel("input-referred offset (mV)")
    ax.set_ylabel("samples")
    ax.set_title(f"offset at tt, 40 samples: mean {values.mean():.2f} mV, "
                 f"sigma {values.std(ddof=1):.2f} mV", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=110)


def plot_differentials(run, assembled, path):
    """Every bit of the read bench at the five corners, and of the whole
    extracted macro under both data backgrounds at its three."""
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    drawn = [("read", "D", "tab:purple", "drawn macro, checkerboard"),
             ("read_solid", "s", "tab:green", "drawn macro, solid rows")]
    # the assembled configuration reads each background at its own corners
    read_at = {bench: [c for c in CORNERS if (assembled / f"spec/{bench}/{c}/run.log").is_file()]
               for bench, *_ in drawn}
    for bench, corners in read_at.items():
        if not corners:
            raise RunError(f"{assembled}: no {bench} run")
    for index, corner in enumerate(CORNERS):
        log = run / f"spec/read/{corner}/run.log"
        for ax, name in ((left, "dv_normal_mv"), (right, "dv_margin_pct")):
            values = figures(log, name)
            ax.plot([index - 0.15] * len(values), values, "o", color="tab:blue", markersize=3,
                    label="read bench, lumped wire" if index == 0 else None)
        for offset, (bench, marker, colour, label) in zip((0.05, 0.2), drawn):
            if corner not in read_at[bench]:
                continue
            log = assembled / f"spec/{bench}/{corner}/run.log"
            for ax, name in ((left, "dv_normal_mv"), (right, "dv_margin_pct")):
                values = figures(log, name)
                ax.plot([index + offset] * len(values), values, marker, color=colour, markersize=3,
                        label=label if corner == read_at[bench][0] else None)
    left.axhline(90, color="tab:red", linewidth=1)
    left.fill_between([-0.4, 0.4], 150, 250, color="tab:green", alpha=0.15)
    left.set_ylabel("normal differential at SAE (mV)")
    right.axhspan(35, 55, color="tab:green", alpha=0.15)
    right.set_ylabel("margin over normal (%)")
    for ax in (left, right):
        ax.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8)
    left.set_ylim(0, 300)
    right.set_ylim(30, 60)
    right.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(path, dpi=110)


# Split of attempt 15 by block supply (doc/energy.md, make energy-split at tt
# on commit 4f9e60b), schematic slices, and the budget lines of the same note.
ENERGY_BLOCKS = ["sense amplifiers", "control", "row decoder", "SAE chain", "slices"]
ENERGY_BUDGET_PJ = [0.62, 0.17, 0.10, 0.04, 0.12]
ENERGY_ATTEMPT_15_PJ = [1.22, 0.53, 0.22, 0.11, 0.21]


def plot_energy(path):
    fig, ax = plt.subplots(figsize=(6, 3.2))
    place = np.arange(len(ENERGY_BLOCKS))
    ax.bar(place - 0.2, ENERGY_BUDGET_PJ, 0.4, label="budget", color="tab:gray")
    ax.bar(place + 0.2, ENERGY_ATTEMPT_15_PJ, 0.4, label="energy split, attempt 15",
           color="tab:blue")
    ax.set_xticks(place, ENERGY_BLOCKS, fontsize=8)
    ax.set_ylabel("energy of one read at tt (pJ)")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=110)


def main(argv):
    arguments = argv[1:]
    with_offsets = "--no-offsets" not in arguments
    arguments = [a for a in arguments if a != "--no-offsets"]
    run = Path(arguments[0]) if arguments else ROOT / "build/signoff/sram32x8"
    assembled = Path(arguments[1]) if len(arguments) > 1 else ROOT / "build/signoff/sram32x8_assembled"
    for folder in (run, assembled):
        if not folder.is_dir():
            raise RunError(f"{folder}: no run folder")
    if with_offsets:
        plot_offsets(offsets(run), ROOT / "doc/offset_tt.png")
    plot_differentials(run, assembled, ROOT / "doc/differential_corners.png")
    plot_energy(ROOT / "doc/energy_split.png")


if __name__ == "__main__":
    main(sys.argv)
