import csv
from pathlib import Path

import numpy as np
import pytest

from sizing import acm, avt_fit
from sizing.avt_fit import Fit, FitError

CASES = Path(__file__).parent / "cases" / "avt"
TRUE_AVT, TRUE_ABETA, TRUE_FLOOR = 5.0, 0.8, 0.4
SLOPE, TEMP = 1.2, 27.0


def synthetic_points(avt=TRUE_AVT, abeta=TRUE_ABETA, floor=TRUE_FLOOR, pairs=200, seed=None):
    lengths = (0.5, 0.25)
    areas = (0.5, 1.5, 4.5)
    levels = (0.2, 5.0, 150.0)
    rows = [(a / l, l, i) for l in lengths for a in areas for i in levels]
    width, length, inversion = (np.array(column, dtype=float) for column in zip(*rows))
    model = Fit(avt, 0, abeta, 0, floor, 0, len(rows), 0)
    sigma = np.array([model.sigma_mv(w * l, i, SLOPE, TEMP) for w, l, i in rows])
    if seed is not None:
        rng = np.random.default_rng(seed)
        sigma = sigma * np.sqrt(rng.chisquare(pairs - 1, size=sigma.size) / (pairs - 1))
    count = len(rows)
    return {"w_um": width, "l_um": length, "inversion": inversion,
            "slope_n": np.full(count, SLOPE), "temp_c": np.full(count, TEMP),
            "pairs": np.full(count, float(pairs)), "offset_sigma_mv": sigma}


def write_csv(path, points):
    names = list(points)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in zip(*(points[name] for name in names)):
            writer.writerow([f"{value:.6g}" for value in row])


# all-region relation

def test_gm_id_weak_inversion_limit():
    ut = acm.thermal_voltage(TEMP)
    assert acm.gm_over_id(0.0, SLOPE, TEMP) == pytest.approx(1.0 / (SLOPE * ut))


def test_gm_id_at_inversion_three_is_two_thirds_of_weak():
    assert acm.gm_over_id(3.0, SLOPE, TEMP) / acm.gm_over_id(0.0, SLOPE, TEMP) == pytest.approx(2.0 / 3.0)


def test_thermal_voltage_at_room_temperature():
    assert acm.thermal_voltage(27.0) == pytest.approx(0.02587, abs=1e-4)


def test_specific_current_recovered():
    current = np.logspace(-9, -3, 25)
    gm_id = acm.gm_over_id(current / 2e-7, 1.25, TEMP)
    slope, specific = acm.fit_specific_current(current, gm_id, TEMP)
    assert slope == pytest.approx(1.25, rel=1e-3)
    assert specific == pytest.approx(2e-7, rel=1e-2)


def test_specific_current_needs_points():
    with pytest.raises(ValueError):
        acm.fit_specific_current([1e-6, 2e-6], [20.0, 19.0], TEMP)


def test_negative_inversion_refused():
    with pytest.raises(ValueError):
        acm.gm_over_id(-1.0, SLOPE, TEMP)


# fit on synthetic sets

def test_exact_set_recovers_all_terms():
    result = avt_fit.fit(synthetic_points())
    assert result.avt_mv_um == pytest.approx(TRUE_AVT, rel=1e-3)
    assert result.abeta_pct_um == pytest.approx(TRUE_ABETA, rel=1e-2)
    assert result.floor_pct == pytest.approx(TRUE_FLOOR, rel=1e-2)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_noisy_set_recovers_avt(seed):
    result = avt_fit.fit(synthetic_points(seed=seed))
    assert result.avt_mv_um == pytest.approx(TRUE_AVT, rel=0.1)
    assert abs(result.avt_mv_um - TRUE_AVT) < 4 * result.avt_error + 0.1


def test_factor_of_two_is_told_apart():
    true = avt_fit.fit(synthetic_points(seed=4))
    doubled = avt_fit.fit(synthetic_points(avt=2 * TRUE_AVT, seed=4))
    assert doubled.avt_mv_um == pytest.approx(2 * TRUE_AVT, rel=0.1)
    assert abs(doubled.avt_mv_um - true.avt_mv_um) > 10 * (true.avt_error + doubled.avt_error)


def test_offset_of_halved_area_is_not_taken_for_avt():
    points = synthetic_points()
    # the areas claimed twice too large: A_VT must come out sqrt(2) high, not unchanged
    points["w_um"] = points["w_um"] * 2
    result = avt_fit.fit(points)
    assert result.avt_mv_um == pytest.approx(TRUE_AVT * np.sqrt(2), rel=0.02)


