"""Setup and hold of ADDR, DIN, WE and TM on the whole macro, by bisection."""

import argparse
import csv
import sys
from pathlib import Path

from benches.gen_stimulus import gen_array
from benches.search import spice
from benches.search.spice import SimulationError, clock_mid, edge, sample_time

# Skew range and steps. Setup is CLK at 50% minus the input at 50%, hold the
# input at 50% minus CLK at 50%, both at the sources. Six halvings of 1.28 ns
# leave 20 ps.
LOW_NS = -0.50
HIGH_NS = 0.78
STEPS = 6
DEFAULT_CHANGE_BEFORE_EDGE_NS = 2.5
INITIAL_SAMPLE_NS = 4.0


def code(addr):
    """Initial content of each word, different for all 32."""
    return (37 * addr + 11) & 0xFF


def initial_cell(row, col):
    addr = 2 * row + (col & 1)
    return (code(addr) >> (col >> 1)) & 1


def written_values():
    """Write data that is no word's initial content. The DIN setup write
    flips every bit of the write before it, and its hold cycle flips them back."""
    taken = {code(a) for a in range(32)}
    free = [v for v in range(256) if v not in taken and (0xFF ^ v) not in taken]
    x3 = free[3]
    pool = [v for v in free if v not in (x3, 0xFF ^ x3)]
    return {"x1": pool[10], "x2": pool[20], "x3": x3, "x4": 0xFF ^ x3,
            "x5": pool[30], "x6": pool[40], "x7": pool[50]}


class Cycle:
    def __init__(self, op, addr, data=None, tm=0):
        self.op, self.addr, self.data, self.tm = op, addr, data, tm


class Test:
    """One timed transition: side 'setup' moves the change into cycle towards
    its edge, 'hold' moves the change out of cycle (into cycle + 1) towards
    the edge that begins cycle."""

    def __init__(self, name, group, inputs, side, cycle, check):
        self.name, self.group, self.inputs = name, group, inputs
        self.side, self.cycle, self.check = side, cycle, check


ADDR = [f"a{i}" for i in range(5)]
DIN = [f"din{i}" for i in range(8)]


def sequence():
    x = written_values()
    cycles = [
        Cycle("r", 0x00),               # 0  normal-mode reference
        Cycle("r", 0x1F),               # 1  ADDR setup, read
        Cycle("r", 0x0C, tm=1),         # 2  margin-mode reference, ADDR hold, read
        Cycle("w", 0x13, x["x1"]),      # 3  WE setup, read to write
        Cycle("w", 0x0C, x["x2"]),      # 4  ADDR setup, write
        Cycle("w", 0x13, x["x3"]),      # 5  ADDR hold, write
        Cycle("w", 0x0C, x["x4"]),      # 6  DIN setup
        Cycle("w", 0x0C, x["x3"]),      # 7  DIN hold
        Cycle("r", 0x0C),               # 8  WE setup, write to read
        Cycle("w", 0x0C, x["x5"]),      # 9  WE hold, write before a read
        Cycle("r", 0x0C),               # 10 WE hold, read before a write
        Cycle("w", 0x13, x["x7"]),      # 11 plain write
        Cycle("r", 0x13, tm=1),         # 12 TM setup, 0 to 1
        Cycle("r", 0x0C, tm=0),         # 13 TM setup, 1 to 0
        Cycle("r", 0x13, tm=1),         # 14 TM hold, margin read
        Cycle("r", 0x0C, tm=0),         # 15 TM hold, normal read
        Cycle("r", 0x13, tm=1),         # 16 plain margin read
    ]
    # DIN in a read cycle: the value that a read wrongly turned into a write
    # would store, chosen to differ from the word read
    read_din = {8: x["x4"], 10: x["x6"]}
    tests = [
        Test("addr_setup_read", "addr", ADDR, "setup", 1, "read_address"),
        Test("addr_hold_read", "addr", ADDR, "hold", 2, "read_address"),
        Test("we_setup_read_to_write", "we", ["we"], "setup", 3, "whole"),
        Test("addr_setup_write", "addr", ADDR, "setup", 4, "write_address"),
        Test("addr_hold_write", "addr", ADDR, "hold", 5, "write_address"),
        Test("din_setup", "din", DIN, "setup", 6, "write_data"),
        Test("din_hold", "din", DIN, "hold", 7, "write_data"),
        Test("we_setup_write_to_read", "we", ["we"], "setup", 8, "whole"),
        Test("we_hold_write", "we", ["we"], "hold", 9, "whole"),
        Test("we_hold_read", "we", ["we"], "hold", 10, "whole"),
        Test("tm_setup_to_margin", "tm", ["tm"], "setup", 12, "mode"),
        Test("tm_setup_to_normal", "tm", ["tm"], "setup", 13, "mode"),
        Test("tm_hold_margin", "tm", ["tm"], "hold", 14, "mode"),
        Test("tm_hold_normal", "tm", ["tm"], "hold", 15, "mode"),
    ]
    plain = [0, 11, 16]
    return cycles, read_din, tests, plain


