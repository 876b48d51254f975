"""Margin-mode screen: the resistance in one cell's pull-down path at which
its read fails, in normal and in margin mode, on the whole macro."""

import csv
import math
import re
import sys
from pathlib import Path

from benches.search import spice
from benches.search.spice import ROOT, SimulationError, sample_time

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "cells"))
import gen_array  # noqa: E402
import gen_stimulus  # noqa: E402
from gen_stimulus import Cycle  # noqa: E402

# The weak cells sit on row 15, farthest from the decoder: word 30 (even
# columns, every bit 1) and word 31 (odd columns, every bit 0), so both
# polarities are read through the same eight slices. Row 14 holds the
# nominal words 28 (0x00) and 29 (0xFF). The array starts as the checkerboard.
WEAK_WORDS = {30: 0xFF, 31: 0x00}
NOMINAL_WORDS = {28: 0x00, 29: 0xFF}
MODES = ("normal", "margin")

# Search schedule. The first run spreads 8 resistances over four decades,
# one a bit; each later run puts 4 bits inside the bracket of each mode and
# polarity, so every run narrows a bracket by a factor of 5 in log R.
LOW_OHM = 1e4
HIGH_OHM = 1e8
REFINE_RUNS = 2
REFINE_POINTS = 4

# Without mismatch the symmetric slice decides within about 0.1 mV of zero, and
# a weak cell gave 2 mV in normal mode at tt even at 100 MOhm, from its own
# nodes charging, so no resistance made a normal read fail. On silicon a column
# fails where its offset eats the differential, so every slice here carries the
# offset of a column at three sigmas of the 5.0 mV design, against reading 0:
# the DL side of the input pair sees DL plus 15 mV. Word 31 (every bit 0) then
# fails first, and word 30 is helped by the same amount.
SCREEN_OFFSET_MV = 15.0


def resolution():
    """The ratio of the two ends of a final bracket."""
    first = (HIGH_OHM / LOW_OHM) ** (1 / 7)
    return first ** (1 / (REFINE_POINTS + 1) ** REFINE_RUNS)


def weak_bitcell(text=None):
    """The bitcell with an ideal resistor from both pull-down sources to VSS,
    derived from cells/bitcell.sp so that it follows the drawn cell."""
    if text is None:
        text = (ROOT / "cells" / "bitcell.sp").read_text()
    lines, found = [], 0
    for line in text.splitlines():
        if line.startswith(".subckt bitcell "):
            line = ".subckt bitcell_weak BL BLB WL VDD VSS rdefect=1"
        elif line.startswith(".ends"):
            lines.append("rdefect ns VSS {rdefect}")
            line = ".ends bitcell_weak"
        elif re.match(r"XMN[12] ", line):
            fields = line.split()
            if fields[3:5] != ["VSS", "VSS"]:
                raise ValueError(f"unexpected pull-down line: {line}")
            fields[3] = "ns"
            line = " ".join(fields)
            found += 1
        lines.append(line)
    if found != 2:
        raise ValueError(f"found {found} pull-down devices in the bitcell, expected 2")
    return "\n".join(lines) + "\n"


def _width_um(fields):
    for field in fields:
        if field.lower().startswith("w="):
            value = field[2:].lower()
            if not value.endswith("u"):
                raise ValueError(f"width without a micrometre unit: {field}")
            return float(value[:-1])
    raise ValueError("device line without a width: " + " ".join(fields))


