from pathlib import Path

import pytest

from tb.run_bist import BenchError, read_failures, read_figure, read_unknown_outputs

CASES = Path(__file__).parent / "cases" / "bist"


def log(name):
    return (CASES / name).read_text()


def test_passing_bench():
    assert read_failures(log("bist_pass.log")) == 0


def test_failures_counted():
    assert read_failures(log("bist_two_failures.log")) == 2


def test_count_must_match_printed_checks():
    with pytest.raises(BenchError, match="printed 1 failed checks"):
        read_failures(log("bist_count_mismatch.log"))


def test_time_out_gives_no_figure():
    with pytest.raises(BenchError, match="did not reach its end"):
        read_failures(log("bist_time_out.log"))


def test_garbled_count():
    with pytest.raises(BenchError, match="printed failures as 'x'"):
        read_failures(log("bist_garbled.log"))


def test_figure_after_the_end():
    with pytest.raises(BenchError, match="did not reach its end"):
        read_failures(log("bist_figure_after_end.log"))


def test_empty_log():
    with pytest.raises(BenchError):
        read_failures("")


def test_other_bench_lines_ignored():
    text = log("bist_pass.log") + log("reset_unknown.log")
    assert read_figure(text, "bist_tb", "failures") == 0
    assert read_figure(text, "reset_tb", "unknown_outputs") == 5


def test_reset_passes():
    assert read_unknown_outputs(log("reset_pass.log")) == 0


def test_reset_unknown_counted():
    assert read_unknown_outputs(log("reset_unknown.log")) == 5


def test_reset_zero_against_unknown_sample():
    with pytest.raises(BenchError, match="against its samples"):
        read_unknown_outputs(log("reset_zero_with_unknown.log"))


def test_reset_truncated():
    with pytest.raises(BenchError, match="did not reach its end"):
        read_unknown_outputs(log("reset_truncated.log"))