def input_series(cycles, read_din):
    values = {name: [] for name in spice.INPUTS}
    din = 0
    for k, cy in enumerate(cycles):
        din = cy.data if cy.op == "w" else read_din.get(k, din)
        for i in range(5):
            values[f"a{i}"].append((cy.addr >> i) & 1)
        for b in range(8):
            values[f"din{b}"].append((din >> b) & 1)
        values["we"].append(int(cy.op == "w"))
        values["tm"].append(cy.tm)
    return values


def stimulus_for(skews, cycles=None, read_din=None, tests=None):
    """PWL sources with every tested transition at its skew; skews maps
    (test name, input) to ns."""
    if cycles is None:
        cycles, read_din, tests, _ = sequence()
    values = input_series(cycles, read_din)
    changes = {name: [edge(k) - DEFAULT_CHANGE_BEFORE_EDGE_NS for k in range(len(cycles))]
               for name in spice.INPUTS}
    for test in tests:
        for name in test.inputs:
            skew = skews[(test.name, name)]
            if test.side == "setup":
                k = test.cycle
                start = clock_mid(k) - skew - spice.EDGE_NS / 2
            else:
                k = test.cycle + 1
                start = clock_mid(test.cycle) + skew - spice.EDGE_NS / 2
            if values[name][k] == values[name][k - 1]:
                raise ValueError(f"{test.name}: {name} does not change into cycle {k}")
            changes[name][k] = start
    return spice.clock_source(len(cycles)) + spice.input_sources(values, changes)


# reading the run

def digitize(value, vdd, low=0.2, high=0.8):
    if value >= high * vdd:
        return 1
    if value <= low * vdd:
        return 0
    return None


def words_of(cells):
    """Word values from {(row, col): bit}; None for a word with a midrail cell."""
    words = []
    for addr in range(32):
        bits = [cells[rc] for rc in spice.word_cells(addr)]
        words.append(None if None in bits else sum(bit << b for b, bit in enumerate(bits)))
    return words


class CycleRecord:
    def __init__(self, before, after, dout, sae_rises, sae_ns):
        self.before, self.after, self.dout = before, after, dout
        self.sae_rises, self.sae_ns = sae_rises, sae_ns


def cell_signals():
    return [f"{spice.ARRAY}.xr{r}c{c}.q" for r in range(16) for c in range(16)]


def records_from(samples, sae_times_s, cycles, vdd):
    """Per-cycle array words before and after, DOUT and SAE rises."""
    states = []
    for index in range(len(cycles) + 1):
        cells = {(r, c): digitize(samples[f"{spice.ARRAY}.xr{r}c{c}.q"][index], vdd)
                 for r in range(16) for c in range(16)}
        states.append(words_of(cells))
    records = []
    for k in range(len(cycles)):
        bits = [digitize(samples[f"dout{b}"][k + 1], vdd, 0.1, 0.9) for b in range(8)]
        dout = None if None in bits else sum(bit << b for b, bit in enumerate(bits))
        rises = [t * 1e9 for t in sae_times_s if edge(k) <= t * 1e9 < edge(k + 1)]
        sae_ns = rises[0] - clock_mid(k) if rises else None
        records.append(CycleRecord(states[k], states[k + 1], dout, len(rises), sae_ns))
    return states[0], records


def read_ok(record, addr):
    return (record.sae_rises == 1 and None not in record.before and record.after == record.before
            and record.dout is not None and record.dout == record.before[addr])


def write_ok(record, addr, data):
    if record.sae_rises != 0 or None in record.before:
        return False
    expect = list(record.before)
    expect[addr] = data
    return record.after == expect