def offset_netlist(text, offset_mv):
    """The corner's cells with a source from DL to the gates of the column
    slice's DL-side input pair, so that every sense amplifier sees DL plus
    offset_mv. The pair's fingers are found by their nets; the DLB side must
    have the same total width."""
    lines, inside, seen = [], False, False
    width = {"dl": 0.0, "dlb": 0.0}
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "column_slice"]:
            inside, seen = True, True
        elif inside and fields and fields[0].lower() == ".ends":
            lines.append(f"voffset dl_offset dl {offset_mv * 1e-3:g}")
            inside = False
        elif inside and len(fields) > 5 and fields[0][0] in "Xx" and fields[5] == "sg13_lv_nmos":
            drain, gate, source = (name.lower() for name in fields[1:4])
            for side in ("dl", "dlb"):
                if gate == side and {drain, source} == {f"xsa_x{side}", "xsa_tail"}:
                    width[side] += _width_um(fields)
                    if side == "dl":
                        fields[2] = "dl_offset"
                        line = " ".join(fields)
        lines.append(line)
    if not seen or inside:
        raise ValueError("no whole column_slice subcircuit in the netlist")
    if width["dl"] <= 0 or abs(width["dl"] - width["dlb"]) > 1e-6:
        raise ValueError(f"input pair widths {width['dl']:g} and {width['dlb']:g} um on DL and DLB")
    return "\n".join(lines) + "\n"


def weak_cells(resistances):
    """{(row, col): ohm} for the two weak words, bit b of each at resistances[addr][b]."""
    cells = {}
    for addr, values in resistances.items():
        for (row, col), ohm in zip(gen_stimulus.word_cells(addr), values):
            cells[(row, col)] = ohm
    return cells


def local_array(cells):
    """The array netlist of cells/gen_array.py with the weak cells swapped in."""
    lines, swapped = [], 0
    for line in gen_array.netlist().splitlines():
        match = re.match(r"xr(\d+)c(\d+) (.*) bitcell$", line)
        if match and (int(match[1]), int(match[2])) in cells:
            ohm = cells[(int(match[1]), int(match[2]))]
            line = f"xr{match[1]}c{match[2]} {match[3]} bitcell_weak rdefect={ohm:.6g}"
            swapped += 1
        lines.append(line)
    if swapped != len(cells):
        raise ValueError(f"swapped {swapped} of {len(cells)} weak cells")
    return weak_bitcell() + "\n".join(lines) + "\n"


def first_cycles():
    """Nominal and weak reads in normal mode, then the same in margin mode.
    Each read expects the complement of the read before it."""
    return [Cycle("r", 28), Cycle("r", 30), Cycle("r", 31), Cycle("r", 29),
            Cycle("r", 31, tm=1), Cycle("r", 30, tm=1), Cycle("r", 28, tm=1), Cycle("r", 29, tm=1)]


def refine_cycles():
    return [Cycle("r", 28), Cycle("r", 30), Cycle("r", 31), Cycle("r", 30, tm=1), Cycle("r", 31, tm=1)]


def expected(addr):
    return {**WEAK_WORDS, **NOMINAL_WORDS}[addr]


def check_alternation(cycles):
    for before, after in zip(cycles, cycles[1:]):
        if expected(before.addr) != 0xFF ^ expected(after.addr):
            raise ValueError(f"read of word {after.addr} does not expect the complement of the one before")


def simulate(corner, cycles, resistances, name, netlist):
    check_alternation(cycles)
    cells = weak_cells(resistances)
    array = corner.folder / f"{name}_array.sp"
    array.write_text(local_array(cells))
    stimulus = gen_stimulus.stimulus(cycles).splitlines()
    stimulus += gen_array.ic_lines(gen_stimulus.checker, spice.ARRAY)
    outputs = [f"dout{b}" for b in range(8)]
    weak_nodes = [f"{spice.ARRAY}.xr{r}c{c}.{node}" for r, c in sorted(cells) for node in ("q", "qb")]
    times = [sample_time(k) for k in range(len(cycles))]
    saves = ["vdd", "xdut.sae"] + outputs + weak_nodes
    saves += [f"xdut.xs{b}.{line}" for b in range(8) for line in ("dl", "dlb")]
    stimulus += [".save " + " ".join(f"v({s})" for s in saves[i:i + 8]) for i in range(0, len(saves), 8)]
    control = ["run", "rusage everything", "wrdata sae.txt v(xdut.sae)"]
    control += spice.sample_commands(outputs + weak_nodes, times)
    control += differential_commands(cycles, corner.vdd)
    stop = gen_stimulus.stop_ns(cycles)
    deck = spice.macro_deck("sram32x8 margin-mode screen, weak cells on row 15", corner,
                            stimulus, control, stop, array=array, netlist=netlist)
    log, cpu = spice.run(deck, corner.folder, name)
    samples = spice.read_samples(log, len(times), outputs + weak_nodes)
    samples["dv_mv"] = read_differentials(log, len(cycles))
    sae_t, sae_v = spice.read_waveform(corner.folder / "sae.txt")
    rises = [t * 1e9 for t in spice.rising_crossings(sae_t, sae_v, corner.vdd / 2)]
    for k in range(len(cycles)):
        count = sum(gen_stimulus.edge(k) <= t < gen_stimulus.edge(k + 1) for t in rises)
        if count != 1:
            raise SimulationError(f"{name}: SAE rose {count} times in read {k}")
    return samples, cells, cpu


