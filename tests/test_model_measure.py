import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, decks
from model.measure import (MeasureError, bisect_step, crossing, device_sigma_mv, error_pct,
                           input_sigma_mv, input_weight, integral, inversion_from_gm_id, lag, least,
                           linear_growth, ramp_capacitance, read_table, slope_capacitance,
                           turn_on_lag, value_at, worst)
from sizing import acm
from sizing.avt_fit import Fit

CASES = Path(__file__).parent / "cases" / "model"
TIME = np.linspace(0.0, 2.0, 2001)


# waveform tables

def test_table_reads_columns():
    table = read_table(CASES / "ramp_ok.txt", names=["v(a)", "V(B)"])
    assert table["time"][-1] == pytest.approx(2e-9)
    assert list(table["v(b)"]) == [1.2, 0.6, 0.0]


@pytest.mark.parametrize("name", ["ramp_garbled.txt", "ramp_short_row.txt", "no_such_file.txt"])
def test_table_refuses_bad_input(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name)


def test_table_refuses_missing_column():
    with pytest.raises(MeasureError, match="no column"):
        read_table(CASES / "ramp_ok.txt", names=["v(c)"])


# crossings and integrals

def test_crossing_of_a_ramp():
    ramp = 0.6 * TIME
    assert crossing(TIME, ramp, 0.3, rising=True) == pytest.approx(0.5)
    assert crossing(TIME, ramp, 0.6, rising=True) == pytest.approx(1.0)


def test_crossing_edge_and_window():
    pulse = np.where((TIME > 0.5) & (TIME < 1.5), 1.0, 0.0)
    assert crossing(TIME, pulse, 0.5, rising=False) == pytest.approx(1.5, abs=2e-3)
    assert crossing(TIME, pulse, 0.5, rising=True) == pytest.approx(0.5, abs=2e-3)
    with pytest.raises(MeasureError):
        crossing(TIME, pulse, 0.5, rising=True, after=0.6)


def test_value_at_outside_fails():
    with pytest.raises(MeasureError):
        value_at(TIME, TIME, 3.0)