def cycle_ok(record, cycle):
    if cycle.op == "r":
        return read_ok(record, cycle.addr)
    return write_ok(record, cycle.addr, cycle.data)


def bits_of(mask, width):
    return [(mask >> i) & 1 for i in range(width)]


def judge(test, cycle, record, references):
    """Pass (True) or fail for each input of the test."""
    count = len(test.inputs)
    fail_all = [False] * count
    if test.check == "whole":
        return [cycle_ok(record, cycle)] * count
    if test.check == "mode":
        if not read_ok(record, cycle.addr) or record.sae_ns is None:
            return fail_all
        mine, other = (references["margin"], references["normal"]) if cycle.tm else \
            (references["normal"], references["margin"])
        return [abs(record.sae_ns - mine) < abs(record.sae_ns - other)]
    if test.check == "read_address":
        if record.sae_rises != 1 or None in record.before or record.after != record.before \
                or record.dout is None:
            return fail_all
        matches = [a for a in range(32) if record.before[a] == record.dout]
        if len(matches) != 1:
            return fail_all
        return [not bit for bit in bits_of(matches[0] ^ cycle.addr, 5)]
    if test.check == "write_address":
        if record.sae_rises != 0 or None in record.before or None in record.after:
            return fail_all
        changed = [a for a in range(32) if record.after[a] != record.before[a]]
        if len(changed) != 1 or record.after[changed[0]] != cycle.data:
            return fail_all
        return [not bit for bit in bits_of(changed[0] ^ cycle.addr, 5)]
    if test.check == "write_data":
        if record.sae_rises != 0 or None in record.before or None in record.after:
            return fail_all
        if any(record.after[a] != record.before[a] for a in range(32) if a != cycle.addr):
            return fail_all
        return [not bit for bit in bits_of(record.after[cycle.addr] ^ cycle.data, 8)]
    raise ValueError(f"unknown check {test.check}")


def references_from(records):
    """SAE times of the two modes. Only the tap matters here: the margin
    reference is also the ADDR hold read, whose word may be wrong."""
    normal, margin = records[0], records[2]
    for name, record in (("normal", normal), ("margin", margin)):
        if record.sae_rises != 1 or record.sae_ns is None:
            raise SimulationError(f"the {name}-mode reference read fired SAE {record.sae_rises} times")
    if normal.sae_ns - margin.sae_ns < 0.05:
        raise SimulationError(f"the taps are not apart: SAE at {normal.sae_ns:.3f} ns normal, "
                              f"{margin.sae_ns:.3f} ns margin")
    return {"normal": normal.sae_ns, "margin": margin.sae_ns}


class Search:
    """Fixed-step bisection of every (test, input) at once. lo fails, hi passes."""

    def __init__(self, keys, low=LOW_NS, high=HIGH_NS):
        self.lo = {key: low for key in keys}
        self.hi = {key: high for key in keys}
        self.seen_pass = {key: False for key in keys}
        self.seen_fail = {key: False for key in keys}

    def probes(self):
        return {key: round((self.lo[key] + self.hi[key]) / 2, 6) for key in self.lo}

    def update(self, probes, passed):
        for key, skew in probes.items():
            if passed[key]:
                self.hi[key], self.seen_pass[key] = skew, True
            else:
                self.lo[key], self.seen_fail[key] = skew, True

    def result(self, key):
        """The least skew seen to pass, or None if none passed."""
        return self.hi[key] if self.seen_pass[key] else None


def worst(values):
    """The largest of the figures, or None if any is missing."""
    if not values or any(v is None for v in values):
        return None
    return max(values)