def differential_commands(cycles, vdd):
    """Echo 'dv READ BIT MV', the data-line differential at SAE 50% in the
    direction of the expected bit."""
    lines = [f"let half = {vdd / 2:.4f}"]
    for k, cycle in enumerate(cycles):
        word = expected(cycle.addr)
        lines += ["let tsae = -1",
                  f"meas tran tsae when v(xdut.sae)=half rise=1 td={gen_stimulus.edge(k):.4f}n"]
        for b in range(8):
            sign = "" if (word >> b) & 1 else "-"
            lines += ["let dl = -9", "let dlb = -9",
                      f"meas tran dl find v(xdut.xs{b}.dl) at=$&tsae",
                      f"meas tran dlb find v(xdut.xs{b}.dlb) at=$&tsae",
                      f"let dv = {sign}(dl - dlb) * 1000",
                      "if tsae < 0 | dl < -1 | dlb < -1", "  let dv = -9999", "end",
                      f'echo "dv {k} {b} $&dv"']
    return lines


def read_differentials(log, count):
    """{(read, bit): mV} from the dv lines; a failed measure is an error."""
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] == "dv":
            found[(int(parts[1]), int(parts[2]))] = float(parts[3])
    for k in range(count):
        for b in range(8):
            if found.get((k, b), -9999) <= -9999:
                raise SimulationError(f"no differential for read {k}, bit {b}")
    return found


def bit_verdicts(samples, cycles, vdd):
    """For each read, the bits that came out right (True) or not."""
    verdicts = []
    for k, cycle in enumerate(cycles):
        word = expected(cycle.addr)
        row = []
        for b in range(8):
            value = samples[f"dout{b}"][k]
            row.append(value >= 0.9 * vdd if (word >> b) & 1 else value <= 0.1 * vdd)
        verdicts.append(row)
    return verdicts


def flipped_cells(samples, cells):
    """Weak cells that no longer hold their start value at the last sample.
    q and qb are compared with each other, since with a large resistance
    the low node of a weak cell can rest above VDD/2."""
    count = 0
    for (row, col) in cells:
        q = samples[f"{spice.ARRAY}.xr{row}c{col}.q"][-1]
        qb = samples[f"{spice.ARRAY}.xr{row}c{col}.qb"][-1]
        if (q > qb) != bool(gen_stimulus.checker(row, col)):
            count += 1
    return count


class Bracket:
    """Largest resistance seen to read right and smallest seen to fail."""

    def __init__(self):
        self.passing, self.failing = [], []

    def add(self, ohm, ok):
        (self.passing if ok else self.failing).append(ohm)

    @property
    def fail(self):
        return min(self.failing) if self.failing else None

    @property
    def good(self):
        """The largest passing resistance below the first failure."""
        limit = self.fail if self.fail is not None else math.inf
        below = [ohm for ohm in self.passing if ohm < limit]
        return max(below) if below else None

    def breaks(self):
        """Passing resistances above the first failure, which a monotonic
        read would not have."""
        return sum(ohm > self.fail for ohm in self.passing) if self.fail is not None else 0

    def points(self, count):
        """count resistances spread evenly in log R inside the bracket, or the
        top of the range again if this polarity has not failed."""
        if self.fail is None or self.good is None:
            return [HIGH_OHM] * count
        ratio = self.fail / self.good
        return [self.good * ratio ** ((i + 1) / (count + 1)) for i in range(count)]