def test_fit_reads_its_own_csv(tmp_path):
    table = tmp_path / "pairs.csv"
    write_csv(table, synthetic_points())
    result = avt_fit.fit(avt_fit.read_points(table))
    assert result.avt_mv_um == pytest.approx(TRUE_AVT, rel=1e-3)


# sizing from the fit

def test_short_length_rows_left_out_of_the_fit(tmp_path):
    points = synthetic_points()
    short = synthetic_points(avt=8.0)
    short["l_um"] = np.full(len(short["l_um"]), 0.13)
    merged = {name: np.concatenate([points[name], short[name]]) for name in points}
    table = tmp_path / "pairs.csv"
    write_csv(table, merged)
    result = avt_fit.fit(avt_fit.read_points(table, lengths=[0.25, 0.5]))
    assert result.points == len(points["l_um"])
    assert result.avt_mv_um == pytest.approx(TRUE_AVT, rel=1e-3)


def test_length_filter_with_no_rows_fails(tmp_path):
    table = tmp_path / "pairs.csv"
    write_csv(table, synthetic_points())
    with pytest.raises(FitError, match="no rows"):
        avt_fit.read_points(table, lengths=[0.13])


def test_required_area_pure_threshold_term():
    result = Fit(5.0, 0, 0.0, 0, 0.0, 0, 10, 1)
    assert avt_fit.required_area(result, 2.5, 5.0, SLOPE, TEMP) == pytest.approx(4.0)


def test_required_area_grows_with_inversion():
    result = avt_fit.fit(synthetic_points())
    weak = avt_fit.required_area(result, 3.0, 0.2, SLOPE, TEMP)
    strong = avt_fit.required_area(result, 3.0, 150.0, SLOPE, TEMP)
    assert strong > weak
    assert result.sigma_mv(weak, 0.2, SLOPE, TEMP) == pytest.approx(3.0)


def test_required_area_unreachable_below_floor():
    result = Fit(5.0, 0, 0.0, 0, 10.0, 0, 10, 1)
    assert avt_fit.required_area(result, 1.0, 150.0, SLOPE, TEMP) is None


# worst point, in both orders

@pytest.mark.parametrize("position", [0, -1])
def test_worst_point_found_at_either_end(position):
    points = synthetic_points()
    result = avt_fit.fit(synthetic_points())
    points["offset_sigma_mv"] = points["offset_sigma_mv"].copy()
    points["offset_sigma_mv"][position] *= 1.5
    expected = position % len(points["offset_sigma_mv"])
    assert avt_fit.worst_point(points, result) == expected


def test_worst_point_prefers_larger_miss():
    points = synthetic_points()
    result = avt_fit.fit(synthetic_points())
    sigma = points["offset_sigma_mv"].copy()
    sigma[2] *= 1.2
    sigma[5] *= 1.4
    points["offset_sigma_mv"] = sigma
    assert avt_fit.worst_point(points, result) == 5
    sigma[2] *= 1.4 / 1.2 * 1.1
    assert avt_fit.worst_point(points, result) == 2


# bad inputs

@pytest.mark.parametrize("name, message", [
    ("missing_column.csv", "missing column"),
    ("garbled.csv", "not a number"),
    ("empty_value.csv", "not a number"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(FitError, match=message):
        avt_fit.read_points(f"{CASES}/{name}")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        avt_fit.read_points(tmp_path / "absent.csv")


def test_nan_value_fails(tmp_path):
    points = synthetic_points()
    table = tmp_path / "pairs.csv"
    write_csv(table, points)
    text = table.read_text().splitlines()
    cells = text[3].split(",")
    cells[-1] = "nan"
    text[3] = ",".join(cells)
    table.write_text("\n".join(text) + "\n")
    with pytest.raises(FitError, match="not finite"):
        avt_fit.read_points(table)


def test_too_few_points_fail():
    points = {name: values[:4] for name, values in synthetic_points().items()}
    with pytest.raises(FitError, match="points"):
        avt_fit.fit(points)


def test_single_area_fails():
    points = synthetic_points()
    keep = points["w_um"] * points["l_um"] == 1.5
    with pytest.raises(FitError, match="two areas"):
        avt_fit.fit({name: values[keep] for name, values in points.items()})


def test_non_positive_sigma_fails():
    points = synthetic_points()
    points["offset_sigma_mv"] = points["offset_sigma_mv"].copy()
    points["offset_sigma_mv"][0] = 0.0
    with pytest.raises(FitError, match="positive"):
        avt_fit.fit(points)