def simulate(corner, skews, folder, name):
    cycles, read_din, tests, _ = sequence()
    stimulus = stimulus_for(skews, cycles, read_din, tests)
    stimulus += gen_array.ic_lines(initial_cell, spice.ARRAY)
    signals = cell_signals()
    outputs = [f"dout{b}" for b in range(8)]
    times = [INITIAL_SAMPLE_NS] + [sample_time(k) for k in range(len(cycles))]
    saves = ["vdd", "xdut.sae"] + outputs + signals
    stimulus += [".save " + " ".join(f"v({s})" for s in saves[i:i + 8]) for i in range(0, len(saves), 8)]
    control = ["run", "rusage everything", "wrdata sae.txt v(xdut.sae)"]
    control += spice.sample_commands(outputs + signals, times)
    stop = edge(len(cycles)) + 1.0
    deck = spice.macro_deck("sram32x8 setup and hold, one bisection step", corner,
                            stimulus, control, stop)
    log, cpu = spice.run(deck, folder, name)
    samples = spice.read_samples(log, len(times), outputs + signals)
    sae_t, sae_v = spice.read_waveform(Path(folder) / "sae.txt")
    crossings = spice.rising_crossings(sae_t, sae_v, corner.vdd / 2)
    return cycles, tests, samples, crossings, cpu


def evaluate(cycles, tests, plain, samples, crossings, vdd):
    start, records = records_from(samples, crossings, cycles, vdd)
    expect_start = words_of({(r, c): initial_cell(r, c) for r in range(16) for c in range(16)})
    if start != expect_start:
        raise SimulationError("the array did not start from its .ic pattern")
    references = references_from(records)
    passed = {}
    for test in tests:
        verdicts = judge(test, cycles[test.cycle], records[test.cycle], references)
        for name, verdict in zip(test.inputs, verdicts):
            passed[(test.name, name)] = verdict
    plain_errors = sum(not cycle_ok(records[k], cycles[k]) for k in plain)
    return passed, plain_errors, references


def late_check(corner, skew):
    """One run with every tested transition at the same skew, which must fail
    every test when the skew is well past the edge."""
    cycles, _, tests, plain = sequence()
    keys = [(test.name, name) for test in tests for name in test.inputs]
    _, _, samples, crossings, cpu = simulate(corner, {key: skew for key in keys},
                                             corner.folder, "late")
    passed, plain_errors, _ = evaluate(cycles, tests, plain, samples, crossings, corner.vdd)
    print(f"tests = {len(keys)}")
    print(f"tests_failed = {sum(not ok for ok in passed.values())}")
    print(f"plain_cycle_errors = {plain_errors}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


def bisect(corner, steps):
    cycles, _, tests, plain = sequence()
    keys = [(test.name, name) for test in tests for name in test.inputs]
    search = Search(keys)
    cpu_total, plain_total = 0.0, 0
    for step in range(steps):
        probes = search.probes()
        _, _, samples, crossings, cpu = simulate(corner, probes, corner.folder, f"step{step}")
        cpu_total += cpu
        passed, plain_errors, references = evaluate(cycles, tests, plain, samples, crossings,
                                                    corner.vdd)
        plain_total += plain_errors
        search.update(probes, passed)
        failing = sorted({key[0] for key in keys if not passed[key]})
        print(f"step {step}: SAE {references['normal']:.3f} ns normal, "
              f"{references['margin']:.3f} ns margin; failing {', '.join(failing) or 'none'}; "
              f"{cpu:.0f} s", flush=True)

    with open(corner.folder / "setup_hold.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["test", "input", "side", "fail_ns", "pass_ns", "seen_fail", "seen_pass"])
        for test in tests:
            for name in test.inputs:
                key = (test.name, name)
                writer.writerow([test.name, name, test.side, f"{search.lo[key]:.4f}",
                                 f"{search.hi[key]:.4f}", search.seen_fail[key], search.seen_pass[key]])
    status = 0
    for side in ("setup", "hold"):
        figures = []
        for group in ("addr", "din", "we", "tm"):
            figure = worst([search.result((test.name, name)) for test in tests
                            if test.side == side and test.group == group for name in test.inputs])
            figures.append(figure)
            if figure is None:
                print(f"error: no {side} skew of {group} passed within {HIGH_NS} ns")
                status = 1
            else:
                print(f"{side}_{group}_ns = {figure:.3f}")
        if worst(figures) is not None:
            print(f"{side}_worst_ns = {worst(figures):.3f}")
    print(f"plain_cycle_errors = {plain_total}")
    print(f"cpu_s = {cpu_total:.0f}")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", type=int, default=STEPS)
    parser.add_argument("--late", type=float, help="one run with every skew at this value (ns)")
    args = parser.parse_args(argv)
    try:
        corner = spice.Corner()
        if args.late is not None:
            return late_check(corner, args.late)
        return bisect(corner, args.steps)
    except (SimulationError, ValueError) as error:
        print(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
