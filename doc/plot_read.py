#!/usr/bin/env python3
"""Plot a normal and a margin-mode read of the read bench (doc/read_tt.png).

Reruns the deck that `make demo` left in build/signoff/sram32x8.sim.read, with
the extracted slice in every column, and replaces its checks by a dump of the
plotted nodes.
"""

import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gen_stimulus  # noqa: E402

NODES = ["v(xdut.wl15)", "v(xdut.sae)", "v(xdut.xs0.dl)", "v(xdut.xs0.dlb)", "v(dout0)", "v(clk)"]


def main(corner="tt"):
    run = ROOT / f"build/signoff/sram32x8.sim.read/spec/read/{corner}"
    deck = (run / "run.sp").read_text()
    body = deck[:deck.index(".control")]
    body = "\n".join(line for line in body.splitlines() if not line.startswith(".save"))
    dump = run / "waves.txt"
    control = [".save " + " ".join(NODES), ".control", "set num_threads=1", "run",
               "set wr_singlescale", f"wrdata {dump} " + " ".join(NODES), ".endc", ".end"]
    (run / "waves.sp").write_text(body + "\n" + "\n".join(control) + "\n")
    spiceinit = ROOT / "build/signoff/sram32x8.sim.read/spice/.spiceinit"
    (run / ".spiceinit").write_text(spiceinit.read_text())
    subprocess.run(["ngspice", "-b", "waves.sp"], cwd=run, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    data = np.loadtxt(dump)
    time = data[:, 0]

    cycles = gen_stimulus.read_cycles()
    index = {c.label: k for k, c in enumerate(cycles)}
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, label, title in ((axes[0], "normal_0", "normal mode (TM = 0)"),
                               (axes[1], "margin_0", "margin mode (TM = 1)")):
        start = gen_stimulus.edge(index[label]) * 1e-9
        keep = (time > start - 0.2e-9) & (time < start + 2.0e-9)
        t = (time[keep] - start) * 1e9
        for column, name in zip(range(1, len(NODES) + 1),
                                ["WL15", "SAE", "DL bit 0", "DLB bit 0", "DOUT0", "CLK"]):
            axis.plot(t, data[keep, column], label=name, lw=1.2)
        axis.set_title(f"read of 0x00, {title}", fontsize=10)
        axis.set_xlabel("time after the CLK edge (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[1].legend(fontsize=8, loc="center right")
    fig.suptitle(f"read bench, {corner}, extracted slices, decoder, chain and control", fontsize=10)
    fig.tight_layout()
    out = ROOT / f"doc/read_{corner}.png"
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(*sys.argv[1:])
