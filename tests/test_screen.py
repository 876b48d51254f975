import math
from pathlib import Path

import pytest

from benches.search import screen
from benches.search.spice import SimulationError

CASES = Path(__file__).parent / "cases" / "search"
VDD = 1.2


def test_weak_cell_has_the_resistor_in_both_pull_down_sources():
    text = screen.weak_bitcell()
    lines = text.splitlines()
    assert ".subckt bitcell_weak BL BLB WL VDD VSS rdefect=1" in lines
    assert "rdefect ns VSS {rdefect}" in lines
    pull_downs = [line.split() for line in lines if line.startswith(("XMN1 ", "XMN2 "))]
    assert [fields[3] for fields in pull_downs] == ["ns", "ns"]
    assert [fields[4] for fields in pull_downs] == ["VSS", "VSS"]
    access = [line for line in lines if line.startswith("XMA")]
    assert len(access) == 2 and all(" ns " not in line for line in access)


def test_weak_cell_refuses_an_unknown_bitcell():
    text = (CASES / "bitcell_one_pulldown.sp").read_text()
    with pytest.raises(ValueError):
        screen.weak_bitcell(text)


def test_local_array_swaps_exactly_the_weak_cells():
    cells = screen.weak_cells({30: [1e3 * (b + 1) for b in range(8)], 31: [2e6] * 8})
    assert cells[(15, 0)] == 1e3 and cells[(15, 14)] == 8e3 and cells[(15, 15)] == 2e6
    text = screen.local_array(cells)
    weak = [line for line in text.splitlines() if line.startswith("xr") and "bitcell_weak" in line]
    assert len(weak) == 16
    assert "xr15c6 BL6 BLB6 WL15 VDD VSS bitcell_weak rdefect=4000" in text
    assert "xr14c6 BL6 BLB6 WL14 VDD VSS bitcell" in text


def test_bracket_of_a_known_threshold():
    bracket = screen.Bracket()
    for ohm in (1e4, 1e5, 1e6, 1e7):
        bracket.add(ohm, ohm < 3e5)
    assert bracket.good == 1e5 and bracket.fail == 1e6
    points = bracket.points(4)
    assert len(points) == 4 and all(1e5 < p < 1e6 for p in points)
    assert points[0] == pytest.approx(1e5 * 10 ** 0.2)
    assert bracket.breaks() == 0


def test_bracket_counts_a_pass_above_the_first_failure():
    bracket = screen.Bracket()
    for ohm, ok in ((1e4, True), (1e5, False), (1e6, True), (1e7, False)):
        bracket.add(ohm, ok)
    assert bracket.good == 1e4 and bracket.fail == 1e5
    assert bracket.breaks() == 1


def test_a_polarity_that_never_fails_retests_the_top():
    bracket = screen.Bracket()
    for ohm in (1e4, 1e6, 1e8):
        bracket.add(ohm, True)
    assert bracket.fail is None
    assert bracket.points(4) == [screen.HIGH_OHM] * 4


def brackets_with(fails):
    """Brackets whose reads pass below the given resistance, per word and mode."""
    found = {}
    for key, edge in fails.items():
        bracket = screen.Bracket()
        for ohm in (1e4, 1e5, 1e6, 1e7, 1e8):
            bracket.add(ohm, edge is None or ohm < edge)
        found[key] = bracket
    return found


@pytest.mark.parametrize("first,second", [(30, 31), (31, 30)])
def test_threshold_takes_the_polarity_that_fails_first(first, second):
    brackets = brackets_with({(first, "normal"): 5e6, (second, "normal"): 5e4,
                              (first, "margin"): None, (second, "margin"): 5e5})
    assert screen.threshold(brackets, "normal") == (1e4, 1e5, second)
    assert screen.threshold(brackets, "margin") == (1e5, 1e6, second)


def test_threshold_without_a_failure_is_an_error():
    brackets = brackets_with({(30, "normal"): None, (31, "normal"): None})
    with pytest.raises(SimulationError):
        screen.threshold(brackets, "normal")


def test_threshold_failing_at_the_bottom_is_an_error():
    brackets = brackets_with({(30, "normal"): 1e3, (31, "normal"): None})
    with pytest.raises(SimulationError):
        screen.threshold(brackets, "normal")


def test_bit_verdicts_need_a_rail_within_10_percent():
    cycles = [screen.Cycle("r", 30), screen.Cycle("r", 31)]
    samples = {f"dout{b}": [VDD, 0.0] for b in range(8)}
    samples["dout3"] = [0.85 * VDD, 0.0]
    samples["dout6"] = [VDD, 0.2 * VDD]
    verdicts = screen.bit_verdicts(samples, cycles, VDD)
    assert verdicts[0] == [True, True, True, False, True, True, True, True]
    assert verdicts[1] == [True] * 6 + [False, True]


