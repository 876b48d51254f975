import re
from pathlib import Path

import pytest

from benches.search import setup_hold as sh
from benches.search import spice
from benches.search.spice import SimulationError

CASES = Path(__file__).parent / "cases" / "search"
VDD = 1.2


def keys():
    _, _, tests, _ = sh.sequence()
    return [(test.name, name) for test in tests for name in test.inputs]


@pytest.mark.parametrize("edge_ns", [0.123, 0.246, -0.17])
def test_bisection_lands_within_20_ps_above_the_edge(edge_ns):
    search = sh.Search(["x"])
    for _ in range(sh.STEPS):
        probes = search.probes()
        search.update(probes, {"x": probes["x"] >= edge_ns})
    result = search.result("x")
    assert edge_ns <= result < edge_ns + 0.021
    assert search.seen_pass["x"] and search.seen_fail["x"]


def test_bisection_that_never_passes_gives_no_figure():
    search = sh.Search(["x"])
    for _ in range(sh.STEPS):
        probes = search.probes()
        search.update(probes, {"x": False})
    assert search.result("x") is None


def test_worst_picks_the_largest_in_either_order():
    assert sh.worst([0.1, 0.3]) == 0.3
    assert sh.worst([0.3, 0.1]) == 0.3
    assert sh.worst([-0.2, -0.05]) == -0.05
    assert sh.worst([0.3, None]) is None
    assert sh.worst([]) is None


def crossing(pwl_text, after_ns=0.0):
    """The first 50% crossing of a PWL source after a time, in ns."""
    body = pwl_text[pwl_text.index("pwl(") + 4:pwl_text.rindex(")")].replace("\n+", " ")
    tokens = body.split()
    points = [(float(t.rstrip("n")), VDD if v == "{vdd}" else 0.0)
              for t, v in zip(tokens[0::2], tokens[1::2])]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 >= after_ns and v0 != v1:
            return t0 + (t1 - t0) / 2
    raise AssertionError("no crossing")


def source(lines, name):
    text = "\n".join(lines)
    match = re.search(rf"^v{name} {name}_src 0 (pwl\(.*?\))", text, re.S | re.M)
    return match[1]


def test_setup_skew_puts_the_input_before_the_clock():
    skews = {key: 0.3 for key in keys()}
    skews[("din_setup", "din5")] = 0.12
    lines = sh.stimulus_for(skews)
    clock = spice.clock_mid(6)
    assert crossing(source(lines, "din5"), spice.edge(5) + 3) == pytest.approx(clock - 0.12)
    assert crossing(source(lines, "din4"), spice.edge(5) + 3) == pytest.approx(clock - 0.3)


def test_hold_skew_puts_the_change_after_the_clock():
    skews = {key: 0.3 for key in keys()}
    skews[("we_hold_write", "we")] = 0.08
    lines = sh.stimulus_for(skews)
    clock = spice.clock_mid(9)
    assert crossing(source(lines, "we"), clock - 1) == pytest.approx(clock + 0.08)


def test_a_negative_hold_moves_the_change_before_the_edge():
    skews = {key: 0.3 for key in keys()}
    skews[("tm_hold_normal", "tm")] = -0.2
    lines = sh.stimulus_for(skews)
    clock = spice.clock_mid(15)
    assert crossing(source(lines, "tm"), clock - 1) == pytest.approx(clock - 0.2)


def record(before, after=None, dout=None, rises=1, sae_ns=1.0):
    return sh.CycleRecord(list(before), list(before if after is None else after), dout, rises, sae_ns)


CODES = [sh.code(a) for a in range(32)]
REFS = {"normal": 1.0, "margin": 0.8}


def test_codes_are_all_different():
    assert len(set(CODES)) == 32
    values = sh.written_values()
    assert not set(values.values()) & set(CODES)
    assert values["x4"] == 0xFF ^ values["x3"]


def test_read_address_names_the_late_bit():
    test = sh.Test("t", "addr", sh.ADDR, "setup", 1, "read_address")
    cycle = sh.Cycle("r", 0x1F)
    assert sh.judge(test, cycle, record(CODES, dout=CODES[0x1F]), REFS) == [True] * 5
    assert sh.judge(test, cycle, record(CODES, dout=CODES[0x1F ^ 0b00100]), REFS) == \
        [True, True, False, True, True]
    assert sh.judge(test, cycle, record(CODES, dout=CODES[0x1F ^ 0b10001]), REFS) == \
        [False, True, True, True, False]


def test_read_that_no_word_explains_fails_every_bit():
    test = sh.Test("t", "addr", sh.ADDR, "setup", 1, "read_address")
    cycle = sh.Cycle("r", 0x1F)
    garbage = next(v for v in range(256) if v not in CODES)
    assert sh.judge(test, cycle, record(CODES, dout=garbage), REFS) == [False] * 5
    assert sh.judge(test, cycle, record(CODES, dout=None), REFS) == [False] * 5
    assert sh.judge(test, cycle, record(CODES, dout=CODES[0x1F], rises=0), REFS) == [False] * 5


