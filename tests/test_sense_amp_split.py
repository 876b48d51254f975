"""The sense amplifier's charge split: its cell copies and its log reader."""
import pytest

from benches.sense_amp_split import GROUPS, SplitError, WrongDecision, parse, split_cell


def log_with(shares, delay="0.76", final="1.2"):
    lines = [f"sae_to_dout_ns {delay}", f"dout_final {final}"]
    for read in ("flip", "repeat"):
        for _, group in GROUPS:
            lines.append(f"{read} {group} {shares.get((read, group), 10.0)}")
    return "\n".join(lines) + "\n"


def test_log_is_read_group_by_group():
    log = log_with({("repeat", "latch_pmos"): 53.4, ("flip", "output_stage"): 28.6})
    delay, final, shares = parse(log, "built")
    assert delay == pytest.approx(0.76)
    assert shares[("repeat", "latch_pmos")] == pytest.approx(53.4)
    assert shares[("flip", "output_stage")] == pytest.approx(28.6)
    assert shares[("repeat", "output_stage")] == pytest.approx(10.0)


def test_missing_group_fails():
    log = "\n".join(line for line in log_with({}).splitlines() if "repeat inner_reset" not in line)
    with pytest.raises(SplitError):
        parse(log, "built")


def test_failed_integral_fails():
    with pytest.raises(SplitError):
        parse(log_with({("flip", "latch_pmos"): 1e15}), "built")


def test_reversed_source_fails():
    with pytest.raises(SplitError):
        parse(log_with({("repeat", "output_reset"): -20.9}), "built")


def test_no_decision_fails():
    with pytest.raises(SplitError):
        parse(log_with({}, delay="-1e+09"), "built")


def test_wrong_decision_keeps_its_charges():
    with pytest.raises(WrongDecision) as caught:
        parse(log_with({}, delay="-3.4"), "tail_3_0p13")
    assert ("repeat", "latch_pmos") in caught.value.shares


def test_garbled_delay_fails():
    with pytest.raises(SplitError):
        parse(log_with({}, delay="nan("), "built")


def test_copy_moves_each_group_to_its_supply_and_resizes_the_tail():
    text = split_cell("switch", "3u", "0.13u", True)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("XM")}
    assert "w=3u l=0.13u" in lines["XM0"]
    assert lines["XM5"].split()[3:5] == ["VDD_LATCH_PMOS", "VDD_LATCH_PMOS"]
    assert "VDD_OUTPUT_RESET" in lines["XM25"].split()
    assert "VDD_OUTPUT_STAGE" in lines["XM23"].split()
    assert "VDD" not in lines["XM1"].split()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.startswith(".subckt sense_amp_switch DL DLB SAE DOUT VDD VSS VDD_LATCH_PMOS")


def test_inner_reset_variants():
    without = split_cell("without", None, None, False)
    with_reset = split_cell("with", None, None, True)
    assert sum(line.startswith(("XM9 ", "XM10 ")) for line in without.splitlines()) == 2
    assert not any(line.startswith(("XM7 ", "XM8 ")) for line in without.splitlines())
    assert sum(line.startswith(("XM7 ", "XM8 ")) for line in with_reset.splitlines()) == 2