def first_resistances():
    values = [LOW_OHM * (HIGH_OHM / LOW_OHM) ** (b / 7) for b in range(8)]
    return {addr: list(values) for addr in WEAK_WORDS}


def refine_resistances(brackets):
    """Bits 0 to 3 of each weak word inside its normal bracket, 4 to 7 inside its margin one."""
    return {addr: brackets[(addr, "normal")].points(REFINE_POINTS)
            + brackets[(addr, "margin")].points(REFINE_POINTS) for addr in WEAK_WORDS}


def tally(brackets, cycles, verdicts, resistances):
    """Add each weak bit's answer to its bracket and count the nominal bits
    that failed."""
    nominal_failed = 0
    for cycle, row in zip(cycles, verdicts):
        if cycle.addr in NOMINAL_WORDS:
            nominal_failed += row.count(False)
            continue
        mode = "margin" if cycle.tm else "normal"
        for b, ok in enumerate(row):
            brackets[(cycle.addr, mode)].add(resistances[cycle.addr][b], ok)
    return nominal_failed


def threshold(brackets, mode):
    """The mode's threshold: the largest resistance that still reads right in
    the polarity that fails first, with the smallest failing one above it."""
    failing = [(brackets[(addr, mode)].fail, addr) for addr in WEAK_WORDS
               if brackets[(addr, mode)].fail is not None]
    if not failing:
        raise SimulationError(f"no weak cell failed in {mode} mode up to {HIGH_OHM:.3g} Ohm")
    fail, addr = min(failing)
    good = brackets[(addr, mode)].good
    if good is None:
        raise SimulationError(f"word {addr} failed in {mode} mode already at {fail:.3g} Ohm")
    return good, fail, addr