def test_write_to_the_wrong_word_names_the_late_bits():
    test = sh.Test("t", "addr", sh.ADDR, "setup", 4, "write_address")
    cycle = sh.Cycle("w", 0x0C, 0x5A)
    good = list(CODES)
    good[0x0C] = 0x5A
    assert sh.judge(test, cycle, record(CODES, good, rises=0), REFS) == [True] * 5
    wrong = list(CODES)
    wrong[0x0C ^ 0b00011] = 0x5A
    assert sh.judge(test, cycle, record(CODES, wrong, rises=0), REFS) == \
        [False, False, True, True, True]
    both = list(good)
    both[0x0D] = 0x5A
    assert sh.judge(test, cycle, record(CODES, both, rises=0), REFS) == [False] * 5
    assert sh.judge(test, cycle, record(CODES, CODES, rises=0), REFS) == [False] * 5


def test_write_data_names_each_late_bit():
    test = sh.Test("t", "din", sh.DIN, "setup", 6, "write_data")
    cycle = sh.Cycle("w", 0x0C, 0xF0)
    after = list(CODES)
    after[0x0C] = 0xF0 ^ 0b00100001
    assert sh.judge(test, cycle, record(CODES, after, rises=0), REFS) == \
        [False, True, True, True, True, False, True, True]
    after[0x0D] ^= 1
    assert sh.judge(test, cycle, record(CODES, after, rises=0), REFS) == [False] * 8


def test_a_write_that_fired_sae_fails():
    test = sh.Test("t", "we", ["we"], "setup", 3, "whole")
    cycle = sh.Cycle("w", 0x13, 0x5A)
    after = list(CODES)
    after[0x13] = 0x5A
    assert sh.judge(test, cycle, record(CODES, after, rises=0), REFS) == [True]
    assert sh.judge(test, cycle, record(CODES, after, rises=1), REFS) == [False]


def test_mode_is_the_nearer_reference():
    test = sh.Test("t", "tm", ["tm"], "setup", 12, "mode")
    margin_read = sh.Cycle("r", 0x13, tm=1)
    normal_read = sh.Cycle("r", 0x13, tm=0)
    early = record(CODES, dout=CODES[0x13], sae_ns=0.82)
    late = record(CODES, dout=CODES[0x13], sae_ns=0.97)
    assert sh.judge(test, margin_read, early, REFS) == [True]
    assert sh.judge(test, margin_read, late, REFS) == [False]
    assert sh.judge(test, normal_read, late, REFS) == [True]
    assert sh.judge(test, normal_read, early, REFS) == [False]


def samples_for(cycles, words_after, douts, vdd=VDD):
    """Synthetic samples: the array words at each sample time and DOUT."""
    samples = {}
    for r in range(16):
        for c in range(16):
            addr, bit = 2 * r + (c & 1), c >> 1
            samples[f"{spice.ARRAY}.xr{r}c{c}.q"] = [vdd * ((w[addr] >> bit) & 1) for w in words_after]
    for b in range(8):
        samples[f"dout{b}"] = [0.0] + [vdd * ((d >> b) & 1) if d is not None else vdd / 2 for d in douts]
    return samples


def test_records_split_sae_rises_by_cycle():
    cycles = [sh.Cycle("r", 0), sh.Cycle("r", 1)]
    states = [CODES, CODES, CODES]
    samples = samples_for(cycles, states, [CODES[0], None])
    rises = [(spice.clock_mid(0) + 0.9) * 1e-9, (spice.clock_mid(1) + 0.7) * 1e-9,
             (spice.clock_mid(1) + 5.5) * 1e-9]
    start, records = sh.records_from(samples, rises, cycles, VDD)
    assert start == CODES
    assert records[0].sae_rises == 1 and records[0].sae_ns == pytest.approx(0.9)
    assert records[1].sae_rises == 2 and records[1].sae_ns == pytest.approx(0.7)
    assert records[0].dout == CODES[0]
    assert records[1].dout is None


def test_a_midrail_cell_spoils_its_word():
    cells = {(r, c): 1 for r in range(16) for c in range(16)}
    cells[(3, 5)] = None
    words = sh.words_of(cells)
    assert words[7] is None
    assert words[6] == 0xFF


def test_samples_with_a_failed_measure_are_refused():
    log = (CASES / "failed_measure.log").read_text()
    with pytest.raises(SimulationError):
        spice.read_samples(log, 2, ["dout0", "dout1"])


def test_samples_missing_from_the_log_are_refused():
    log = (CASES / "truncated.log").read_text()
    with pytest.raises(SimulationError):
        spice.read_samples(log, 2, ["dout0", "dout1"])


def test_samples_are_read_back():
    log = (CASES / "good.log").read_text()
    found = spice.read_samples(log, 2, ["dout0", "dout1"])
    assert found == {"dout0": [0.0012, 1.1990], "dout1": [1.2001, 0.0003]}


def test_a_garbled_waveform_is_refused():
    with pytest.raises(SimulationError):
        spice.read_waveform(CASES / "garbled_wave.txt")


def test_rising_crossings_of_a_known_ramp():
    times, values = spice.read_waveform(CASES / "two_pulses.txt")
    crossings = spice.rising_crossings(times, values, 0.6)
    assert crossings == pytest.approx([1.5e-9, 6.25e-9])


def test_corner_needs_signoff_environment():
    with pytest.raises(SimulationError):
        spice.Corner({"SIGNOFF_CORNER": "tt"})