def test_integral_known_answers():
    assert integral(TIME, np.ones_like(TIME), 0.25, 1.25) == pytest.approx(1.0)
    assert integral(TIME, TIME, 0.0, 2.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        integral(TIME, TIME, 1.0, 1.0)
    with pytest.raises(MeasureError):
        integral(TIME, TIME, -1.0, 1.0)


# block parameters

def cell_current(lag_ns, full=18.0, leakage=0.5):
    """Leakage, then the full current from lag_ns after a wordline rise at 1.0 ns."""
    return leakage + np.where(TIME > 1.0 + lag_ns, full, 0.0)


def test_turn_on_lag_known_and_doubled():
    assert turn_on_lag(TIME, cell_current(0.1), 1.0, 1.6, 18.0, (0.2, 0.9)) == pytest.approx(0.1, abs=2e-3)
    assert turn_on_lag(TIME, cell_current(0.2), 1.0, 1.6, 18.0, (0.2, 0.9)) == pytest.approx(0.2, abs=2e-3)


def test_turn_on_lag_refuses_bad_order_and_no_charge():
    with pytest.raises(MeasureError):
        turn_on_lag(TIME, cell_current(0.1), 1.6, 1.0, 18.0, (0.2, 0.9))
    with pytest.raises(MeasureError):
        turn_on_lag(TIME, np.zeros_like(TIME), 1.0, 1.6, 18.0, (0.2, 0.9))
    with pytest.raises(MeasureError):
        turn_on_lag(TIME, cell_current(0.1), 1.0, 1.6, 0.0, (0.2, 0.9))


def line(capacitance_ff, current_ua=12.0, start=0.5, supply=1.2):
    """A line discharged by a known current from start (ns), in volts."""
    return supply - np.clip(TIME - start, 0, None) * current_ua / capacitance_ff


def test_ramp_capacitance_known_and_doubled():
    assert ramp_capacitance(TIME, line(40.0), 12.0, 0.03, 0.15, 1.2) == pytest.approx(40.0, rel=1e-3)
    assert ramp_capacitance(TIME, line(80.0), 12.0, 0.03, 0.15, 1.2) == pytest.approx(80.0, rel=1e-3)
    with pytest.raises(MeasureError):
        ramp_capacitance(TIME, line(40.0), 12.0, 0.15, 0.03, 1.2)


def test_slope_capacitance_sign_follows_the_signal():
    driven = line(40.0)
    falling_half = 0.5 * (driven - 1.2)
    assert slope_capacitance(TIME, driven, falling_half, 12.0, 0.03, 0.15, 1.2) == pytest.approx(80.0, rel=1e-3)
    assert slope_capacitance(TIME, driven, -falling_half, 12.0, 0.03, 0.15, 1.2) == pytest.approx(-80.0, rel=1e-3)
    with pytest.raises(MeasureError):
        slope_capacitance(TIME, driven, np.zeros_like(TIME), 12.0, 0.03, 0.15, 1.2)


def test_lag_of_a_shifted_ramp():
    assert lag(TIME, line(40.0), line(40.0, start=0.56), 1.1, False) == pytest.approx(0.06, abs=1e-3)
    assert lag(TIME, line(40.0, start=0.56), line(40.0), 1.1, False) == pytest.approx(-0.06, abs=1e-3)


def test_linear_growth():
    slope, zero = linear_growth((0.3, 50.0), (0.5, 150.0))
    assert slope == pytest.approx(500.0)
    assert zero == pytest.approx(0.2)
    slope, zero = linear_growth((0.3, -50.0), (0.5, -150.0))
    assert (slope, zero) == (pytest.approx(-500.0), pytest.approx(0.2))
    with pytest.raises(MeasureError):
        linear_growth((0.3, 50.0), (0.3, 60.0))


# worst cases

def test_worst_and_least_in_both_orders():
    assert worst([1.7, 1.9]) == 1.9
    assert worst([1.9, 1.7]) == 1.9
    assert least([141.5, 145.3]) == 141.5
    assert least([145.3, 141.5]) == 141.5


@pytest.mark.parametrize("values", [[], [1.0, None], [1.0, math.nan]])
def test_worst_refuses_missing(values):
    with pytest.raises(MeasureError):
        worst(values)


def test_error_pct():
    assert error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert error_pct(-55.0, -50.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        error_pct(1.0, 0.0)


# offset prediction

def test_inversion_round_trip():
    for level in (0.5, 5.0, 16.0, 150.0):
        gm_id = float(acm.gm_over_id(level, 1.2, 27.0))
        assert inversion_from_gm_id(gm_id, 1.2, 27.0) == pytest.approx(level, rel=1e-6)
    assert inversion_from_gm_id(50.0, 1.2, 27.0) == 0.0
    with pytest.raises(MeasureError):
        inversion_from_gm_id(0.0, 1.2, 27.0)


def test_input_weight_sign_and_size():
    assert input_weight(-13.0, -3.0, 10.0) == pytest.approx(-1.0)
    assert input_weight(17.0, -3.0, 10.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        input_weight(1.0, 0.0, 0.0)


FIT = Fit(5.0, 0, 0.0, 0, 0.0, 0, 18, 1.0)


def test_device_sigma_is_the_pair_figure_over_root_two():
    assert device_sigma_mv(FIT, 1.0, 5.0, 1.2, 27.0) == pytest.approx(5.0 / math.sqrt(2))
    assert device_sigma_mv(FIT, 4.0, 5.0, 1.2, 27.0) == pytest.approx(2.5 / math.sqrt(2))
    assert device_sigma_mv(FIT, 1.0, 5.0, 1.2, 27.0, avt_mv_um=2.5) == pytest.approx(2.5 / math.sqrt(2))
    with pytest.raises(MeasureError):
        device_sigma_mv(FIT, 0.0, 5.0, 1.2, 27.0)


def test_input_sigma_sums_squares():
    assert input_sigma_mv({"a": 1.0, "b": 2.0}, {"a": 3.0, "b": 2.0}) == pytest.approx(5.0)
    assert input_sigma_mv({"a": -1.0, "b": 2.0}, {"a": 3.0, "b": 2.0}) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        input_sigma_mv({"a": 1.0}, {"b": 1.0})


def test_bisect_step_keeps_the_threshold_bracketed():
    assert bisect_step(-30.0, 30.0, reads_one=True) == (-30.0, 0.0)
    assert bisect_step(-30.0, 30.0, reads_one=False) == (0.0, 30.0)


# bench text handling

def test_sense_amp_text_and_shifted_copy():
    text = decks.sense_amp_text(CASES / "sense_amp_netlist.spice")
    devices = decks.sense_amp_devices(text)
    assert devices["XM1"] == ("sg13_lv_nmos", 8.0, 0.25)
    assert devices["XM5"][0] == "sg13_lv_pmos"
    shifted = decks.shifted_sense_amp(text, "XM3", "sense_amp_xm3")
    assert "vshift XM3_gate outdlb {gate_step}" in shifted
    assert shifted.count("XM3_gate") == 2
    assert shifted.startswith(".subckt sense_amp_xm3 ")
    with pytest.raises(decks.DeckError):
        decks.shifted_sense_amp(text, "XM99", "sense_amp_xm99")
    with pytest.raises(decks.DeckError):
        decks.sense_amp_text(CASES / "ramp_ok.txt")


def test_printed_figures():
    assert bench.printed("read_ua = 18.3\nother = 1\n", "read_ua") == [18.3]
    with pytest.raises(bench.BenchError):
        bench.printed("read_ua = x1\n", "read_ua")
    with pytest.raises(bench.BenchError):
        bench.printed("nothing here\n", "read_ua")


def test_model_reads_parse():
    reads = bench.parse_model_reads((CASES / "tt_model_reads.txt").read_text())
    assert [r["tm"] for r in reads] == [0, 0, 1, 1]
    assert reads[1]["expected"] == 0xFF
    assert reads[0]["access"] == pytest.approx(1.800932)
    with pytest.raises(bench.BenchError):
        bench.parse_model_reads("read 0 00 00 1.8 1 2 3\n")
    with pytest.raises(bench.BenchError):
        bench.parse_model_reads("read 0 00 00 fast 1 2 3 4 5 6 7 8\n")
    with pytest.raises(bench.BenchError):
        bench.parse_model_reads("")


def synthetic_read(edges, access, differentials, vdd=1.2):
    """Clock, SAE, DOUT and data lines of reads that flip all bits each time."""
    time = np.linspace(0.0, edges[-1] + 5.0, 20001)
    clock = np.zeros_like(time)
    sae = np.zeros_like(time)
    table = {"time": time * 1e-9}
    outputs = [np.full_like(time, vdd) for _ in range(8)]
    lines = [[np.full_like(time, vdd), np.full_like(time, vdd)] for _ in range(8)]
    for k, edge in enumerate(edges):
        clock[(time >= edge) & (time < edge + 4.0)] = vdd
        sae[(time >= edge + 1.0) & (time < edge + 4.0)] = vdd
        level = vdd * (k % 2)
        for b in range(8):
            outputs[b][time >= edge + access[k][b]] = level
            window = (time >= edge) & (time < edge + 4.0)
            side = 0 if k % 2 == 0 else 1
            lines[b][side][window] = vdd - abs(differentials[k][b]) * 1e-3
    table["v(clk)"] = clock
    table["v(xdut.sae)"] = sae
    for b in range(8):
        table[f"v(dout{b})"] = outputs[b]
        table[f"v(xdut.xs{b}.dl)"], table[f"v(xdut.xs{b}.dlb)"] = lines[b]
    return table


def test_read_figures_pick_each_bit_and_edge():
    edges = [2.0, 9.0]
    access = [[1.7] * 8, [1.6] * 7 + [1.9]]
    differentials = [[-140.0] * 8, [150.0] * 8]
    reads = bench.read_figures(synthetic_read(edges, access, differentials), edges, [0, 0], [0x00, 0xFF], 1.2)
    assert reads[0]["access"][0] == pytest.approx(1.7, abs=2e-3)
    assert reads[1]["access"][7] == pytest.approx(1.9, abs=2e-3)
    assert reads[0]["dv"][3] == pytest.approx(-140.0, abs=0.1)
    assert reads[1]["dv"][3] == pytest.approx(150.0, abs=0.1)


def test_read_figures_refuse_a_differential_against_the_data():
    edges = [2.0, 9.0]
    table = synthetic_read(edges, [[1.7] * 8, [1.7] * 8], [[-140.0] * 8, [150.0] * 8])
    with pytest.raises(MeasureError):
        bench.read_figures(table, edges, [0, 0], [0xFF, 0x00], 1.2)


def reads(normal_access, margin_mv, normal_mv=(-140.0, 150.0)):
    made = []
    for tm, differentials in ((0, normal_mv), (1, margin_mv)):
        for data, dv in zip((0x00, 0xFF), differentials):
            made.append(dict(tm=tm, expected=data, access=normal_access if tm == 0 else [1.0] * 8,
                             dv=[dv] * 8))
    return made


def test_compare_worst_access_and_margin_error_in_both_orders():
    for slow_first in (True, False):
        transistor = reads([1.9] + [1.7] * 7 if slow_first else [1.7] * 7 + [1.9], (-60.0, 66.0))
        model = [dict(r, access=max(r["access"]) if r["tm"] == 0 else 1.0) for r in reads([1.71] * 8, (-63.0, 66.0))]
        figures = bench.compare(model, transistor)
        assert figures["access_transistor_ns"] == pytest.approx(1.9)
        assert figures["access_ns"] == pytest.approx(1.71)
        assert figures["access_error_pct"] == pytest.approx(10.0)
        assert figures["margin_dv_error_pct"] == pytest.approx(5.0)
        assert figures["dv_normal_transistor_mv"] == pytest.approx(140.0)
        assert figures["dv_margin_transistor_pct"] == [pytest.approx(100 * 60 / 140), pytest.approx(44.0)]


def test_compare_refuses_unpaired_reads():
    transistor = reads([1.7] * 8, (-60.0, 66.0))
    model = [dict(r, access=1.7) for r in transistor]
    with pytest.raises(MeasureError):
        bench.compare(model[:3], transistor)