def test_tally_counts_nominal_failures_and_files_weak_answers():
    cycles = [screen.Cycle("r", 28), screen.Cycle("r", 30), screen.Cycle("r", 30, tm=1)]
    verdicts = [[True] * 7 + [False], [True] * 4 + [False] * 4, [True] * 2 + [False] * 6]
    resistances = screen.first_resistances()
    brackets = {(a, m): screen.Bracket() for a in screen.WEAK_WORDS for m in screen.MODES}
    assert screen.tally(brackets, cycles, verdicts, resistances) == 1
    values = resistances[30]
    assert brackets[(30, "normal")].good == values[3]
    assert brackets[(30, "normal")].fail == values[4]
    assert brackets[(30, "margin")].good == values[1]
    assert brackets[(31, "normal")].good is None


def test_reads_must_alternate():
    screen.check_alternation(screen.first_cycles())
    screen.check_alternation(screen.refine_cycles())
    with pytest.raises(ValueError):
        screen.check_alternation([screen.Cycle("r", 30), screen.Cycle("r", 29)])


def test_first_run_spreads_four_decades():
    values = screen.first_resistances()[30]
    assert values[0] == pytest.approx(screen.LOW_OHM)
    assert values[-1] == pytest.approx(screen.HIGH_OHM)
    assert values[1] / values[0] == pytest.approx(10 ** (4 / 7))


def test_resolution_of_the_schedule():
    assert screen.resolution() == pytest.approx(10 ** (4 / 7 / 25))
    assert math.log(screen.resolution()) < math.log(1.06)


def test_a_weak_cell_counts_as_flipped_only_when_its_nodes_cross():
    prefix = screen.spice.ARRAY
    cells = {(15, 1): 1e7, (15, 2): 1e7, (15, 3): 1e7}
    samples = {f"{prefix}.xr15c1.q": [0.0, 0.8], f"{prefix}.xr15c1.qb": [1.2, 1.24],
               f"{prefix}.xr15c2.q": [1.2, 0.9], f"{prefix}.xr15c2.qb": [0.0, 0.3],
               f"{prefix}.xr15c3.q": [0.0, 1.2], f"{prefix}.xr15c3.qb": [1.2, 0.0]}
    assert screen.flipped_cells(samples, cells) == 1


SLICE = """* column_slice, extracted
.subckt column_slice DL DLB SAE VDD VSS
X1 xsa_tail dl xsa_xdl VSS sg13_lv_nmos w=2u l=0.25u
X2 xsa_xdl dl xsa_tail VSS sg13_lv_nmos w=2u l=0.25u
X3 xsa_tail dlb xsa_xdlb VSS sg13_lv_nmos w=2u l=0.25u
X4 xsa_xdlb dlb xsa_tail VSS sg13_lv_nmos w=2u l=0.25u
X5 dl PRE_N VDD VDD sg13_lv_pmos w=0.7u l=0.13u
X6 xsa_outdl dl VDD VDD sg13_lv_nmos w=1u l=0.13u
.ends column_slice
.subckt bitcell BL BLB WL VDD VSS
X1 q wl bl VSS sg13_lv_nmos w=1u l=0.13u
.ends bitcell
"""


def test_offset_moves_only_the_dl_side_of_the_pair():
    lines = screen.offset_netlist(SLICE, 15.0).splitlines()
    assert "X1 xsa_tail dl_offset xsa_xdl VSS sg13_lv_nmos w=2u l=0.25u" in lines
    assert "X2 xsa_xdl dl_offset xsa_tail VSS sg13_lv_nmos w=2u l=0.25u" in lines
    assert "X3 xsa_tail dlb xsa_xdlb VSS sg13_lv_nmos w=2u l=0.25u" in lines
    # a device on DL that is not in the pair keeps its gate
    assert "X6 xsa_outdl dl VDD VDD sg13_lv_nmos w=1u l=0.13u" in lines
    source = lines.index("voffset dl_offset dl 0.015")
    assert lines[source + 1] == ".ends column_slice"
    assert "X1 q wl bl VSS sg13_lv_nmos w=1u l=0.13u" in lines


def test_offset_sign_and_size_follow_the_argument():
    assert "voffset dl_offset dl -0.005" in screen.offset_netlist(SLICE, -5.0)


def test_offset_refuses_a_pair_of_unequal_widths():
    with pytest.raises(ValueError):
        screen.offset_netlist(SLICE.replace("X4 xsa_xdlb dlb xsa_tail VSS sg13_lv_nmos w=2u",
                                            "X4 xsa_xdlb dlb xsa_tail VSS sg13_lv_nmos w=1u"), 15.0)


def test_offset_refuses_a_slice_without_the_pair():
    text = "\n".join(line for line in SLICE.splitlines() if not line.startswith(("X1 ", "X2 ")))
    with pytest.raises(ValueError):
        screen.offset_netlist(text, 15.0)


def test_offset_refuses_a_netlist_without_the_slice():
    with pytest.raises(ValueError):
        screen.offset_netlist(SLICE.replace("column_slice", "other_slice"), 15.0)