def cell_current_deck(corner, ohm):
    lines = [f"* weak bitcell read current, {ohm:.6g} Ohm in its pull-down path",
             f".include {corner.header}",
             weak_bitcell(),
             "vdd vdd 0 {vdd}", "vbl bl 0 {vdd}", "vblb blb 0 {vdd}",
             "vwl swl 0 pwl(0 0 0.2n 0 0.25n {vdd})", "rwl swl wl 1k",
             f"xdut bl blb wl vdd 0 bitcell_weak rdefect={ohm:.6g}",
             ".ic v(xdut.q)=0 v(xdut.qb)={vdd}",
             ".options method=gear reltol=1e-4",
             ".control", "set num_threads=1", "save v(xdut.q) v(xdut.qb) i(vbl)",
             "tran 5p 1.5n uic",
             "let i_bl = 1", "let q_end = -9", "let qb_end = -9",
             "meas tran i_bl avg i(vbl) from=1n to=1.45n",
             "meas tran q_end find v(xdut.q) at=1.45n",
             "meas tran qb_end find v(xdut.qb) at=1.45n",
             "let read_ua = -1e6 * i_bl",
             'echo "cell $&read_ua $&q_end $&qb_end"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cell_current(corner, ohm, name):
    log, cpu = spice.run(cell_current_deck(corner, ohm), corner.folder, name)
    found = [line.split() for line in log.splitlines() if line.startswith("cell ")]
    if len(found) != 1:
        raise SimulationError(f"{name}: no read current in the log")
    current, q, qb = (float(value) for value in found[0][1:])
    # With a large resistance q rises well above 0.5 VDD while qb stays
    # higher still, so the state is judged by the pair and not by q alone.
    if qb - q < 0.2 * corner.vdd or current <= 0:
        raise SimulationError(f"{name}: the cell lost its state or drew {current:.3g} uA")
    return current, cpu


def main():
    try:
        corner = spice.Corner()
        netlist = corner.folder / "cells_offset.spice"
        netlist.write_text(offset_netlist(Path(corner.netlist).read_text(), SCREEN_OFFSET_MV))
        brackets = {(addr, mode): Bracket() for addr in WEAK_WORDS for mode in MODES}
        cpu_total, nominal_failed, flipped = 0.0, 0, 0
        rows = [["run", "word", "mode", "bit", "ohm", "read_right", "dv_mv"]]
        for run in range(1 + REFINE_RUNS):
            cycles = first_cycles() if run == 0 else refine_cycles()
            resistances = first_resistances() if run == 0 else refine_resistances(brackets)
            samples, cells, cpu = simulate(corner, cycles, resistances, f"run{run}", netlist)
            cpu_total += cpu
            verdicts = bit_verdicts(samples, cycles, corner.vdd)
            nominal_failed += tally(brackets, cycles, verdicts, resistances)
            flipped += flipped_cells(samples, cells)
            for k, cycle in enumerate(cycles):
                if cycle.addr in WEAK_WORDS:
                    for b in range(8):
                        rows.append([run, cycle.addr, "margin" if cycle.tm else "normal", b,
                                     f"{resistances[cycle.addr][b]:.6g}", int(verdicts[k][b]),
                                     f"{samples['dv_mv'][(k, b)]:.3f}"])
            for (addr, mode), bracket in sorted(brackets.items()):
                good, fail = bracket.good, bracket.fail
                print(f"run {run}: word {addr} {mode}: reads at {good or 0:.4g} Ohm, "
                      f"fails at {fail or math.inf:.4g} Ohm", flush=True)
        normal, normal_fail, normal_word = threshold(brackets, "normal")
        margin, margin_fail, margin_word = threshold(brackets, "margin")
        nominal_ua, cpu = cell_current(corner, 1e-3, "cell_nominal")
        cpu_total += cpu
        normal_ua, cpu = cell_current(corner, normal, "cell_normal")
        cpu_total += cpu
        margin_ua, cpu = cell_current(corner, margin, "cell_margin")
        cpu_total += cpu
        grid = []
        for index, ohm in enumerate(first_resistances()[30]):
            current, cpu = cell_current(corner, ohm, f"cell_grid{index}")
            cpu_total += cpu
            grid.append((ohm, current))
    except (SimulationError, ValueError) as error:
        print(f"error: {error}")
        return 1

    with open(corner.folder / "screen.csv", "w", newline="") as handle:
        csv.writer(handle).writerows(rows)
    # differential at SAE against cell current on the first run's grid, for
    # the comparison with the model
    print("grid: ohm, read uA, dv normal and margin (mV) of word 30, then of word 31")
    first = {(row[1], row[2], row[3]): row[6] for row in rows[1:] if row[0] == 0}
    for b, (ohm, current) in enumerate(grid):
        values = [first[(addr, mode, b)] for addr in WEAK_WORDS for mode in MODES]
        print(f"grid {ohm:.4g} {current:.4g} " + " ".join(values))
    breaks = sum(bracket.breaks() for bracket in brackets.values())
    print(f"normal threshold from word {normal_word}, margin threshold from word {margin_word}; "
          f"brackets {normal:.4g} to {normal_fail:.4g} and {margin:.4g} to {margin_fail:.4g} Ohm")
    print(f"normal_threshold_kohm = {normal / 1e3:.4g}")
    print(f"margin_threshold_kohm = {margin / 1e3:.4g}")
    print(f"threshold_ratio = {margin / normal:.4f}")
    print(f"search_resolution = {resolution():.4f}")
    print(f"nominal_read_ua = {nominal_ua:.4g}")
    print(f"normal_threshold_ua = {normal_ua:.4g}")
    print(f"margin_threshold_ua = {margin_ua:.4g}")
    print(f"normal_threshold_pct = {100 * normal_ua / nominal_ua:.4g}")
    print(f"margin_threshold_pct = {100 * margin_ua / nominal_ua:.4g}")
    print(f"current_ratio = {margin_ua / normal_ua:.4g}")
    print(f"nominal_bits_failed = {nominal_failed}")
    print(f"weak_cells_flipped = {flipped}")
    print(f"order_breaks = {breaks}")
    print(f"cpu_s = {cpu_total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
